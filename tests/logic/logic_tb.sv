`timescale 1ns/1ps

module logic_tb;

  localparam real HALF_TICK = 15.625;
  localparam real FULL_SCALE = 0.8;
  localparam int  LINES = 54;
  localparam int  SHOWN = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [11:0] gain_coefficient = 12'd851;
  real         vin = 0.0;

  wire        cmp1, cmp2;
  wire [15:0] data_out;
  wire        data_valid;
  wire        smp1, tsmp1, cmp1_clk, smp2, tsmp2, cmp2_clk;
  wire [5:0]  up1, dn1, cm1, up2, dn2, cm2;
  wire        az, en, amp, cs2, cs1a, cs1b, fb1a, fb1b, rst2, rst1a, rst1b;

  control dut (
    .clk(clk), .rst_n(rst_n), .cmp1(cmp1), .cmp2(cmp2),
    .gain_coefficient(gain_coefficient),
    .data_out(data_out), .data_valid(data_valid),
    .smp1(smp1), .tsmp1(tsmp1), .cmp1_clk(cmp1_clk), .up1(up1), .dn1(dn1), .cm1(cm1),
    .smp2(smp2), .tsmp2(tsmp2), .cmp2_clk(cmp2_clk), .up2(up2), .dn2(dn2), .cm2(cm2),
    .az(az), .en(en), .amp(amp), .cs2(cs2), .cs1a(cs1a), .cs1b(cs1b),
    .fb1a(fb1a), .fb1b(fb1b), .rst2(rst2), .rst1a(rst1a), .rst1b(rst1b)
  );

  adc_analog model (
    .vin(vin),
    .smp1(smp1), .tsmp1(tsmp1), .cmp1_clk(cmp1_clk), .up1(up1), .dn1(dn1), .cm1(cm1),
    .smp2(smp2), .tsmp2(tsmp2), .cmp2_clk(cmp2_clk), .up2(up2), .dn2(dn2), .cm2(cm2),
    .az(az), .en(en), .amp(amp), .cs2(cs2), .cs1a(cs1a), .cs1b(cs1b),
    .fb1a(fb1a), .fb1b(fb1b), .rst2(rst2), .rst1a(rst1a), .rst1b(rst1b),
    .cmp1(cmp1), .cmp2(cmp2)
  );

  always #(HALF_TICK) clk = !clk;

  // output lines by name
  string line_name [LINES];

  function automatic void name_lines();
    line_name[0] = "smp1"; line_name[1] = "tsmp1"; line_name[2] = "cmp1_clk";
    for (int k = 0; k < 6; k++) begin
      line_name[3 + k]  = $sformatf("up1[%0d]", k);
      line_name[9 + k]  = $sformatf("dn1[%0d]", k);
      line_name[15 + k] = $sformatf("cm1[%0d]", k);
      line_name[24 + k] = $sformatf("up2[%0d]", k);
      line_name[30 + k] = $sformatf("dn2[%0d]", k);
      line_name[36 + k] = $sformatf("cm2[%0d]", k);
    end
    line_name[21] = "smp2"; line_name[22] = "tsmp2"; line_name[23] = "cmp2_clk";
    line_name[42] = "az"; line_name[43] = "en"; line_name[44] = "amp"; line_name[45] = "cs2";
    line_name[46] = "cs1a"; line_name[47] = "cs1b"; line_name[48] = "fb1a"; line_name[49] = "fb1b";
    line_name[50] = "rst2"; line_name[51] = "rst1a"; line_name[52] = "rst1b";
    line_name[53] = "data_valid";
  endfunction

  function automatic logic [LINES-1:0] actual_lines();
    logic [LINES-1:0] lines;
    lines[0] = smp1; lines[1] = tsmp1; lines[2] = cmp1_clk;
    for (int k = 0; k < 6; k++) begin
      lines[3 + k] = up1[k]; lines[9 + k] = dn1[k]; lines[15 + k] = cm1[k];
      lines[24 + k] = up2[k]; lines[30 + k] = dn2[k]; lines[36 + k] = cm2[k];
    end
    lines[21] = smp2; lines[22] = tsmp2; lines[23] = cmp2_clk;
    lines[42] = az; lines[43] = en; lines[44] = amp; lines[45] = cs2;
    lines[46] = cs1a; lines[47] = cs1b; lines[48] = fb1a; lines[49] = fb1b;
    lines[50] = rst2; lines[51] = rst1a; lines[52] = rst1b;
    lines[53] = data_valid;
    return lines;
  endfunction

  function automatic int line_index(input string name);
    for (int i = 0; i < LINES; i++)
      if (line_name[i] == name) return i;
    $display("no output line named %s", name);
    $fatal(1);
    return 0;
  endfunction

  // decisions as the model returned them, by sample since reset release
  logic [5:0] stage1_bits [int];
  logic [5:0] stage1_done [int];
  logic [5:0] stage2_bits [int];
  logic [5:0] stage2_done [int];

  function automatic logic decided1(input int sample, input int k);
    return stage1_done.exists(sample) && stage1_done[sample][k];
  endfunction

  function automatic logic decided2(input int sample, input int k);
    return stage2_done.exists(sample) && stage2_done[sample][k];
  endfunction

  function automatic logic complete(input int sample);
    return stage1_done.exists(sample) && stage1_done[sample] == 6'h3f
           && stage2_done.exists(sample) && stage2_done[sample] == 6'h3f;
  endfunction

  // the first decision is the MSB of the stage-2 code
  function automatic int stage2_code(input int sample);
    int code = 0;
    for (int k = 0; k < 6; k++) code = 2 * code + int'(stage2_bits[sample][k]);
    return code;
  endfunction

  function automatic logic overload(input int sample);
    return decided2(sample, 0) && stage2_done[sample] == 6'h3f
           && (stage2_code(sample) == 63 || stage2_code(sample) == 0);
  endfunction

  function automatic int d1_of(input int sample);
    int weight [6] = '{13, 8, 5, 3, 2, 1};
    int sum = -16;
    for (int k = 0; k < 6; k++) sum += stage1_bits[sample][k] ? weight[k] : 0;
    return sum;
  endfunction

  function automatic int d2_of(input int sample);
    return stage2_code(sample) - 32;
  endfunction

  // data_out = 512 D1 + D2 gain_coefficient / 64, rounded down once
  function automatic int expected_word(input int gain, input int d1, input int d2);
    int numerator = 32768 * d1 + d2 * gain;
    int quotient = numerator / 64;
    if (numerator < 0 && quotient * 64 != numerator) quotient--;
    return quotient;
  endfunction

  // reference schedule, in which each row holds a line high over [rise, fall) ticks of a period
  typedef enum int {
    EVERY, FIRST, LATER, EVEN, ODD, WORDS,
    SHARING, SHARING_EVEN, SHARING_ODD, RESETTING, RESETTING_EVEN, RESETTING_ODD,
    STAGE1_UP, STAGE1_DOWN, STAGE2_UP, STAGE2_DOWN, STAGE2_UP_NOW, STAGE2_DOWN_NOW
  } condition_t;

  typedef struct {
    int         line;
    int         first;
    int         last;
    condition_t condition;
    int         decision;
  } row_t;

  row_t schedule [$];
  logic [LINES-1:0] reset_state;

  function automatic void row(input string name, input real rise, input real fall,
                              input condition_t condition = EVERY, input int decision = 0);
    row_t entry;
    entry.line = line_index(name);
    entry.first = int'(2.0 * rise);
    entry.last = int'(2.0 * fall) - 1;
    entry.condition = condition;
    entry.decision = decision;
    schedule.push_back(entry);
  endfunction

  function automatic void build_schedule();
    // stage 1
    row("smp1", 0, 8);
    row("tsmp1", 0, 7.5);
    row("az", 0, 7);
    for (int k = 0; k < 6; k++) begin
      row("cmp1_clk", 9 + 2 * k, 10 + 2 * k);
      row($sformatf("cm1[%0d]", k), 8.5, 9.5 + 2 * k);
      row($sformatf("up1[%0d]", k), 10 + 2 * k, 31.5, STAGE1_UP, k);
      row($sformatf("dn1[%0d]", k), 10 + 2 * k, 31.5, STAGE1_DOWN, k);
    end

    // stage 2, converting the previous sample until tick 19
    row("smp2", 21, 29);
    row("tsmp2", 21, 27.5);
    row("tsmp2", 0, 1.5, FIRST);
    row("cmp2_clk", 30, 31);
    row("cmp2_clk", 0, 1, LATER);
    for (int j = 1; j < 5; j++) row("cmp2_clk", 2 * j, 2 * j + 1);
    row("up2[0]", 0, 19, STAGE2_UP, 0);
    row("dn2[0]", 0, 19, STAGE2_DOWN, 0);
    row("up2[0]", 31, 32, STAGE2_UP_NOW, 0);
    row("dn2[0]", 31, 32, STAGE2_DOWN_NOW, 0);
    for (int k = 1; k < 6; k++) begin
      row($sformatf("up2[%0d]", k), 2 * k - 1, 19, STAGE2_UP, k);
      row($sformatf("dn2[%0d]", k), 2 * k - 1, 19, STAGE2_DOWN, k);
    end
    row("cm2[0]", 0, 20.5, FIRST);
    for (int k = 0; k < 6; k++) begin
      row($sformatf("cm2[%0d]", k), 19.5, 20.5);
      row($sformatf("cm2[%0d]", k), 29.5, k == 0 ? 30.5 : 32);
      if (k > 0) row($sformatf("cm2[%0d]", k), 0, 2 * k - 1.5);
    end

    // residue stage and error feedback
    row("en", 20, 29);
    row("amp", 21, 29);
    row("fb1a", 8, 29, EVEN);
    row("fb1b", 8, 29, ODD);
    row("cs2", 10, 11, SHARING);
    row("cs1a", 12, 13, SHARING_ODD);
    row("cs1b", 12, 13, SHARING_EVEN);
    row("rst2", 10, 11, RESETTING);
    row("rst1a", 12, 13, RESETTING_ODD);
    row("rst1b", 12, 13, RESETTING_EVEN);
    row("rst2", 29.5, 32);
    row("rst1a", 29.5, 32, EVEN);
    row("rst1b", 29.5, 32, ODD);
    foreach (line_name[i])
      if (line_name[i] == "rst2" || line_name[i] == "rst1a" || line_name[i] == "rst1b")
        row(line_name[i], 0, 1, FIRST);

    row("data_valid", 10, 11, WORDS);

    // in reset stage 1 tracks, the CDAC2 top plates sit at VCM and every C_RES is held reset
    reset_state = '0;
    foreach (line_name[i])
      if (line_name[i] inside {"smp1", "tsmp1", "az", "tsmp2", "rst2", "rst1a", "rst1b"}
          || line_name[i].substr(0, 2) == "cm2")
        reset_state[i] = 1'b1;
  endfunction

  function automatic logic sharing(input int period);
    return period >= 1 && !overload(period - 1);
  endfunction

  function automatic logic holds(input row_t entry, input int period);
    logic even = period % 2 == 0;
    int   k = entry.decision;
    case (entry.condition)
      EVERY:           return 1'b1;
      FIRST:           return period == 0;
      LATER:           return period >= 1;
      EVEN:            return even;
      ODD:             return !even;
      WORDS:           return period >= 3;
      SHARING:         return sharing(period);
      SHARING_EVEN:    return sharing(period) && even;
      SHARING_ODD:     return sharing(period) && !even;
      RESETTING:       return !sharing(period);
      RESETTING_EVEN:  return !sharing(period) && even;
      RESETTING_ODD:   return !sharing(period) && !even;
      STAGE1_UP:       return decided1(period, k) && stage1_bits[period][k];
      STAGE1_DOWN:     return decided1(period, k) && !stage1_bits[period][k];
      STAGE2_UP:       return decided2(period - 1, k) && stage2_bits[period - 1][k];
      STAGE2_DOWN:     return decided2(period - 1, k) && !stage2_bits[period - 1][k];
      STAGE2_UP_NOW:   return decided2(period, k) && stage2_bits[period][k];
      STAGE2_DOWN_NOW: return decided2(period, k) && !stage2_bits[period][k];
      default:         return 1'b0;
    endcase
  endfunction

  function automatic logic [LINES-1:0] expected_lines(input int period, input int half);
    logic [LINES-1:0] lines = '0;
    foreach (schedule[i])
      if (half >= schedule[i].first && half <= schedule[i].last && holds(schedule[i], period))
        lines[schedule[i].line] = 1'b1;
    return lines;
  endfunction

  // period 0 begins at the second rising edge after rst_n is released
  logic        running = 1'b0;
  int          release_edges = 0;
  int          period = 0;
  int          tick = 0;
  int          held_word = 0;
  logic [11:0] word_gain = 12'd0;

  int half_ticks = 0;
  int conversions = 0;
  int phase_failures = 0;
  int word_failures = 0;
  int vector_failures = 0;
  int coverage_failures = 0;
  int resets = 0;
  int overload_periods = 0;
  int top_codes = 0;
  int bottom_codes = 0;
  int words_at_gain [int];
  int words_at_d1 [int];
  int words_since_reset = 0;

  function automatic void enter_reset();
    running = 1'b0;
    release_edges = 0;
    held_word = 0;
    stage1_bits.delete();
    stage1_done.delete();
    stage2_bits.delete();
    stage2_done.delete();
  endfunction

  function automatic int word_out();
    return int'($signed(data_out));
  endfunction

  function automatic string where(input int half);
    if (!running) return $sformatf("%0.3f ns in reset", $realtime);
    return $sformatf("%0.3f ns period %0d tick %0d.%0d", $realtime, period, half / 2, half % 2 == 1 ? 5 : 0);
  endfunction

  // Checking starts at the first falling edge. In a two-state simulation reset_n can start low
  // with no edge, and the falling-edge flops then keep their power-up values until that edge.
  logic settled = 1'b0;

  function automatic void compare(input int half);
    logic [LINES-1:0] expected = running ? expected_lines(period, half) : reset_state;
    logic [LINES-1:0] actual = actual_lines();
    string            names = "";
    if (!settled) return;
    half_ticks++;
    for (int i = 0; i < LINES; i++)
      if (actual[i] !== expected[i]) names = {names, " ", line_name[i], actual[i] ? "=1" : "=0"};
    if (!(running && half == 20 && data_valid) && word_out() != held_word)
      names = {names, $sformatf(" data_out=%0d (held %0d)", $signed(data_out), held_word)};
    if (names == "") return;
    phase_failures++;
    if (phase_failures <= SHOWN) $display("phase mismatch at %s:%s", where(half), names);
  endfunction

  function automatic void check_word();
    int sample = period - 1;
    int expected;
    if (!complete(sample)) begin
      word_failures++;
      if (word_failures <= SHOWN)
        $display("word at %s: sample %0d has no complete decisions", where(2 * tick), sample);
      held_word = word_out();
      return;
    end
    expected = expected_word(int'(word_gain), d1_of(sample), d2_of(sample));
    conversions++;
    words_since_reset++;
    words_at_gain[int'(word_gain)]++;
    words_at_d1[d1_of(sample)]++;
    if (word_out() != expected) begin
      word_failures++;
      if (word_failures <= SHOWN)
        $display("word at %s: gain_coefficient %0d, D1 %0d, D2 %0d gives %0d, expected %0d",
                  where(2 * tick), word_gain, d1_of(sample), d2_of(sample), $signed(data_out), expected);
    end
    held_word = word_out();
  endfunction

  always @(posedge clk) begin
    #1;
    if (!rst_n) enter_reset();
    else if (!running) begin
      release_edges++;
      if (release_edges == 2) begin
        running = 1'b1;
        period = 0;
        tick = 0;
      end
    end else if (tick == 31) begin
      tick = 0;
      period++;
    end else tick++;

    if (running && tick == 10 && period >= 1 && overload(period - 1)) begin
      overload_periods++;
      if (stage2_code(period - 1) == 63) top_codes++;
      else bottom_codes++;
    end
    if (running && data_valid) check_word();
    compare(2 * tick);
  end

  always @(negedge clk) begin
    #1;
    if (!rst_n) enter_reset();
    settled = 1'b1;
    compare(2 * tick + 1);
  end

  // decisions are read 1 ns ahead of the edge that latches them
  always @(negedge clk) begin
    #(HALF_TICK - 1.0);
    if (running) begin
      if (tick >= 9 && tick <= 19 && tick % 2 == 1) record1(period, (tick - 9) / 2, cmp1);
      if (tick == 30) record2(period, 0, cmp2);
      if (tick <= 8 && tick % 2 == 0) record2(period - 1, tick / 2 + 1, cmp2);
      if (tick == 9) word_gain = gain_coefficient;
    end
  end

  // Each element is rewritten whole, because the C++ that Verilator 5.046 emits for a bit
  // written straight into an element of an associative array does not compile.
  function automatic void record1(input int sample, input int k, input logic value);
    logic [5:0] done = stage1_done.exists(sample) ? stage1_done[sample] : '0;
    logic [5:0] bits = stage1_bits.exists(sample) ? stage1_bits[sample] : '0;
    done[k] = 1'b1;
    bits[k] = value;
    stage1_done[sample] = done;
    stage1_bits[sample] = bits;
  endfunction

  function automatic void record2(input int sample, input int k, input logic value);
    logic [5:0] done = stage2_done.exists(sample) ? stage2_done[sample] : '0;
    logic [5:0] bits = stage2_bits.exists(sample) ? stage2_bits[sample] : '0;
    done[k] = 1'b1;
    bits[k] = value;
    stage2_done[sample] = done;
    stage2_bits[sample] = bits;
  endfunction

  // input waveform, updated 2 ns after every rising edge
  logic sine_on = 1'b0;
  real  level = 0.0;
  real  amplitude = 0.0;
  real  sine_step = 0.0;
  int   sine_clocks = 0;

  always @(posedge clk) begin
    #2;
    if (sine_on) begin
      vin = FULL_SCALE * amplitude * $sin(sine_step * sine_clocks);
      sine_clocks++;
    end else vin = FULL_SCALE * level;
  end

  // stimulus steps act 3 ns after a rising edge
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #3;
  endtask

  task automatic staircase(input real from, input real to, input int steps, input int per_step);
    sine_on = 1'b0;
    for (int i = 0; i < steps; i++) begin
      level = from + (to - from) * i / (steps - 1);
      clocks(32 * per_step);
    end
  endtask

  task automatic sine(input real peak, input int cycles, input int count);
    amplitude = peak;
    sine_step = 2.0 * 3.14159265358979 * cycles / (32.0 * count);
    sine_clocks = 0;
    sine_on = 1'b1;
    clocks(32 * count);
  endtask

  // overload ends between in-range levels, two conversions each
  task automatic overload_ends();
    real levels [10] = '{1.2, 0.0, -1.2, 0.5, 1.25, 1.25, -1.25, -1.25, 1.1, -1.1};
    sine_on = 1'b0;
    foreach (levels[i]) begin
      level = levels[i];
      clocks(64);
    end
  endtask

  // reset once the period since release (at least min_periods) has the given parity and tick
  task automatic reset_at(input int min_periods, input logic odd, input int at_tick, input int hold);
    while (!(running && period >= min_periods && period % 2 == int'(odd) && tick == at_tick))
      clocks(1);
    rst_n = 1'b0;
    resets++;
    words_since_reset = 0;
    clocks(hold);
    rst_n = 1'b1;
  endtask

  task automatic check_vectors();
    int vectors [4][4] = '{'{1000, 3, 5, 1614}, '{851, -3, -5, -1603}, '{4095, 16, 31, 10175},
                           '{4095, -16, -32, -10240}};
    foreach (vectors[i])
      if (expected_word(vectors[i][0], vectors[i][1], vectors[i][2]) != vectors[i][3]) begin
        vector_failures++;
        $display("expected word of gain_coefficient %0d, D1 %0d, D2 %0d is %0d, not %0d",
                  vectors[i][0], vectors[i][1], vectors[i][2],
                  expected_word(vectors[i][0], vectors[i][1], vectors[i][2]), vectors[i][3]);
      end
  endtask

  task automatic need(input logic met, input string what);
    if (met) return;
    coverage_failures++;
    $display("not covered: %s", what);
  endtask

  // figures go to a file, because the simulator prints a line of its own at $finish
  string figures_path;
  int    figures;

  initial begin
    if (!$value$plusargs("figures=%s", figures_path)) begin
      $display("give the figures file as +figures=PATH");
      $fatal(1);
    end
    name_lines();
    build_schedule();
    check_vectors();

    clocks(3);
    rst_n = 1'b1;

    gain_coefficient = 12'd851;
    staircase(-0.9, 0.9, 181, 2);
    sine(0.9, 13, 512);
    staircase(0.9, 1.3, 41, 2);
    staircase(-0.9, -1.3, 41, 2);

    gain_coefficient = 12'd4095;
    sine(0.9, 7, 256);
    overload_ends();

    gain_coefficient = 12'd0;
    staircase(-0.9, 0.9, 37, 2);
    overload_ends();

    // resets in every phase group, then a clean run to see the words resume
    gain_coefficient = 12'd851;
    amplitude = 0.7;
    sine_step = 2.0 * 3.14159265358979 * 5 / (32.0 * 256);
    sine_clocks = 0;
    sine_on = 1'b1;
    reset_at(2, 1'b1, 14, 5);
    reset_at(1, 1'b1, 3, 2);
    reset_at(6, 1'b0, 24, 3);
    reset_at(3, 1'b1, 20, 4);
    reset_at(4, 1'b1, 30, 1);
    reset_at(0, 1'b0, 5, 2);
    clocks(32 * 12);

    need(conversions > 0, "no word was checked");
    foreach (words_at_gain[gain])
      if (gain != 0 && gain != 851 && gain != 4095) need(1'b0, $sformatf("gain_coefficient %0d", gain));
    need(words_at_gain.exists(0), "words at gain_coefficient 0");
    need(words_at_gain.exists(851), "words at gain_coefficient 851");
    need(words_at_gain.exists(4095), "words at gain_coefficient 4095");
    for (int d1 = -14; d1 <= 14; d1++)
      need(words_at_d1.exists(d1), $sformatf("a word with D1 = %0d", d1));
    need(top_codes > 0, "a stage-2 top code");
    need(bottom_codes > 0, "a stage-2 bottom code");
    need(resets == 6, "six resets in mid-conversion");
    need(words_since_reset >= 8, "words after the last reset");

    figures = $fopen(figures_path, "w");
    if (figures == 0) begin
      $display("cannot write %s", figures_path);
      $fatal(1);
    end
    $fdisplay(figures, "conversions = %0d", conversions);
    $fdisplay(figures, "half_ticks = %0d", half_ticks);
    $fdisplay(figures, "resets = %0d", resets);
    $fdisplay(figures, "overload_periods = %0d", overload_periods);
    $fdisplay(figures, "top_codes = %0d", top_codes);
    $fdisplay(figures, "bottom_codes = %0d", bottom_codes);
    $fdisplay(figures, "vector_failures = %0d", vector_failures);
    $fdisplay(figures, "word_failures = %0d", word_failures);
    $fdisplay(figures, "phase_failures = %0d", phase_failures);
    $fdisplay(figures, "coverage_failures = %0d", coverage_failures);
    $fdisplay(figures, "failures = %0d", vector_failures + word_failures + phase_failures + coverage_failures);
    $fclose(figures);
    $finish;
  end

endmodule
