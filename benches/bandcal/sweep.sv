`timescale 1ns / 1fs

module bandcal_sweep;

  import bandcal_setup::*;

  localparam real LOCK_NS = 30000.0;

  logic clk_ref = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [COUNT_WIDTH-1:0] target = '0;
  logic band, vtune_hold, vtune_high, done, fail, div_out;
  real vdd = 1.8, temp = 27.0, channel = 0.0, vtune, freq;
  real band0_low, band0_high, band1_low, band1_high;

  always #(PERIOD_NS / 2) clk_ref = !clk_ref;

  tetlo_bandcal #(.COUNT_WIDTH(COUNT_WIDTH), .WINDOW(WINDOW), .SETTLE(SETTLE), .DIVIDER(DIVIDER)) dut
    (.clk_ref(clk_ref), .div_out(div_out), .rst_n(rst_n), .start(start), .target(target),
     .band(band), .vtune_hold(vtune_hold), .vtune_high(vtune_high), .done(done), .fail(fail));

  bandcal_pll #(.DIVIDER(DIVIDER), .SEED(20)) pll
    (.band(band), .vtune_hold(vtune_hold), .vtune_high(vtune_high), .vdd(vdd), .temp(temp),
     .channel(channel), .scale(1.0), .stopped(1'b0), .div_out(div_out), .vtune(vtune), .freq(freq));

  bandcal_ends hold_levels (.vdd(vdd), .temp(temp), .band0_low(band0_low), .band0_high(band0_high),
                            .band1_low(band1_low), .band1_high(band1_high));

  // divider cycles in each window, from the model frequency the loop really had
  real opened, cycles[4];

  always @(posedge dut.window_enable) opened = pll.cycles();
  always @(negedge dut.window_enable) cycles[dut.level] = pll.cycles() - opened;

  int seed = 7;
  int first = 2402, last = 2480, step = 1;
  string results = "channels.txt";

  // raise start at a random point of the reference cycle and wait for done
  task automatic calibrate(output bit finished, output bit dropped);
    #(0.001 * $dist_uniform(seed, 0, 31249));
    start = 1'b1;
    repeat (3) @(posedge clk_ref);
    #1;
    dropped = done === 1'b0;
    start = 1'b0;
    fork
      @(posedge done);
      #((RUN_LIMIT - 3) * PERIOD_NS);
    join_any
    disable fork;
    #1;
    finished = done === 1'b1;
  endtask

  function automatic real larger(input real a, input real b);
    return a > b ? a : b;
  endfunction

  initial begin
    int file, channels, failures, run_misses, count_misses;
    real ends[4], counter_error, settle_error, ideal;
    bit finished, dropped, run_pass, count_pass;

    if ($value$plusargs("vdd=%f", vdd)) ;
    if ($value$plusargs("temp=%f", temp)) ;
    if ($value$plusargs("first=%d", first)) ;
    if ($value$plusargs("last=%d", last)) ;
    if ($value$plusargs("step=%d", step)) ;
    if ($value$plusargs("results=%s", results)) ;
    file = $fopen(results, "w");
    if (file == 0) $fatal(1, "cannot write %s", results);
    $fdisplay(file, "# channel_mhz target band count_b0_low count_b0_high count_b1_low count_b1_high pass");

    // power-up calibration, not judged
    #100.3 rst_n = 1'b1;
    repeat (RUN_LIMIT) @(posedge clk_ref);
    ends = '{band0_low, band0_high, band1_low, band1_high};
    $display("hold levels: band 0 %.6g to %.6g Hz, band 1 %.6g to %.6g Hz", ends[0], ends[1], ends[2], ends[3]);

    for (int mhz = first; mhz <= last; mhz += step) begin
      channel = mhz * 1e6;
      target = COUNT_WIDTH'($rtoi(channel / COUNT_HZ + 0.5));
      #(LOCK_NS);
      calibrate(finished, dropped);
      channels++;

      // done in time, fail low, and a band that reaches the channel between its hold levels
      run_pass = finished && dropped && fail === 1'b0 && (band === 1'b0 || band === 1'b1);
      if (run_pass) run_pass = ends[2 * band] <= channel && channel <= ends[2 * band + 1];

      // each count within one of the model at its hold level
      count_pass = 1;
      for (int k = 0; k < 4; k++) begin
        ideal = ends[k] / COUNT_HZ;
        counter_error = larger(counter_error, larger(dut.counts[k] - cycles[k], cycles[k] - dut.counts[k]));
        settle_error = larger(settle_error, larger(cycles[k] - ideal, ideal - cycles[k]));
        if (dut.counts[k] - ideal > 1.0 || ideal - dut.counts[k] > 1.0) begin
          count_pass = 0;
          $display("channel %0d: count %0d is %0d, %.3f at the hold level, %.3f in the window", mhz, k,
                   dut.counts[k], ideal, cycles[k]);
        end
      end

      if (!run_pass) begin
        run_misses++;
        $display("channel %0d: done %0b, dropped %0b, fail %b, band %b", mhz, finished, dropped, fail, band);
      end
      if (!count_pass) count_misses++;
      if (!(run_pass && count_pass)) failures++;
      $fdisplay(file, "%0d %0d %b %0d %0d %0d %0d %0d", mhz, target, band, dut.counts[0], dut.counts[1],
                dut.counts[2], dut.counts[3], run_pass && count_pass);

      // a run that never ends is recovered by a reset before the next channel
      if (!finished) begin
        rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        repeat (RUN_LIMIT) @(posedge clk_ref);
      end
    end

    $fclose(file);
    $display("channels = %0d", channels);
    $display("failures = %0d", failures);
    $display("run_misses = %0d", run_misses);
    $display("count_misses = %0d", count_misses);
    $display("counter_error_max = %.4f", counter_error);
    $display("settle_error_max = %.4f", settle_error);
    $finish;
  end

endmodule
