`timescale 1ns/1ps

module adc_analog (
  input  real        vin,
  input  logic       smp1,
  input  logic       tsmp1,
  input  logic       cmp1_clk,
  input  logic [5:0] up1,
  input  logic [5:0] dn1,
  input  logic [5:0] cm1,
  input  logic       smp2,
  input  logic       tsmp2,
  input  logic       cmp2_clk,
  input  logic [5:0] up2,
  input  logic [5:0] dn2,
  input  logic [5:0] cm2,
  input  logic       az,
  input  logic       en,
  input  logic       amp,
  input  logic       cs2,
  input  logic       cs1a,
  input  logic       cs1b,
  input  logic       fb1a,
  input  logic       fb1b,
  input  logic       rst2,
  input  logic       rst1a,
  input  logic       rst1b,
  output logic       cmp1,
  output logic       cmp2
);

  // block figures, nominal until a parameter file gives this corner's runs
  real gain;
  real coefficient_a;
  real coefficient_k1;
  real residue_offset;
  real stage1_weight [6];
  real stage1_offset;
  real stage2_offset;
  real stage2_lsb;
  real output_limit;

  // named noise terms in V rms, each where it enters the signal path
  real noise_sampling;
  real noise_auto_zero;
  real noise_ring_amplifier;
  real noise_cres2;
  real noise_cres1;
  real noise_comparator1;
  real noise_comparator2;

  // replayed decisions
  integer replay_file;
  logic   replaying;
  logic [5:0] replay_stage1;
  logic [5:0] replay_stage2;
  real        replay_residue;

  longint unsigned state;

  initial begin
    string path;
    integer file;
    integer count;
    string name;
    real value;
    longint seed;

    gain           = 16.0;
    coefficient_a  = 1.9488;
    coefficient_k1 = 1.030;
    residue_offset = 0.0;
    foreach (stage1_weight[k]) stage1_weight[k] = 0.025 * real'(nominal_weight(k));
    stage1_offset  = 0.0;
    stage2_offset  = 0.0;
    stage2_lsb     = 1.6 / 77.0;
    output_limit   = 1.4;
    noise_sampling       = 0.0;
    noise_auto_zero      = 0.0;
    noise_ring_amplifier = 0.0;
    noise_cres2          = 0.0;
    noise_cres1          = 0.0;
    noise_comparator1    = 0.0;
    noise_comparator2    = 0.0;
    seed = 1;

    // one "name value" a line
    if ($value$plusargs("params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("adc_analog: cannot open parameter file %s", path);
        $fatal(1);
      end
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count != 2) begin
          if ($feof(file)) break;
          $display("adc_analog: %s holds a line that is not 'name value'", path);
          $fatal(1);
        end
        case (name)
          "gain":                 gain = value;
          "a":                    coefficient_a = value;
          "k1":                   coefficient_k1 = value;
          "residue_offset_v":     residue_offset = value;
          "weight0_v":            stage1_weight[0] = value;
          "weight1_v":            stage1_weight[1] = value;
          "weight2_v":            stage1_weight[2] = value;
          "weight3_v":            stage1_weight[3] = value;
          "weight4_v":            stage1_weight[4] = value;
          "weight5_v":            stage1_weight[5] = value;
          "comparator1_offset_v": stage1_offset = value;
          "comparator2_offset_v": stage2_offset = value;
          "stage2_lsb_v":         stage2_lsb = value;
          "noise_sampling_v":     noise_sampling = value;
          "noise_auto_zero_v":    noise_auto_zero = value;
          "noise_ring_amplifier_v": noise_ring_amplifier = value;
          "noise_cres2_v":        noise_cres2 = value;
          "noise_cres1_v":        noise_cres1 = value;
          "noise_comparator1_v":  noise_comparator1 = value;
          "noise_comparator2_v":  noise_comparator2 = value;
          "seed":                 seed = longint'(value);
          default: begin
            $display("adc_analog: unknown parameter %s in %s", name, path);
            $fatal(1);
          end
        endcase
      end
      $fclose(file);
    end

    // a zero state would stick
    state = 64'h9e3779b97f4a7c15 ^ longint'(seed);
    if (state == 0) state = 1;

    replaying = 1'b0;
    replay_file = 0;
    if ($value$plusargs("replay=%s", path)) begin
      replay_file = $fopen(path, "r");
      if (replay_file == 0) begin
        $display("adc_analog: cannot open decision file %s", path);
        $fatal(1);
      end
      replaying = 1'b1;
    end
  end

  function automatic int nominal_weight(int k);
    case (k)
      0: return 13;
      1: return 8;
      2: return 5;
      3: return 3;
      4: return 2;
      default: return 1;
    endcase
  endfunction

  // xorshift64* and Box-Muller, so that a seed gives the same draws on any simulator
  function automatic real uniform();
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    return (real'((state * 64'h2545f4914f6cdd1d) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal(real sigma);
    real u1;
    real u2;
    if (sigma == 0.0) return 0.0;
    u1 = uniform();
    u2 = uniform();
    return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real clip(real value, real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  // stage 1: sampled input, DAC level, fed-back -k1 e2[n-2] on the top plates
  real sampled;
  real auto_zero_error;
  real cres2;
  real cres1 [2];

  function automatic real stage1_level();
    real level;
    level = 0.0;
    for (int k = 0; k < 6; k++)
      if (up1[k])      level += stage1_weight[k];
      else if (dn1[k]) level -= stage1_weight[k];
    return level;
  endfunction

  function automatic real top_plate_residue();
    real fed_back;
    fed_back = fb1a ? cres1[0] : (fb1b ? cres1[1] : 0.0);
    return sampled - stage1_level() - coefficient_k1 * fed_back / gain;
  endfunction

  always @(negedge tsmp1) sampled = vin + normal(noise_sampling);

  always @(negedge az) auto_zero_error = normal(noise_auto_zero);

  // A replay reads, a conversion at a time when the top plate opens, the stage-1 and stage-2
  // decisions of a transistor run and its residue-stage output. The error fed back is taken from
  // that output, because with every decision fixed the feedback recursion (poles of modulus
  // sqrt(k1)) would grow any difference between the two outputs from one period to the next.
  always @(negedge tsmp1)
    if (replaying) begin
      integer count;
      integer word1;
      integer word2;
      real    residue;
      // a record ends with the sample whose word left last, so the samples after it decide 0
      count = $feof(replay_file) ? -1 : $fscanf(replay_file, "%d %d %f\n", word1, word2, residue);
      if (count == 3) begin
        replay_stage1 = 6'(word1);
        replay_stage2 = 6'(word2);
        replay_residue = residue;
      end else if (count == -1 || $feof(replay_file)) begin
        replay_stage1 = 6'd0;
        replay_stage2 = 6'd0;
        replay_residue = 0.0;
      end else begin
        $display("adc_analog: the decision file holds a garbled line");
        $fatal(1);
      end
    end

  // each decision takes the first undecided bit of the replayed word
  function automatic int pending_bit(logic [5:0] up, logic [5:0] dn);
    for (int k = 0; k < 6; k++)
      if (!up[k] && !dn[k]) return k;
    return 5;
  endfunction

  always @(posedge cmp1_clk)
    if (replaying) cmp1 = replay_stage1[pending_bit(up1, dn1)];
    else           cmp1 = top_plate_residue() + stage1_offset + normal(noise_comparator1) > 0.0;

  // residue stage: G e1 plus a e2[n-1] from C_RES2, taken when the CDAC2 top plate opens
  real residue_output;

  always @(negedge tsmp2)
    residue_output = clip(gain * (top_plate_residue() + auto_zero_error) + coefficient_a * cres2
                          + residue_offset + normal(noise_ring_amplifier), output_limit);

  // stage 2: binary search on its 77-unit span, 64 units switched
  function automatic real stage2_level();
    real level;
    level = 0.0;
    for (int k = 0; k < 6; k++)
      if (up2[k])      level += stage2_lsb * real'(32 >> k) / 2.0;
      else if (dn2[k]) level -= stage2_lsb * real'(32 >> k) / 2.0;
    return level;
  endfunction

  // the replayed stage-2 word belongs to the conversion held by stage 2, one behind stage 1
  logic [5:0] replay_held;
  real        replay_residue_held;

  always @(negedge tsmp2) begin
    replay_held = replay_stage2;
    replay_residue_held = replay_residue;
  end

  function automatic real shared_error();
    return (replaying ? replay_residue_held : residue_output) - stage2_level();
  endfunction

  always @(posedge cmp2_clk)
    if (replaying) cmp2 = replay_held[pending_bit(up2, dn2)];
    else           cmp2 = residue_output - stage2_level() + stage2_offset + normal(noise_comparator2) > 0.0;

  // charge sharing stores e2 with the sampling noise of each capacitor pair; reset clears it
  always @(negedge cs2)  cres2    = shared_error() + normal(noise_cres2);
  always @(negedge cs1a) cres1[0] = shared_error() + normal(noise_cres1);
  always @(negedge cs1b) cres1[1] = shared_error() + normal(noise_cres1);
  always @(posedge rst2)  cres2    = 0.0;
  always @(posedge rst1a) cres1[0] = 0.0;
  always @(posedge rst1b) cres1[1] = 0.0;

  initial begin
    sampled = 0.0;
    auto_zero_error = 0.0;
    residue_output = 0.0;
    cres2 = 0.0;
    cres1[0] = 0.0;
    cres1[1] = 0.0;
    cmp1 = 1'b0;
    cmp2 = 1'b0;
    replay_stage1 = 6'd0;
    replay_stage2 = 6'd0;
    replay_held = 6'd0;
    replay_residue = 0.0;
    replay_residue_held = 0.0;
  end

endmodule
