// d_cosim maps the nodes of an instance's bracket lists to one input and one output vector, and the
// FIRST node of a bracket list is the vector's MOST significant bit (ngspice's Icarus shim,
// confirmed by benches/cosim_check.sp). The bracket lists therefore follow the concatenations here,
// left to right: in [clk rstn q15 .. q1], out [trk rst lat eq dout3 .. dout0 dclk].
`timescale 1ps / 1ps

module himara_ctrl_cosim (
    input  logic [16:0] vin,
    output logic [8:0]  vout
);

  logic       trk, rst, lat, eq, dclk;
  logic [3:0] dout;

  himara_ctrl u_ctrl (
      .clk (vin[16]),
      .rstn(vin[15]),
      .q   (vin[14:0]),
      .trk (trk),
      .rst (rst),
      .lat (lat),
      .eq  (eq),
      .dout(dout),
      .dclk(dclk)
  );

  assign vout = {trk, rst, lat, eq, dout, dclk};

endmodule
