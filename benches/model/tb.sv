// Model measurement testbench
`timescale 1ns / 1fs
`include "model_parameters.svh"

module model_tb;

  localparam real Pi = 3.14159265358979;
  localparam int Probes = 4;

  localparam real ClockNs = 20.0;

  real rf, lo, vdd, if_p, if_n;
  logic tap_high, tap_low, enable, unloaded;
  logic clk, rst_n, control_high, control_low, settling;

  mixer_model #(`MODEL_PARAMETERS) dut (
      .rf(rf), .lo(lo), .vdd(vdd), .tap_high(tap_high), .tap_low(tap_low), .enable(enable),
      .if_p(if_p), .if_n(if_n), .unloaded(unloaded)
  );

  range_ctrl control (
      .clk(clk), .rst_n(rst_n), .sel_high(1'b1), .sel_low(1'b0), .enable(enable),
      .tap_high(control_high), .tap_low(control_low), .settling(settling)
  );

  real tone_amplitude[2], tone_frequency[2];
  real lo_frequency, ripple_amplitude, ripple_frequency, settle_ns, window_ns, step_ns;
  real probe_frequency[Probes];
  real cosine[Probes], sine[Probes], cosine_p, sine_p, cosine_n, sine_n;
  real time_s, difference, phase, amplitude;
  integer range_high, steps, window_steps, unloaded_steps, index, probe;
  real off_ns, low_ns, held_ns, settled_ns;
  integer uncovered_steps;
  bit wake_run;

  // read a real plusarg, with a default
  function automatic real argument(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    tone_amplitude[0] = argument("amplitude", 0.0);
    tone_frequency[0] = argument("frequency", 2.44e9);
    tone_amplitude[1] = argument("amplitude2", 0.0);
    tone_frequency[1] = argument("frequency2", 2.441e9);
    lo_frequency      = argument("lo", 2.43e9);
    ripple_amplitude  = argument("ripple", 0.0);
    ripple_frequency  = argument("ripple_frequency", 10.0e6);
    settle_ns         = argument("settle_ns", 500.0);
    window_ns         = argument("window_ns", 100.0);
    step_ns           = dut.StepNs;
    for (probe = 0; probe < Probes; probe++) begin
      probe_frequency[probe] = argument($sformatf("probe%0d", probe), 10.0e6);
      cosine[probe] = 0.0;
      sine[probe] = 0.0;
    end
    if (!$value$plusargs("high=%d", range_high)) range_high = 1;
    tap_high = range_high != 0;
    tap_low = range_high == 0;
    enable = 1'b1;
    off_ns = argument("off_ns", -1.0);
    low_ns = argument("low_ns", 0.0);
    wake_run = off_ns >= 0.0;
    held_ns = -1.0;
    settled_ns = -1.0;
    uncovered_steps = 0;
    cosine_p = 0.0;
    sine_p = 0.0;
    cosine_n = 0.0;
    sine_n = 0.0;
    unloaded_steps = 0;

    steps = $rtoi((settle_ns + window_ns) / step_ns + 0.5);
    window_steps = $rtoi(window_ns / step_ns + 0.5);

    // drive the inputs and sum the DFT over the window
    // With lo = 0 the quad is held in one phase, so a tone passes at its own frequency.
    for (index = 0; index < steps; index++) begin
      time_s = index * step_ns * 1.0e-9;
      rf = tone_amplitude[0] * $sin(2.0 * Pi * tone_frequency[0] * time_s)
         + tone_amplitude[1] * $sin(2.0 * Pi * tone_frequency[1] * time_s);
      lo = (lo_frequency > 0.0) ? $sin(2.0 * Pi * lo_frequency * time_s) : 1.0;
      vdd = dut.SupplyNominal + ripple_amplitude * $sin(2.0 * Pi * ripple_frequency * time_s);
      #(step_ns / 2.0);
      if (index >= steps - window_steps) begin
        difference = if_p - if_n;
        for (probe = 0; probe < Probes; probe++) begin
          phase = 2.0 * Pi * probe_frequency[probe] * time_s;
          cosine[probe] += difference * $cos(phase);
          sine[probe] += difference * $sin(phase);
        end
        phase = 2.0 * Pi * probe_frequency[0] * time_s;
        cosine_p += if_p * $cos(phase);
        sine_p += if_p * $sin(phase);
        cosine_n += if_n * $cos(phase);
        sine_n += if_n * $sin(phase);
      end
      if (unloaded) unloaded_steps++;

      // after the wake, settling must stay high while the IF is held at zero
      if (wake_run && $realtime > off_ns + low_ns) begin
        if (if_p == 0.0 && if_n == 0.0) begin
          held_ns = $realtime - off_ns - low_ns;
          if (settling !== 1'b1) uncovered_steps++;
        end
        if (settling === 1'b0 && settled_ns < 0.0) settled_ns = $realtime - off_ns - low_ns;
      end
      #(step_ns / 2.0);
    end

    // print each probe's amplitude
    for (probe = 0; probe < Probes; probe++) begin
      amplitude = 2.0 * $sqrt(cosine[probe] ** 2 + sine[probe] ** 2) / window_steps;
      $display("amplitude%0d = %.9e", probe, amplitude);
    end
    $display("amplitude_p = %.9e", 2.0 * $sqrt(cosine_p ** 2 + sine_p ** 2) / window_steps);
    $display("amplitude_n = %.9e", 2.0 * $sqrt(cosine_n ** 2 + sine_n ** 2) / window_steps);
    $display("unloaded_steps = %0d", unloaded_steps);
    if (wake_run) begin
      $display("wake_held_ns = %.3f", held_ns);
      $display("wake_settling_ns = %.3f", settled_ns);
      $display("wake_uncovered_steps = %0d", uncovered_steps);
    end
    $finish;
  end

  // Pull enable low at off_ns for low_ns, with the range control reset at the start and
  // its clock at the 50 MHz maximum, where the wake count is shortest.
  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    #0.001;
    if (wake_run) begin
      fork
        forever #(ClockNs / 2.0) clk = ~clk;
        #(25.0 - 0.001) rst_n = 1'b1;
        begin
          #(off_ns - 0.001);
          enable = 1'b0;
          #(low_ns);
          enable = 1'b1;
        end
      join_none
    end
  end

endmodule
