PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ := build/seq
LAYOUT := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
VENV := build/venv

# The machine's python3 lacks scipy and pytest, so every Python step and every signoff bench runs
# from the project's venv, which the first make creates.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := burst trim tone noise offset wakeup idle headroom loops startup clampres model model_point psrr overload seqtest seqflow
CONFIG := signoff/siklo.toml
DRAWN_CONFIGS := signoff/stage1.toml signoff/stage2.toml signoff/bias.toml signoff/siklo_macro.toml
LIBERTY_CONFIG := signoff/siklo_liberty.toml
MACRO_CONFIG := signoff/siklo_macro.toml
ROUTED := $(SEQ)/orfs/results/sky130hd/sequencer/base

.PHONY: all build seq gl routed layout liberty plot curves results test antenna check crossings montecarlo psrr model-speed model-parameters integration values clean

all: results

build: $(VENV)/bin/pytest seq gl routed layout liberty

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scipy pytest

seq: $(SEQ)/sequencer_cosim.so

gl: $(SEQ)/sequencer_gl.spice

# SEQUENCER FOR D_COSIM
# vlnggen runs in build/seq to keep its files there. It names the library after its first .v
# argument (the kit's primitives), so the result is renamed.
# Verilator starts every flop at 0 and acts on reset edges only, so a reset held from time zero
# (EN low) would leave CLAMP low in OFF. --x-initial-edge turns that first reset level into an edge.
$(SEQ)/sequencer_cosim.so: rtl/sequencer_cosim.sv rtl/sequencer.sv
	rm -rf $(SEQ)/primitives_obj_dir $(SEQ)/primitives.so
	mkdir -p $(SEQ)
	cd $(SEQ) && ngspice vlnggen -- -j 2 -DFUNCTIONAL -DUNIT_DELAY= --x-initial-edge \
		--top-module sequencer_cosim $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v \
		$(CURDIR)/rtl/sequencer_cosim.sv $(CURDIR)/rtl/sequencer.sv
	mv $(SEQ)/primitives.so $@

# GATE-LEVEL SEQUENCER
# Yosys scripts do not expand $PDK_ROOT, so the kit's tt Liberty is linked into build/seq.
$(SEQ)/cells.lib:
	mkdir -p $(SEQ)
	ln -sf $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

$(SEQ)/sequencer_gl.spice: rtl/sequencer.sv flow/synth.ys flow/gl2spice.py $(SEQ)/cells.lib
	yosys -q -l $(SEQ)/synth.log -s flow/synth.ys
	python3 flow/gl2spice.py $(SEQ)/sequencer_gl.json $(KIT)/spice/sky130_fd_sc_hd.spice $@ \
		--top sequencer --name sequencer_gl

# ROUTED SEQUENCER
# The kit's flow on the RTL, as the seqflow bench runs it, for the macro's GDS and netlist.
routed: $(SEQ)/sequencer_routed.spice

