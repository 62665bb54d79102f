`timescale 1ps / 1ps

module himara_capture_gate (
    input  logic clk,
    input  logic rstn,
    input  logic enable,
    output logic gated_n
);

  logic enable_held;

`ifdef SYNTHESIS
  // the kit's cells themselves, as this is a clock path and synthesis would build the latch's
  // reset from logic on its gate
  sg13g2_dllrq_1 u_latch (
      .D      (enable),
      .GATE_N (clk),
      .RESET_B(rstn),
      .Q      (enable_held)
  );

  // twice the drive, for five registers' clocks and EQ's gate
  sg13g2_nand2_2 u_nand (
      .A(clk),
      .B(enable_held),
      .Y(gated_n)
  );
`else
  // the cells' function
  always_latch begin
    if (!rstn)     enable_held = 1'b0;
    else if (!clk) enable_held = enable;
  end

  assign gated_n = ~(clk & enable_held);
`endif

endmodule
