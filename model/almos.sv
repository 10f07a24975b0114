`timescale 1ns/1ps

module almos #(
    parameter real STEP_NS = 0.05,

    // Defaults: the model bench's fit at tt on commit e0c1d3a, rounded. The
    // thresholds keep 0.1 uV, since their differences are the pairs' offset.

    // input network
    parameter real K_GATE = 0.9371,

    // squarer devices
    parameter real BETA = 6.154e-3,
    parameter real THETA = -0.1947,
    parameter real V_EDGE = 64.09e-3,
    parameter real VT_INPUT_A = 0.2127489,
    parameter real VT_INPUT_B = 0.2127489,
    parameter real VT_REFERENCE_A = 0.2127467,
    parameter real VT_REFERENCE_B = 0.2127467,

    // common mode
    parameter real VCM_ZERO = 0.4392,
    parameter real I_CM_ZERO = 335.1e-6,
    parameter real R_CM = 1022.0,
    parameter real TAU_CM = 55.3e-9,

    // integrator
    parameter real I_OFFSET = -0.11e-9,
    parameter real G_OFFSET_CM = 0.28e-6,
    parameter real G_STATIC = 2.056e-6,
    parameter real G_STATIC_CM = 2.934e-3,
    parameter real G_STATIC_2 = 5.1e-9,
    parameter real POLE_HZ = 10.78e3,

    // sign guard, its current the injector's design value
    parameter real U_GUARD = -10.71e-3,
    parameter real I_GUARD = 60e-6,

    // test mode, the test DAC's step and law current at tt (testdac bench on e48106a)
    parameter real TEST_STEP = 3.165e-3,
    parameter real I_LAW = 13.9e-6,

    parameter real VOUT_START = 0.0
) (
    input  real        RFIN,
    output real        OUTP,
    output real        OUTN,
    input  logic       TEST,
    input  logic       LAW,
    input  logic [5:0] CODE,
    input  real        VDD,
    input  real        VSS
);

  localparam real TWO_PI = 6.283185307179586;

  // The soft overdrive is written in two halves, since the exponential of a
  // strong overdrive over a small edge overflows.
  function automatic real drain_current(input real gate, input real threshold);
    real x, overdrive;
    x = (gate - threshold) / V_EDGE;
    if (x > 0.0)
      overdrive = gate - threshold + V_EDGE * $ln(1.0 + $exp(-x));
    else
      overdrive = V_EDGE * $ln(1.0 + $exp(x));
    return BETA / 2.0 * overdrive * overdrive / (1.0 + THETA * overdrive);
  endfunction

  real vout = VOUT_START;
  real vcm = VCM_ZERO;
  real drive, u, rail;
  real i_input, i_reference, i_cm, i_guard, i_hold;

  always #(STEP_NS) begin
    drive = (TEST === 1'b1) ? CODE * TEST_STEP : 0.0;
    u = vout / 2.0;

    // pair currents
    i_input = drain_current(vcm + K_GATE * (RFIN - VSS) + drive / 2.0, VT_INPUT_A)
            + drain_current(vcm - drive / 2.0, VT_INPUT_B);
    if (TEST === 1'b1 && LAW === 1'b1)
      i_input = i_input + I_LAW;
    i_reference = drain_current(vcm + u, VT_REFERENCE_A) + drain_current(vcm - u, VT_REFERENCE_B);
    i_cm = (i_input + i_reference) / 2.0;
    i_guard = u < U_GUARD ? I_GUARD : 0.0;

    // integrator
    i_hold = I_OFFSET + G_OFFSET_CM * (i_cm - I_CM_ZERO) + (G_STATIC + G_STATIC_CM * (i_cm - I_CM_ZERO)) * vout
           + G_STATIC_2 * vout * vout;
    vout = vout + STEP_NS * 1e-9 * TWO_PI * POLE_HZ / G_STATIC * (i_input - i_reference + i_guard - i_hold);
    rail = VDD - VSS;
    if (vout > rail)
      vout = rail;
    if (vout < -rail)
      vout = -rail;

    // common mode
    vcm = vcm + STEP_NS * 1e-9 / TAU_CM * (VCM_ZERO - R_CM * (i_cm - I_CM_ZERO) - vcm);

    OUTP = VSS + vcm + vout / 2.0;
    OUTN = VSS + vcm - vout / 2.0;
  end

endmodule
