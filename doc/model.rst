Real-number model
=================

``model/almos.sv`` is a SystemVerilog model of the macro with the macro's
ports. It samples RFIN every 50 ps, forms the drain current of each of the
four squarer devices from a square law with its own threshold, and
integrates the difference of the two pairs' currents with the integrator's
static load and pole. Its parameters are fitted at each corner to block
benches of the transistors, with the squarers and fold devices drawn and
extracted and the rest from the schematic, and the model bench compares it
with those transistors at the five linearity levels. The model runs in
Icarus Verilog 13 with ``-g2012``.

Ports
-----

=========  =========  ================================================
port       type       description
=========  =========  ================================================
RFIN       real in    voltage at the RFIN pin, sampled every STEP_NS
OUTP       real out   VSS + VCM + VOUT/2
OUTN       real out   VSS + VCM − VOUT/2
TEST       logic in   test mode, active high
LAW        logic in   law-check current at FOLDI, while TEST is high
CODE[5:0]  logic in   test drive in steps of TEST_STEP, while TEST is high
VDD        real in    supply, limits VOUT to ±(VDD − VSS)
VSS        real in    reference of every voltage
=========  =========  ================================================

Equations
---------

With u = VOUT/2 and n = CODE while TEST is high (0 otherwise), the gates are
at

    V_A = VCM + K_GATE·(RFIN − VSS) + n·TEST_STEP/2,  V_B = VCM − n·TEST_STEP/2

for the input pair and VCM ± u for the reference pair. Each device follows

    I(V, V_T) = (β/2)·V_ov² / (1 + θ·V_ov),  V_ov = V_E·ln(1 + exp((V − V_T)/V_E))

which is the square law far above threshold, with θ for the mobility and
the edge V_E for moderate and weak inversion, where the input device runs
at the bottom of a 200 mV peak cycle. The pairs draw

    I_in = I(V_A, V_T,IA) + I(V_B, V_T,IB) + I_LAW (TEST and LAW high)
    I_ref = I(VCM + u, V_T,RA) + I(VCM − u, V_T,RB)

from FOLDI and FOLDR. The integrator holds VOUT still when the difference
equals its held current

    I_h = I_OFFSET + G_OFFSET_CM·ΔI_cm + (G_STATIC + G_STATIC_CM·ΔI_cm)·VOUT + G_STATIC_2·VOUT²

with ΔI_cm = I_cm − I_CM_ZERO and I_cm = (I_in + I_ref)/2, and integrates
any excess with its pole f_p:

    dVOUT/dt = (2π·POLE_HZ/G_STATIC)·(I_in − I_ref + I_guard − I_h)

I_guard is I_GUARD while u is below U_GUARD, the sign guard's floor. The
common mode follows the pairs' common current with one lag:

    TAU_CM·dVCM/dt = VCM_ZERO − R_CM·ΔI_cm − VCM

The state is stepped by forward Euler every STEP_NS. At 50 ps the sampled
mean of the device law over a 2 GHz cycle is within 1e-5 of its exact mean
at 200 mV peak.

Parameters
----------

The defaults are the fit at tt of the model bench on commit e0c1d3a,
rounded, and the model bench overrides them at each corner. I_GUARD is the
sign guard injector's design current, and TEST_STEP and I_LAW are the test
DAC's step and law-check current at tt from its own bench (testdac bench on
e48106a).

================  ==========================================  ==========  =========
parameter         meaning                                     unit        tt
================  ==========================================  ==========  =========
K_GATE            gate A drive per volt at RFIN, 2 GHz        V/V         0.9371
BETA              device β                                    A/V²        6.154e-3
THETA             mobility term                               1/V         −0.1947
V_EDGE            weak-inversion edge                         V           64.09e-3
VT_INPUT_A, _B    thresholds of the input pair                V           0.2127489
VT_REFERENCE_A,   thresholds of the reference pair            V           0.2127467
_B
VCM_ZERO          gate common mode at no input                V           0.4392
I_CM_ZERO         each pair's current at no input             A           335.1e-6
R_CM              fall of VCM with the pairs' current         V/A         1022
TAU_CM            common-mode lag                             s           55.3e-9
I_OFFSET          held current at VOUT = 0                    A           −0.11e-9
G_OFFSET_CM       its change with the pairs' current          A/A         0.28e-6
G_STATIC          static load of the integrator               A/V         2.056e-6
G_STATIC_CM       its change with the pairs' current          1/V         2.934e-3
G_STATIC_2        curvature of the load                       A/V²        5.1e-9
POLE_HZ           integrator pole                             Hz          10.78e3
U_GUARD           sign guard floor, in u                      V           −10.71e-3
I_GUARD           sign guard current                          A           60e-6
TEST_STEP         test drive per code, GA − GB                V           3.165e-3
I_LAW             law-check current                           A           13.9e-6
STEP_NS           sampling step                               ns          0.05
VOUT_START        VOUT at time zero                           V           0
================  ==========================================  ==========  =========

