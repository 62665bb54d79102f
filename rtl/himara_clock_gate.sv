`timescale 1ps / 1ps

module himara_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  // the kit cell's function: the enable passes while the clock is low, so the gated clock's
  // pulses are whole clock pulses
  logic enable_held;

  always_latch begin
    if (!clk) enable_held = enable;
  end

  assign gated = clk & enable_held;
`endif

endmodule
