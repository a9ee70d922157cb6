`timescale 1ns/1ps

module model_tb;

  localparam real TICK = 31.25;

  logic        clk;
  logic        rst_n;
  real         vin;
  logic [11:0] gain_coefficient;

  logic [15:0] data_out;
  logic        data_valid;
  logic        cmp1, cmp2;
  logic        smp1, tsmp1, cmp1_clk, smp2, tsmp2, cmp2_clk;
  logic [5:0]  up1, dn1, cm1, up2, dn2, cm2;
  logic        az, en, amp, cs2, cs1a, cs1b, fb1a, fb1b, rst2, rst1a, rst1b;

  control core (
    .clk(clk), .rst_n(rst_n), .cmp1(cmp1), .cmp2(cmp2),
    .gain_coefficient(gain_coefficient),
    .data_out(data_out), .data_valid(data_valid),
    .smp1(smp1), .tsmp1(tsmp1), .cmp1_clk(cmp1_clk), .up1(up1), .dn1(dn1), .cm1(cm1),
    .smp2(smp2), .tsmp2(tsmp2), .cmp2_clk(cmp2_clk), .up2(up2), .dn2(dn2), .cm2(cm2),
    .az(az), .en(en), .amp(amp), .cs2(cs2), .cs1a(cs1a), .cs1b(cs1b),
    .fb1a(fb1a), .fb1b(fb1b), .rst2(rst2), .rst1a(rst1a), .rst1b(rst1b)
  );

  adc_analog analog (
    .vin(vin),
    .smp1(smp1), .tsmp1(tsmp1), .cmp1_clk(cmp1_clk), .up1(up1), .dn1(dn1), .cm1(cm1),
    .smp2(smp2), .tsmp2(tsmp2), .cmp2_clk(cmp2_clk), .up2(up2), .dn2(dn2), .cm2(cm2),
    .az(az), .en(en), .amp(amp), .cs2(cs2), .cs1a(cs1a), .cs1b(cs1b),
    .fb1a(fb1a), .fb1b(fb1b), .rst2(rst2), .rst1a(rst1a), .rst1b(rst1b),
    .cmp1(cmp1), .cmp2(cmp2)
  );

  // stimulus: a coherent sine, a DC level, or a DC staircase, in V differential
  string  mode;
  real    amplitude;
  real    level;
  real    level_from;
  real    level_to;
  integer bin;
  integer points;
  integer steps;
  integer per_step;
  integer settle;
  integer skip;
  integer count;
  integer coefficient;

  string  conversions_path;
  string  residue_path;
  integer conversions_file;
  integer residue_file;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "dc";
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("level=%f", level)) level = 0.0;
    if (!$value$plusargs("from=%f", level_from)) level_from = -0.72;
    if (!$value$plusargs("to=%f", level_to)) level_to = 0.72;
    if (!$value$plusargs("bin=%d", bin)) bin = 67;
    if (!$value$plusargs("points=%d", points)) points = 16384;
    if (!$value$plusargs("steps=%d", steps)) steps = 256;
    if (!$value$plusargs("per_step=%d", per_step)) per_step = 16;
    if (!$value$plusargs("settle=%d", settle)) settle = 4;
    if (!$value$plusargs("skip=%d", skip)) skip = 8;
    if (!$value$plusargs("count=%d", count)) count = mode == "staircase" ? steps * (settle + per_step) : points;
    if (!$value$plusargs("gain_coefficient=%d", coefficient)) coefficient = 851;
    gain_coefficient = 12'(coefficient);

    if (mode != "sine" && mode != "dc" && mode != "staircase") begin
      $display("model_tb: mode %s is not sine, dc or staircase", mode);
      $fatal(1);
    end

    if (!$value$plusargs("conversions=%s", conversions_path)) begin
      $display("model_tb: give +conversions=PATH");
      $fatal(1);
    end
    conversions_file = $fopen(conversions_path, "w");
    if (conversions_file == 0) begin
      $display("model_tb: cannot open %s", conversions_path);
      $fatal(1);
    end
    residue_file = 0;
    if ($value$plusargs("residue=%s", residue_path)) begin
      residue_file = $fopen(residue_path, "w");
      if (residue_file == 0) begin
        $display("model_tb: cannot open %s", residue_path);
        $fatal(1);
      end
    end
  end

  // clock and reset as in the transistor decks
  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    vin = 0.0;
    #100 rst_n = 1'b1;
  end

  always #(TICK / 2.0) clk = !clk;

  // periods since reset release; stage 1 of period p is sample p
  integer period;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) period <= 0;
    else if (core.tick == 5'd31) period <= period + 1;

  function automatic real input_at(integer sample);
    integer step;
    case (mode)
      "sine":
        return amplitude * $sin(6.283185307179586 * real'(bin) * real'(sample - skip) / real'(points));
      "staircase": begin
        step = (sample - skip) / (settle + per_step);
        if (step < 0) step = 0;
        if (step > steps - 1) step = steps - 1;
        return level_from + (level_to - level_from) * real'(step) / real'(steps - 1);
      end
      default:
        return level;
    endcase
  endfunction

  // the top plate opens in the middle of tick 7
  always @(posedge clk)
    if (rst_n && core.tick == 5'd6) vin <= input_at(period);

  // conversion record: the word in period p + 1 is sample p
  integer sample;
  integer position;
  integer word;
  integer stage1;

  always @(negedge clk)
    if (data_valid) begin
      sample = period - 1;
      if (sample >= skip) begin
        // a staircase is captured as a tester would, from data_out with gain_coefficient 64,
        // where the word is 512 D1 + D2 exactly
        if (mode == "staircase") begin
          position = (sample - skip) % (settle + per_step);
          word = int'($signed(data_out));
          stage1 = (word + 256) >>> 9;
          if (position >= settle)
            $fdisplay(conversions_file, "%0d %0d %0d", (sample - skip) / (settle + per_step),
                      stage1, word - 512 * stage1);
        end else begin
          $fdisplay(conversions_file, "%0d %0d %0d %0d", sample, core.d1_value, core.d2_value,
                    $signed(data_out));
        end
      end
      if (sample >= skip + count - 1) begin
        $fclose(conversions_file);
        if (residue_file != 0) $fclose(residue_file);
        $finish;
      end
    end

  // residue-stage output at the stage-2 sampling instant, for replays
  always @(negedge tsmp2)
    if (residue_file != 0) #1 $fdisplay(residue_file, "%0d %.6e", period, analog.residue_output);

endmodule
