`timescale 1ps / 1fs

module tetlo_vco #(parameter string PARAMS = "tetlo_vco.par", parameter real STEP_PS = 1.0)
  (input var real vdd, input var real vss, input var real ibias, input logic en, input logic band,
   input var real vtune, input var real temp,
   output var real tank_p, output var real tank_n, output var real lo_p, output var real lo_n,
   output var real freq, output var real amplitude);

  localparam real PI = 3.14159265358979323846;
  localparam real LO_IBIAS_MIN = 100e-6;
  localparam int MAX_POINTS = 16;

  // parameter file
  string corner;
  real inductance, resistance, vdd0, temp0;
  int points;
  real tune[MAX_POINTS];
  real cap[2][MAX_POINTS], amp[2][MAX_POINTS];
  real dcap_dvdd[2][2], dcap_dtemp[2][2], damp_dvdd[2][2], damp_dtemp[2][2], startup[2][2];
  real lo_gain, lo_cm;

  // reader state
  integer file;
  string words[MAX_POINTS + 1];
  int word_count;
  real values[MAX_POINTS];

  // oscillator state
  bit enabled, running;
  real en_time, phase;
  real tank_freq, tank_amplitude, startup_delay;
  real vtune_seen, vdd_seen, temp_seen;
  logic band_seen;

  task automatic refuse(input string why);
    $fatal(1, "tetlo_vco: %s: %s", PARAMS, why);
  endtask

  // next line that holds words, split at white space
  task automatic next_words(output bit found);
    string line, word;
    byte c;
    found = 0;
    while (!found && $fgets(line, file) > 0) begin
      word_count = 0;
      word = "";
      for (int i = 0; i <= line.len(); i++) begin
        c = i < line.len() ? line[i] : " ";
        if (c == "#" && word_count == 0 && word.len() == 0) break;
        if (c != " " && c != "\t" && c != "\n" && c != 8'd13) begin
          word = {word, string'(c)};
        end else if (word.len() > 0) begin
          if (word_count == MAX_POINTS + 1) refuse($sformatf("too many words on line '%s'", line));
          words[word_count] = word;
          word_count++;
          word = "";
        end
      end
      found = word_count > 0;
    end
  endtask

  // key line with count values
  task automatic read_key(input string key, input int count, input bit numeric = 1);
    bit found;
    string word, rest;
    real value;
    next_words(found);
    if (!found) refuse($sformatf("ends before %s", key));
    if (words[0] != key) refuse($sformatf("%s where %s is expected", words[0], key));
    if (word_count - 1 != count)
      refuse($sformatf("%s holds %0d values, not %0d", key, word_count - 1, count));
    for (int i = 0; numeric && i < count; i++) begin
      word = words[i + 1];
      if ($sscanf(word, "%f%s", value, rest) != 1 || value != value || value - value != 0.0)
        refuse($sformatf("%s value '%s' is not a number", key, word));
      values[i] = value;
    end
  endtask

  task automatic read_pair(input string key, output real low, output real high);
    read_key(key, 2);
    low = values[0];
    high = values[1];
  endtask

  // static, because Icarus 13 crashes when an automatic task passes array elements indexed by its own loop variable as outputs
  task read_parameters;
    bit found;
    file = $fopen(PARAMS, "r");
    if (file == 0) refuse("cannot open");

    // header
    read_key("tetlo_vco_params", 1);
    if (values[0] != 1.0) refuse($sformatf("format %g, not 1", values[0]));
    read_key("corner", 1, 0);
    corner = words[1];

    // tank
    read_key("inductance", 1);
    inductance = values[0];
    read_key("resistance", 1);
    resistance = values[0];
    if (inductance <= 0.0) refuse($sformatf("inductance %g is not positive", inductance));
    if (resistance <= 0.0) refuse($sformatf("resistance %g is not positive", resistance));
    read_key("vdd0", 1);
    vdd0 = values[0];
    read_key("temp0", 1);
    temp0 = values[0];

    // tuning points
    read_key("points", 1);
    if (values[0] < 2 || values[0] > MAX_POINTS || values[0] != $rtoi(values[0]))
      refuse($sformatf("points %g, not an integer from 2 to %0d", values[0], MAX_POINTS));
    points = $rtoi(values[0]);
    read_key("vtune", points);
    for (int i = 0; i < points; i++) begin
      tune[i] = values[i];
      if (i > 0 && tune[i] <= tune[i - 1]) refuse("vtune does not rise");
    end

    // tables
    for (int b = 0; b < 2; b++) begin
      read_key($sformatf("cap%0d", b), points);
      for (int i = 0; i < points; i++) begin
        cap[b][i] = values[i];
        if (cap[b][i] <= 0.0) refuse($sformatf("cap%0d %g is not positive", b, cap[b][i]));
      end
    end
    for (int b = 0; b < 2; b++) begin
      read_key($sformatf("amp%0d", b), points);
      for (int i = 0; i < points; i++) begin
        amp[b][i] = values[i];
        if (amp[b][i] < 0.0) refuse($sformatf("amp%0d %g is negative", b, amp[b][i]));
      end
    end

    // coefficients at the lowest and highest tuning point
    for (int b = 0; b < 2; b++) read_pair($sformatf("dcap_dvdd%0d", b), dcap_dvdd[b][0], dcap_dvdd[b][1]);
    for (int b = 0; b < 2; b++) read_pair($sformatf("dcap_dtemp%0d", b), dcap_dtemp[b][0], dcap_dtemp[b][1]);
    for (int b = 0; b < 2; b++) read_pair($sformatf("damp_dvdd%0d", b), damp_dvdd[b][0], damp_dvdd[b][1]);
    for (int b = 0; b < 2; b++) read_pair($sformatf("damp_dtemp%0d", b), damp_dtemp[b][0], damp_dtemp[b][1]);
    for (int b = 0; b < 2; b++) begin
      read_pair($sformatf("startup%0d", b), startup[b][0], startup[b][1]);
      if (startup[b][0] < 0.0 || startup[b][1] < 0.0) refuse($sformatf("startup%0d is negative", b));
    end

    // buffer
    read_key("lo_gain", 1);
    lo_gain = values[0];
    read_key("lo_cm", 1);
    lo_cm = values[0];

    next_words(found);
    if (found) refuse($sformatf("%s after lo_cm", words[0]));
    $fclose(file);
  endtask

  function real between(input real low, input real high, input real weight);
    return low + weight * (high - low);
  endfunction

  // tank at the present vtune, band, vdd and temp
  task evaluate;
    int b, segment;
    real v, weight, span, c, q;

    // position in the table, vtune clamped to its ends
    b = band;
    v = vtune < tune[0] ? tune[0] : vtune > tune[points - 1] ? tune[points - 1] : vtune;
    segment = 0;
    while (segment < points - 2 && v > tune[segment + 1]) segment++;
    weight = (v - tune[segment]) / (tune[segment + 1] - tune[segment]);
    span = (v - tune[0]) / (tune[points - 1] - tune[0]);

    // tank capacitance C(vtune, band, vdd, temp)
    c = between(cap[b][segment], cap[b][segment + 1], weight)
        + between(dcap_dvdd[b][0], dcap_dvdd[b][1], span) * (vdd - vdd0)
        + between(dcap_dtemp[b][0], dcap_dtemp[b][1], span) * (temp - temp0);
    if (c <= 0.0) refuse($sformatf("tank capacitance %g at vdd %g, temp %g is not positive", c, vdd, temp));

    // q and frequency of a series-loss coil across c
    q = $sqrt(inductance / c) / resistance;
    if (q <= 1.0) refuse($sformatf("tank q %g does not exceed 1", q));
    tank_freq = 1.0 / (2.0 * PI * $sqrt(inductance * c)) * $sqrt(1.0 - 1.0 / (q * q));

    // settled amplitude
    tank_amplitude = between(amp[b][segment], amp[b][segment + 1], weight)
                     + between(damp_dvdd[b][0], damp_dvdd[b][1], span) * (vdd - vdd0)
                     + between(damp_dtemp[b][0], damp_dtemp[b][1], span) * (temp - temp0);
    if (tank_amplitude < 0.0) tank_amplitude = 0.0;

    // start-up delay
    startup_delay = between(startup[b][0], startup[b][1], span);

    vtune_seen = vtune;
    vdd_seen = vdd;
    temp_seen = temp;
    band_seen = band;
  endtask

  task silent;
    tank_p = vdd;
    tank_n = vdd;
    lo_p = lo_cm;
    lo_n = lo_cm;
    freq = 0.0;
    amplitude = 0.0;
  endtask

  task step;
    real swing;

    // unknown controls give unknown outputs; each is tested alone, since Icarus 13 misreads $isunknown of a concatenation
    if ($isunknown(en) || $isunknown(band)) begin
      tank_p = 0.0 / 0.0;
      tank_n = tank_p;
      lo_p = tank_p;
      lo_n = tank_p;
      freq = tank_p;
      amplitude = tank_p;
      return;
    end

    if (en !== 1'b1) begin
      enabled = 0;
      running = 0;
      phase = 0.0;
      silent();
      return;
    end
    if (!enabled) begin
      enabled = 1;
      en_time = $realtime;
    end

    // the tank is worked out again only when an input moves, which keeps long runs fast
    if (vtune != vtune_seen || vdd != vdd_seen || temp != temp_seen || band !== band_seen) evaluate();

    // start-up; half a step of slack so that a delay on a step boundary is not missed by rounding
    if (!running && ($realtime - en_time) < startup_delay * 1e12 - 0.5 * STEP_PS) begin
      silent();
      return;
    end
    running = 1;

    // tank and buffer outputs
    swing = tank_amplitude / 2.0 * $sin(phase);
    tank_p = vdd + swing;
    tank_n = vdd - swing;
    if ((ibias < 0.0 ? -ibias : ibias) < LO_IBIAS_MIN) begin
      lo_p = lo_cm;
      lo_n = lo_cm;
    end else begin
      lo_p = lo_cm + lo_gain * swing;
      lo_n = lo_cm - lo_gain * swing;
    end
    freq = tank_freq;
    amplitude = tank_amplitude;

    // phase advance
    phase = phase + 2.0 * PI * tank_freq * STEP_PS * 1e-12;
    if (phase >= 2.0 * PI) phase = phase - 2.0 * PI;
  endtask

  initial begin
    read_parameters();

    // #0 samples the inputs after their drivers have run at the same time step
    forever begin
      #0 step();
      #(STEP_PS);
    end
  end

endmodule
