// himara_ctrl_cosim: himara_ctrl with one input vector and one output vector, for ngspice's
// d_cosim code model running Icarus Verilog (simulation="ivlng"). d_cosim maps the nodes of an
// instance's bracket lists to the module's ports in port order; one vector each way keeps that
// map in this file alone.
//
// Bit order, read in ngspice's Icarus shim (src/xspice/verilog/icarus_shim.c) and confirmed by
// benches/cosim_check.sp: within a vector, the FIRST node of a bracket list is the vector's MOST
// significant bit. So the bracket lists follow the concatenations below, left to right:
//
//   in  [ clk rstn q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 ]
//        vin[16] = clk, vin[15] = rstn, vin[14:0] = q[15:1] (vin[k-1] = q[k])
//   out [ trk rst lat eq dout3 dout2 dout1 dout0 dclk ]
//        vout[8] = trk, vout[7] = rst, vout[6] = lat, vout[5] = eq, vout[4:1] = dout[3:0],
//        vout[0] = dclk
//
// d_cosim's time step is the timescale's unit: 1 ps.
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