Block benches
-------------

The model bench (``tools/model_bench.py``) runs three block benches at the
corner through the header and netlist that signoff gives it.

Gate network
    The whole macro at its operating point under the dc gate drive of
    63.2 mV peak (twice or four times that where the point falls off the
    positive branch), with the squarers at rfmode=1, and an ac run at 2 GHz.
    It gives RFIN per volt of level (model.rfin_gain) and gate A per volt at
    RFIN (model.k_network). The point's node voltages start the integrator's
    sweeps.

Squarer devices
    The extracted squarers alone, at rfmode=1, with their drains held at
    the fold voltages of that point and 30 mV either side. Each device's
    gate is swept from 0 V in 5 mV steps with the pair's other gate at 0 V,
    whose leakage is half the current with both gates at 0 V. The input
    pair is then driven at 2 GHz with the gate amplitudes of 63.2 and
    200 mV peak, in gear steps of 1/400 period, and its mean current over
    two periods is read.

Integrator
    The macro less its squarers, generated from ``cells/almos.spice``, with
    bench currents into FOLDI and FOLDR. One servo sets their difference to
    hold VOUT at a target, another their common part to hold VMID, both
    through dc-only chokes. VMID is swept 150 mV either side of the gate
    bench's point, then a grid of VMID from 40 mV below to 10 mV above the
    no-input point and VOUT from 10 to 210 mV is held, then VOUT from −5 to
    −40 mV, and an ac run from 1 kHz to 100 MHz is made at the no-input
    point and VOUT = 18 mV.

The fit then takes each part from its bench:

* VCM_ZERO and I_CM_ZERO where the common current that holds VMID meets the
  input pair's current at no input, and R_CM from the line of VMID over the
  common current on the grid.
* β, θ and V_E by least squares over input device A's sweep across its swing
  at 200 mV peak (plus 20 mV), at FOLDI's voltage on the grid point nearest
  the no-input point at low level.
* Each device's threshold from its own current at VCM_ZERO and its own
  drain voltage, so that the pairs' offset is in the thresholds.
* K_GATE as model.k_network times the gate loss, the share of the gate
  amplitude whose mean current on the dc sweep equals the mean current read
  at 2 GHz, taken as the mean of the two levels.
* The held current's five coefficients by least squares over the grid.
* POLE_HZ from the integration capacitance C (model.capacitance_pf), the
  median of √(1/\|Z\|² − G²)/(2πf) from 20 kHz to 1 MHz, as G_STATIC/(2πC).
* TAU_CM from the −3 dB point of VMID against the common current. That path
  falls off as a pair of poles past a little peaking, so one lag stands for it.
* U_GUARD as half the first VOUT of the downward sweep where the held current
  leaves the fit by more than 1 uA. Under that point no bench current holds
  VOUT, so the guard's current is not measured.

Model bench
-----------

The transistor side reads the five levels with ``rfbench.read_levels``,
the function that the lin bench calls, so its readings are the lin bench's
at that corner. The model runs in Icarus on a tone file, from a preset of
G0 times the level, for twelve of its own loop time constants (at least
1 us) and a window of 400 carrier periods, and it is read again with twice
the settling when its drift over one time constant exceeds 0.002 dB. Every
figure is printed under a line that names the model and the view it was
fitted to.

==========================  =========================================================
figure                      definition
==========================  =========================================================
model.agree_db              largest abs(20·log10(model/transistor)) over the five
                            levels; each level prints model_mv, transistor_mv and
                            diff_db
model.conformance_db        largest deviation of the model from its least-squares
                            line over nine levels from 10 to 200 mV peak
model.multitone_db          abs(20·log10) of 16 equal tones 200 kHz apart around
                            2 GHz, random phases from seed 1, against CW of equal
                            power at 70 mV peak, both over two record periods
