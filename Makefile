PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ := build/seq

BENCHES := burst trim tone noise offset wakeup idle headroom loops startup clampres
CONFIG := signoff/siklo.toml

.PHONY: all build seq gl results test check clean

all: results

build: seq gl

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
$(SEQ)/sequencer_gl.spice: rtl/sequencer.sv flow/synth.ys flow/gl2spice.py
	mkdir -p $(SEQ)
	ln -sf $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(SEQ)/cells.lib
	yosys -q -l $(SEQ)/synth.log -s flow/synth.ys
	python3 flow/gl2spice.py $(SEQ)/sequencer_gl.json $(KIT)/spice/sky130_fd_sc_hd.spice $@ \
		--top sequencer --name sequencer_gl

# TYPICAL-CORNER RESULTS
# One bench at a time at tt; each leaves its table in its own run folder.
results: build
	@rm -f build/results.md
	@printf '| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n' > build/results.md
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
		tail -n +3 build/signoff/siklo.sim.$$bench/spec/table.md >> build/results.md; \
	done
	@echo "results table: build/results.md"

# CHECKS
test: build
	python3 -m pytest -q tests

check: test
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
