// The kit's clock gate for the routed netlist's activity run. Icarus rejects the kit's own model,
// and its Liberty describes the latch by a state table that the cell models read from it lack.
module sg13g2_lgcp_1 (
    input  CLK,
    input  GATE,
    output GCLK
);

  reg gate_held;

  always @(CLK or GATE)
    if (!CLK) gate_held = GATE;

  assign GCLK = CLK & gate_held;

endmodule
