`timescale 1ns / 1fs

// timing of the calibration as the benches build it
package bandcal_setup;
  localparam int COUNT_WIDTH = 13;
  localparam int WINDOW = 4096;
  localparam int SETTLE = 2048;
  localparam int MIN_SPAN = 16;
  localparam int DIVIDER = 75;
  localparam real F_REF = 32e6;
  localparam real PERIOD_NS = 1e9 / F_REF;
  localparam real COUNT_HZ = DIVIDER * F_REF / WINDOW;
  // a run ends within its four settles and windows and 4 us
  localparam int RUN_LIMIT = 4 * (SETTLE + WINDOW) + 128;
endpackage

// the vco model in a behavioural loop: divider, loop filter and its hold levels
module bandcal_pll #(parameter int DIVIDER = 75, parameter int SEED = 1)
  (input logic band, input logic vtune_hold, input logic vtune_high,
   input var real vdd, input var real temp, input var real channel, input var real scale,
   input logic stopped, output logic div_out, output var real vtune, output var real freq);

  localparam real HOLD_LOW = 0.3;
  localparam real HOLD_HIGH = 1.5;
  localparam real TAU_NS = 10000.0;
  localparam real STEP_NS = 1000.0;
  localparam real GAIN_HZ_PER_V = 300e6;

  real tank_p, tank_n, lo_p, lo_n, amplitude;
  real decay, level, half;
  int seed;

  // Steps of 1 us keep the sweep's CPU time down. The model holds each step's frequency, which
  // lags the filter by half a step and adds about 5% to the settling error of a count.
  tetlo_vco #(.STEP_PS(STEP_NS * 1000.0)) vco
    (.vdd(vdd), .vss(0.0), .ibias(200e-6), .en(1'b1), .band(band), .vtune(vtune), .temp(temp),
     .tank_p(tank_p), .tank_n(tank_n), .lo_p(lo_p), .lo_n(lo_n), .freq(freq), .amplitude(amplitude));

  // divider edges scheduled from the model frequency, no vco-rate events; with no frequency the
  // loop below only polls every 10 ns
  logic running;

  always @(freq, scale) half = freq > 0.0 && scale > 0.0 ? 0.5e9 * DIVIDER / (freq * scale) : 10.0;
  assign running = stopped !== 1'b1 && freq > 0.0 && scale > 0.0;

  initial begin
    div_out = 1'b0;
    seed = SEED;
    #(0.001 * $dist_uniform(seed, 0, 31250));
    forever #(half) div_out = running ? !div_out : div_out;
  end

  // divider cycles so far from the frequency integral, for the true count of a window
  real integral = 0.0, rate = 0.0, since = 0.0;

  always @(half, running) begin
    integral += rate * ($realtime - since);
    since = $realtime;
    rate = running ? 0.5 / half : 0.0;
  end

  function automatic real cycles();
    return integral + rate * ($realtime - since);
  endfunction

  // rc loop filter toward the hold level; with vtune_hold low a frequency lock on the channel
  // stands in for the pll, so that each run starts from the channel's own vtune
  initial begin
    decay = $exp(-STEP_NS / TAU_NS);
    vtune = 0.9;
    forever begin
      #(STEP_NS);
      if (vtune_hold === 1'b1) begin
        level = vtune_high === 1'b1 ? HOLD_HIGH : HOLD_LOW;
        vtune = level + (vtune - level) * decay;
      end else if (freq > 0.0 && channel > 0.0) begin
        vtune = vtune + (channel - freq) / GAIN_HZ_PER_V * (1.0 - decay);
        vtune = vtune < 0.0 ? 0.0 : vtune > 1.8 ? 1.8 : vtune;
      end
    end
  end

endmodule

// the model's own frequency at both hold levels of both bands
module bandcal_ends
  (input var real vdd, input var real temp, output var real band0_low, output var real band0_high,
   output var real band1_low, output var real band1_high);

  real tank_p[4], tank_n[4], lo_p[4], lo_n[4], amplitude[4];

  tetlo_vco #(.STEP_PS(1e7)) low0
    (.vdd(vdd), .vss(0.0), .ibias(200e-6), .en(1'b1), .band(1'b0), .vtune(0.3), .temp(temp),
     .tank_p(tank_p[0]), .tank_n(tank_n[0]), .lo_p(lo_p[0]), .lo_n(lo_n[0]), .freq(band0_low),
     .amplitude(amplitude[0]));
  tetlo_vco #(.STEP_PS(1e7)) high0
    (.vdd(vdd), .vss(0.0), .ibias(200e-6), .en(1'b1), .band(1'b0), .vtune(1.5), .temp(temp),
     .tank_p(tank_p[1]), .tank_n(tank_n[1]), .lo_p(lo_p[1]), .lo_n(lo_n[1]), .freq(band0_high),
     .amplitude(amplitude[1]));
  tetlo_vco #(.STEP_PS(1e7)) low1
    (.vdd(vdd), .vss(0.0), .ibias(200e-6), .en(1'b1), .band(1'b1), .vtune(0.3), .temp(temp),
     .tank_p(tank_p[2]), .tank_n(tank_n[2]), .lo_p(lo_p[2]), .lo_n(lo_n[2]), .freq(band1_low),
     .amplitude(amplitude[2]));
  tetlo_vco #(.STEP_PS(1e7)) high1
    (.vdd(vdd), .vss(0.0), .ibias(200e-6), .en(1'b1), .band(1'b1), .vtune(1.5), .temp(temp),
     .tank_p(tank_p[3]), .tank_n(tank_n[3]), .lo_p(lo_p[3]), .lo_n(lo_n[3]), .freq(band1_high),
     .amplitude(amplitude[3]));

endmodule
