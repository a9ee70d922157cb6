`timescale 1ns/1ps

module reset_tb;

  localparam real HALF_TICK = 15.625;
  localparam int  OUTPUTS = 70;
  localparam int  SHOWN = 20;
  localparam int  STDERR = 32'h8000_0002;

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

  // comparator answers from a fixed seed, changed on the falling edge
  integer seed = 20240611;
  integer draw;

  always @(negedge clk) begin
    draw = $random(seed);
    cmp1 = draw[0];
    cmp2 = draw[1];
  end

  wire [OUTPUTS-1:0] outputs = {data_out, data_valid, smp1, tsmp1, cmp1_clk, up1, dn1, cm1,
                                smp2, tsmp2, cmp2_clk, up2, dn2, cm2, az, en, amp, cs2, cs1a, cs1b,
                                fb1a, fb1b, rst2, rst1a, rst1b};

  // tick 0 of period 0 begins at the second rising edge after release
  logic checking = 1'b0;
  int   edges_since_release = -1;
  int   unknown_outputs = 0;
  int   clocks_checked = 0;
  int   resets = 0;
  int   shown = 0;

  task automatic check(input string edge_name);
    int unknown = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i])) unknown++;
    unknown_outputs += unknown;
    if (unknown > 0 && shown < SHOWN) begin
      shown++;
      $fdisplay(STDERR, "unknown output bits at %0.3f ns (%s edge): %b", $realtime, edge_name, outputs);
    end
  endtask

  always @(posedge clk) begin
    if (rst_n && edges_since_release >= 0) edges_since_release++;
    #1;
    if (checking) begin
      clocks_checked++;
      check("rising");
    end
  end

  always @(negedge clk) begin
    #1;
    if (checking) check("falling");
  end

  // rst_n falls a quarter tick into the given tick (x.5 is its second half) and is held for hold_ns
  task automatic reset_at(input int period, input real at_tick, input real hold_ns);
    int edge_count = 2 + 32 * period + int'($floor(at_tick));
    wait (edges_since_release == edge_count);
    #(2.0 * HALF_TICK * (at_tick - $floor(at_tick)) + 0.5 * HALF_TICK);
    rst_n = 1'b0;
    resets++;
    edges_since_release = -1;
    #(hold_ns);
    rst_n = 1'b1;
    edges_since_release = 0;
  endtask

  // ticks in every group of a conversion: sampling, search, tick 20, amplify, reset of the sets
  real reset_tick [12] = '{2.0, 7.5, 8.5, 13.0, 19.5, 20.0, 20.5, 24.0, 28.5, 29.0, 30.5, 31.5};
  int  reset_period [12] = '{0, 1, 2, 3, 4, 1, 2, 5, 3, 6, 2, 3};
  real reset_hold [12] = '{62.5, 93.75, 31.25, 5.0, 125.0, 62.5, 45.0, 31.25, 78.125, 62.5, 5.0, 90.0};

  initial begin
    #(6.0 * HALF_TICK + 3.0);
    rst_n = 1'b1;
    resets++;
    edges_since_release = 0;
    checking = 1'b1;

    foreach (reset_tick[i]) reset_at(reset_period[i], reset_tick[i], reset_hold[i]);
    repeat (4 * 32) @(posedge clk);
    #2;

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("resets = %0d", resets);
    $display("clocks_checked = %0d", clocks_checked);
    $finish(0);
  end

endmodule
