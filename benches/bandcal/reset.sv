`timescale 1ns / 1fs

module bandcal_reset;

  import bandcal_setup::*;


  logic clk_ref = 1'b0, clocks = 1'b0, rst_n = 1'b1, start = 1'b0, stopped = 1'b1;
  logic [COUNT_WIDTH-1:0] target = 13'd4113;
  logic band, vtune_hold, vtune_high, done, fail, div_out;
  real vdd = 1.8, temp = 27.0, vtune, freq;

  always #(PERIOD_NS / 2) if (clocks) clk_ref = !clk_ref;

  tetlo_bandcal #(.COUNT_WIDTH(COUNT_WIDTH), .WINDOW(WINDOW), .SETTLE(SETTLE), .DIVIDER(DIVIDER)) dut
    (.clk_ref(clk_ref), .div_out(div_out), .rst_n(rst_n), .start(start), .target(target),
     .band(band), .vtune_hold(vtune_hold), .vtune_high(vtune_high), .done(done), .fail(fail));

  bandcal_pll #(.DIVIDER(DIVIDER), .SEED(43)) pll
    (.band(band), .vtune_hold(vtune_hold), .vtune_high(vtune_high), .vdd(vdd), .temp(temp),
     .channel(2410e6), .scale(1.0), .stopped(stopped), .div_out(div_out), .vtune(vtune), .freq(freq));

  // unknown output bits, counted at every sample and at every change once reset has been asserted
  int unknown_outputs, failures, reported;
  bit armed;

  task automatic sample(input string where);
    logic [4:0] outputs;
    outputs = {band, vtune_hold, vtune_high, done, fail};
    for (int k = 0; k < 5; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
        unknown_outputs++;
        if (reported++ < 10)
          $display("unknown output at %0t ns, %s: band %b vtune_hold %b vtune_high %b done %b fail %b",
                   $realtime, where, band, vtune_hold, vtune_high, done, fail);
      end
  endtask

  always @(negedge clk_ref) if (armed) sample("reference cycle");
  always @(band, vtune_hold, vtune_high, done, fail) if (armed) #0 sample("output change");

  task automatic wait_done(input string name, input logic fail_expected);
    bit finished;
    finished = 0;
    for (int cycles = 0; cycles < RUN_LIMIT && !finished; cycles++) begin
      @(posedge clk_ref);
      #1;
      finished = done === 1'b1;
    end
    if (!finished || fail !== fail_expected) failures++;
    $display("%s: done %b, fail %b (%b expected)", name, done, fail, fail_expected);
  endtask

  initial begin
    // reset with both clocks stopped
    #2 rst_n = 1'b0;
    #1 armed = 1;
    sample("reset, no clock");

    // clocks running under reset, then release
    #10 clocks = 1'b1;
    stopped = 1'b0;
    #1000.3 rst_n = 1'b1;
    wait_done("after release", 1'b0);

    // reset mid-window with the divider stopped, released with it still stopped: the counter
    // domain stays in reset and every count reads zero
    start = 1'b1;
    repeat (4) @(posedge clk_ref);
    start = 1'b0;
    for (int cycles = 0; cycles < RUN_LIMIT && !(dut.state == 2 && dut.level == 1); cycles++)
      @(posedge clk_ref);
    repeat (WINDOW / 2) @(posedge clk_ref);
    #5.1 stopped = 1'b1;
    rst_n = 1'b0;
    #1 sample("reset, divider stopped");
    #1000 rst_n = 1'b1;
    wait_done("release without divider", 1'b1);

    // divider back, a full run
    stopped = 1'b0;
    #20000 start = 1'b1;
    repeat (4) @(posedge clk_ref);
    start = 1'b0;
    wait_done("divider back", 1'b0);

    failures += unknown_outputs;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
