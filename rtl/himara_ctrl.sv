`timescale 1ps / 1ps

module himara_ctrl (
    input  logic        clk,
    input  logic        rstn,
    input  logic [15:1] q,
    output logic        trk,
    output logic        rst,
    output logic        lat,
    output logic        eq,
    output logic [3:0]  dout,
    output logic        dclk
);

  // reset synchroniser
  logic [1:0] rsync;
  logic       rn;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) rsync <= 2'b00;
    else       rsync <= {rsync[0], 1'b1};
  end
  assign rn = rsync[1];

  // bubble correction, with t[0] = 1 and t[16] = 0
  function automatic logic [15:1] majority3(input logic [15:1] q_in);
    logic [16:0] t;
    logic [15:1] c;
    t = {1'b0, q_in, 1'b1};
    for (int k = 1; k <= 15; k++)
      c[k] = (t[k-1] & t[k]) | (t[k] & t[k+1]) | (t[k-1] & t[k+1]);
    majority3 = c;
  endfunction

  // Each vote enters one Gray bit, so a comparator still deciding at the capture leaves one
  // captured bit in doubt and the code within one LSB of either outcome.
  function automatic logic [3:0] gray(input logic [15:1] c);
    logic [3:0] g;
    g[3] = c[8];
    g[2] = c[4] & ~c[12];
    g[1] = (c[2] & ~c[6]) | (c[10] & ~c[14]);
    g[0] = (c[1] & ~c[3]) | (c[5] & ~c[7]) | (c[9] & ~c[11]) | (c[13] & ~c[15]);
    gray = g;
  endfunction

  function automatic logic [3:0] binary(input logic [3:0] g);
    logic [3:0] b;
    b[3] = g[3];
    for (int k = 2; k >= 0; k--) b[k] = b[k+1] ^ g[k];
    binary = b;
  endfunction

  // At a rising edge ph still holds the clock period that ends there (0 to 3 within a
  // conversion), so each output is loaded with its value for period ph + 1. lat is high only in
  // period 3, so it also marks the edge at which a conversion's decision is complete.
  logic [1:0]  ph;
  logic        decided;  // the comparators have decided since reset
  logic        vld;      // dout holds a conversion's code
  logic [3:0]  captured; // Gray code of the votes

  always_ff @(posedge clk or negedge rn) begin
    if (!rn) begin
      ph      <= 2'd3;  // the first edge after release starts period 0
      trk     <= 1'b1;  // in reset the comparators idle in offset storage and VH tracks
      rst     <= 1'b1;
      lat     <= 1'b0;
      decided <= 1'b0;
      dout    <= 4'd0;
      vld     <= 1'b0;
      dclk    <= 1'b0;
    end else begin
      ph  <= ph + 2'd1;
      trk <= (ph == 2'd3) || (ph == 2'd0);    // high in periods 0, 1
      rst <= (ph == 2'd3);                    // high in period 0
      lat <= (ph == 2'd2);                    // high in period 3
      if (lat) decided <= 1'b1;
      // captured changes only at 11.25 ns, so DOUT changes only at 12.5 ns
      dout <= binary(captured);
      if (ph == 2'd0 && decided) vld <= 1'b1;
      dclk <= vld && ((ph == 2'd1) || (ph == 2'd2));  // high in periods 2, 3
    end
  end

  // falling-edge side
  logic eq_n;           // high 8.75 - 11.25 ns

  always_ff @(negedge clk or negedge rn) begin
    if (!rn) begin
      eq_n     <= 1'b0;
      captured <= 4'd0;
    end else begin
      eq_n <= lat;                            // 8.75 ns
      if (eq_n) captured <= gray(majority3(q));  // 11.25 ns, the edge that ends eq_n
    end
  end

  // eq rises with lat's fall and falls 1.25 ns later; each slice holds its own equalizer on until
  // its SHORT switch has closed. The two flops' edges are 1.25 ns apart, so the AND cannot glitch.
  assign eq = eq_n & rst;

endmodule
