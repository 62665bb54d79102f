`timescale 1ps / 1ps

module himara_ctrl_tb;

  localparam int Period = 2500;
  localparam int Half = Period / 2;
  localparam int Conversion = 4 * Period;
  localparam int Lsb = 25000;  // uV
  localparam int Capacity = 256;
  localparam int Release = 20300;

  // Comparator delay from the controller's LAT to Q, from benches/lat_to_q.sp at fast (least)
  // and slow (most, 2 mV input). Bits that change are unknown in between.
  localparam int LatToQMin = 320;
  localparam int LatToQMax = 1100;

  // a comparator still deciding at both the capture and DOUT's register
  localparam int LateDecision = 6000;

  // output timing, from a conversion's start
  localparam int TrkFall = 5000;
  localparam int RstFall = 2500;
  localparam int LatRise = 7500;
  localparam int EqFall = 1250;
  localparam int Capture = 11250;
  localparam int DoutChange = 12500;
  localparam int DclkRise = 15000;
  localparam int DclkFall = 20000;
  localparam int DoutGuard = 1000;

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

  int failures = 0;
  int start = -1;
  int count = 0;
  int level[Capacity];
  logic [15:1] bubble[Capacity];
  int late[Capacity];
  logic settled[Capacity];
  int expected[Capacity];
  int reads[Capacity];

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
  endtask

  // reference model of the converter

  function automatic logic [15:1] thermometer(input int level_uv);
    logic [15:1] word;
    for (int k = 1; k <= 15; k++) word[k] = level_uv > k * Lsb;
    return word;
  endfunction

  // a vote of three on the thermometer, then Gray bit j set wherever a vote at 2^j (4m + 1) is
  // one and the vote 2^(j+1) above it is zero
  function automatic logic [3:0] gray_of(input logic [15:1] word);
    logic [16:0] line;
    logic [15:1] vote;
    logic [3:0] gray;
    int top;
    line[0] = 1'b1;
    line[16] = 1'b0;
    for (int k = 1; k <= 15; k++) line[k] = word[k];
    for (int k = 1; k <= 15; k++) vote[k] = int'(line[k-1]) + int'(line[k]) + int'(line[k+1]) >= 2;
    gray = '0;
    for (int j = 0; j < 4; j++)
      for (int k = 1 << j; k <= 15; k += 4 << j) begin
        top = k + (2 << j);
        if (vote[k] && (top > 15 || !vote[top])) gray[j] = 1'b1;
      end
    return gray;
  endfunction

  function automatic int code_of(input logic [15:1] word);
    logic [3:0] gray;
    logic bit_value;
    int code;
    gray = gray_of(word);
    bit_value = 1'b0;
    code = 0;
    for (int j = 3; j >= 0; j--) begin
      bit_value = bit_value ^ gray[j];
      if (bit_value) code += 1 << j;
    end
    return code;
  endfunction

  function automatic int ideal(input int level_uv);
    int code;
    code = 0;
    for (int k = 1; k <= 15; k++) if (level_uv > k * Lsb) code++;
    return code;
  endfunction

  task automatic add(input int level_uv, input logic [15:1] flips);
    level[count] = level_uv;
    bubble[count] = flips;
    late[count] = 0;
    expected[count] = code_of(thermometer(level_uv) ^ flips);
    reads[count] = 0;
    count++;
  endtask

  // Comparator k decides late. The bench settles the captured bit it leaves unknown as a
  // metastable register would, to the bit that the comparator's decision `settles_to` gives.
  task automatic add_late(input int level_uv, input int k, input logic settles_to);
    logic [15:1] word;
    add(level_uv, '0);
    late[count-1] = k;
    settled[count-1] = settles_to;
    word = thermometer(level_uv);
    word[k] = settles_to;
    expected[count-1] = code_of(word);
  endtask

  // an isolated bubble must be voted away: the reference model must then give the ideal code
  task automatic add_isolated(input int level_uv, input int position);
    logic [15:1] flips;
    flips = '0;
    flips[position] = 1'b1;
    add(level_uv, flips);
    if (expected[count-1] != ideal(level_uv))
      fail($sformatf("reference model: bubble at %0d on %0d uV gives %0d", position, level_uv,
                     expected[count-1]));
  endtask

  task automatic build_sequence;
    int seed, value;
    logic [15:1] flips;

    // the reference model on every clean thermometer
    for (int n = 0; n <= 15; n++) begin
      value = code_of(thermometer(n * Lsb + Lsb / 2));
      if (value != n) fail($sformatf("reference model: %0d ones give %0d", n, value));
    end

    // staircase of 32 levels (i + 0.5) x 12.5 mV, then jumps between low, middle and high
    for (int i = 0; i < 32; i++) add(6250 + 12500 * i, '0);
    add(12500, '0);
    add(387500, '0);
    add(6250, '0);
    add(206250, '0);
    add(393750, '0);
    add(187500, '0);
    add(18750, '0);
    add(381250, '0);

    // the window's ends and beyond
    add(0, '0);
    add(400000, '0);
    add(450000, '0);
    add(0, '0);

    // a zero among the ones and a one among the zeros, wherever the vote must restore the code
    for (int k = 1; k <= 13; k++) add_isolated(387500, k);
    for (int k = 3; k <= 15; k++) add_isolated(12500, k);
    add_isolated(212500, 3);
    add_isolated(212500, 12);
    add_isolated(112500, 1);
    add_isolated(312500, 15);

    // flips where the vote sets the code: beside a rail, at the thermometer's edge, doubled
    add(387500, 15'b010000000000000);
    add(12500, 15'b000000000000010);
    add(212500, 15'b000000010000000);
    add(212500, 15'b000000100000000);
    add(212500, 15'b000001000000000);
    add(312500, 15'b000000000011000);
    add(62500, 15'b000110000000000);

    // the comparator at the thermometer's edge late, settling either way
    for (int k = 1; k <= 15; k++) begin
      add_late(k * Lsb + 1000, k, 1'b0);
      add_late(k * Lsb - 1000, k, 1'b1);
    end

    // random levels over the window and a little beyond, some with one random flip
    seed = 20261;
    for (int i = 0; i < 64; i++) begin
      value = $unsigned($random(seed)) % 420000;
      flips = '0;
      if (i % 3 == 0) flips[1+($unsigned($random(seed)) % 15)] = 1'b1;
      add(value, flips);
    end
  endtask

  // track-and-hold, and the comparators with their SR latches

  int input_uv = 0;
  int held_uv = 0;
  int held_index = 0;

  function automatic int conversion_at(input int t);
    if (start < 0 || t < start) return -1;
    return (t - start) / Conversion;
  endfunction

  always @(negedge trk) begin
    held_uv = input_uv;
    held_index = conversion_at($time);
  end

  always @(posedge lat) begin : comparators
    logic [15:1] decision;
    int late_one;
    decision = thermometer(held_uv);
    late_one = 0;
    if (held_index >= 0 && held_index < count) begin
      decision = decision ^ bubble[held_index];
      late_one = late[held_index];
    end
    #(LatToQMin);
    for (int k = 1; k <= 15; k++) if (q[k] !== decision[k] || k == late_one) q[k] = 1'bx;
    #(LatToQMax - LatToQMin);
    for (int k = 1; k <= 15; k++) if (k != late_one) q[k] = decision[k];
    if (late_one > 0) begin
      #(LateDecision - LatToQMax);
      q[late_one] = decision[late_one];
    end
  end

  // The captured Gray code against the model's, 1 ps after the capture. A late comparator may
  // leave only the one bit unknown in which its two outcomes differ; the bench then settles it.
  always @(negedge clk) begin : capture
    int t, n, unknown;
    logic [15:1] word;
    logic [3:0] low, high, settled_gray;
    t = $time;
    if (start < 0 || t < start + Capture) disable capture;
    if ((t - start - Capture) % Conversion != 0) disable capture;
    n = (t - start - Capture) / Conversion;
    if (n >= count) disable capture;
    #1;
    word = thermometer(level[n]) ^ bubble[n];
    if (late[n] == 0) begin
      if (dut.captured !== gray_of(word))
        fail($sformatf("captured %b for conversion %0d (%0d uV), expected %b", dut.captured, n,
                       level[n], gray_of(word)));
      disable capture;
    end
    word[late[n]] = 1'b0;
    low = gray_of(word);
    word[late[n]] = 1'b1;
    high = gray_of(word);
    unknown = 0;
    for (int j = 0; j < 4; j++) begin
      if (dut.captured[j] !== 1'b0 && dut.captured[j] !== 1'b1) unknown++;
      else if (low[j] != high[j] || dut.captured[j] !== low[j])
        fail($sformatf("captured %b with comparator %0d late, expected %b or %b", dut.captured,
                       late[n], low, high));
    end
    if (unknown != 1)
      fail($sformatf("captured %b with comparator %0d late: %0d bits unknown", dut.captured,
                     late[n], unknown));
    settled_gray = settled[n] ? high : low;
    force dut.captured = settled_gray;
    #1 release dut.captured;
  end

  // expected outputs: {trk, rst, lat, eq}; the reset state holds until the first conversion
  function automatic logic [3:0] phases_at(input int t);
    int n, position;
    n = conversion_at(t);
    if (n < 0) return 4'b1100;
    position = (t - start) % Conversion;
    return {position < TrkFall, position < RstFall, position >= LatRise,
            n >= 1 && position < EqFall};
  endfunction

  function automatic int delivered_at(input int t);
    if (start < 0 || t < start + DoutChange) return -1;
    return (t - start - DoutChange) / Conversion;
  endfunction

  function automatic logic dclk_at(input int t);
    int position;
    if (start < 0 || t < start + DclkRise) return 1'b0;
    position = (t - start) % Conversion;
    return position >= DclkRise - Conversion && position < DclkFall - Conversion;
  endfunction

  // levels in the middle of every half-period
  always @(clk) begin : levels
    int t, m;
    logic [3:0] want;
    #(Half / 2);
    t = $time;
    want = phases_at(t);
    if ({trk, rst, lat, eq} !== want)
      fail($sformatf("TRK RST LAT EQ read %b%b%b%b, expected %b", trk, rst, lat, eq, want));
    if (dclk !== dclk_at(t)) fail($sformatf("DCLK read %b, expected %b", dclk, dclk_at(t)));
    m = delivered_at(t);
    if (m < 0 && dout !== 4'd0) fail($sformatf("DOUT read %b before the first code", dout));
    if (m >= 0 && m < count && dout !== expected[m][3:0])
      fail($sformatf("DOUT read %b for conversion %0d (%0d uV), expected %0d", dout, m,
                     level[m], expected[m]));
  end

  // edges of the phases: each at its place in the conversion, no two in one time step
  task automatic phase_edge(input string name, input logic value, input logic previous,
                      input int rise_at, input int fall_at, inout int last);
    int t, position;
    t = $time;
    if (previous !== 1'b0 && previous !== 1'b1) return;
    if (t == last) fail($sformatf("%s glitches", name));
    last = t;
    if (start < 0 || t < start) begin
      fail($sformatf("%s moved before the first conversion", name));
      return;
    end
    position = (t - start) % Conversion;
    if (value === 1'b1 && position != rise_at)
      fail($sformatf("%s rose %0.3f ns into a conversion, expected %0.3f", name,
                     position / 1000.0, rise_at / 1000.0));
    if (value === 1'b0 && position != fall_at)
      fail($sformatf("%s fell %0.3f ns into a conversion, expected %0.3f", name,
                     position / 1000.0, fall_at / 1000.0));
  endtask

  logic trk_was, rst_was, lat_was, eq_was;
  int trk_last = -1, rst_last = -1, lat_last = -1, eq_last = -1;
  always @(trk) begin
    phase_edge("TRK", trk, trk_was, 0, TrkFall, trk_last);
    trk_was = trk;
  end
  always @(rst) begin
    phase_edge("RST", rst, rst_was, 0, RstFall, rst_last);
    rst_was = rst;
  end
  always @(lat) begin
    phase_edge("LAT", lat, lat_was, LatRise, 0, lat_last);
    lat_was = lat;
  end
  always @(eq) begin
    phase_edge("EQ", eq, eq_was, 0, EqFall, eq_last);
    eq_was = eq;
  end

  // DOUT against DCLK: stable 1 ns either side of the rise, read there
  int dout_changed = -1;
  int dclk_rose = -1;
  always @(dout) dout_changed = $time;

  always @(posedge dclk) begin : strobe
    int t, m;
    t = $time;
    dclk_rose = t;
    m = -1;
    if (start >= 0 && t >= start + DclkRise && (t - start - DclkRise) % Conversion == 0)
      m = (t - start - DclkRise) / Conversion;
    else fail("DCLK rose away from 15.0 ns after a conversion's start");
    if (t - dout_changed < DoutGuard)
      fail($sformatf("DOUT changed %0d ps before DCLK rose", t - dout_changed));
    if (m >= 0 && m < count) begin
      reads[m]++;
      if (dout !== expected[m][3:0])
        fail($sformatf("code %b read at DCLK for conversion %0d (%0d uV), expected %0d", dout, m,
                       level[m], expected[m]));
    end
    #(DoutGuard);
    if (dout_changed > t) fail($sformatf("DOUT changed %0d ps after DCLK rose", dout_changed - t));
  end

  always @(negedge dclk)
    if (dclk_rose >= 0 && $time - dclk_rose != DclkFall - DclkRise)
      fail($sformatf("DCLK high for %0d ps", $time - dclk_rose));

  initial begin
    build_sequence();

    // reset released between clock edges; the first conversion starts on the third rising edge
    #(Release);
    rstn = 1'b1;
    repeat (3) @(posedge clk);
    start = $time;

    // each level set after offset storage and held through the sampling instant
    for (int n = 0; n < count; n++) begin
      #(4000);
      input_uv = level[n];
      #(Conversion - 4000);
    end
    #(Conversion + DclkFall - 4000);

    for (int n = 0; n < count; n++)
      if (reads[n] != 1) fail($sformatf("conversion %0d read %0d times at DCLK", n, reads[n]));
    $display("conversions = %0d", count);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
