PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ := build/seq

.PHONY: seq gl clean

seq: $(SEQ)/sequencer_cosim.so

gl: $(SEQ)/sequencer_gl.spice

# SEQUENCER FOR D_COSIM
# vlnggen runs in build/seq to keep its files there, and it names the library after its
# first .v argument (the kit's primitives), so the result is renamed.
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

clean:
	rm -rf $(SEQ)