model.k_gate, ...           fitted parameters and fit residuals (shape_error_ua,
                            static_fit_na); they gate nothing
model.offset_uv             the pairs' current difference at no input less
                            I_OFFSET, over one pair's transconductance
model.loop_mhz_20, _200     the model's closed-loop pole at the 20 and 200 mV peak
                            readings
==========================  =========================================================

``make model`` runs the model bench at tt. The bench exits with an error
when a simulation, a fit or a model run fails.

Results
-------

Model bench on commit 07af111 (``signoff sim`` at each corner, squarers and
fold devices extracted, the rest schematic). The transistor readings are
the lin bench's. At 20 mV peak they were taken on the common-mode
ring-down: runs of the same deck in gear steps of 1/40 period settle at
17.630 mV (tt, 2.5 us) and about 16.48 mV (ff_hot, 3 us), against model
readings of 17.632 and 16.445 mV (design notes, readings at 20 mV peak on
the common-mode ring-down).

================================  ===========  ===========  ===========
figure                            tt           ss_cold      ff_hot
================================  ===========  ===========  ===========
model.agree_db (limit 0.3)        0.163        0.130        0.282
level of the worst difference     20 mV        200 mV       20 mV
model.conformance_db (stretch 1)  0.229        0.630        0.037
model.multitone_db (stretch 0.5)  0.501        0.591        0.428
model.k_gate                      0.9371       0.9446       0.9278
model.rfin_gain                   0.9751       1.0153       0.9316
model.beta_ma                     6.154        8.466        5.058
model.vt_mv                       212.75       303.65       133.31
model.offset_uv                   −2.18        −2.07        +0.89
model.offset_na                   −0.11        +0.01        −8.59
model.static_kohm                 486.4        651.8        386.4
model.pole_khz                    10.78        7.42         14.81
model.loop_mhz_20 / _200          0.35 / 3.46  0.46 / 4.35  0.28 / 2.74
model.vcm_mv                      439.2        450.9        447.1
model.icm_ua                      335.1        196.8        514.0
model.guard_mv                    −10.71       −6.30        −15.37
================================  ===========  ===========  ===========

The differences at each level, in dB (model against transistors):

=======  =======  =======  =======  =======  =======
corner   20       35.6     63.2     112.5    200
=======  =======  =======  =======  =======  =======
tt       −0.163   +0.022   +0.019   +0.014   +0.006
ss_cold  +0.022   +0.012   +0.006   −0.045   −0.130
ff_hot   −0.282   −0.019   +0.027   +0.027   +0.020
=======  =======  =======  =======  =======  =======

With three ngspice at once the bench took 325 s (tt), 366 s (ss_cold) and
285 s (ff_hot), and 801, 815 and 699 s of CPU. At tt the block benches took
53 s, the five transistor levels 255 s and the model runs about 15 s. The lin
bench at tt took 199 s and 567 s of CPU on the same terms.

The 16-tone record reads 0.43 to 0.59 dB under CW, because the loop, at
about 1 MHz at 70 mV peak, follows an envelope 3 MHz wide, and the mean of
VOUT is then the mean of a square root (design review, R28).

Parameter rows
--------------

The bench ``modelfit`` runs the same block benches and fit alone
(``tools/model_bench.py parameters``) and prints the fitted parameters
under modelfit.*. It costs about a minute of one core at each corner, where
the model bench's transistor side costs the lin bench's, so the model's
parameter rows stand on it. The row model_offset holds modelfit.offset_uv
within ±25 uV at every corner: the circuit is symmetric by construction,
and a systematic 50 uV between the pairs moves the 20 mV peak reading by
about 1 dB. The fit at tt, ss_cold and ff_hot gave −2.18, −2.08 and
+0.87 uV (modelfit on 51893d6).

The planted fault ``tests/faults/sink_resistor_mismatched.patch`` gives the
degeneration resistor of the FOLDI-side sink 9.5 um of length where its
twin has 9.6 um. The fit then puts the offset at +34.5 uV at ss_cold
(modelfit on a patched copy of 51893d6), +52.7 uV at tt and +78.7 uV at
ff_hot, and the row fails. The same slip on the FOLDR side gives −61.6 uV at tt and −81.6 uV at ff_hot,
but at ss_cold the gate bench's operating point then fell through gmin and
source stepping for minutes, which in the faults check would be a crash and
no catch. A 1 um slip stopped the integrator bench with an error for the
same reason.
