`timescale 1ns/1ps

// Behavioural error amplifier, trim DAC and StrongARM comparator for the calibration logic bench.
// With its inputs shorted, OUT heads for DIODE plus the gain times the residue of the input offset
// after trim, and settles toward each new value with OUT's own time constant. The comparator
// decides on OUT minus DIODE plus seeded noise at each strobe and holds its decision in its latch.
module huldo_cal_analog #(
    parameter real    GAIN        = 200.0,
    parameter real    STEP_V      = 0.5e-3,
    parameter real    DIODE_V     = 1.0,
    parameter real    OUT_LOW_V   = 0.5,
    parameter real    OUT_HIGH_V  = 1.7,
    parameter real    TAU_NS      = 195.0,
    parameter real    NOISE_V     = 1.0e-3,
    parameter real    DECISION_NS = 190.0,
    parameter integer SEED        = 20251
) (
    input  logic [4:0] trim,
    input  logic       short,
    input  logic       strobe,
    output logic       cmp
);

  real     gain = GAIN;
  real     offset_v = 0.0;
  real     start_v = OUT_LOW_V;
  real     target_v = OUT_LOW_V;
  realtime moved_at = 0;
  integer  seed = SEED;
  integer  strobes = 0;

  // Input residue after trim. Code 16 balances the DAC, and each code above it pulls OUT down.
  function automatic real residue(input integer code, input real offset);
    return offset - (code - 16) * STEP_V;
  endfunction

  function automatic real settled(input logic [4:0] code, input logic shorted);
    integer value;
    real    out;

    // unshorted, FB sits near the discharged output below REF, so OUT rests at its low end
    if (shorted !== 1'b1)
      return OUT_LOW_V;
    value = code;
    out = DIODE_V + gain * residue(value, offset_v);
    if (out > OUT_HIGH_V)
      out = OUT_HIGH_V;
    if (out < OUT_LOW_V)
      out = OUT_LOW_V;
    return out;
  endfunction

  function automatic real out_now();
    return target_v + (start_v - target_v) * $exp(-($realtime - moved_at) / TAU_NS);
  endfunction

  // first-order settling from wherever OUT is toward the new value
  task automatic retarget();
    start_v  = out_now();
    target_v = settled(trim, short);
    moved_at = $realtime;
  endtask

  task automatic set_offset(input real volts);
    offset_v = volts;
    retarget();
  endtask

  task automatic set_gain(input real value);
    gain = value;
    retarget();
  endtask

  always @(trim or short)
    retarget();

  // the latch keeps its last decision, and starts unknown
  initial cmp = 1'bx;

  always @(posedge strobe) begin : decide
    real seen;

    seen = out_now() - DIODE_V + NOISE_V * $dist_normal(seed, 0, 1000) / 1000.0;
    strobes = strobes + 1;
    cmp <= #(DECISION_NS) (seen > 0.0);
  end

endmodule