$(ROUTED)/6_final.gds $(ROUTED)/6_final.v &: rtl/sequencer.sv $(wildcard flow/seqflow/*)
	rm -rf $(SEQ)/orfs
	mkdir -p $(SEQ)/orfs
	cd $(SEQ)/orfs && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/seqflow/config.mk \
		WORK_HOME=$(CURDIR)/$(SEQ)/orfs NUM_CORES=1 finish > flow.log 2>&1 \
		|| { tail -n 20 $(SEQ)/orfs/flow.log; echo "routed: the flow failed"; exit 1; }

$(SEQ)/sequencer_routed.spice: $(ROUTED)/6_final.v flow/routed.ys flow/gl2spice.py $(SEQ)/cells.lib
	yosys -q -l $(SEQ)/routed.log -s flow/routed.ys
	python3 flow/gl2spice.py $(SEQ)/sequencer_routed.json $(KIT)/spice/sky130_fd_sc_hd.spice $@ \
		--top sequencer --name sequencer_routed

# LAYOUT
# Magic in batch exits 0 whatever the script did, so the GDS itself is the test.
DRAWN := stage1 stage2 bias siklo_macro

layout: $(DRAWN:%=$(LAYOUT)/%.gds)

$(LAYOUT)/siklo_macro.gds: $(filter-out layout/antenna.tcl,$(wildcard layout/*.tcl)) $(ROUTED)/6_final.gds
	rm -f $@ $(LAYOUT)/siklo_macro.lef
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && CELL=siklo_macro LEF=1 SEQUENCER_GDS=$(CURDIR)/$(ROUTED)/6_final.gds \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl < /dev/null > siklo_macro.log 2>&1
	@test -s $@ -a -s $(LAYOUT)/siklo_macro.lef || { tail -n 20 $(LAYOUT)/siklo_macro.log; echo "layout: no $@ or LEF"; exit 1; }

$(LAYOUT)/%.gds: $(filter-out layout/antenna.tcl,$(wildcard layout/*.tcl))
	rm -f $@
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -n 20 $(LAYOUT)/$*.log; echo "layout: no $@"; exit 1; }

# LIBERTY VIEW
# The TRIM pins' capacitance is measured on the macro as signoff extracts it.
LIBERTY_CORNERS := tt slow fast
LIBERTY := $(LIBERTY_CORNERS:%=$(LAYOUT)/siklo_macro_%.lib)

liberty: $(LIBERTY)

build/extracted/siklo_macro.spice: $(LAYOUT)/siklo_macro.gds $(wildcard circuits/*.spice)
	signoff extract signoff/siklo_macro.toml siklo_macro

$(LIBERTY) &: flow/liberty.py $(LAYOUT)/siklo_macro.lef $(ROUTED)/6_final.v build/extracted/siklo_macro.spice
	python3 flow/liberty.py --lef $(LAYOUT)/siklo_macro.lef --results $(ROUTED) \
		--extracted build/extracted/siklo_macro.spice --out $(LAYOUT) --work build/liberty

plot: $(DRAWN:%=$(LAYOUT)/%.gds)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT)/stage1.gds doc/stage1_layout.png --title "SIKLO stage1 layout" \
		--source "$(LAYOUT)/stage1.gds, drawn by layout/stage1.tcl" \
		--block "C1 array=stage1_array" --block "OA1=stage1_ota_amplifier" --block "OA1 CMFB=stage1_ota_cmfb" \
		--block "RFB pair=stage1_rfb"
	$(PYTHON_EXE) layout/plot.py $(LAYOUT)/stage2.gds doc/stage2_layout.png --title "SIKLO stage2 layout" \
		--source "$(LAYOUT)/stage2.gds, drawn by layout/stage2.tcl" \
		--block "C2 array=stage2_array" --block "OA2=stage2_ota_amplifier" --block "OA2 CMFB=stage2_ota_cmfb" \
		--block "RFF pair=stage2_rff" --block "R1 pair=stage2_r1"
	$(PYTHON_EXE) layout/plot.py $(LAYOUT)/bias.gds doc/bias_layout.png --title "SIKLO bias block layout" \
		--source "$(LAYOUT)/bias.gds, drawn by layout/bias.tcl" \
		--rows switches "mirror row" "cascode row" "PMOS row" "VCM divider"
	$(PYTHON_EXE) layout/plot.py $(LAYOUT)/siklo_macro.gds doc/siklo_macro_layout.png --width 1200 \
		--title "SIKLO hard macro layout" --source "$(LAYOUT)/siklo_macro.gds, drawn by layout/macro.tcl" \
		--block "stage1=stage1" --block "stage2=stage2" --block "bias=bias" --block "sequencer=sequencer"

# DATASHEET CURVES
# CI's venv has no matplotlib, so the curves get a venv of their own; the benches' posts run from
# it too, since they need numpy and scipy.
PLOT_VENV := build/plotvenv
PLOT_BENCHES := trim tone wakeup noise

curves: build $(PLOT_VENV)/bin/python3
	@for bench in $(PLOT_BENCHES); do \
		PATH="$(CURDIR)/$(PLOT_VENV)/bin:$$PATH" signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	$(PLOT_VENV)/bin/python3 benches/plots.py --corner tt --out doc

$(PLOT_VENV)/bin/python3:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q --disable-pip-version-check numpy scipy matplotlib

# TYPICAL-CORNER RESULTS
# One bench at a time at tt; each leaves its table in its own run folder.
results: build
	@rm -f build/results.md
	@printf '| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n' > build/results.md
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
		tail -n +3 build/signoff/siklo.sim.$$bench/spec/table.md >> build/results.md; \
	done
	@for pair in stage1:stage1loop stage2:loops bias:biascurrents siklo_macro:macrowake; do \
		signoff sim signoff/$${pair%%:*}.toml $${pair#*:} --corner tt || exit 1; \
		tail -n +3 build/signoff/$${pair%%:*}.sim.$${pair#*:}/spec/table.md >> build/results.md; \
	done
	@echo "results table: build/results.md"

# CHECKS
test: build
	python3 -m pytest -q tests

# Every cell is checked before the target fails, so each count is printed.
ANTENNA_CELLS := stage1 stage2 bias siklo_macro

antenna: $(ANTENNA_CELLS:%=$(LAYOUT)/%.gds)
	@status=0; for cell in $(ANTENNA_CELLS); do \
		python3 layout/antenna.py $(LAYOUT)/$$cell.gds --work build/antenna/$$cell --rcfile $(MAGICRC) || status=1; \
	done; exit $$status

# The macro's wake-up bench and the Liberty configuration's logic runs each keep three cores busy
# for ten to fifteen minutes, so both run beside the core's configuration.
check: test
	@$(MAKE) --no-print-directory antenna
	@echo "signoff/pending:"
	@cat signoff/pending
	@status=0; \
	signoff run $(MACRO_CONFIG) -j 3 > build/siklo_macro.check.log 2>&1 & macro=$$!; \
	signoff run $(LIBERTY_CONFIG) -j 3 > build/siklo_liberty.check.log 2>&1 & liberty=$$!; \
	signoff run $(CONFIG) -j 4 || status=1; \
	wait $$macro || status=1; \
	wait $$liberty || status=1; \
	cat build/siklo_macro.check.log build/siklo_liberty.check.log; \
	for config in $(filter-out $(MACRO_CONFIG),$(DRAWN_CONFIGS)); do signoff run $$config || status=1; done; \
	exit $$status

# VALUES OF THE LAST SIGN-OFF RUN
values:
	python3 benches/values.py $(CONFIG) $(DRAWN_CONFIGS)

# RECORDS OUTSIDE CI
crossings: build
	python3 benches/record.py crossings

montecarlo: build
	python3 benches/record.py montecarlo

psrr: build
	python3 benches/record.py psrr

model-speed: build
	python3 benches/record.py speed

model-parameters: build
	python3 benches/record.py parameters

integration: build
	python3 benches/record.py integration

clean:
	rm -rf build
