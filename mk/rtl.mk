# The controller's co-simulation image, run by ngspice's d_cosim through Icarus Verilog
# (.model ... d_cosim simulation="ivlng" sim_args=["build/rtl/himara_ctrl_cosim.vvp"]).
# Included by the top Makefile.
IVERILOG  ?= iverilog
RTL_SRC   := rtl/himara_ctrl.sv rtl/himara_clock_gate.sv rtl/himara_capture_gate.sv
RTL_COSIM := build/rtl/himara_ctrl_cosim.vvp

.PHONY: rtl
rtl: $(RTL_COSIM)

$(RTL_COSIM): rtl/himara_ctrl_cosim.sv $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s himara_ctrl_cosim -o $@ rtl/himara_ctrl_cosim.sv $(RTL_SRC)

# the controller's self-checking bench and reset test, and its flow through the kit's OpenROAD scripts
.PHONY: rtl-bench flow lat-to-q
rtl-bench:
	$(PYTHON) benches/rtl.py

flow:
	bash flow/run.sh

# LAT to Q on transistors at slow and fast, the figures that flow/himara_ctrl.sdc holds
lat-to-q: netlists
	@for c in slow fast; do signoff sim benches/lat_to_q.toml lat_to_q --corner $$c --samples 0 \
	  --out build/lat_to_q/$$c || exit 1; done
