# The controller's co-simulation image, run by ngspice's d_cosim through Icarus Verilog
# (.model ... d_cosim simulation="ivlng" sim_args=["build/rtl/himara_ctrl_cosim.vvp"]).
# Included by the top Makefile.
IVERILOG  ?= iverilog
RTL_SRC   := rtl/himara_ctrl.sv
RTL_COSIM := build/rtl/himara_ctrl_cosim.vvp

.PHONY: rtl
rtl: $(RTL_COSIM)

$(RTL_COSIM): rtl/himara_ctrl_cosim.sv $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s himara_ctrl_cosim -o $@ rtl/himara_ctrl_cosim.sv $(RTL_SRC)
