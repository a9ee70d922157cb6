`timescale 1ns/1ps

// Ports are ascending so that element i of each d_cosim vector is bit i here.
// The Icarus shim of ngspice-45 hangs on a port wider than 32 bits, so the
// 53 phase lines leave in two vectors.
module control_cosim (
  input  wire [0:3]   in,
  output wire [0:31]  out_low,
  output wire [32:52] out_high
);

  // a bridge input between thresholds arrives as x, which must not make an edge
  wire clk   = in[0] === 1'b1;
  wire rst_n = in[1] === 1'b1;
  wire cmp1  = in[2] === 1'b1;
  wire cmp2  = in[3] === 1'b1;

  reg [11:0] gain_coefficient;
  string     conversions_path;
  integer    conversions_file;
  string     decisions_path;
  integer    decisions_file;
  integer    sample;

  initial begin
    sample = 2;
    if (!$value$plusargs("gain_coefficient=%d", gain_coefficient)) gain_coefficient = 12'd851;
    conversions_file = 0;

    // ngspice rewrites name=word inside a .model string, so decks pass +conversions+PATH
    if ($value$plusargs("conversions=%s", conversions_path)
        || $value$plusargs("conversions+%s", conversions_path)) begin
      conversions_file = $fopen(conversions_path, "w");
      if (conversions_file == 0) $display("control_cosim: cannot open %s", conversions_path);
    end
    decisions_file = 0;
    if ($value$plusargs("decisions=%s", decisions_path)
        || $value$plusargs("decisions+%s", decisions_path)) begin
      decisions_file = $fopen(decisions_path, "w");
      if (decisions_file == 0) $display("control_cosim: cannot open %s", decisions_path);
    end
  end

  wire [15:0] data_out;
  wire        data_valid;
  wire        smp1, tsmp1, cmp1_clk, smp2, tsmp2, cmp2_clk;
  wire [5:0]  up1, dn1, cm1, up2, dn2, cm2;
  wire        az, en, amp, cs2, cs1a, cs1b, fb1a, fb1b, rst2, rst1a, rst1b;

  control logic_core (
    .clk(clk), .rst_n(rst_n), .cmp1(cmp1), .cmp2(cmp2),
    .gain_coefficient(gain_coefficient),
    .data_out(data_out), .data_valid(data_valid),
    .smp1(smp1), .tsmp1(tsmp1), .cmp1_clk(cmp1_clk), .up1(up1), .dn1(dn1), .cm1(cm1),
    .smp2(smp2), .tsmp2(tsmp2), .cmp2_clk(cmp2_clk), .up2(up2), .dn2(dn2), .cm2(cm2),
    .az(az), .en(en), .amp(amp), .cs2(cs2), .cs1a(cs1a), .cs1b(cs1b),
    .fb1a(fb1a), .fb1b(fb1b), .rst2(rst2), .rst1a(rst1a), .rst1b(rst1b)
  );

  // phase lines in bridge order
  reg [0:52] lines;

  always @* begin
    lines[0]  = smp1;
    lines[1]  = tsmp1;
    lines[2]  = cmp1_clk;
    for (int k = 0; k < 6; k++) begin
      lines[3 + k]  = up1[k];
      lines[9 + k]  = dn1[k];
      lines[15 + k] = cm1[k];
      lines[24 + k] = up2[k];
      lines[30 + k] = dn2[k];
      lines[36 + k] = cm2[k];
    end
    lines[21] = smp2;
    lines[22] = tsmp2;
    lines[23] = cmp2_clk;
    lines[42] = az;
    lines[43] = en;
    lines[44] = amp;
    lines[45] = cs2;
    lines[46] = cs1a;
    lines[47] = cs1b;
    lines[48] = fb1a;
    lines[49] = fb1b;
    lines[50] = rst2;
    lines[51] = rst1a;
    lines[52] = rst1b;
  end

  assign out_low  = lines[0:31];
  assign out_high = lines[32:52];

  // conversion record, numbered by sample after reset (the first word is sample 2)
  always @(negedge clk or negedge rst_n)
    if (!rst_n) sample <= 2;
    else if (data_valid) begin
      if (conversions_file != 0) begin
        $fdisplay(conversions_file, "%0d %0d %0d %0d", sample, logic_core.d1_value,
                  logic_core.d2_value, $signed(data_out));
        $fflush(conversions_file);
      end
      sample <= sample + 1;
    end

  // raw decisions of every sample from the first, for replays in the model: stage 1 and
  // stage 2 of sample p are both known when the word of period p + 1 is formed
  always @(posedge clk)
    if (rst_n && decisions_file != 0 && logic_core.reset_n && logic_core.tick == 5'd9
        && logic_core.periods != 2'd0) begin
      $fdisplay(decisions_file, "%0d %0d", logic_core.stage1_code, logic_core.up2);
      $fflush(decisions_file);
    end

endmodule
