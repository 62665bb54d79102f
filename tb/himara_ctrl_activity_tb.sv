`timescale 1ps / 1ps

module himara_ctrl_activity_tb;

  localparam int Period = 2500;
  localparam int Conversion = 4 * Period;
  localparam int Lsb = 25000;  // uV
  localparam int Conversions = 40;
  localparam int DclkRise = 15000;

  // between the fast and the slow corner's LAT to Q
  localparam int LatToQ = 700;

  logic        clk = 1'b0;
  logic        rstn = 1'b0;
  logic [15:1] q = '0;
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

  always #(Period / 2) clk = ~clk;

  int level[Conversions];
  int input_uv = 0;
  int held_uv = 0;
  int start = -1;
  int reads = 0;
  int wrong_codes = 0;

  function automatic int ideal(input int level_uv);
    int code;
    code = 0;
    for (int k = 1; k <= 15; k++) if (level_uv > k * Lsb) code++;
    return code;
  endfunction

  always @(negedge trk) held_uv = input_uv;

  // each SR latch moves only when its comparator's decision changes
  always @(posedge lat) begin
    #(LatToQ);
    for (int k = 1; k <= 15; k++) q[k] = held_uv > k * Lsb;
  end

  always @(posedge dclk) begin : strobe
    int m;
    if (start < 0) disable strobe;
    m = ($time - start - DclkRise) / Conversion;
    if (m >= 0 && m < Conversions) begin
      reads++;
      if (dout !== ideal(level[m])) wrong_codes++;
    end
  end

  initial begin
    string activity;
    if (!$value$plusargs("activity=%s", activity)) $fatal(1, "no +activity=FILE given");

    // the 32-level staircase, then jumps between low, middle and high
    for (int i = 0; i < 32; i++) level[i] = 6250 + 12500 * i;
    level[32] = 12500;
    level[33] = 387500;
    level[34] = 6250;
    level[35] = 206250;
    level[36] = 393750;
    level[37] = 187500;
    level[38] = 18750;
    level[39] = 381250;

    #(20300);
    rstn = 1'b1;
    repeat (3) @(posedge clk);
    start = $time;
    $dumpfile(activity);
    $dumpvars(0, dut);

    // each level set after offset storage and held through the sampling instant, until the
    // last code has been read
    for (int n = 0; n < Conversions; n++) begin
      #(4000);
      input_uv = level[n];
      #(Conversion - 4000);
    end
    #(DclkRise + 1000);
    $dumpflush;

    $display("conversions = %0d", reads);
    $display("wrong_codes = %0d", wrong_codes);
    $finish;
  end

endmodule
