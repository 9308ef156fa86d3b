# sequencer for the ngspice co-simulation (d_cosim through Icarus)
.PHONY: rtl

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s sequencer -o $@ $<
