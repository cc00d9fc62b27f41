`timescale 1ns / 1ps

module reset_tb;

  localparam realtime PERIOD = 1000.0;
  localparam realtime SETTLE = 5.0;
  localparam realtime STEP = 50.0;

  logic clk, pg, in;
  wire ready, gated_n;

  sequencer dut (
    .clk(clk),
    .pg(pg),
    .in(in),
    .ready(ready),
    .gated_n(gated_n)
  );

  int unsigned checks = 0;
  int unsigned failures = 0;
  bit watching = 0;

  task automatic fail(input string point);
    failures++;
    $display("FAIL %t %s: ready %b gated_n %b (pg %b, clk %b, in %b)", $realtime, point, ready, gated_n, pg, clk, in);
  endtask

  task automatic expect_outputs(input string point, input logic want_ready, input logic want_gated_n);
    checks++;
    if (ready !== want_ready || gated_n !== want_gated_n)
      fail(point);
  endtask

  // UNKNOWN OUTPUT MONITOR
  // Every change of an output after the first settling time is checked, so a passing X or Z
  // between two sampling points fails too. Each output is tested on its own, because Icarus 13
  // returns 1 from $isunknown of a concatenation even when every bit is known.
  always @(ready or gated_n)
    if (watching) begin
      checks++;
      if ($isunknown(ready) || $isunknown(gated_n))
        fail("output change");
    end

  logic [3:0] levels = 4'b01xz;

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // CLEAR WITH UNKNOWN INPUTS
    // pg comes up from X at 1 ns rather than being low at time zero. A level held from time
    // zero gives the RTL's clear no edge, so the flops would stay X until the first clock edge,
    // and whether an assignment at time zero is seen depends on process order.
    pg = 1'bx;
    in = 1'bx;
    clk = 1'bz;
    #1 pg = 0;
    #(SETTLE);
    expect_outputs("time zero", 0, 1);
    watching = 1;

    // Every pair of levels on in and clk, both orders, so clk sees edges from and to X and Z.
    for (int first = 0; first < 4; first++)
      for (int second = 0; second < 4; second++) begin
        clk = levels[3 - first];
        in = levels[3 - second];
        #(STEP);
        expect_outputs("clear held", 0, 1);
        clk = levels[3 - second];
        in = levels[3 - first];
        #(STEP);
        expect_outputs("clear held", 0, 1);
      end

    // RELEASE
    in = 0;
    clk = 0;
    #(PERIOD / 2);
    pg = 1;
    for (int cycle = 0; cycle < 6; cycle++) begin
      #(PERIOD / 2) clk = 1;
      #(SETTLE);
      expect_outputs("release", cycle >= 1, !(in && cycle >= 1));
      #(200 - SETTLE) in = !in;
      #(SETTLE);
      expect_outputs("release", cycle >= 1, !(in && cycle >= 1));
      #(PERIOD / 2 - 200 - SETTLE) clk = 0;
    end

    // CLEAR AGAIN
    #(300) pg = 0;
    #(SETTLE);
    expect_outputs("pg fell", 0, 1);
    in = 1'bx;
    clk = 1'bx;
    #(STEP);
    expect_outputs("clear with unknown inputs", 0, 1);
    in = 1'bz;
    clk = 1;
    #(STEP);
    expect_outputs("clear with unknown inputs", 0, 1);

    $display("END reset_tb: failures %0d, checks %0d", failures, checks);
    $finish;
  end

endmodule
