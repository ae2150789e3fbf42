`timescale 1ps / 1fs

module run;
  parameter string POINTS = "model_points.txt";
  parameter string RESULTS = "model_freq.txt";
  parameter real SAMPLE_PS = 2.0;
  parameter real OFFSET_PS = 0.5;
  parameter integer PERIODS = 50;
  parameter real SETTLE_PS = 1000.0;
  parameter integer SILENT_SAMPLES = 1000000;

  real vdd = 1.8;
  real vss = 0.0;
  real ibias = 200e-6;
  real vtune = 0.9;
  real temp = 27.0;
  logic en = 1'b0;
  logic band = 1'b0;
  real tank_p, tank_n, lo_p, lo_n, freq, amplitude;

  tetlo_vco dut (
    .vdd(vdd), .vss(vss), .ibias(ibias), .en(en), .band(band), .vtune(vtune), .temp(temp),
    .tank_p(tank_p), .tank_n(tank_n), .lo_p(lo_p), .lo_n(lo_n), .freq(freq), .amplitude(amplitude)
  );

  // rising zero crossings of the differential tank
  real previous = 0.0;
  real previous_time = 0.0;
  real first = 0.0;
  real latest = 0.0;
  integer count = 0;
  logic counting = 1'b0;

  // sample off the model's 1 ps grid, so that no sample races a model update
  initial begin
    #(OFFSET_PS);
    forever begin
      real now, difference, crossing;
      now = $realtime;
      difference = tank_p - tank_n;
      if (counting && previous < 0.0 && difference >= 0.0) begin
        crossing = previous_time - previous * (now - previous_time) / (difference - previous);
        if (count == 0) first = crossing;
        latest = crossing;
        count = count + 1;
      end
      previous = difference;
      previous_time = now;
      #(SAMPLE_PS);
    end
  end

  initial begin
    integer points, results, status, band_value, k;
    real vdd_value, temp_value, vtune_value, measured;

    points = $fopen(POINTS, "r");
    if (points == 0) $fatal(1, "cannot open %s", POINTS);
    results = $fopen(RESULTS, "w");
    if (results == 0) $fatal(1, "cannot open %s", RESULTS);

    #1000.0 en = 1'b1;

    // one "vdd temp band vtune" line per point
    forever begin
      status = $fscanf(points, "%f %f %d %f", vdd_value, temp_value, band_value, vtune_value);
      if (status != 4) break;
      vdd = vdd_value;
      temp = temp_value;
      band = band_value[0];
      vtune = vtune_value;

      for (k = 0; k < SILENT_SAMPLES && amplitude <= 0.0; k = k + 1) #(SAMPLE_PS);
      if (amplitude <= 0.0) $fatal(1, "model silent at band %0d, vtune %.3f", band_value, vtune_value);
      #(SETTLE_PS);

      count = 0;
      counting = 1'b1;
      for (k = 0; k < PERIODS * 10000 && count <= PERIODS; k = k + 1) #(SAMPLE_PS);
      counting = 1'b0;
      if (count <= PERIODS) $fatal(1, "fewer than %0d periods at band %0d, vtune %.3f", PERIODS, band_value, vtune_value);

      // band, vtune, vdd, temp, frequency from the tank period, the model's amplitude and freq
      measured = PERIODS / ((latest - first) * 1e-12);
      $fdisplay(results, "%0d %.4f %.4f %.4f %.9e %.6e %.9e",
                band_value, vtune_value, vdd_value, temp_value, measured, amplitude, freq);
    end

    $fclose(points);
    $fclose(results);
    $finish;
  end
endmodule
