`timescale 1ns/1ps

module control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp1,
  input  logic        cmp2,
  input  logic [11:0] gain_coefficient,
  output logic [15:0] data_out,
  output logic        data_valid,
  output logic        smp1,
  output logic        tsmp1,
  output logic        cmp1_clk,
  output logic [5:0]  up1,
  output logic [5:0]  dn1,
  output logic [5:0]  cm1,
  output logic        smp2,
  output logic        tsmp2,
  output logic        cmp2_clk,
  output logic [5:0]  up2,
  output logic [5:0]  dn2,
  output logic [5:0]  cm2,
  output logic        az,
  output logic        en,
  output logic        amp,
  output logic        cs2,
  output logic        cs1a,
  output logic        cs1b,
  output logic        fb1a,
  output logic        fb1b,
  output logic        rst2,
  output logic        rst1a,
  output logic        rst1b
);

  // reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // tick counter and period bookkeeping
  logic [4:0] tick;
  logic [4:0] next_tick;
  logic       odd_period;
  logic [1:0] periods;

  assign next_tick = tick + 5'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tick       <= 5'd0;
      odd_period <= 1'b0;
      periods    <= 2'd0;
    end else begin
      tick <= next_tick;
      if (next_tick == 5'd0) begin
        odd_period <= !odd_period;
        if (periods != 2'd3) periods <= periods + 2'd1;
      end
    end

  // decision edges
  logic [5:0] decide1;
  logic [5:0] decide2;

  always_comb
    for (int k = 0; k < 6; k++) begin
      decide1[k] = tick == 5'(9 + 2 * k);
      decide2[k] = tick == (k == 0 ? 5'd30 : 5'(2 * k - 2));
    end

  // stage-2 result of the previous sample
  logic stage2_valid;
  logic overload;
  logic share;

  assign stage2_valid = periods != 2'd0;
  assign overload     = &up2 || &dn2;
  assign share        = stage2_valid && !overload;

  // phase lines on the rising edge
  logic [5:0] up1_held;
  logic [5:0] dn1_held;
  logic [5:0] cm1_pending;
  logic [5:0] cm2_pending;
  logic       tsmp1_early;
  logic       tsmp2_early;
  logic [2:0] rst_pending;
  logic [2:0] rst_overload;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      smp1        <= 1'b1;
      tsmp1_early <= 1'b1;
      az          <= 1'b1;
      cmp1_clk    <= 1'b0;
      up1_held    <= 6'd0;
      dn1_held    <= 6'd0;
      cm1_pending <= 6'd0;
      smp2        <= 1'b0;
      // cdac2 top plates held at vcm in reset, because the native sharing switches conduct
      // while a plate floats near ground after power-up
      tsmp2_early <= 1'b1;
      cmp2_clk    <= 1'b0;
      up2         <= 6'd0;
      dn2         <= 6'd0;
      cm2_pending <= 6'h3f;
      en          <= 1'b0;
      amp         <= 1'b0;
      fb1a        <= 1'b0;
      fb1b        <= 1'b0;
      cs2         <= 1'b0;
      cs1a        <= 1'b0;
      cs1b        <= 1'b0;
      rst_pending <= 3'b111;
      rst_overload <= 3'b000;
    end else begin
      smp1        <= next_tick <= 5'd7;
      tsmp1_early <= next_tick <= 5'd6;
      az          <= next_tick <= 5'd6;
      cmp1_clk    <= next_tick >= 5'd9 && next_tick <= 5'd19 && next_tick[0];

      smp2        <= next_tick >= 5'd21 && next_tick <= 5'd28;
      tsmp2_early <= next_tick >= 5'd21 && next_tick <= 5'd26;
      cmp2_clk    <= next_tick == 5'd30 || (next_tick <= 5'd8 && !next_tick[0]);
      en          <= next_tick >= 5'd20 && next_tick <= 5'd28;
      amp         <= next_tick >= 5'd21 && next_tick <= 5'd28;

      for (int k = 0; k < 6; k++) begin
        if (next_tick == 5'd0) begin
          up1_held[k] <= 1'b0;
          dn1_held[k] <= 1'b0;
        end else if (decide1[k]) begin
          up1_held[k] <= cmp1;
          dn1_held[k] <= !cmp1;
        end

        if (next_tick == 5'd8)   cm1_pending[k] <= 1'b1;
        else if (decide1[k])     cm1_pending[k] <= 1'b0;

        if (next_tick == 5'd19) begin
          up2[k] <= 1'b0;
          dn2[k] <= 1'b0;
        end else if (decide2[k]) begin
          up2[k] <= cmp2;
          dn2[k] <= !cmp2;
        end

        // also cleared at 20, because bit 0 gets no decision in the first period after reset
        if (next_tick == 5'd29)                     cm2_pending[k] <= 1'b1;
        else if (decide2[k] || next_tick == 5'd20)  cm2_pending[k] <= 1'b0;
      end

      // error-feedback sets, set a on even periods
      fb1a  <= next_tick >= 5'd8 && next_tick <= 5'd28 && !odd_period;
      fb1b  <= next_tick >= 5'd8 && next_tick <= 5'd28 &&  odd_period;
      cs2   <= next_tick == 5'd10 && share;
      cs1a  <= next_tick == 5'd12 &&  odd_period && share;
      cs1b  <= next_tick == 5'd12 && !odd_period && share;

      // resets of set b, set a and C_RES2 after amplify, or in place of sharing on overload
      rst_pending  <= {next_tick >= 5'd29 && odd_period, next_tick >= 5'd29 && !odd_period,
                       next_tick >= 5'd29};
      rst_overload <= {next_tick == 5'd12 && !odd_period && !share,
                       next_tick == 5'd12 && odd_period && !share, next_tick == 5'd10 && !share};
    end

  // half-tick copies on the falling edge
  logic       tsmp1_late;
  logic       tsmp2_late;
  logic [5:0] cm1_late;
  logic [5:0] cm2_late;
  logic       cm2_reset;
  logic       stage1_kept;
  logic [2:0] rst_late;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      tsmp1_late  <= 1'b1;
      tsmp2_late  <= 1'b1;
      cm1_late    <= 6'd0;
      cm2_late    <= 6'h3f;
      cm2_reset   <= 1'b0;
      stage1_kept <= 1'b1;
      rst_late    <= 3'b111;
    end else begin
      tsmp1_late  <= tsmp1_early;
      tsmp2_late  <= tsmp2_early;
      cm1_late    <= cm1_pending & ~decide1;
      cm2_late    <= cm2_pending & ~decide2;
      cm2_reset   <= tick == 5'd19;
      stage1_kept <= tick != 5'd31;
      rst_late    <= rst_pending;
    end

  // Each of these lines joins rising-edge and falling-edge flops that never change on the
  // same edge, so the gate cannot glitch. A switch that takes over a node closes half a tick
  // after the one it replaces has opened, so that the driver skew never joins two sources.
  assign tsmp1 = tsmp1_early | tsmp1_late;
  assign tsmp2 = tsmp2_early | tsmp2_late;
  assign up1   = up1_held & {6{stage1_kept}};
  assign dn1   = dn1_held & {6{stage1_kept}};
  assign cm1   = cm1_pending & cm1_late;
  assign cm2   = {6{cm2_reset}} | (cm2_pending & cm2_late);
  assign {rst1b, rst1a, rst2} = rst_overload | (rst_pending & rst_late);

  // recombination
  logic [5:0]         stage1_code;
  logic signed [6:0]  d1_value;
  logic signed [5:0]  d2_value;
  logic signed [15:0] word;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                stage1_code <= 6'd0;
    else if (next_tick == 5'd0)  stage1_code <= up1_held;

  // bit weights 52 32 20 12 8 4 units in steps of 4 units
  assign d1_value = $signed({1'b0, 6'(13 * stage1_code[0] + 8 * stage1_code[1] + 5 * stage1_code[2]
                                      + 3 * stage1_code[3] + 2 * stage1_code[4] + stage1_code[5])})
                    - 7'sd16;
  assign d2_value = $signed({!up2[0], up2[1], up2[2], up2[3], up2[4], up2[5]});
  assign word     = 16'((d1_value * 22'sd32768 + d2_value * $signed({1'b0, gain_coefficient})) >>> 6);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      data_out   <= 16'd0;
      data_valid <= 1'b0;
    end else begin
      data_valid <= next_tick == 5'd10 && periods == 2'd3;
      if (next_tick == 5'd10 && periods == 2'd3) data_out <= word;
    end

endmodule
