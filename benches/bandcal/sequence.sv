`timescale 1ns / 1fs

module bandcal_sequence;

  import bandcal_setup::*;

  localparam logic [COUNT_WIDTH-1:0] FULL = '1;
  localparam int RUN_LEAST = 4 * (SETTLE + WINDOW);

  // dut state encoding
  localparam int SETTLING = 1, COUNTING = 2, READING = 3, DECIDING = 4;

  logic clk_ref = 1'b0, rst_n = 1'b1, start = 1'b0, stopped = 1'b0;
  logic [COUNT_WIDTH-1:0] target = '0;
  logic band, vtune_hold, vtune_high, done, fail, div_out;
  real vdd = 1.8, temp = 27.0, channel = 0.0, scale = 1.0, vtune, freq;
  real band0_low, band0_high, band1_low, band1_high;

  always #(PERIOD_NS / 2) clk_ref = !clk_ref;

  tetlo_bandcal #(.COUNT_WIDTH(COUNT_WIDTH), .WINDOW(WINDOW), .SETTLE(SETTLE), .MIN_SPAN(MIN_SPAN),
                  .DIVIDER(DIVIDER)) dut
    (.clk_ref(clk_ref), .div_out(div_out), .rst_n(rst_n), .start(start), .target(target),
     .band(band), .vtune_hold(vtune_hold), .vtune_high(vtune_high), .done(done), .fail(fail));

  bandcal_pll #(.DIVIDER(DIVIDER), .SEED(31)) pll
    (.band(band), .vtune_hold(vtune_hold), .vtune_high(vtune_high), .vdd(vdd), .temp(temp),
     .channel(channel), .scale(scale), .stopped(stopped), .div_out(div_out), .vtune(vtune), .freq(freq));

  bandcal_ends hold_levels (.vdd(vdd), .temp(temp), .band0_low(band0_low), .band0_high(band0_high),
                            .band1_low(band1_low), .band1_high(band1_high));

  int checks, failures;

  task automatic judge(input string name, input bit pass, input string detail);
    checks++;
    if (pass) $display("check %s ok: %s", name, detail);
    else begin
      failures++;
      $display("check %s fail: %s", name, detail);
    end
  endtask

  // band must never move while done is high
  int band_moves;
  bit watching;

  always @(band) if (watching && done !== 1'b0) band_moves++;

  // where the dut stood when it acted on a start edge
  int acted_state, acted_level, acted_timer;
  longint acted_cycle, cycle;

  always @(posedge clk_ref) begin
    cycle++;
    if (dut.start_rise) begin
      acted_state = dut.state;
      acted_level = dut.level;
      acted_timer = dut.timer;
      acted_cycle = cycle;
    end
  end

  // band and verdict that the counts of the model at its hold levels give
  task automatic expect_run(input int goal, input real factor, output logic band_out, output logic fail_out);
    real levels[4];
    int counts[4], margin[2];
    bit plausible[2];
    levels = '{band0_low, band0_high, band1_low, band1_high};
    for (int k = 0; k < 4; k++) begin
      counts[k] = $rtoi(levels[k] * factor / COUNT_HZ + 0.5);
      if (counts[k] > FULL) counts[k] = FULL;
    end
    for (int b = 0; b < 2; b++) begin
      margin[b] = goal - counts[2 * b] < counts[2 * b + 1] - goal ? goal - counts[2 * b]
                                                                   : counts[2 * b + 1] - goal;
      plausible[b] = counts[2 * b] != 0 && counts[2 * b + 1] != 0 && counts[2 * b] != FULL
                     && counts[2 * b + 1] != FULL && counts[2 * b + 1] - counts[2 * b] >= MIN_SPAN;
    end
    band_out = plausible[1] && (!plausible[0] || margin[1] > margin[0]);
    fail_out = !plausible[0] || !plausible[1] || (margin[0] < 0 && margin[1] < 0);
  endtask

  function automatic int target_of(input real mhz);
    return $rtoi(mhz * 1e6 / COUNT_HZ + 0.5);
  endfunction

  task automatic tune(input real mhz);
    channel = mhz * 1e6;
    target = COUNT_WIDTH'(target_of(mhz));
  endtask

  task automatic edge_wait();
    @(posedge clk_ref);
    #1;
  endtask

  // start for four cycles; raised holds the cycle it went high in, and done_third done after three
  longint raised;
  logic done_third;

  task automatic pulse_start();
    raised = cycle;
    start = 1'b1;
    repeat (3) edge_wait();
    done_third = done;
    edge_wait();
    start = 1'b0;
  endtask

  // wait for a state of the dut, at most a run length
  task automatic poll(input string name, input int state, input int level, input int timer);
    int cycles;
    for (cycles = 0; cycles < RUN_LIMIT; cycles++) begin
      if (dut.state == state && dut.level == level && dut.timer == timer) return;
      edge_wait();
    end
    judge({name, "_reached"}, 0, $sformatf("state %0d, level %0d, timer %0d never came", state, level, timer));
  endtask

  // wait for done up to the run limit counted from cycle from; cycles is -1 when it never rises
  task automatic wait_done(input longint from, output int cycles);
    cycles = -1;
    fork
      begin
        @(posedge done);
        cycles = cycle - from;
      end
      #((RUN_LIMIT - (cycle - from)) * PERIOD_NS);
    join_any
    disable fork;
    #1;
  endtask

  // one run's ending: done in time, then the verdict and band
  task automatic ending(input string name, input int cycles, input logic band_expected,
                        input logic fail_expected);
    judge(name, cycles >= 0 && done === 1'b1 && fail === fail_expected && band === band_expected,
          $sformatf("done after %0d cycles, fail %b (%b expected), band %b (%b expected)", cycles, fail,
                    fail_expected, band, band_expected));
  endtask

  // A start raised while the dut is in the polled cycle lands, after its two synchroniser
  // stages, in the aimed state (aim_timer -1 for any timer), and must restart the whole run.
  task automatic restart(input string name, input int poll_state, input int poll_level, input int poll_timer,
                         input int aim_state, input int aim_timer, input logic band_expected);
    int cycles;
    pulse_start();
    poll(name, poll_state, poll_level, poll_timer);
    pulse_start();
    judge({name, "_aim"}, acted_cycle > raised && acted_state == aim_state && acted_level == poll_level
          && (aim_timer < 0 || acted_timer == aim_timer),
          $sformatf("acted in state %0d, level %0d, timer %0d", acted_state, acted_level, acted_timer));
    wait_done(raised, cycles);
    judge({name, "_full"}, cycles - (acted_cycle - raised) >= RUN_LEAST,
          $sformatf("%0d cycles from the restart to done", cycles - (acted_cycle - raised)));
    ending(name, cycles, band_expected, 1'b0);
  endtask

  // the divider stops in the middle of one window and stays stopped to the end of the run
  task automatic stop_in(input string name, input int level);
    int cycles;
    pulse_start();
    poll(name, COUNTING, level, WINDOW / 2);
    stopped = 1'b1;
    wait_done(raised, cycles);
    ending(name, cycles, 1'b0, 1'b1);
    stopped = 1'b0;
  endtask

  // a run with the divider scaled or the target moved
  task automatic run(input string name, input real mhz, input real factor);
    int cycles;
    logic band_expected, fail_expected;
    tune(mhz);
    scale = factor;
    expect_run(target, factor, band_expected, fail_expected);
    #20000;
    pulse_start();
    wait_done(raised, cycles);
    ending(name, cycles, band_expected, fail_expected);
    scale = 1.0;
  endtask

  // the decision alone, on counts forced into the dut while it is idle
  logic [3:0][COUNT_WIDTH-1:0] forced_counts;
  logic [COUNT_WIDTH-1:0] forced_target;

  task automatic decide(input string name, input int low0, input int high0, input int low1, input int high1,
                        input int goal, input logic band_expected, input logic fail_expected);
    forced_counts = {COUNT_WIDTH'(high1), COUNT_WIDTH'(low1), COUNT_WIDTH'(high0), COUNT_WIDTH'(low0)};
    forced_target = COUNT_WIDTH'(goal);
    force dut.counts = forced_counts;
    force dut.target = forced_target;
    #1;
    judge(name, dut.choice === band_expected && dut.verdict === fail_expected,
          $sformatf("counts %0d %0d %0d %0d, target %0d: band %b (%b expected), fail %b (%b expected)",
                    low0, high0, low1, high1, goal, dut.choice, band_expected, dut.verdict, fail_expected));
    release dut.counts;
    release dut.target;
  endtask

  initial begin
    int cycles;
    logic band_2410, band_2470, fail_expected;

    if ($value$plusargs("vdd=%f", vdd)) ;
    if ($value$plusargs("temp=%f", temp)) ;

    // power-up
    tune(2410);
    #3 rst_n = 1'b0;
    #1000.7 rst_n = 1'b1;
    raised = cycle;
    wait_done(raised, cycles);
    expect_run(target_of(2410), 1.0, band_2410, fail_expected);
    expect_run(target_of(2470), 1.0, band_2470, fail_expected);
    $display("hold levels: band 0 %.6g to %.6g Hz, band 1 %.6g to %.6g Hz", band0_low, band0_high, band1_low,
             band1_high);
    ending("power_up", cycles, band_2410, 1'b0);
    watching = 1;

    // start during a calibration
    restart("start_settle", SETTLING, 2, 502, SETTLING, 500, band_2410);
    restart("start_window", COUNTING, 1, WINDOW / 2 + 2, COUNTING, WINDOW / 2, band_2410);
    restart("start_between_bands", READING, 1, 2, READING, 0, band_2410);
    restart("start_decision", READING, 3, 1, DECIDING, -1, band_2410);

    // start while done is high
    #20000;
    pulse_start();
    judge("start_drops_done", done_third === 1'b0, $sformatf("done %b three cycles after start", done_third));
    wait_done(raised, cycles);
    ending("start_after_done", cycles, band_2410, 1'b0);

    // start held high for two run lengths: one run only
    #20000;
    raised = cycle;
    start = 1'b1;
    wait_done(raised, cycles);
    ending("start_held", cycles, band_2410, 1'b0);
    repeat (RUN_LIMIT) edge_wait();
    judge("start_held_once", done === 1'b1 && vtune_hold === 1'b0,
          $sformatf("done %b, vtune_hold %b a run length later", done, vtune_hold));
    start = 1'b0;
    repeat (4) edge_wait();

    // reset in the middle of a window
    pulse_start();
    poll("reset_window", COUNTING, 1, WINDOW / 2);
    #3.3 rst_n = 1'b0;
    #1;
    judge("reset_clears", done === 1'b0 && vtune_hold === 1'b0 && band === 1'b0 && fail === 1'b0,
          $sformatf("done %b, vtune_hold %b, band %b, fail %b 1 ns into reset", done, vtune_hold, band, fail));
    #1000 rst_n = 1'b1;
    raised = cycle;
    wait_done(raised, cycles);
    ending("reset_window", cycles, band_2410, 1'b0);

    // divider stopped in one window: the later counts read the frozen count, so band 1 is never plausible
    // and band 0 is chosen with fail high
    stop_in("divider_stop_window1", 0);
    stop_in("divider_stop_window2", 1);
    stop_in("divider_stop_window3", 2);
    stop_in("divider_stop_window4", 3);

    // divider at twice and half the rate, targets outside both bands
    run("divider_double", 2410, 2.0);
    run("divider_half", 2410, 0.5);
    run("target_above", 2700, 1.0);
    run("target_below", 2200, 1.0);

    // a new target while done is high waits for start
    run("target_2410", 2410, 1.0);
    tune(2470);
    repeat (2 * SETTLE) edge_wait();
    judge("target_change_idle", done === 1'b1 && vtune_hold === 1'b0 && band === band_2410,
          $sformatf("done %b, vtune_hold %b, band %b after the target moved", done, vtune_hold, band));
    run("target_2470", 2470, 1.0);
    judge("target_bands_differ", band_2410 !== band_2470,
          $sformatf("band %b at 2410 MHz, %b at 2470 MHz", band_2410, band_2470));

    // decision rule
    decide("decide_tie", 4000, 4200, 3800, 4100, 4050, 1'b0, 1'b0);
    decide("decide_band0", 4000, 4200, 3800, 4100, 4051, 1'b0, 1'b0);
    decide("decide_band1", 4000, 4200, 3800, 4100, 4049, 1'b1, 1'b0);
    decide("decide_neither", 4000, 4200, 3800, 4100, 4300, 1'b0, 1'b1);
    decide("decide_short_span", 4000, 4015, 3800, 4100, 4010, 1'b1, 1'b1);
    decide("decide_least_span", 4000, 4016, 3800, 3990, 4010, 1'b0, 1'b0);
    decide("decide_saturated", 4000, 4200, 3800, FULL, 4050, 1'b0, 1'b1);
    decide("decide_zero", 0, 4200, 3800, 4100, 4050, 1'b1, 1'b1);

    judge("band_still_while_done", band_moves == 0, $sformatf("band moved %0d times while done was high", band_moves));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
