`timescale 1ps / 1ps

module himara_ctrl_reset_tb;

  localparam int Period = 2500;
  localparam int Half = Period / 2;
  localparam int Conversion = 4 * Period;
  localparam int Lsb = 25000;  // uV

  // least and most LAT to Q delay, as in the self-checking bench
  localparam int LatToQMin = 320;
  localparam int LatToQMax = 1100;

  logic        clk = 1'b0;
  logic        rstn = 1'b0;
  logic [15:1] q = 'x;
  logic        trk, rst, lat, eq, dclk;
  logic [3:0]  dout;

  himara_ctrl dut (
      .clk (clk),
      .rstn(rstn),
      .q   (q),
      .trk (trk),
      .rst (rst),
      .lat (lat),
      .eq  (eq),
      .dout(dout),
      .dclk(dclk)
  );

  always #Half clk = ~clk;

  int unknown_outputs = 0;
  int reset_failures = 0;
  int samples = 0;
  int reset_samples = 0;

  task automatic sample(input string when);
    logic [8:0] word;
    int unknown;
    word = {trk, rst, lat, eq, dout, dclk};
    unknown = 0;
    for (int k = 0; k < 9; k++) if (word[k] !== 1'b0 && word[k] !== 1'b1) unknown++;
    if (unknown > 0 && unknown_outputs == 0)
      $display("first unknown output at %0.3f ns (%s): ", $realtime / 1000.0, when,
               "TRK RST LAT EQ DOUT DCLK read %b %b %b %b %b %b", trk, rst, lat, eq, dout, dclk);
    unknown_outputs += unknown;
    samples++;
    if (rstn === 1'b0) begin
      reset_samples++;
      if (trk !== 1'b1 || rst !== 1'b1 || lat !== 1'b0 || eq !== 1'b0) begin
        reset_failures++;
        if (reset_failures <= 10)
          $display("FAIL at %0.3f ns: in reset TRK RST LAT EQ read %b%b%b%b, expected 1100",
                   $realtime / 1000.0, trk, rst, lat, eq);
      end
    end
  endtask

  // every clock edge once the outputs have settled, and every move of RSTN
  always @(posedge clk or negedge clk) begin
    #1;
    sample("clock edge");
  end

  always @(rstn) begin
    #1;
    sample("RSTN");
  end

  // the comparators: unknown from power-up until their first decision, and while one changes
  int input_uv = 0;
  int held_uv = 0;
  int seed = 4711;

  always @(negedge trk) held_uv = input_uv;

  always @(posedge lat) begin : comparators
    logic [15:1] decision;
    for (int k = 1; k <= 15; k++) decision[k] = held_uv > k * Lsb;
    #(LatToQMin);
    for (int k = 1; k <= 15; k++) if (q[k] !== decision[k]) q[k] = 1'bx;
    #(LatToQMax - LatToQMin);
    q = decision;
  end

  always @(posedge trk) input_uv = $unsigned($random(seed)) % 400000;

  initial begin
    // power-up in reset with the clock running, released between edges
    #(30300);
    rstn = 1'b1;
    #(8 * Conversion);

    // asserted while LAT is high and a decision is under way, then released on a rising edge
    @(posedge lat);
    #(300);
    rstn = 1'b0;
    #(3 * Period + 700);
    @(posedge clk);
    rstn = 1'b1;
    #(6 * Conversion);

    // asserted on the falling edge that ends EQ, released on a falling edge
    @(posedge eq);
    @(negedge clk);
    rstn = 1'b0;
    repeat (5) @(negedge clk);
    rstn = 1'b1;
    #(6 * Conversion);

    // a pulse shorter than a clock period
    #(900);
    rstn = 1'b0;
    #(400);
    rstn = 1'b1;
    #(6 * Conversion);

    // asserted between the capture at 11.25 ns and DOUT's register at 12.5 ns
    @(negedge lat);
    @(negedge clk);
    #(300);
    rstn = 1'b0;
    #(2 * Period);
    rstn = 1'b1;
    #(6 * Conversion);

    if (reset_samples == 0) reset_failures++;
    $display("samples = %0d", samples);
    $display("reset_samples = %0d", reset_samples);
    $display("reset_failures = %0d", reset_failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
