`timescale 1ns/1ps

module recombination_tb;

  localparam real HALF_TICK = 15.625;
  localparam int  MAX_VECTORS = 64;
  localparam int  FILLERS = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp1 = 1'b0;
  logic        cmp2 = 1'b0;
  logic [11:0] gain_coefficient = 12'd851;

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

  always #(HALF_TICK) clk = !clk;

  // vectors (gain_coefficient d1 d2 data_out), one sample each after the fillers
  int vector_count = 0;
  int vector_gain [MAX_VECTORS];
  int vector_d1   [MAX_VECTORS];
  int vector_d2   [MAX_VECTORS];
  int vector_word [MAX_VECTORS];

  task automatic read_vectors(input string path);
    int    file;
    int    fields;
    string text;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      text = "";
      void'($fgets(text, file));
      if (text.len() == 0 || text.substr(0, 0) == "#") continue;
      for (int i = 0; i < text.len(); i++)
        if (!(text[i] == "-" || text[i] == " " || text[i] == "\t" || text[i] == "\r" || text[i] == "\n"
              || (text[i] >= "0" && text[i] <= "9"))) begin
          $display("FAIL garbled vector line: %s", text);
          $fatal(1);
        end
      fields = $sscanf(text, "%d %d %d %d", vector_gain[vector_count], vector_d1[vector_count],
                       vector_d2[vector_count], vector_word[vector_count]);
      if (fields == 4 && vector_count < MAX_VECTORS - 1) vector_count++;
      else if (fields == 4) begin
        $display("FAIL more than %0d vectors in %s", MAX_VECTORS - 1, path);
        $fatal(1);
      end
      else if (fields > 0) begin
        $display("FAIL garbled vector line: %s", text);
        $fatal(1);
      end
    end
    $fclose(file);
    if (vector_count == 0) begin
      $display("FAIL no vectors in %s", path);
      $fatal(1);
    end
  endtask

  // scripted comparator answers per sample
  function automatic int sample_d1(input int n);
    if (n == 0) return 2;
    if (n == 1) return -1;
    if (n >= FILLERS && n < FILLERS + vector_count) return vector_d1[n - FILLERS];
    return 0;
  endfunction

  function automatic int sample_d2(input int n);
    if (n == 0) return -3;
    if (n == 1) return 4;
    if (n >= FILLERS && n < FILLERS + vector_count) return vector_d2[n - FILLERS];
    return 0;
  endfunction

  // stage-1 decisions: first pattern whose unit sum / 8 is d1
  function automatic logic [5:0] stage1_bits(input int n);
    int weight [6] = '{52, 32, 20, 12, 8, 4};
    int sum;
    for (int pattern = 0; pattern < 64; pattern++) begin
      sum = 0;
      for (int k = 0; k < 6; k++) sum += pattern[k] ? weight[k] : -weight[k];
      if (sum == 8 * sample_d1(n)) return 6'(pattern);
    end
    $display("FAIL d1 = %0d has no decision pattern", sample_d1(n));
    $fatal(1);
  endfunction

  // stage-2 decisions: bit k has weight 32 >> k, so it is code bit 5 - k
  function automatic logic stage2_bit(input int n, input int k);
    int code;
    if (n < 0) return 1'b0;
    code = sample_d2(n) + 32;
    return code[5 - k];
  endfunction

  function automatic logic overload_of(input int n);
    return n >= 0 && (sample_d2(n) == -32 || sample_d2(n) == 31);
  endfunction

  // time base from the first fall of smp1 after reset (tick 8 of period 0)
  int   period = 0;
  int   tick = 0;
  logic anchored = 1'b0;
  logic smp1_before = 1'b1;

  always @(posedge cmp1_clk) begin
    logic [5:0] bits;
    #2;
    bits = anchored ? stage1_bits(period) : 6'd0;
    cmp1 = bits[(tick - 9) / 2];
  end

  always @(posedge cmp2_clk) begin
    #2;
    if (!anchored)       cmp2 = 1'b0;
    else if (tick == 30) cmp2 = stage2_bit(period, 0);
    else                 cmp2 = stage2_bit(period - 1, tick / 2 + 1);
  end

  // phase lines in the bridge order, then data_valid
  localparam int LINES = 54;
  string line_name [LINES];

  initial begin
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
  end

  function automatic logic [0:LINES-1] actual_lines();
    logic [0:LINES-1] v;
    v[0] = smp1; v[1] = tsmp1; v[2] = cmp1_clk;
    for (int k = 0; k < 6; k++) begin
      v[3 + k] = up1[k]; v[9 + k] = dn1[k]; v[15 + k] = cm1[k];
      v[24 + k] = up2[k]; v[30 + k] = dn2[k]; v[36 + k] = cm2[k];
    end
    v[21] = smp2; v[22] = tsmp2; v[23] = cmp2_clk;
    v[42] = az; v[43] = en; v[44] = amp; v[45] = cs2; v[46] = cs1a; v[47] = cs1b;
    v[48] = fb1a; v[49] = fb1b; v[50] = rst2; v[51] = rst1a; v[52] = rst1b;
    v[53] = data_valid;
    return v;
  endfunction

  function automatic logic [0:LINES-1] reset_lines();
    logic [0:LINES-1] v = '0;
    v[0] = 1'b1; v[1] = 1'b1; v[22] = 1'b1; v[42] = 1'b1;
    for (int k = 0; k < 6; k++) v[36 + k] = 1'b1;
    v[50] = 1'b1; v[51] = 1'b1; v[52] = 1'b1;
    return v;
  endfunction

  // the timing table, at half tick h of period p
  function automatic logic [0:LINES-1] expected_lines(input int p, input int h);
    logic [0:LINES-1] v = '0;
    int   t = h / 2;
    logic even = p % 2 == 0;
    logic share = p >= 1 && !overload_of(p - 1);
    logic [5:0] bits1 = stage1_bits(p);
    v[0] = t <= 7;
    v[1] = h < 15;
    v[2] = t >= 9 && t <= 19 && t % 2 == 1;
    for (int k = 0; k < 6; k++) begin
      v[3 + k]  = t >= 10 + 2 * k && h < 63 && bits1[k];
      v[9 + k]  = t >= 10 + 2 * k && h < 63 && !bits1[k];
      v[15 + k] = h >= 17 && h < 19 + 4 * k;
      if (t < 19) begin
        logic decided = k == 0 ? p >= 1 : t >= 2 * k - 1;
        v[24 + k] = decided && stage2_bit(p - 1, k);
        v[30 + k] = decided && !stage2_bit(p - 1, k);
        v[36 + k] = k == 0 ? p == 0 : h < 4 * k - 3;
      end else if (t <= 20) begin
        v[36 + k] = h < 41 && (h >= 39 || (k == 0 && p == 0));
      end else if (t == 31 && k == 0) begin
        v[24] = stage2_bit(p, 0);
        v[30] = !stage2_bit(p, 0);
      end else begin
        v[36 + k] = h >= 59 && !(k == 0 && h >= 61);
      end
    end
    v[21] = t >= 21 && t <= 28;
    v[22] = (h >= 42 && h < 55) || (p == 0 && h < 3);
    v[23] = t == 30 || (t <= 8 && t % 2 == 0);
    v[42] = t <= 6;
    v[43] = t >= 20 && t <= 28;
    v[44] = t >= 21 && t <= 28;
    v[45] = t == 10 && share;
    v[46] = t == 12 && share && !even;
    v[47] = t == 12 && share && even;
    v[48] = t >= 8 && t <= 28 && even;
    v[49] = t >= 8 && t <= 28 && !even;
    v[50] = h >= 59 || (t == 10 && !share);
    v[51] = (h >= 59 && even) || (t == 12 && !share && !even);
    v[52] = (h >= 59 && !even) || (t == 12 && !share && even);
    v[53] = t == 10 && p >= 3;
    return v;
  endfunction

  int passed = 0;
  int failed = 0;
  int phase_failures = 0;
  int words = 0;

  task automatic compare(input logic [0:LINES-1] expected, input string where);
    logic [0:LINES-1] actual = actual_lines();
    string            names = "";
    if ($isunknown(actual) || $isunknown(data_out)) begin
      failed++;
      $display("FAIL unknown output %s", where);
      return;
    end
    if (actual === expected) return;
    for (int i = 0; i < LINES; i++)
      if (actual[i] !== expected[i]) names = {names, " ", line_name[i], actual[i] ? "=1" : "=0"};
    phase_failures++;
    if (phase_failures <= 20) $display("FAIL phase %s:%s", where, names);
  endtask

  // data word of sample p - 1, output in tick 10 of period p
  task automatic check_word(input int p);
    int n = p - 1;
    int index = n - FILLERS;
    int formula;
    formula = (sample_d1(n) * 32768 + sample_d2(n) * vector_gain[index]) >>> 6;
    words++;
    if (data_out === 16'(vector_word[index]) && formula == vector_word[index]
        && dut.d1_value == sample_d1(n) && dut.d2_value == sample_d2(n)) begin
      passed++;
      $display("PASS word %0d: gain_coefficient %0d, d1 %0d, d2 %0d gives %0d", index,
               vector_gain[index], sample_d1(n), sample_d2(n), $signed(data_out));
    end else begin
      failed++;
      $display("FAIL word %0d: gain_coefficient %0d, d1 %0d, d2 %0d gives %0d (d1 %0d, d2 %0d), expected %0d",
               index, vector_gain[index], sample_d1(n), sample_d2(n), $signed(data_out),
               dut.d1_value, dut.d2_value, vector_word[index]);
    end
  endtask

  always @(posedge clk) begin
    #1;
    if (anchored) begin
      tick++;
      if (tick == 32) begin
        tick = 0;
        period++;
      end
    end else if (rst_n && smp1_before && !smp1) begin
      anchored = 1'b1;
      tick = 8;
      period = 0;
    end
    smp1_before = smp1;

    if (anchored) begin
      if (tick == 0 && period >= FILLERS + 1 && period - FILLERS - 1 < vector_count)
        gain_coefficient = 12'(vector_gain[period - FILLERS - 1]);
      compare(expected_lines(period, 2 * tick), $sformatf("period %0d tick %0d.0", period, tick));
      if (tick == 10 && period >= FILLERS + 1 && period - FILLERS - 1 < vector_count)
        check_word(period);
    end
  end

  always @(negedge clk) begin
    #1;
    if (anchored)
      compare(expected_lines(period, 2 * tick + 1), $sformatf("period %0d tick %0d.5", period, tick));
  end

  task automatic check_reset(input string when);
    if (!$isunknown(actual_lines()) && !$isunknown(data_out)
        && actual_lines() === reset_lines() && data_out === 16'd0) begin
      passed++;
      $display("PASS reset state %s", when);
    end else begin
      failed++;
      $display("FAIL reset state %s: lines %b, data_out %h", when, actual_lines(), data_out);
    end
  endtask

  string vectors_path;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors_path)) vectors_path = "tests/cases/recombination.vectors";
    read_vectors(vectors_path);

    // held low from time zero there is no reset edge, so the first clock edge clears the synchronizer
    #17 check_reset("after the first clock edge");
    #(100.3 - 17) rst_n = 1'b1;

    wait (anchored);
    wait (period == FILLERS + vector_count + 1 && tick == 15);
    #3 rst_n = 1'b0;
    #1 check_reset("in mid-period");
    anchored = 1'b0;

    if (words == vector_count) passed++;
    else begin
      failed++;
      $display("FAIL %0d of %0d words seen", words, vector_count);
    end
    if (phase_failures == 0) begin
      passed++;
      $display("PASS phase table over %0d periods", FILLERS + vector_count + 1);
    end else begin
      failed++;
      $display("FAIL phase table: %0d mismatching half ticks", phase_failures);
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
