# The routed controller and its nets' capacitance at the typical corner, from one run of the flow;
# the controller's power on transistors (himara/ctrl_power.py) reads them.
ROUTED      := build/flow/himara_ctrl.v build/flow/typ.spef
FLOW_INPUTS := $(RTL_SRC) $(wildcard flow/*) tb/himara_ctrl_activity_tb.sv

.PHONY: routed ctrl-power
routed: $(ROUTED)

# a failed run leaves no product behind, so that the next make runs it again
$(ROUTED) &: $(FLOW_INPUTS)
	TMPDIR=/tmp bash flow/run.sh || { rm -f $(ROUTED); exit 1; }

# the controller's power on transistors at tt over the staircase's conversions, ideal comparators
ctrl-power: routed
	signoff sim benches/ctrl_power.toml ctrl_power --corner tt --out build/ctrl_power
