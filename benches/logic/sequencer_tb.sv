`timescale 1ns / 1ps

module sequencer_tb;

  localparam int SEED = 1;
  localparam int CYCLES = 10000;
  localparam realtime PERIOD = 1000.0;  // 1 MHz bench clock
  localparam realtime HALF = PERIOD / 2;
  localparam realtime SETTLE = 5.0;     // the kit models add 1 ns a cell under UNIT_DELAY
  localparam realtime SAMPLE = 37.0;    // not a divisor of the period, so samples walk every phase

  // pg edges are kept this far from every clock edge, because a pg edge inside the flops'
  // recovery or removal window may release one cycle early or late, and the reference
  // cannot tell which.
  localparam realtime GUARD = 20.0;

  logic clk, pg, in;
  wire ready, gated_n;

  sequencer dut (
    .clk(clk),
    .pg(pg),
    .in(in),
    .ready(ready),
    .gated_n(gated_n)
  );

  // REFERENCE MODEL
  // Counts rising clock edges, and releases once two have passed since pg last rose.
  int unsigned rising_edges = 0;
  int unsigned edges_at_pg = 0;
  int unsigned releases = 0;

  always @(posedge clk) begin
    rising_edges++;
    if (pg === 1'b1 && rising_edges - edges_at_pg == 2)
      releases++;
  end

  always @(posedge pg)
    edges_at_pg = rising_edges;

  function automatic logic expected_ready();
    return pg === 1'b1 && rising_edges - edges_at_pg >= 2;
  endfunction

  // CHECKS
  int unsigned checks = 0;
  int unsigned failures = 0;
  realtime last_change = 0.0;
  bit finished = 0;

  always @(clk or pg or in)
    last_change = $realtime;

  function automatic bit settled();
    return $realtime - last_change >= SETTLE;
  endfunction

  task automatic fail(input string point);
    failures++;
    $display("FAIL %t %s: ready %b gated_n %b, expected %b %b (pg %b, in %b)",
             $realtime, point, ready, gated_n, expected_ready(), !(in && expected_ready()), pg, in);
  endtask

  task automatic check_ready(input string point);
    checks++;
    if (ready !== expected_ready())
      fail(point);
  endtask

  task automatic check(input string point);
    checks++;
    if (ready !== expected_ready() || gated_n !== !(in && expected_ready()))
      fail(point);
  endtask

  // ready depends on clk and pg alone, whose edges are guarded, so these two checks need
  // no quiet time on in.
  always @(posedge clk) begin
    #(SETTLE);
    check_ready("after clock edge");
  end

  always @(negedge pg) begin
    #(SETTLE);
    check_ready("after pg fell");
  end

  initial begin : sampler
    #(SAMPLE / 2);
    while (!finished) begin
      if (settled())
        check("sample");
      #(SAMPLE);
    end
  end

  // STIMULUS
  int clock_seed = SEED;
  int pg_seed = SEED + 1;
  int in_seed = SEED + 2;
  realtime grid_start = 0.0;
  int unsigned cycles_run = 0;
  int unsigned gated_cycles = 0;
  int unsigned pg_pulses = 0;
  int unsigned short_pulses = 0;
  int unsigned one_cycle_pulses = 0;
  bit clock_done = 0;

  function automatic int unsigned clock_draw(input int unsigned range);
    return $unsigned($random(clock_seed)) % range;
  endfunction

  function automatic int unsigned pg_draw(input int unsigned range);
    return $unsigned($random(pg_seed)) % range;
  endfunction

  function automatic int unsigned in_draw(input int unsigned range);
    return $unsigned($random(in_seed)) % range;
  endfunction

  // Lengths of pg's high and low spells, from 10 ns to 30 periods.
  function automatic realtime pg_length();
    int unsigned kind = pg_draw(100);
    if (kind < 20)
      return 10.0 + pg_draw(int'(PERIOD * 900)) / 1000.0;
    if (kind < 35)
      return PERIOD;
    if (kind < 60)
      return PERIOD + pg_draw(int'(PERIOD * 2000)) / 1000.0;
    return 3 * PERIOD + pg_draw(int'(PERIOD * 27000)) / 1000.0;
  endfunction

  // Stretches a delay so that it ends at least GUARD from a clock edge of the grid.
  function automatic realtime guarded(input realtime delay);
    realtime at = $realtime + delay - grid_start;
    realtime phase = at - HALF * $floor(at / HALF);
    if (phase < GUARD)
      return delay + GUARD - phase;
    if (phase > HALF - GUARD)
      return delay + HALF - phase + GUARD;
    return delay;
  endfunction

  task automatic toggle_in();
    if (settled())
      check("before in edge");
    in = !in;
    #(SETTLE);
    if (settled())
      check("after in edge");
  endtask

  // Short gaps give bursts of edges on in, long ones leave whole cycles quiet.
  initial begin : in_driver
    in = 0;
    while (!finished) begin
      if (in_draw(4) == 0)
        #(1.0 + in_draw(30000) / 1000.0);
      else
        #(1.0 + in_draw(1500000) / 1000.0);
      toggle_in();
    end
  end

  task automatic run_clock();
    int unsigned stopped = 0;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      if (stopped == 0 && clock_draw(100) == 0)
        stopped = 1 + clock_draw(20);
      if (stopped > 0) begin
        stopped--;
        gated_cycles++;
      end else begin
        clk = 1;
      end
      #(HALF);
      clk = 0;
      #(HALF);
      cycles_run++;
    end
    clock_done = 1;
  endtask

  task automatic run_pg();
    realtime rose_at = 0.0;
    while (!clock_done) begin
      #(guarded(pg_length()));
      if (clock_done)
        break;
      pg = !pg;
      if (pg) begin
        rose_at = $realtime;
      end else begin
        pg_pulses++;
        if ($realtime - rose_at < PERIOD)
          short_pulses++;
        else if ($realtime - rose_at < PERIOD + 2 * GUARD)
          one_cycle_pulses++;
      end
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // POWER-UP
    // pg comes up from X at 1 ns, because a level held from time zero gives the RTL's clear
    // no edge, and an assignment at time zero is seen or not depending on process order.
    clk = 0;
    pg = 1'bx;
    #1 pg = 0;

    // NO CLOCK
    // pg rises with the clock stopped low, then one edge is given and the clock held high.
    #(199);
    pg = 1;
    #(20 * PERIOD);
    clk = 1;
    #(10 * PERIOD);
    clk = 0;
    #(10 * PERIOD);
    clk = 1;
    #(3 * PERIOD + 300);

    // CLEAR WITHOUT A CLOCK
    pg = 0;
    #(2 * PERIOD);
    clk = 0;
    #(PERIOD - 200);

    // RANDOM PATTERNS
    grid_start = $realtime;
    fork
      run_clock();
      run_pg();
    join

    // END
    if (pg)
      #(guarded(300)) pg = 0;
    #(3 * PERIOD);
    finished = 1;
    $display("END sequencer_tb: failures %0d, checks %0d, cycles %0d, gated cycles %0d, releases %0d, pg pulses %0d, shorter than a cycle %0d, one cycle %0d",
             failures, checks, cycles_run, gated_cycles, releases, pg_pulses, short_pulses, one_cycle_pulses);
    $finish;
  end

endmodule
