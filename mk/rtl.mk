# RTL BUILD
# Compiled sequencer for d_cosim (simulation="ivlng") in the wake testbench

RTL_SOURCES := rtl/fogwake_seq.sv
RTL_VVP := build/rtl/fogwake_seq.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s fogwake_seq -o $@ $(RTL_SOURCES)
