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

  // reset synchroniser, on the settling clock below
  logic [1:0] rsync;
  logic       rn;
  logic       settle_clk;

  always_ff @(posedge settle_clk or negedge rstn) begin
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

  logic        started;  // the first edge after release has passed
  logic        decided;  // a decision has been captured since reset
  logic        vld;      // dout holds a conversion's code
  logic [3:0]  captured; // Gray code of the votes

  // Each gate holds its enable while the clock is high, so a gated clock carries only whole clock
  // pulses. capture_clk_n is low from 10.0 to 11.25 ns after LAT's period, and dout_clk pulses at
  // 12.5 ns after RST's. settle_clk runs from reset until vld is set.
  logic capture_clk_n, dout_clk;

  himara_clock_gate u_settle_gate (
      .clk   (clk),
      .enable(!vld),
      .gated (settle_clk)
  );

  // The capture's gate drives its registers without an inverter, which leaves the Gray to binary
  // conversion its half period, and its reset lowers EQ at once.
  himara_capture_gate u_capture_gate (
      .clk    (clk),
      .rstn   (rn),
      .enable (lat),
      .gated_n(capture_clk_n)
  );

  himara_clock_gate u_dout_gate (
      .clk   (clk),
      .enable(rst),
      .gated (dout_clk)
  );

  // The phases are their own state: {trk, rst, lat} is 110, 100, 000 and 001 in periods 0 to 3 of
  // a conversion, and each rising edge loads the next period's. The first edge after release loads
  // the reset state again, which is period 0's, so that it starts period 0. Any other state
  // returns to the sequence at the next edge.
  always_ff @(posedge clk or negedge rn) begin
    if (!rn) begin
      trk <= 1'b1;  // in reset the comparators idle in offset storage and VH tracks
      rst <= 1'b1;
      lat <= 1'b0;
    end else begin
      trk <= !started || lat || (trk && rst);       // high in periods 0, 1
      rst <= !started || lat;                       // high in period 0
      lat <= started && !trk && !rst && !lat;       // high in period 3
    end
  end

  always_ff @(posedge settle_clk or negedge rn) begin
    if (!rn) started <= 1'b0;
    else     started <= 1'b1;
  end

  // DCLK is high in periods 2 and 3 once a code is held. vld rises only at an edge that leaves trk
  // high, and reset lowers vld as it raises trk, so DCLK cannot glitch.
  assign dclk = vld & ~trk;

  // captured changes only at 11.25 ns, so DOUT changes only at 12.5 ns. The first capture after
  // reset sets decided and the DOUT load after it sets vld, so vld rises with the first code.
  always_ff @(posedge capture_clk_n or negedge rn) begin
    if (!rn) begin
      captured <= 4'd0;
      decided  <= 1'b0;
    end else begin
      captured <= gray(majority3(q));  // 11.25 ns, the end of the capture pulse
      decided  <= 1'b1;
    end
  end

  always_ff @(posedge dout_clk or negedge rn) begin
    if (!rn) begin
      dout <= 4'd0;
      vld  <= 1'b0;
    end else begin
      dout <= binary(captured);
      vld  <= decided;
    end
  end

  // EQ is the capture pulse from RST's rise, so it rises after LAT's fall and falls at 11.25 ns.
  // Each slice holds its own equalizer on until its SHORT switch has closed. RST stays high through
  // the pulse, so the AND cannot glitch.
  assign eq = ~capture_clk_n & rst;

endmodule
