`timescale 1ps / 1fs

// the parameter file comes in as a macro because Icarus 13 cannot pass a module parameter on to a string parameter
`ifndef TETLO_VCO_PARAMS
`define TETLO_VCO_PARAMS "tetlo_vco.par"
`endif

module tetlo_vco_tb;

  localparam real STEP_PS = 1.0;
  localparam real NS = 1000.0;
  localparam real PI = 3.14159265358979323846;

  // known answers, worked from the closed form apart from the model (tclsh expr) for tests/cases/tetlo_vco.par
  localparam real F_B0_LO = 2351364024.0;
  localparam real F_B0_HI = 2655343292.0;
  localparam real F_B1_LO = 2072509219.0;
  localparam real F_B1_HI = 2276946141.0;
  localparam real F_B0_V0P5 = 2391256195.0;
  localparam real F_B1_V0P9 = 2167971511.0;
  localparam real F_VDD = 2668033145.0;
  localparam real F_TEMP = 2028634156.0;
  localparam real AMP_B0_LO = 1.20;
  localparam real AMP_B0_HI = 1.30;
  localparam real AMP_B1_LO = 1.10;
  localparam real AMP_B1_HI = 1.18;
  localparam real AMP_B1_V0P9 = 1.145;
  localparam real AMP_VDD = 1.36;
  localparam real AMP_TEMP = 0.926;
  localparam real STARTUP_B0_LO = 10.0 * NS;
  localparam real STARTUP_B1_V0P9 = 16.0 * NS;
  localparam real LO_GAIN = 0.6;
  localparam real LO_CM = 0.9;

  localparam real F_TOLERANCE = 1e-3;
  localparam real A_TOLERANCE = 1e-3;
  localparam real SHIFT_TOLERANCE = 1e-2;

  real vdd, vss, ibias, vtune, temp;
  logic en, band;
  real tank_p, tank_n, lo_p, lo_n, freq, amplitude;

  tetlo_vco #(.PARAMS(`TETLO_VCO_PARAMS), .STEP_PS(STEP_PS)) dut (
    .vdd(vdd), .vss(vss), .ibias(ibias), .en(en), .band(band), .vtune(vtune), .temp(temp),
    .tank_p(tank_p), .tank_n(tank_n), .lo_p(lo_p), .lo_n(lo_n), .freq(freq), .amplitude(amplitude));

  // whole-run record
  int checks, failures, unknowns;
  string first_unknown;
  real en_time;

  // window record
  int crossings;
  real first_crossing, last_crossing, first_on;
  real tank_peak, lo_peak, off_vdd, off_lo, centre_error, jump_ratio;
  real freq_low, freq_high, amplitude_low, amplitude_high;

  // previous samples
  real d_previous, d_before, tank_p_previous, freq_previous, amplitude_previous;
  event crest;

  function real larger(input real a, input real b);
    return a > b ? a : b;
  endfunction

  function real magnitude(input real a);
    return a < 0.0 ? -a : a;
  endfunction

  // false for nan as well
  function bit near(input real value, input real target, input real tolerance);
    return value - target <= tolerance && target - value <= tolerance;
  endfunction

  function bit near_rel(input real value, input real target, input real relative);
    return near(value, target, relative * magnitude(target));
  endfunction

  function automatic real measured_freq;
    return crossings > 1 ? (crossings - 1) * 1e12 / (last_crossing - first_crossing) : 0.0;
  endfunction

  task automatic check(input string name, input bit pass, input string detail);
    checks++;
    if (!pass) failures++;
    if (pass) $display("check %s ok: %s", name, detail);
    else $display("check %s fail: %s", name, detail);
  endtask

  task automatic open_window;
    crossings = 0;
    first_on = -1.0;
    tank_peak = 0.0;
    lo_peak = 0.0;
    off_vdd = 0.0;
    off_lo = 0.0;
    centre_error = 0.0;
    jump_ratio = 0.0;
    freq_low = 1e30;
    freq_high = -1e30;
    amplitude_low = 1e30;
    amplitude_high = -1e30;
  endtask

  task automatic note_unknown(input string what);
    if (unknowns == 0) first_unknown = $sformatf("%s at %0.1f ps", what, $realtime);
    unknowns++;
  endtask

  task sample;
    real d, allowed;

    // unknowns
    if (tank_p != tank_p || tank_n != tank_n || lo_p != lo_p || lo_n != lo_n
        || freq != freq || amplitude != amplitude)
      note_unknown("nan output");
    if ($isunknown(en) || $isunknown(band)) note_unknown("x or z on en or band");

    // rising zero crossings of the differential tank, linearly interpolated
    d = tank_p - tank_n;
    if (d_previous < 0.0 && d >= 0.0) begin
      last_crossing = $realtime - STEP_PS * d / (d - d_previous);
      if (crossings == 0) first_crossing = last_crossing;
      crossings++;
    end
    if (d_before < d_previous && d_previous >= d && d_previous > 0.0) -> crest;

    // levels
    tank_peak = larger(tank_peak, magnitude(d));
    lo_peak = larger(lo_peak, magnitude(lo_p - lo_n));
    off_vdd = larger(off_vdd, larger(magnitude(tank_p - vdd), magnitude(tank_n - vdd)));
    off_lo = larger(off_lo, larger(magnitude(lo_p - LO_CM), magnitude(lo_n - LO_CM)));
    centre_error = larger(centre_error, larger(magnitude((tank_p + tank_n) / 2.0 - vdd),
                                               magnitude((lo_p + lo_n) / 2.0 - LO_CM)));
    freq_low = freq < freq_low ? freq : freq_low;
    freq_high = larger(freq_high, freq);
    amplitude_low = amplitude < amplitude_low ? amplitude : amplitude_low;
    amplitude_high = larger(amplitude_high, amplitude);
    if (first_on < 0.0 && freq != 0.0) first_on = $realtime;

    // change of tank_p in one step against what the sine's slope and the amplitude change allow
    allowed = magnitude(amplitude - amplitude_previous) / 2.0
              + larger(amplitude, amplitude_previous) / 2.0 * 2.0 * PI
                * larger(freq, freq_previous) * STEP_PS * 1e-12;
    if (allowed > 0.0) jump_ratio = larger(jump_ratio, magnitude(tank_p - tank_p_previous) / allowed);

    d_before = d_previous;
    d_previous = d;
    tank_p_previous = tank_p;
    freq_previous = freq;
    amplitude_previous = amplitude;
  endtask

  // samples fall halfway between the model's steps, clear of its updates
  initial begin
    d_previous = 0.0;
    d_before = 0.0;
    #(STEP_PS / 2.0);
    forever begin
      sample();
      #(STEP_PS);
    end
  end

  task automatic check_silent(input string name);
    check(name, crossings == 0 && off_vdd < 1e-12 && off_lo < 1e-12 && tank_peak == 0.0
                && freq_low == 0.0 && freq_high == 0.0 && amplitude_low == 0.0 && amplitude_high == 0.0,
          $sformatf("%0d crossings, tank off vdd %g V, lo off lo_cm %g V, freq %g to %g Hz, amplitude %g to %g V",
                    crossings, off_vdd, off_lo, freq_low, freq_high, amplitude_low, amplitude_high));
  endtask

  task automatic check_frequency(input string name, input real known);
    real measured;
    measured = measured_freq();
    check(name, crossings >= 15 && near_rel(freq_low, known, F_TOLERANCE) && near_rel(freq_high, known, F_TOLERANCE)
                && near_rel(measured, known, F_TOLERANCE),
          $sformatf("freq %.7g to %.7g Hz, period %.7g Hz over %0d cycles, known %.7g Hz",
                    freq_low, freq_high, measured, crossings - 1, known));
  endtask

  task automatic check_amplitude(input string name, input real known);
    check(name, near_rel(amplitude_low, known, A_TOLERANCE) && near_rel(amplitude_high, known, A_TOLERANCE)
                && near_rel(tank_peak, known, A_TOLERANCE) && near_rel(lo_peak, LO_GAIN * known, A_TOLERANCE)
                && centre_error < 1e-9,
          $sformatf("amplitude %.6g to %.6g V, tank peak %.6g V, lo peak %.6g V, centre error %g V, known %.6g V",
                    amplitude_low, amplitude_high, tank_peak, lo_peak, centre_error, known));
  endtask

  task automatic check_band_end(input string name, input real f_known, input real a_known);
    open_window();
    #(10.0 * NS);
    check_frequency({"f_", name}, f_known);
    check_amplitude({"amp_", name}, a_known);
  endtask

  // a supply or temperature step, against the shift from the coefficients
  task automatic check_step(input string name, input real f_before, input real f_known, input real a_known);
    real measured;
    open_window();
    #(5.0 * NS);
    measured = measured_freq();
    check(name, near_rel(freq_high - f_before, f_known - f_before, SHIFT_TOLERANCE)
                && near_rel(measured - f_before, f_known - f_before, SHIFT_TOLERANCE)
                && near_rel(freq_low, f_known, F_TOLERANCE) && near_rel(amplitude_high, a_known, A_TOLERANCE)
                && near_rel(tank_peak, a_known, A_TOLERANCE) && centre_error < 1e-9,
          $sformatf("shift %.6g Hz by freq, %.6g Hz by period, known %.6g Hz, amplitude %.6g V, known %.6g V",
                    freq_high - f_before, measured - f_before, f_known - f_before, amplitude_high, a_known));
  endtask

  // vtune or band step on a crest of the tank, where a phase jump shows most
  task automatic check_continuous(input string name, input real new_vtune, input logic new_band);
    @(crest);
    #(STEP_PS / 2.0);
    open_window();
    vtune = new_vtune;
    band = new_band;
    #(1.0 * NS);
    check(name, crossings > 0 && jump_ratio <= 1.001,
          $sformatf("largest step of tank_p %.4f of what phase and amplitude allow", jump_ratio));
  endtask

  task automatic check_startup(input string name, input real delay, input real f_known, input real a_known);
    en = 1;
    en_time = $realtime;
    open_window();
    #(delay - 0.5 * NS);
    check_silent({name, "_silent"});
    open_window();
    #(1.0 * NS);
    check({name, "_time"}, first_on >= 0.0 && near(first_on - en_time, delay, 2.0 * STEP_PS),
          $sformatf("running %.1f ps after en, known %.1f ps", first_on - en_time, delay));
    open_window();
    #(3.0 * NS);
    check({name, "_running"}, crossings > 5 && near_rel(freq_low, f_known, F_TOLERANCE)
                              && near_rel(amplitude_low, a_known, A_TOLERANCE)
                              && near_rel(tank_peak, a_known, A_TOLERANCE),
          $sformatf("%0d crossings, freq %.7g Hz, amplitude %.6g V, tank peak %.6g V",
                    crossings, freq_low, amplitude_low, tank_peak));
  endtask

  initial begin
    vdd = 1.8;
    vss = 0.0;
    ibias = 200e-6;
    temp = 27.0;
    vtune = 0.9;
    band = 1;
    en = 0;

    // off before en
    open_window();
    #(5.0 * NS);
    check_silent("off_before");

    // start-up in band 1 between the tuning ends
    check_startup("startup", STARTUP_B1_V0P9, F_B1_V0P9, AMP_B1_V0P9);

    // band 1 low end and a temperature step there
    vtune = 0.2;
    #(1.0 * NS);
    check_band_end("b1_lo", F_B1_LO, AMP_B1_LO);
    temp = 85.0;
    #(1.0 * NS);
    check_step("temp_step", F_B1_LO, F_TEMP, AMP_TEMP);
    temp = 27.0;

    // vtune step to band 1 high end
    #(1.0 * NS);
    check_continuous("vtune_step_continuous", 1.6, 1);
    check_band_end("b1_hi", F_B1_HI, AMP_B1_HI);

    // band step to band 0 high end and a supply step there
    check_continuous("band_step_continuous", 1.6, 0);
    check_band_end("b0_hi", F_B0_HI, AMP_B0_HI);
    vdd = 2.0;
    #(1.0 * NS);
    check_step("vdd_step", F_B0_HI, F_VDD, AMP_VDD);
    vdd = 1.8;

    // band 0 low end
    vtune = 0.2;
    #(1.0 * NS);
    check_band_end("b0_lo", F_B0_LO, AMP_B0_LO);

    // between tuning points and beyond the ends
    vtune = 0.5;
    #(0.1 * NS);
    check("vtune_between", near_rel(freq, F_B0_V0P5, F_TOLERANCE),
          $sformatf("freq %.7g Hz at 0.5 V, known %.7g Hz", freq, F_B0_V0P5));
    vtune = -0.3;
    #(0.1 * NS);
    check("vtune_below", near_rel(freq, F_B0_LO, F_TOLERANCE) && near_rel(amplitude, AMP_B0_LO, A_TOLERANCE),
          $sformatf("freq %.7g Hz, amplitude %.6g V at -0.3 V", freq, amplitude));
    vtune = 2.5;
    #(0.1 * NS);
    check("vtune_above", near_rel(freq, F_B0_HI, F_TOLERANCE) && near_rel(amplitude, AMP_B0_HI, A_TOLERANCE),
          $sformatf("freq %.7g Hz, amplitude %.6g V at 2.5 V", freq, amplitude));
    vtune = 0.2;

    // buffer without and with its tail current
    ibias = 90e-6;
    #(0.1 * NS);
    open_window();
    #(5.0 * NS);
    check("lo_flat_low_bias", off_lo < 1e-12 && crossings >= 10 && near_rel(tank_peak, AMP_B0_LO, A_TOLERANCE),
          $sformatf("lo off lo_cm %g V, %0d tank crossings, tank peak %.6g V", off_lo, crossings, tank_peak));
    ibias = 110e-6;
    #(0.1 * NS);
    open_window();
    #(3.0 * NS);
    check("lo_running_bias", near_rel(lo_peak, LO_GAIN * AMP_B0_LO, A_TOLERANCE),
          $sformatf("lo peak %.6g V, known %.6g V", lo_peak, LO_GAIN * AMP_B0_LO));
    ibias = 200e-6;

    // off after en falls, then a second start in band 0
    #(1.0 * NS);
    en = 0;
    #(STEP_PS);
    open_window();
    #(5.0 * NS);
    check_silent("off_after");
    check_startup("restart", STARTUP_B0_LO, F_B0_LO, AMP_B0_LO);

    if (unknowns == 0) first_unknown = "none";
    check("no_unknown", unknowns == 0,
          $sformatf("%0d nan outputs or x or z on en or band, first %s", unknowns, first_unknown));

    $display("checks %0d, failed %0d, simulated %.1f ns", checks, failures, $realtime / NS);
    if (failures > 0) $fatal(1, "tetlo_vco_tb: %0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
