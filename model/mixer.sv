// Mixer real-number model
`timescale 1ns / 1fs

module mixer_model #(
    parameter real StepNs        = 0.005,
    parameter real SupplyNominal = 1.8,
    // port to gate at 2.44 GHz, V/V
    parameter real MatchGain     = 1.75,
    // effective transconductance into the quad at 2.44 GHz, and its cubic term
    parameter real Gm            = 8.9e-3,
    parameter real Gm3           = -0.04,
    // fall of each side's current at which its quad side clips
    parameter real ClipCurrent   = 0.5e-3,
    // quad current to differential IF at 10 MHz, per range
    parameter real RtHigh        = 1000.0,
    parameter real RtLow         = 250.0,
    // coupling high-pass and the IF pole of each range
    parameter real HighPassMhz   = 1.6,
    parameter real PoleHighMhz   = 135.0,
    parameter real PoleLowMhz    = 135.0,
    // supply to each IF side at 10 MHz, in phase and in quadrature
    parameter real SupplyPRe     = 0.0,
    parameter real SupplyPIm     = 0.0,
    parameter real SupplyNRe     = 0.0,
    parameter real SupplyNIm     = 0.0,
    // Time from the rise of enable until the bias and the LO buffer are awake, with the IF held at
    // zero meanwhile; the filters then restart from rest. The model bench sets it from the wake
    // bench's block runs at its corner, and the default is the ss_cold figure.
    parameter real WakeUs        = 2.12
) (
    input  real  rf,
    input  real  lo,
    input  real  vdd,
    input  logic tap_high,
    input  logic tap_low,
    input  logic enable,
    output real  if_p,
    output real  if_n,
    output logic unloaded
);

  localparam real Pi = 3.14159265358979;
  localparam real Step = StepNs * 1.0e-9;
  localparam real Bilinear = 2.0 / Step;
  localparam real Reference = 2.0 * Pi * 10.0e6;
  localparam real HighPass = 2.0 * Pi * HighPassMhz * 1.0e6;
  localparam real PoleHigh = 2.0 * Pi * PoleHighMhz * 1.0e6;
  localparam real PoleLow = 2.0 * Pi * PoleLowMhz * 1.0e6;

  // IF level below which the filters count as at rest
  localparam real RestLevel = 1.0e-12;

  // cubic's turning point, beyond which it would bend back
  localparam real GateLimit = (Gm3 < 0.0) ? $sqrt(Gm / (-3.0 * Gm3)) : 1.0e3;

  // the filters' gain at 10 MHz, so that Rt holds at the reference
  localparam real HighPassAt10 = (Reference / HighPass) / $sqrt(1.0 + (Reference / HighPass) ** 2);
  localparam real PoleHighAt10 = 1.0 / $sqrt(1.0 + (Reference / PoleHigh) ** 2);
  localparam real PoleLowAt10 = 1.0 / $sqrt(1.0 + (Reference / PoleLow) ** 2);

  real gate, current, side_p, side_n, commuted, ladder, pole, transresistance;
  real ladder_last, pole_last, coupled, supply_last, supply_slope, ripple;
  real pole_weight, pole_feedback;
  real signal_p, signal_n;
  real wake_end;
  bit  asleep;

  initial begin
    ladder_last = 0.0;
    pole_last   = 0.0;
    coupled     = 0.0;
    supply_last = SupplyNominal;
    if_p        = 0.0;
    if_n        = 0.0;
    unloaded    = 1'b0;
    wake_end    = 0.0;
    asleep      = 1'b0;
  end

  // Evaluate half a step after the bench drives its inputs, to avoid a race at equal times.
  initial begin
    #(StepNs / 2.0);
    forever begin

      // match and transconductor, half the current on each side
      gate = MatchGain * rf;
      if (gate > GateLimit) gate = GateLimit;
      if (gate < -GateLimit) gate = -GateLimit;
      current = Gm * gate + Gm3 * gate ** 3;

      // clip each side where its quad current runs out
      side_p = 0.5 * current;
      side_n = -0.5 * current;
      if (side_p < -ClipCurrent) side_p = -ClipCurrent;
      if (side_n < -ClipCurrent) side_n = -ClipCurrent;
      current = side_p - side_n;

      // commutation by the LO's sign
      commuted = (lo >= 0.0) ? current : -current;

      // ladder transresistance of the tap that is on; both on share the current
      unloaded = !tap_high && !tap_low;
      case ({tap_high, tap_low})
        2'b10:   transresistance = RtHigh / (HighPassAt10 * PoleHighAt10);
        2'b01:   transresistance = RtLow / (HighPassAt10 * PoleLowAt10);
        2'b11:   transresistance = 0.5 * (RtHigh / PoleHighAt10 + RtLow / PoleLowAt10) / HighPassAt10;
        default: transresistance = 0.0;
      endcase
      ladder = transresistance * commuted;

      // IF pole of the range, bilinear
      if (tap_low && !tap_high) begin
        pole_weight   = PoleLow / (Bilinear + PoleLow);
        pole_feedback = (Bilinear - PoleLow) / (Bilinear + PoleLow);
      end else begin
        pole_weight   = PoleHigh / (Bilinear + PoleHigh);
        pole_feedback = (Bilinear - PoleHigh) / (Bilinear + PoleHigh);
      end
      pole = pole_feedback * pole_last + pole_weight * (ladder + ladder_last);
      ladder_last = ladder;

      // coupling high-pass, bilinear
      coupled = ((Bilinear - HighPass) * coupled + Bilinear * (pole - pole_last)) / (Bilinear + HighPass);
      pole_last = pole;

      // supply gain of each side, the quadrature part from the ripple's slope
      ripple = vdd - SupplyNominal;
      supply_slope = (vdd - supply_last) / Step / Reference;
      supply_last = vdd;
      signal_p = 0.5 * coupled + SupplyPRe * ripple + SupplyPIm * supply_slope;
      signal_n = -0.5 * coupled + SupplyNRe * ripple + SupplyNIm * supply_slope;

      // Hold the IF at zero while off and for WakeUs after enable rises, and restart the
      // filters from rest. Only a rise after a low counts, so enable high from time 0 needs no wake.
      if (enable !== 1'b1) begin
        asleep = 1'b1;
      end else if (asleep) begin
        asleep = 1'b0;
        wake_end = $realtime + WakeUs * 1.0e3;
      end
      if (asleep || $realtime < wake_end) begin
        ladder_last = 0.0;
        pole_last = 0.0;
        coupled = 0.0;
        signal_p = 0.0;
        signal_n = 0.0;
      end
      if_p = signal_p;
      if_n = signal_n;

      // Wait for an input to move once the RF is zero and the filters are at rest, so that a
      // bench that holds the tone off does not pay for every step. The next evaluation keeps
      // the grid of half steps from time 0.
      if (rf == 0.0 && ladder_last == 0.0 && vdd == supply_last && pole_last < RestLevel &&
          pole_last > -RestLevel && coupled < RestLevel && coupled > -RestLevel) begin
        pole_last = 0.0;
        coupled = 0.0;
        @(rf or lo or vdd or tap_high or tap_low or enable);
        #(StepNs * ($floor($realtime / StepNs - 0.5) + 1.5) - $realtime);
      end else begin
        #(StepNs);
      end
    end
  end

endmodule
