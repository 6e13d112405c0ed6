module aegcsa_sequencer_tb;

  localparam longint PERIOD = 1000;
  localparam longint FIRST_EDGE = 500;
  localparam int HIGH_CYCLES = 20;
  localparam int CODE_CYCLES = 40;
  localparam int SEQUENCE_CYCLES = 600;
  localparam int RESET_FIRST = 31;
  localparam int RESET_LAST = 38;
  localparam int EDGES = 16384;

  // TEST_EN lows taken during code 8, with the number of rising clock edges that
  // each one spans. A low that spans no edge is never sampled and must be ignored.
  localparam longint LOW_WIDTH [9] = '{300, 300, 300, 1000, 1000, 1000, 2500, 2500, 2500};
  localparam longint LOW_PHASE [9] = '{100, 450, 800, 100, 450, 800, 100, 450, 800};
  localparam int LOW_EDGES [9] = '{0, 0, 1, 1, 1, 1, 2, 2, 3};

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic       pd_rst_in = 1'b0;
  logic       clock_run = 1'b1;
  logic [3:0] inj;
  logic       done;
  logic       pd_rst;

  int         edge_index;
  int         checks;
  int         failures;
  int         off_edge;
  logic [3:0] inj_seen [EDGES];
  logic       done_seen [EDGES];
  logic       pd_rst_seen [EDGES];
  logic [3:0] inj_expected [EDGES];
  logic       done_expected [EDGES];
  logic       pd_rst_expected [EDGES];

  aegcsa_sequencer sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .test_en   (test_en),
    .pd_rst_in (pd_rst_in),
    .inj       (inj),
    .done      (done),
    .pd_rst    (pd_rst)
  );

  // 1 MHz clock, rising edges at 0.5 us + n us as in the analog benches; clock_run low
  // stops it while the edge slots go on counting
  initial begin
    edge_index = -1;
    #(FIRST_EDGE);
    forever begin
      edge_index++;
      clk = clock_run;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // outputs held after each rising edge, read at the falling edge
  always @(negedge clk) begin
    if (edge_index >= EDGES) $fatal(1, "bench ran past %0d clock edges", EDGES);
    inj_seen[edge_index] <= inj;
    done_seen[edge_index] <= done;
    pd_rst_seen[edge_index] <= pd_rst;
  end

  // every output change outside reset must fall on a rising clock edge
  always @(inj or done) begin
    if (rst_n && ($time - FIRST_EDGE) % PERIOD != 0) off_edge++;
  end

  function automatic longint edge_time(int index);
    return FIRST_EDGE + longint'(index) * PERIOD;
  endfunction

  function automatic int edge_after(longint when);
    return int'((when - FIRST_EDGE) / PERIOD) + 1;
  endfunction

  /* verilator lint_off ZERODLY */
  task automatic wait_until(longint when);
    if (when > $time) #(when - $time);
  endtask
  /* verilator lint_on ZERODLY */

  task automatic check(string name, int index, bit passed, string detail);
    checks++;
    if (passed) begin
      $display("check %s cycle %0d pass", name, index);
    end else begin
      failures++;
      $display("check %s cycle %0d fail %s", name, index, detail);
    end
  endtask

  // expectations

  task automatic expect_idle(int first, int last);
    for (int index = first; index < last; index++) begin
      inj_expected[index] = '0;
      done_expected[index] = 1'b0;
      pd_rst_expected[index] = pd_rst_in;
    end
  endtask

  task automatic expect_sequence(int start, int last);
    for (int index = start; index < last; index++) begin
      int step = index - start;
      inj_expected[index] = '0;
      done_expected[index] = step >= SEQUENCE_CYCLES;
      pd_rst_expected[index] = step < SEQUENCE_CYCLES && step % CODE_CYCLES >= RESET_FIRST &&
                               step % CODE_CYCLES <= RESET_LAST;
      if (step < SEQUENCE_CYCLES && step % CODE_CYCLES < HIGH_CYCLES)
        inj_expected[index] = 4'(step / CODE_CYCLES + 1);
    end
  endtask

  // test mode holds the detector reset for its first two cycles and arms it one cycle before code 1
  task automatic expect_arming(int start);
    pd_rst_expected[start - 3] = 1'b1;
    pd_rst_expected[start - 2] = 1'b1;
    pd_rst_expected[start - 1] = 1'b0;
  endtask

  // checks on what was seen

  function automatic string seen(int index);
    return $sformatf("inj %0d done %0d pd_rst %0d", inj_seen[index], done_seen[index], pd_rst_seen[index]);
  endfunction

  task automatic check_value(string name, int index, logic [3:0] inj_wanted, logic done_wanted);
    check(name, index, inj_seen[index] == inj_wanted && done_seen[index] == done_wanted,
          $sformatf("%s, expected inj %0d done %0d", seen(index), inj_wanted, done_wanted));
  endtask

  task automatic check_trace(string name, int first, int last);
    int miss = -1;
    for (int index = last - 1; index >= first; index--)
      if (inj_seen[index] != inj_expected[index] || done_seen[index] != done_expected[index] ||
          pd_rst_seen[index] != pd_rst_expected[index]) miss = index;
    if (miss < 0) check(name, last - 1, 1'b1, "");
    else check(name, miss, 1'b0, $sformatf("%s, expected inj %0d done %0d pd_rst %0d", seen(miss),
                                           inj_expected[miss], done_expected[miss], pd_rst_expected[miss]));
  endtask

  // latency in ns from a pin change to the first edge at which the outputs match
  task automatic check_latency(string name, longint from, bit want_done, logic [3:0] want_inj, longint cycles);
    int index = edge_after(from);
    while (index < edge_index && !(done_seen[index] == want_done && inj_seen[index] == want_inj)) index++;
    check(name, index, edge_time(index) - from >= (cycles - 1) * PERIOD && edge_time(index) - from <= cycles * PERIOD,
          $sformatf("%0d ns after the pin, expected %0d to %0d cycles", edge_time(index) - from, cycles - 1, cycles));
  endtask

  task automatic check_edges(string name);
    check(name, edge_index, off_edge == 0, $sformatf("%0d output changes between clock edges", off_edge));
    off_edge = 0;
  endtask

  // scenarios

  task automatic reset_and_start(longint rise_phase, output int start, output longint rise);
    int base = edge_index + 1;
    wait_until(edge_time(base) + 300);
    rst_n = 1'b0;
    test_en = 1'b0;
    wait_until(edge_time(base + 2) + 300);
    rst_n = 1'b1;
    rise = edge_time(base + 5) + rise_phase;
    wait_until(rise);
    test_en = 1'b1;
    start = edge_after(rise) + 4;
    expect_idle(base, start);
    expect_arming(start);
  endtask

  task automatic full_sequence();
    int start, last, clear;
    longint rise, fall;

    reset_and_start(250, start, rise);
    fall = edge_time(start + SEQUENCE_CYCLES + 30) + 700;
    clear = edge_after(fall) + 2;
    last = clear + 8;
    expect_sequence(start, clear);
    expect_idle(clear, last);
    wait_until(fall);
    test_en = 1'b0;
    wait_until(edge_time(last) + 600);

    check_latency("full_start_latency", rise, 1'b0, 4'd1, 5);
    for (int code = 1; code <= 15; code++) begin
      int high = start + (code - 1) * CODE_CYCLES;
      int low = high + HIGH_CYCLES;
      check(.name($sformatf("full_code_%02d_rise", code)), .index(high),
            .passed(inj_seen[high - 1] == 0 && inj_seen[high] == 4'(code)),
            .detail($sformatf("inj %0d then %0d, expected 0 then %0d", inj_seen[high - 1], inj_seen[high], code)));
      check(.name($sformatf("full_code_%02d_fall", code)), .index(low),
            .passed(inj_seen[low - 1] == 4'(code) && inj_seen[low] == 0),
            .detail($sformatf("inj %0d then %0d, expected %0d then 0", inj_seen[low - 1], inj_seen[low], code)));
    end
    check_latency("full_done_latency", rise + SEQUENCE_CYCLES * PERIOD, 1'b1, 4'd0, 5);
    check_value("full_done_before", start + SEQUENCE_CYCLES - 1, 4'd0, 1'b0);
    begin
      int held = start + SEQUENCE_CYCLES;
      while (held < clear && done_seen[held] && inj_seen[held] == 0) held++;
      check("full_done_held", held, held == clear, $sformatf("%s before test_en fell", seen(held)));
    end
    check_latency("full_clear_latency", fall, 1'b0, 4'd0, 3);
    check_trace("full_trace", start - 3, last);
    check_edges("full_edges_on_clock");
  endtask

  task automatic late_start();
    int start, last;
    longint rise;

    reset_and_start(900, start, rise);
    last = start + SEQUENCE_CYCLES + 5;
    expect_sequence(start, last);
    wait_until(edge_time(last) + 600);

    check_latency("late_start_latency", rise, 1'b0, 4'd1, 5);
    check_latency("late_done_latency", rise + SEQUENCE_CYCLES * PERIOD, 1'b1, 4'd0, 5);
    check_trace("late_trace", start - 3, last);
    check_edges("late_edges_on_clock");
  endtask

  // a sampled low clears INJ and DONE at the second edge after the first sample, and a
  // sampled high restarts code 1 at the fourth edge after the first sample that is high again
  task automatic low_pulse(string name, longint width, longint phase, int edges, int after, longint rise_phase);
    int start, last, first_low, clear, restart;
    longint rise, fall;

    reset_and_start(rise_phase, start, rise);
    fall = edge_time(start + after) + phase;
    first_low = edge_after(fall);
    clear = first_low + 2;
    restart = first_low + edges + 4;
    if (edges == 0) begin
      last = start + SEQUENCE_CYCLES + 5;
      expect_sequence(start, last);
    end else begin
      last = restart + SEQUENCE_CYCLES + 5;
      expect_sequence(start, clear);
      expect_idle(clear, restart);
      // the synchronised low hands PD_RST back to PD_RST_IN one edge before INJ clears
      pd_rst_expected[clear - 1] = pd_rst_in;
      expect_sequence(restart, last);
      expect_arming(restart);
    end
    wait_until(fall);
    test_en = 1'b0;
    wait_until(fall + width);
    test_en = 1'b1;
    wait_until(edge_time(last) + 600);

    check_latency({name, "_start_latency"}, rise, 1'b0, 4'd1, 5);
    if (edges == 0) begin
      check_value({name, "_ignored"}, clear, inj_expected[clear], 1'b0);
    end else begin
      check(.name({name, "_clear"}), .index(clear),
            .passed(inj_seen[clear - 1] == inj_expected[clear - 1] && inj_seen[clear] == 0 && !done_seen[clear]),
            .detail($sformatf("inj %0d then %0d, expected %0d then 0", inj_seen[clear - 1], inj_seen[clear],
                              inj_expected[clear - 1])));
      check(.name({name, "_restart"}), .index(restart),
            .passed(inj_seen[restart - 1] == 0 && inj_seen[restart] == 4'd1),
            .detail($sformatf("inj %0d then %0d, expected 0 then 1", inj_seen[restart - 1], inj_seen[restart])));
    end
    check_trace({name, "_trace"}, start - 3, last);
    check_edges({name, "_edges_on_clock"});
  endtask

  task automatic reset_in_code();
    int start, last, asserted, restart;
    longint rise, release_time;

    reset_and_start(600, start, rise);
    asserted = start + 4 * CODE_CYCLES + 7;
    release_time = edge_time(asserted + 2) + 600;
    restart = edge_after(release_time) + 4;
    last = restart + SEQUENCE_CYCLES + 5;
    expect_sequence(start, asserted);
    expect_idle(asserted, restart);
    expect_sequence(restart, last);
    expect_arming(restart);

    wait_until(edge_time(asserted) + 300);
    rst_n = 1'b0;
    #1;
    check("reset_clears_at_once", asserted, inj == 0 && !done && pd_rst == pd_rst_in,
          $sformatf("inj %0d done %0d pd_rst %0d 1 ns after reset", inj, done, pd_rst));
    wait_until(release_time);
    rst_n = 1'b1;
    wait_until(edge_time(last) + 600);

    check_latency("reset_start_latency", rise, 1'b0, 4'd1, 5);
    check_value("reset_held_before", asserted - 1, 4'd5, 1'b0);
    check(.name("reset_restart"), .index(restart),
          .passed(inj_seen[restart - 1] == 0 && inj_seen[restart] == 4'd1),
          .detail($sformatf("inj %0d then %0d, expected 0 then 1", inj_seen[restart - 1], inj_seen[restart])));
    check_trace("reset_trace", start - 3, last);
    check_edges("reset_edges_on_clock");
  endtask

  // outside test mode PD_RST follows PD_RST_IN at once, with or without a clock
  task automatic pass_through(string name, longint width);
    pd_rst_in = 1'b1;
    #1;
    check({name, "_rise"}, edge_index, pd_rst === 1'b1, $sformatf("pd_rst %b 1 ns after pd_rst_in rose", pd_rst));
    wait_until($time + width - 1);
    pd_rst_in = 1'b0;
    #1;
    check({name, "_fall"}, edge_index, pd_rst === 1'b0, $sformatf("pd_rst %b 1 ns after pd_rst_in fell", pd_rst));
  endtask

  task automatic reset_pass_through();
    int base = edge_index + 1;
    wait_until(edge_time(base) + 300);
    rst_n = 1'b1;
    test_en = 1'b0;
    wait_until(edge_time(base + 3) + 200);
    pass_through("pass_100ns_clocked", 100);
    wait_until(edge_time(base + 4) + 950);
    pass_through("pass_100ns_across_edge", 100);
    wait_until(edge_time(base + 6) + 400);
    pass_through("pass_3000ns_clocked", 3000);

    // the clock stops from the next edge slot on
    wait_until(edge_time(base + 12) + 600);
    clock_run = 1'b0;
    wait_until(edge_time(base + 14) + 100);
    pass_through("pass_100ns_no_clock", 100);
    wait_until(edge_time(base + 15) + 300);
    pass_through("pass_2000ns_no_clock", 2000);
    wait_until(edge_time(base + 20) + 600);
    clock_run = 1'b1;
  endtask

  // in test mode PD_RST is the sequencer's own and PD_RST_IN is ignored
  task automatic ignored_in_test();
    int start, last;
    longint rise;

    reset_and_start(350, start, rise);
    last = start + 2 * CODE_CYCLES;
    expect_sequence(start, last);
    wait_until(edge_time(start + 5) + 200);
    pd_rst_in = 1'b1;
    #1;
    check("ignored_in_hold", start + 5, pd_rst === 1'b0, $sformatf("pd_rst %b with pd_rst_in high in test mode", pd_rst));
    wait_until(edge_time(start + 5) + 500);
    pd_rst_in = 1'b0;
    wait_until(edge_time(start + CODE_CYCLES + 33) + 100);
    pd_rst_in = 1'b1;
    wait_until(edge_time(start + CODE_CYCLES + 33) + 400);
    pd_rst_in = 1'b0;
    wait_until(edge_time(last) + 600);
    check_trace("ignored_trace", start - 3, last);
    check_edges("ignored_edges_on_clock");
  endtask

  initial begin
    checks = 0;
    failures = 0;
    off_edge = 0;
    full_sequence();
    late_start();
    // each low case starts its sequence at another phase of the clock
    foreach (LOW_EDGES[index]) begin
      low_pulse($sformatf("low_%0dns_at_%0dns", LOW_WIDTH[index], LOW_PHASE[index]), LOW_WIDTH[index],
                LOW_PHASE[index], LOW_EDGES[index], 7 * CODE_CYCLES + 5, 100 + 100 * index);
    end
    low_pulse("low_1000ns_in_code_12_low", 1000, 450, 1, 11 * CODE_CYCLES + 25, 300);
    reset_in_code();
    reset_pass_through();
    ignored_in_test();
    $display("bench end checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
