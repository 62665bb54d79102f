// himara_ctrl: Himara's controller.
//
// From the 400 MHz clock it makes the conversion phases (one conversion every 10 ns = 4 clock
// periods), captures the 15 comparator outputs, corrects bubbles with a majority of 3 and counts
// the ones into DOUT[3:0], strobed by DCLK.
//
// Timing within a conversion, t = 0 at the rising clock edge that starts it:
//   trk   high 0    - 5.0 ns   falls at 5.0 ns: the sampling instant
//   rst   high 0    - 2.5 ns   offset storage
//   lat   high 7.5  - 10  ns   latches evaluate
//   q     captured at 10.0 ns (rising edge, as LAT falls: the SR latches hold Q until the next
//         LAT), through the majority gates
//   eq    high 8.75 - 10  ns
//   dout  changes at 12.5 ns (the next conversion's 2.5 ns)
//   dclk  rises at 15.0 ns, falls at 20.0 ns: 2.5 ns setup, 7.5 ns hold on dout
// Latency: the sample taken at 5.0 ns is on dout at 12.5 ns and read at dclk's rise at 15.0 ns.
//
// Structure: a posedge phase counter ph (0..3, the clock period within the conversion); posedge
// flops for trk, rst, lat, dout and dclk, each loaded with its value for the period that starts
// at that edge; a negedge flop for the rise of eq. The corrected thermometer is registered at
// 10.0 ns straight from the pins through one majority gate, and its ones count at 12.5 ns (a
// full period). Capturing at 10.0 ns rather than at 8.75 ns gives the latches 2.5 ns from LAT
// (0.89 to 1.01 ns measured at slow with 2 mV, against 1.25 ns less the drivers' delay at 8.75):
// the loop from LAT through the latches back to the capture is not timed by the flow alone.
// No path needs a multicycle exception. No dual-edge flop.
//
// eq rises on a falling edge and falls on a rising edge, which no single-edge flop can do: it is
// the AND of two flop outputs, eq_n (negedge, high 8.75 - 11.25 ns) and lat (posedge, high
// 7.5 - 10 ns). Their edges never coincide (they are 1.25 ns apart), so the AND does not glitch.
// Every other output comes straight from a flop.
//
// Reset: rstn asserts asynchronously and is released through a two-flop synchroniser. During
// reset every output is 0. The first conversion starts at the third rising edge after rstn
// rises; dclk first rises at 15.0 ns of that conversion's time line, when the first code is out.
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

  // ---- reset synchroniser: asynchronous assertion, release on a rising edge ----
  logic [1:0] rsync;
  logic       rn;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) rsync <= 2'b00;
    else       rsync <= {rsync[0], 1'b1};
  end
  assign rn = rsync[1];

  // ---- bubble correction and ones count ----
  // Thermometer t[0] = 1, t[1..15] = captured q, t[16] = 0; c[k] = majority(t[k-1], t[k], t[k+1]).
  function automatic logic [15:1] majority3(input logic [15:1] q_in);
    logic [16:0] t;
    logic [15:1] c;
    t = {1'b0, q_in, 1'b1};
    for (int k = 1; k <= 15; k++)
      c[k] = (t[k-1] & t[k]) | (t[k] & t[k+1]) | (t[k-1] & t[k+1]);
    majority3 = c;
  endfunction

  function automatic logic [3:0] ones(input logic [15:1] c);
    logic [3:0] n;
    n = 4'd0;
    for (int k = 1; k <= 15; k++)
      n = n + {3'd0, c[k]};
    ones = n;
  endfunction

  // ---- rising-edge side ----
  // ph is the clock period within the conversion: 0 for 0 - 2.5 ns, ..., 3 for 7.5 - 10 ns.
  // At a rising edge ph still holds the period that ends there, so each output is loaded with
  // its value for period ph + 1. lat is high in period 3 of a conversion only (never in reset),
  // so it also marks the edges at which a capture has just been taken.
  logic [1:0]  ph;
  logic [15:1] corr;    // corrected thermometer of q, registered at 10.0 ns
  logic        corr_v;  // corr holds a conversion's capture
  logic        vld;     // dout holds a conversion's code

  always_ff @(posedge clk or negedge rn) begin
    if (!rn) begin
      ph     <= 2'd3;   // the first edge after release starts period 0
      trk    <= 1'b0;
      rst    <= 1'b0;
      lat    <= 1'b0;
      corr   <= '0;
      corr_v <= 1'b0;
      dout   <= 4'd0;
      vld    <= 1'b0;
      dclk   <= 1'b0;
    end else begin
      ph  <= ph + 2'd1;
      trk <= (ph == 2'd3) || (ph == 2'd0);    // high in periods 0, 1
      rst <= (ph == 2'd3);                    // high in period 0
      lat <= (ph == 2'd2);                    // high in period 3
      if (lat) begin                          // 10.0 ns: the capture
        corr   <= majority3(q);
        corr_v <= 1'b1;
      end
      if (ph == 2'd0 && corr_v) begin         // 12.5 ns
        dout <= ones(corr);
        vld  <= 1'b1;
      end
      dclk <= vld && ((ph == 2'd1) || (ph == 2'd2));  // high in periods 2, 3
    end
  end

  // ---- falling-edge side ----
  logic eq_n;           // high 8.75 - 11.25 ns

  always_ff @(negedge clk or negedge rn) begin
    if (!rn) eq_n <= 1'b0;
    else     eq_n <= lat;                     // 8.75 ns
  end

  assign eq = eq_n & lat;

endmodule
