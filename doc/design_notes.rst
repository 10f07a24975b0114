Design notes
============

Each entry is a failure met while the first cut was built or repaired, with
its cause and the fix that went into the cells. Figures are from ``signoff sim`` on the
schematic at the corner named.

Wide single fingers
-------------------

The sign guard's injector (``xmgs``, w = 60 um in one finger) carried 6.3 uA
instead of 60 uA at tt, so the guard could not pull the loop off the
negative rail and the operating point settled there. A single finger wider
than about 10 um is outside the range of the sg13_lv model: a 60 um finger
gave 6.5 uA where six 10 um fingers gave 61 uA, and a 20 um NMOS finger gave
192 uA where four 5 um fingers gave 152 uA. Every device now keeps its finger
width at or under 10 um (most at 5 um) through ``ng``.

Cascode too weak for the sink
-----------------------------

With 8 um PMOS cascodes the fold branches could carry about 37 uA, less than
the 40 uA NMOS sinks, so the common mode of INTP and INTN fell to VSS and
latched there. The cascodes are now 20 um wide, and their gate VBCP comes
from a replica driven from a 0.6 VDD divider (SREP), which holds the fold
nodes near 0.7 V at every supply.

Guard switch body effect
------------------------

With the injection switch between the injector and INTP, the PMOS switch
sat with its source well below VDD and its body effect left it too weak at
ss_cold. The switch now sits on the supply side of the injector, where its
source is at VDD.

Common-mode ringing
-------------------

With 30 pF on each integrator output, a 10 mV common-mode step at INTP and
INTN rang at about 12 MHz with a damping near 0.25, and the ringing reached
the differential output through the lag of the input pair's gate bias
(R_B times C_C). A 200 mV peak run still moved by about 0.5 mV (0.03 dB)
150 ns after its preset. The pairs' common-mode transconductance and the
CMFB act in parallel on the same capacitors, so the common-mode crossover
sat close to the fold, buffer and VMID poles. The common-mode margin bench
then showed two poles near the crossover: VMID near 12 MHz (the 5 kohm
divider into the 0.5 pF decoupling and the coupling capacitors seen through
R_B) and VGP near 29 MHz. Three changes together brought the common-mode
margin to 54 degrees at no input and 59 degrees at 200 mV peak (tt): 2 kohm
degeneration in the CMFB pair, a 1 pF feed-forward capacitor across each
half of the midpoint divider, and 80 pF on each integrator output. No one of
them alone gave more than 40 degrees.

Starved sinks and tails
-----------------------

The NMOS sinks, the CMFB tail, the cascode-bias sink and the guard tail were
biased at the unit's current density from VBN, with a VDSsat of 115 to
230 mV, on nodes between 110 and 330 mV. The CMFB tail was in triode at
every corner and carried 31 uA instead of 40 uA at tt. A quarter-density
line (VBQ) from the bias block now biases them, and SREP was raised from
0.6 to 0.72 of VDD to lift VBCP above the cascode-bias sink's VDSsat. The
CMFB tail and the INTN sink still miss the 50 mV margin at 200 mV peak (see
the operating-point page).

Sink output conductance
-----------------------

At low levels the differential output read less than the square law
predicts, as if 3 to 6 mV were subtracted from VOUT. The NMOS sinks showed
about 26 uS of output conductance at 40 uA in weak inversion, even at
l = 4 um, so their currents differed by 26 uS times the voltage between INTP
and INTN, which is VOUT over 1.5. That error current grows with u and acts
as an offset of VOUT. A 2.5 kohm degeneration resistor under each sink, with
a matched replica for its gate, cut the sink current difference from 0.70 to
0.28 uA at 48 mV of gate drive (tt, DC drive) and moved the transfer at
ff_hot from −1.10 to −0.97 dB. The remaining offset and the sink margin at
200 mV peak are open.

Test DAC reach and noise
------------------------

The DAC's step follows the bias current, and at ss_cold code 63 reached
only 169 mV peak equivalent, so the loop margin could not be measured at
200 mV peak there. The push and pull references now feed 12 diode units
instead of 15, which raises the step by a quarter. With TEST high the DAC's
servo adds about 3.1 mV rms of output noise, which is absent in operation,
so the noise bench sets its 20 mV peak level with a bench current into GA
and out of GB with TEST low.

Bench failures
--------------

A plain ``.op`` at no input can land on an unstable solution at ss_cold,
with u near −4 mV and the sign guard half on, where the common-mode margin
read −107 degrees. The first cut took its no-input point from a 20 us
power-up transient instead, which the repaired benches no longer do (see
the no-input point below).

The RF benches first rejected any zero-input point with VOUT below −1 mV as
the negative branch. At ss_cold the schematic rests at VOUT = −8.4 mV, held
by the sign guard, which is normal operation. The limit is now −50 mV, far
from the −0.7 V at which the negative branch rests (tt).

With four runs and a 50 ns window the preset search did not settle 20 mV
peak at ff_hot (residual −0.033 dB), because the loop's time constant there
is about 1.3 us and the drift between window halves was read too coarsely.
The window now grows to 200 ns at 20 mV peak, the steps use the line through
the last two runs, and up to five runs are made.

Zero-input point under mismatch
-------------------------------

In the clean-clone CI run of fc14e07, mismatch sample 15 at ss_cold gave no
value, because the RF benches' zero-input ``.op`` failed in gmin and source
stepping and in the transient fallback ("timestep too small" at FOLDI). The
same point with rfmode=0 converged. With rfmode=0 alone, the CI run of
7a1b769 lost sample 3 at tt in the same way, at VBN.

The 60 samples' zero-input points were then solved by hand in four ways.
With the first nodeset (OUTP, OUTN, INTP and INTN only) one sample failed
with each rfmode. With a nodeset that also holds the bias lines, the fold
nodes, VMID, the gates, power-good and the guard near their tt values, no
sample failed with rfmode=0 and three failed with rfmode=1. With rfmode=0,
17 samples converged at once, 38 through gmin or source stepping and 5
only through the transient fallback. The op now uses
that nodeset with rfmode=0, and tries rfmode=1 if it fails. The point only
sets the common mode of the presets. Several zero-input solutions exist in
a sample (VOUT of +53 mV and −21 mV in ff_hot sample 1), but their common
modes agree within 1 mV, and at tt the kit's rf card moves the point by
under 1 uV. Samples 3 (tt) and 15 (ss_cold) then read 0.32 and 0.75 dB
(``tools/rfbench.py mismatch`` run by hand on each sample's header and
netlist).

Start-up bench
--------------

The first start-up bench ran each case at a 1 GHz carrier in 0.5 us pieces
up to 20.3 us, and judged settling against a value extrapolated from three
window means. In the clean-clone run of 23decc2 it reached signoff's
30 minute limit at tt and ff_hot, and at ss_cold its power-up case was
judged against a reference 0.49 dB away from its last window. The bench is
now one case loop at a 100 MHz carrier, each case a single run to a fixed
stop, with the settled value read from the last window and its remaining
tail checked (see the RF measurement page). A corner takes 3.4 to
4.9 minutes.

With runs of 16 us (power-up), 12 us (rail cases) and 10 us after the burst
(overload), the overload case at ff_hot still had a tail of −0.104 dB, over
the 0.1 dB allowed. At 20 mV peak and ff_hot the loop's time constant is
near 1.9 us, because the low static loop gain there leaves VOUT at 6.5 mV
(R12). The runs are now 18, 14 and 13 us, which leaves tails under
0.06 dB at every corner (``signoff sim`` of the startup bench at each
corner, commit 0fe1745).

Hold switch and the start-up row
--------------------------------

The planted fault without the hold switch passes the startup row. Without
the switch the loop is free from the start of the ramp, and the sign guard
lifts it from the kicked state. The power-up case then settles in 5.14 us
at tt, against 6.88 us with the switch, in 1.50 us at ss_cold and in
9.47 us at ff_hot, all inside the 20 us of the row. The switch shows only in
the lowest VOUT during power-up, −36.3 mV without it and −10.4 mV with it
at tt. These are the CI run of 659cb2f, where signoff plants the fault in a
copy. On the repaired circuit the fault is caught: at ff_hot power-up
without the switch ends on the point held by the sign guard (VOUT
−17.4 mV), which the startup bench prints as unsettled (CI run of
f4f523d).

Bias start-up and power-good
----------------------------

The beta-multiplier reference started slowly while its start-up injector
drew from VDD; the injector now sinks from VBP to VSS. A large injector
overshot the reference at start-up, so it was shrunk to w = 0.5 um,
l = 1 um. The power-good delay varied too much over corners until the timer
was charged from a 1.5 um by 4 um mirror into 2.5 pF. At low supply PG
floated during the ramp, and a strong output NMOS now holds it low. The
VCMREF mirror was set one step too high (25 um) and is now 24 um.

Repaired loop
-------------

These failures were met while the loop, the corners and the mismatch were
repaired. Figures are from ``signoff sim`` on the schematic at the commit
named.

Wide single finger in the test DAC
    With the gate resistors cut to 1 kohm the DAC's currents were scaled by
    3.6. The push reference, one 13.2 um finger, carried 35.9 uA instead of
    26.4 uA at tt, more than the trim could take back, and the gate common
    mode sat 7.7 mV above VMID at code 50. Two fingers fixed it; this is the
    same model limit as the sign guard's injector.

Squarers too wide for their current
    At 20 um and 100 uA per device the squarers' VGT fell to about 0.17 V
    at tt and 0.10 V at ss_cold, where the input device cuts off over part
    of a 200 mV peak cycle and the reference pair leaves its square law.
    The line bent upward, 0.81 dB from straight with an intercept of
    −4.9 mV at ss_cold (cells of 8cdd7a2). At 133 uA per device VGT is back
    near 0.2 V at tt.

Fast loop and the preset search
    With a differential buffer gain of 3 the loop at 200 mV peak settles in
    about 70 ns, inside the 150 ns before the window, so the window means
    no longer followed the preset and the drift line through two runs had
    no meaning ("non-positive loop time constant", lin at tt on 8cdd7a2).
    The runs also started with the fold nodes where the op without rf put
    them, 70 mV off at FOLDI, which kicked the integrator by 2 % when the
    rf came on. Each reading now starts from an operating point under a dc
    gate drive of the same mean square, with INTP, INTN, VGP, FOLDI and
    FOLDR set from it, the settling time is 300 ns, and runs that settle to
    one mean whatever their preset are judged on their own drift. At ss_cold
    a slow common-mode transient after the rf starts still drifted at
    400 ns, so such readings are made once more with twice the settling
    time (lin at ss_cold on 96b8fd0).

Newton leaves the positive branch near the bottom of the range
    At ff_hot the dc-drive point at 20 mV peak converged to the point held
    by the sign guard (VOUT −22.9 mV), although the positive branch exists
    down to VOUT 18.7 mV when it is followed from larger drives (c703f9e).
    Where the level's own point fails, the rf run takes its nodes from the
    point at twice or four times the level and its preset from G0 times the
    level.

Test-mode error at 20 mV peak
    With TEST high at code 3 the loop bench's op sat at u = −1.8 mV for a
    gate drive of 19 mV. The DAC servo leaves 90 uV between the gates'
    common mode and VMID, and the 180 nA that this implies flows into VMID
    and lifts it 0.9 mV against the outputs' midpoint, an error of about
    2 uA against 0.6 uA of signal (loop bench at tt on c703f9e). In the CI
    run of 10b5528 the loop and cmfb benches' points with TEST high at
    ss_cold also converged only through ngspice's transient fallback. Both
    benches now set every level with equal bench currents into GA and out
    of GB, and a dc-only choke holds the 20 mV peak point (loop) and the
    noise bench's points on the positive branch, moved until it carries no
    current. The servo is part of the test-mode work.

No-input point held by a half-on sign guard
    At ss_cold the common-mode bench's no-input op converged at
    u = −4.15 mV with the guard's comparator half on, where its loop gain
    showed a gain margin of −0.9 dB. A transient from that point leaves it
    within 0.35 us and rests near u = −0.5 mV with the guard off, so the
    point is not where the part rests. With the guard's trip point moved to
    about −5.5 mV in u (comparator pair 1.4 to 1) and the no-input point
    pinned at u near 0.25 mV by a dc-only choke in the bench, the margin is
    53.5 degrees at ss_cold (cmfb at ss_cold on fed3eff with the guard of
    7fc9ef5).

Sinks set the static loop gain
    At 40 uA and l = 2 um each sink showed 25.5 uS of output conductance,
    so R_INT was about 69 kohm and beta·G_D·R_INT about 1430 at tt. The
    sinks now run at 20 uA, l = 4 um, over 2.5 kohm, and the loop's dc gain
    at 200 mV peak rose from 41.4 to 47.8 dB at tt (loop at tt, 96b8fd0).
    At ff_hot it is 43.0 dB, beta·G_D·R_INT about 1680.

Common-mode range of the split fold sources
    With the fold sources split, the CMFB steers only the small part, and
    at ss_cold it ran out of range: VMID sagged 30 mV under VCMREF and the
    CMFB tail sat at 22.7 mV of margin. The fixed part was raised to 264 uA,
    the CMFB tail cut to 20 uA under a pair twice as wide and without
    degeneration; the tail keeps 42.2 mV at ss_cold and 87.5 mV at tt
    (op at 96b8fd0).

Benches read the cells of the working tree
    The RF benches include cells/almos.spice from the project's root in
    every deck, while signoff's copy of the other cells is taken at the
    start. An edit of the buffer's ports during a run broke the lin and
    band runs at ff_hot ("Too many parameters for subcircuit"). Cells are
    edited in another worktree while benches run.

Fold-cell match
    The drawn fold cell's own row asks for at most 0.5 uA of one sigma
    between the two sides' currents under mismatch. Three attempts are on
    record:

    1. The cell as drawn, steered sources 40/1 um at 80 uA: 0.480 uA at tt,
       0.541 uA at ss_cold and 0.445 uA at ff_hot (signoff run of
       signoff/almos_fold.toml, e78917a). Sampling one group at a time at
       ss_cold gave 0.41 uA for the steered pair, 0.30 uA for the fixed pair
       and 0.07 uA for the sinks.
    2. Steered sources of four times the area, 80/2 um, with the CMFB's
       diodes scaled alike: the common-mode margin fell to 47.7 degrees at
       tt, under the specification's 50 (cmfb bench on the schematic, cells
       of 386e2bc with that change).
    3. Twice the area, 56/1.4 um: 51.7 degrees at tt and ff_hot, and the
       cmfb bench's operating point no longer converged at ss_cold.

    The cell keeps the first sizes, and the row stays open at 0.541 uA.

Mismatch at ff_hot
    The mismatch row misses at ff_hot. The readings below are ``signoff
    sim`` of the mismatch bench at ff_hot over its 20 samples, on the
    schematic with trapezoidal steps of 1/12 period and the changes named.
    They ran on the cells of 6cf425e with the RF bench of 71d16d2 less its
    single-run rule at 200 mV peak, a state that the history does not keep.

    1. The first cut read 3.49 dB (CI run of 45cb468).
    2. The repaired loop, with the fold sources split and the squarers at
       20/0.9 um and 133 uA, read 1.14 dB in the CI run of f4f523d. On the
       schematic it reads 1.56 dB, with VOUT at 170.1 mV and one sigma of
       0.39 dB. The mismatch-shares procedure at ff_hot gives the fixed
       fold sources 0.10 dB, the steered ones 0.04 dB, the pairs' current
       difference 0.11 dB and the sinks 0.02 dB, while 0.41 dB is not
       explained by any current difference.
    3. Squarers of twice the area at the same W/L and current (28.2/1.27 um
       with the replica at 7.05/1.27 um), so that VGT stays and the
       threshold spread falls by the square root of 2: one sigma fell only
       to 0.32 dB, and the larger gate load took 0.9 dB off VOUT, so 16
       samples missed, the worst by 2.10 dB.
    4. The same with 6 pF coupling capacitors to win the gate divider back:
       VOUT rose to 163.9 mV with one sigma of 0.31 dB, the worst of the 15
       samples read was 1.62 dB (sample 1, as before), and 5 samples stopped
       with "timestep too small" in the preset search.

    Halving the squarers' threshold variance took one sigma from 0.39 to
    0.31 or 0.32 dB, so about 0.32 dB of it comes from the squarers and
    0.22 dB from the rest of the circuit. The 0.165 dB of one sigma that
    the row needs at ff_hot is therefore out of reach by the squarers'
    area alone, even without their gate load. The circuit keeps the sizes
    of attempt 2, and the row stays open.

    That split does not hold. Any change of the netlist draws new samples
    under the same seeds, so attempts 2 and 3 compared two different sets
    of 20, whose one sigma is known only to about ±16 %. The review of the
    drawn core (finding R25) solved the loop's dc equilibrium under ±vd in
    100 samples at ff_hot with the squarers' mismatch switched off
    (mm_ok=0), in a copy of the netlist outside the project: one sigma fell
    from 0.314 to 0.080 dB. The squarers therefore set nearly all of the
    spread. The project's own run of that estimator is not made yet.

Time step of the RF runs
    To shorten CI, the RF runs were first tried with gear integration at 12
    time points per carrier period instead of 20. At tt the 20 mV peak
    reading fell by 0.12 dB and the band readings by 0.015 to 0.036 dB, and
    the linearity figure rose from 0.030 to 0.106 dB (lin and band at tt,
    commit 10b5528 with that change, against the CI run of 10b5528). Gear
    at 1/20 itself read 0.14 dB under gear at 1/40 at 20 mV peak, while
    trapezoidal steps of 1/12 read 0.09 dB under it in 0.4 of its time (the
    comparison is in the time-step section of the measurement page), so the
    RF runs now use trapezoidal steps of 1/12 period. With them the lin
    bench at tt read 17.94 mV at 20 mV peak instead of 17.73 mV, and 0.047 dB
    from its line instead of 0.030 dB (lin at tt, CI runs of 944b150 and
    f4f523d).

Common-mode ring-down after the rf starts
    The dc-drive point puts the integrator's common mode about 1 to 2 mV
    away from where the rf holds it at 200 mV peak, and VGP 2 to 3 mV away.
    When the rf starts, the common-mode loop rings at about 2.5 MHz with a
    damping near 0.4, and the ringing reaches VOUT through each sample's
    mismatch. Runs of 1.2 us from the CI decks of f4f523d (mismatch samples
    1 of tt, ss_cold and ff_hot and sample 10 of ss_cold) show the window
    mean at 350 ns within 0.013 dB of the settled value at tt, 0.0015 dB at
    ff_hot and 0.027 to 0.048 dB at ss_cold, while the drift over the window
    gives residuals of the other sign. The residual therefore does not bound
    the reading at ss_cold to 0.02 dB. The ringing is within 0.005 dB after
    600 ns at all three corners.

CMFB tail headroom at ss_cold
    At ss_cold and 200 mV peak the CMFB tail, a 40/2 um copy of VBQ, kept
    42.2 mV of margin (VDS 139.5 mV, VDSsat 97.4 mV, 10.7 uA) against the
    50 mV target. At −40 C the kit's VDSsat stays above about 85 mV at any
    density, and every width added to the pair for a lower VGS loads VMID,
    so the tail margin and the common-mode margin at ss_cold (51.6 degrees
    at 200 mV peak) pull against each other. The attempts below are the op
    testbench on the schematic and the cmfb testbench, both at ss_cold, on
    the cells of 0132aa3 with the change named. Phase margins are given at
    no input and at 200 mV peak.

    1. Tail 160/2 um from its own 20/2 um diode, fed by one VBQ unit
       through a PMOS mirror: 12.6 uA, VDSsat 88.7 mV, margin 47.7 mV.
    2. The same with the pair at 320/0.5 um: 62.5 mV, but 52.0 and
       50.0 degrees.
    3. A 24/2 um diode in four 6 um fingers, with the 320 um pair: 69.4 mV,
       53.7 and 51.1 degrees. The diode's 6 um fingers against the tail's 5 um
       fingers cut the tail to 9.4 uA at ss_cold while it kept 19.8 uA at tt.
    4. That diode with the pair at 160 um: 54.7 mV, 54.1 and 51.7 degrees,
       with 9.3 uA in the tail.
    5. A PMOS pair (80/0.3 um) under a PMOS tail, with an NMOS mirror into
       VGP: 52.1 and 51.2 degrees, but the op testbench's operating points
       at 200 mV peak no longer converged at ss_cold, the transient fallback
       included.
    6. A 240/0.5 um pair with the diode of attempt 7: 53.4 and 51.1 degrees,
       and the op testbench did not converge at ss_cold.
    7. A 25/2 um diode in five 5 um fingers, so that the tail ratio is a
       finger count (32 to 5): 10.2 uA, VDSsat 87.9 mV, margin 52.6 mV,
       with 53.6 and 51.5 degrees.
    8. Attempt 7 with a 5/2 um sink from VBQ on VGP, to take part of the
       diode current off xmb: 53.4 mV, 54.0 and 51.6 degrees, with VMID
       4 mV higher at no input.
    9. Attempt 7 with the tail at 320/2 um: 54.0 mV, 53.5 and 51.3 degrees.
       With the pair at 200/0.5 um as well: 58.8 mV, 53.4 and 51.1 degrees.

    The cell keeps attempt 7 (commit 7306423), whose tail current stays
    within 10 % of the old one at every corner, where the currents of
    attempts 3 and 4 depend on the fingers' width. On that commit the tail
    keeps 102.4 mV at tt and 160.9 mV at ff_hot (op on the schematic). The
    common-mode margin is 53.5 and 55.8 degrees at tt, 53.6 and 51.5 at
    ss_cold and 52.8 and 56.9 at ff_hot, against 53.8 and 56.1, 53.5 and
    51.6, and 53.4 and 57.5 on 0132aa3. The tail carries 35.3 uA at ff_hot
    against 32.0 uA before, which raises the common-mode gain there. The
    loop margin is 67.3, 63.9 and 73.9 degrees (67.4, 63.7 and 73.8 before)
    and the supply current 1.093 mA at tt (1.082 mA before), from the cmfb,
    loop and supply testbenches on each commit.

Coupling divider over the corners
    The divider from RFIN to the gates must move by less than 0.15 dB over
    the corners. The op bench prints it as k_rfin at no input. Three
    attempts are on record:

    1. The first cut's smaller capacitor gave k 0.857 at tt, 0.919 at
       ss_cold and 0.789 at ff_hot (loop bench).
    2. 3 pF with 1 kohm gate resistors gave k_rfin 0.9455 at tt, 0.9529 at
       ss_cold and 0.9367 at ff_hot, a spread of 0.149 dB (op, 0132aa3).
    3. 5.9 pF with 500 ohm gate resistors, drawn twice as wide as the
       1 kohm strip so that they are half of it at every corner. The gates'
       common-mode corner stays near 50 MHz. k_rfin is 0.9706, 0.9746 and
       0.9657, a spread of 0.080 dB (op, e662a50).

    The loop bench's k is taken from the source, so it also carries the
    termination, which the kit's resistor corners move by about 0.4 dB
    either way. At 200 mV peak it reads 0.927, 0.970 and 0.880 against
    0.922, 0.967 and 0.873 before, a spread of 0.85 dB against 0.89 dB
    (loop, e662a50 and 0132aa3). The smaller gate resistors load RFIN
    through the larger capacitor, and RFIN reads 95.2 mV at 100 mV peak and
    2 GHz at tt (band, e662a50).

    Below the 50 MHz corner VMID now carries about 12 pF of gate network
    instead of 6 pF. With the 1 pF feed-forward capacitors kept, the
    common-mode margin at ss_cold and 200 mV peak fell from 51.6 to 44.9
    degrees. 3 pF capacitors gave 57.3 degrees there but took the buffer's
    common-mode margin at ff_hot to 58.8 degrees. At 2 pF, which keeps
    VMID's high-frequency share of the output common mode where it was,
    the two read 51.6 and 60.1 degrees (cmfb at ss_cold and buffer at
    ff_hot, e662a50), against 51.6 and 62.6 degrees before.

    The DAC's step is its unit current times R_B, so every unit of both
    arrays is now twice as wide as its diode at the diode's finger width,
    and the steering switches and T-switches are twice as wide to hold
    their drops. The pull units were first drawn as one 6 um finger against
    the 3 um fingers of their diode. The 32-unit bit then carried 139.7 uA
    where two 3 um fingers carry 104.7 uA, so the servo ran out of trim and
    the op at ss_cold left the positive branch at code 41. With the fingers
    matched, code 52 reaches 200 mV peak at ss_cold (53 before). The
    testdac bench still holds 1 kohm stand-ins for the gate resistors, so
    it reads about twice the step and at ss_cold stops with "timestep too
    small". A copy of its deck with 500 ohm stand-ins gives a step of 5.66,
    4.49 and 5.47 mV at tt, ss_cold and ff_hot, against 5.58, 4.45 and
    5.40 mV before (e662a50 and 0132aa3).

    With the sinks at 15 uA and the CMFB tail's own diode merged as well,
    the clean-clone CI run of 2b22c5b was stopped after 31 minutes, with 36
    of the 60 mismatch samples made. At 200 mV peak the samples took five to
    seven rf runs where the cells of 0132aa3 take one or two, and six of them
    failed with "runs imply a non-positive loop time constant". The window
    mean moved against the preset (tt sample 1: presets of 194.0, 182.0 and
    150.7 mV gave 181.6, 182.2 and 183.9 mV), so a preset error now rings
    through the common-mode loop and back into VOUT before the window. The
    likely cause is the gate network on VMID. About 12 pF behind 500 ohm,
    against 6 pF behind 1 kohm, doubles VMID's time constant through the
    10 kohm midpoint divider, so the input gates follow the outputs' common
    mode later. This was not isolated by a run of its own. The coupling network went back to 3 pF and 1 kohm with the test
    DAC at its old scale, and six samples at tt again took two runs each
    (mismatch at tt, commit f99a4f5). The spread of the divider stays open.

Sinks still set the static loop gain at ff_hot
    At ff_hot the loop's dc gain at 200 mV peak was 43.2 dB, so
    beta·G_D·R_INT was about 1670, and 20 mV peak read 0.51 dB under G0
    times its level (loop on 0132aa3, lin in the CI run of 944b150). An
    operating point under the equivalent gate drive, with each device's
    small-signal values read from the kit model, splits the conductance at
    each integrator output as follows (ff_hot, schematic):

    ===========================  ================  ================
    part                         sinks at 20 uA    sinks at 10 uA
    ===========================  ================  ================
    sink over its resistor       6.1 to 6.5 uS     3.3 to 3.5 uS
    cascode over the fold node   0.95 to 1.08 uS   0.70 to 0.80 uS
    sign guard, off              7.3 nA, < 1 nS    7.3 nA, < 1 nS
    hold switch, off             about 0.1 nS      about 0.1 nS
    ===========================  ================  ================

    The ranges cover both outputs at 200 and 20 mV peak. At 20 uA each sink
    showed 15 uS of gds against 0.53 mS of gm over 2.3 kohm, because its
    drain sits only 110 mV above VDSsat. The sinks were set to 10 uA over 5
    kohm, with the replica's copy and resistor scaled alike, so the drop
    stays near 50 mV. The cascode bias is unchanged, and the fold nodes fall
    by 25 to 45 mV. Figures on the schematic, before on 0132aa3 and after on
    edb6feb:

    =================================  ========  ============  ============
    figure                             corner    before        after
    =================================  ========  ============  ============
    loop dc gain (dB), 200 / 20 mV     tt        47.7 / 27.8   51.8 / 32.0
                                       ss_cold   52.5 / 33.2   56.7 / 37.4
                                       ff_hot    43.2 / 23.0   47.3 / 27.2
    loop phase margin (deg)            tt        67.4          68.2
                                       ss_cold   63.7          64.3
                                       ff_hot    73.8          74.4
    cmfb margin, none / 200 mV peak    tt        53.8 / 56.1   53.0 / 54.9
                                       ss_cold   53.5 / 51.6   52.7 / 50.8
                                       ff_hot    53.4 / 57.5   52.5 / 56.3
    sink xmsi margin at 200 mV (mV)    tt        146.7         154.0
                                       ss_cold   191.5         196.2
                                       ff_hot    113.3         124.3
    fixed source margin (mV)           tt        144.6         179.7
                                       ss_cold   156.1         181.4
                                       ff_hot    134.8         179.5
    20 mV peak against G0 (dB)         tt        −0.08         +0.13
                                       ff_hot    −0.51         −0.45
    lin offset_mv / dev_db             tt        −0.27 / 0.05  0.05 / 0.09
                                       ff_hot    ±0.48 / 0.19  0.04 / 0.08
    =================================  ========  ============  ============

    beta·G_D·R_INT at ff_hot is now about 2670 at 200 mV peak and 2710 at 20
    mV peak. The lin readings after are 17.18 mV at ff_hot and 18.37 mV at
    tt, and the before column of the lin rows is the CI run of 944b150,
    which gives the intercept at ff_hot only as a bound. The common-mode margin
    falls by 0.8 to 1.3 degrees, most likely because the cascodes' lower
    current moves the fold nodes' pole down. The smallest op margin at ss_cold is still the CMFB
    tail, 42.2 mV before and 43.0 mV after.

    A first try also doubled the cascode replica (xmbr at 5 um) to keep the
    fold nodes where they were. Its loop gains matched within 0.1 dB, but
    the op bench's test-mode point at ss_cold (code 54) did not converge, so
    the replica keeps its size.

    With the 5.9 pF coupling capacitors and the CMFB tail's own diode
    merged as well, the sinks at 10 uA left the common-mode margin at
    ss_cold and 200 mV peak at 50.04 degrees and the buffer's at ff_hot at
    60.12 degrees (cmfb and buffer on 15e32a7), and 20 mV peak read
    −0.30 dB from G0 times its level at ff_hot (lin on 15e32a7). Two more
    sink currents were tried on that circuit:

    1. 20 uA over 5 kohm: 51.29 degrees at ss_cold and 45.7 dB of loop gain
       at 200 mV peak at ff_hot, but at ff_hot the sink carries 30.7 uA, its
       resistor drops 155 mV, and it keeps only 47.5 mV of margin (op on
       the schematic).
    2. 15 uA over 3.3 kohm, again a 50 mV drop at tt: 50.76 degrees at
       ss_cold, 54.3 and 45.0 dB of loop gain at 200 mV peak at ss_cold and
       ff_hot, beta·G_D·R_INT about 2030 at ff_hot, and 120.9 mV of sink
       margin there (cmfb, loop and op on the cells of 73ec121).

    With the coupling network back at 3 pF and 1 kohm (previous entry), 15
    uA gave 51.0 degrees at ss_cold and 62.6 degrees in the buffer at
    ff_hot (cmfb and buffer on f99a4f5), but its intercept at ff_hot was
    −0.23 mV, and 20 mV peak read 16.91 mV, −0.59 dB from G0 times its
    level, against 17.07 mV on the cells of 0132aa3 (lin at ff_hot on each).
    At 10 uA 20 mV peak reads 17.23 mV (−0.43 dB) with an intercept of
    +0.05 mV, and the common-mode margin at ss_cold and 200 mV peak is 50.7
    degrees (lin, cmfb and loop on the cells of 50c1ba8).

    In the clean-clone CI run of c1b9e13, with the sinks at 10 uA, five of
    the first 20 mismatch samples at tt took five or six rf runs at 200 mV
    peak, where the cells of 0132aa3 take one or two. As with the 5.9 pF
    coupling capacitors, the window mean moved against the preset (tt
    sample 4: presets of 181.0, 186.1 and 163.7 mV gave 186.98, 186.90 and
    187.28 mV), and only a run with twice the settling time read it (tt
    sample 16, 172.78 mV with no drift left). The run was stopped. Such runs
    now count as still drifting after the second run, which brought the 20
    samples at tt to 39 rf runs, five of them long (mismatch at tt on
    1d841a3's measurement code with these cells), against 30 on 0132aa3.
    That is too slow for CI, so the sinks went back to 20 uA over 2.5 kohm,
    and the reading at 20 mV peak at ff_hot stays open (pending
    low-level-gain). A lower sink current needs the common-mode loop's
    ring-down after the rf starts to be damped first.

Overload case from its own point
    To shorten the start-up bench, the overload case was started from the
    dc-drive point of its burst level, beside the power-up and rail cases,
    instead of from the power-up case's end. It saved about 2.7 minutes a
    start-up job, but with the sign guard's inputs swapped the dc-drive
    point lies on the negative branch (VOUT −0.767 V at tt), the bench
    stopped with "no dc-drive point", and the planted fault crashed the
    bench instead of failing the startup row, so the faults check failed
    (clean-clone CI run of 1d841a3). The overload case then went back after
    the power-up case (commit ddf2eaa). It now starts from the dc-drive
    point again, and where that point has no solution on the positive
    branch the case cannot run and fails as unsettled. Side by side, the
    guard fault fails the row at tt (the rail cases end at −837 and
    +1039 mV as well), the hold-switch fault still fails it at ff_hot
    (power-up ends at −24.5 mV), and the unfaulted bench reads 4.855 us at
    ff_hot, each in about 3.2 minutes against 5.0 minutes for the guard
    fault with the overload case after the power-up case (``signoff sim``
    of the startup bench on the working tree and on copies with each patch
    applied, three runs side by side, twice).

Common-mode bench at a crossing
    At ss_cold_bcs the cmfb testbench's three drive passes for 200 mV peak
    converged, but its last operating point, at a drive a millionth away
    from the third pass's, failed gmin stepping, source stepping and the
    transient fallback, so the bench reported its point off the positive
    branch (make crossings on 1d841a3, stopped). It now measures at the
    third pass's drive, whose point has converged, and reads 52.9 degrees
    there (make crossings on 974b70c).

Readings at 200 mV peak made again instead of continued
    The clean-clone CI run of b94db85 took 31.4 minutes, and its 60
    mismatch samples 107 of the spec check's 190 core minutes (ngspice run
    times weighted by the runs sharing the cores). At tt 17 samples and at
    ss_cold 14 made a second run at 200 mV peak, and seven at ss_cold a run
    of twice the settling time after two or three short ones. The loop forgets
    its preset there, so the second run from the first run's mean gave the
    same window mean within 0.05 mV; what was left in its drift was the
    common-mode ring-down, which only more settling time removes. The
    first run is now continued: ngspice pauses it every 25 ns from 350 ns
    on, measures its window, and stops where the residual is under
    0.008 dB (RF measurement page). On the headers and netlists of that CI
    run the samples that had needed the most runs (tt 1 and 4, ss_cold 2, 4
    and 16) each read in one run stopped between 425 and 500 ns, and the 20
    samples at ss_cold took 29.3 minutes of CPU time against about 57 (``signoff sim``
    of the mismatch bench at ss_cold with the measurement code of fe5845d
    and the cells of 3d8668f, 4.9 minutes on 8 cores; worst 0.584 dB,
    sample 8). The run stops at the first flat point of the ring-down, its
    first trough: a 1.5 us run of ss_cold sample 2 settles at 192.795 mV, where the
    continued run read 192.506 mV (−0.013 dB), the CI's 650 ns run
    192.857 mV (+0.003 dB) and a 350 ns window 193.460 mV (+0.030 dB).

Start-up cases run past their settling
    Each start-up case ran to a fixed stop, 18 us for power-up and 13 to
    14 us for the others, long enough for the slowest corner's tail, and
    the faults check reran the bench at three corners for each planted
    fault: 398 s of the CI run of b94db85, bound by CPU. Read at the end of
    each 0.5 us window, the runs of that CI had settled by the bench's rule
    (tail within 0.1 dB) between 4.5 and 7.5 us at every corner. The cases
    now stop there (RF measurement page): at ff_hot they stopped at 8, 6.5,
    5 and 7.01 us and the row read 4.764 us against 4.855 us, and both
    planted faults still fail the row, because a case that does not settle
    on a positive value runs to its stop (``signoff sim`` of the startup
    bench on the code of 5140e8b before its commit and on copies with each
    patch).

Linearity at ss_cold after the continued runs
    In the CI run of bfecc71 the linearity at ss_cold reads 0.186 dB
    against 0.121 dB in that of b94db85, with the same readings below
    200 mV peak. The 200 mV peak reading moved from 189.685 mV, a 350 ns
    window accepted through the near-singular line of two runs, to
    188.767 mV, a run continued to 500 ns. A 1.5 us run of that deck
    settles at 188.98 mV, so the old reading lay 0.032 dB high and the new
    one lies 0.010 dB low, at the ring-down's first trough. The row holds
    with a wide margin (at most 1 dB); the figure is the measurement's,
    not a change of the circuit. The same CI run took 21.3 minutes
    (spec 1033 s, faults 221 s, CI page).

Reset held from time zero in the sequencer's simulation
    The first sequencer testbench set its inputs low in their declarations,
    so TEST was low from time zero with no falling edge, the flops'
    asynchronous clear never ran, and DONE stayed unknown until the first
    strobe. The silicon's clear acts on the level and is not affected. The
    testbench now starts with every input unknown and drives them after
    time zero, as the reset test does, and the RTL states the rule beside
    the register. A testbench that drives the sequencer from ngspice must
    do the same.

Unknown step hidden by the code table
    The code table's default branch gave code 0 for any step outside 1 to
    6, an unknown step included, so an unreset register never showed on
    CODE. With the clear left out of the register's sensitivity list, the
    reset test counted only DONE (2 unknown bits over its two clearing
    inputs). Codes 0 and 7 are now listed and the default gives an unknown
    code, and the same slip shows 14 unknown bits (the planted sequencer
    fault, ``signoff sim`` of the sequencer bench on a patched copy of
    commit 8483614).

Stock power grid on the sequencer's small core
    With the core sized by utilization (30 %, about 36 um wide), the flow
    stopped at its power grid (PDN-0185, no room for the TopMetal1 straps),
    and a 55 um core stopped it for TopMetal2. The stock grid needs about
    54 um of core on each axis for its straps and their offset, so the
    core is fixed at 70 um square, about 10 % filled by the sequencer's
    33 cells.

Test mode
---------

These failures were met while the test DAC, its servo, the square-law check
current and the test-mode bench were built. Figures are from ``signoff sim``
of the testdac and testmode benches, or from ngspice on the decks that those
runs wrote, at the corner named.

Servo out of gain and out of trim
    The first DAC took its step from the bias, pushed from a PMOS array
    mirrored from VBN and pulled from an NMOS array mirrored from VBP, and
    its servo trimmed the push reference. The two references drift apart
    over the corners, so the trim ran out at ss_cold (9.0 mV at code 50),
    and at code 5 the servo needed 54 mV at its trim pair through a gain
    of about 3200, which left 19 uV at tt. Both sides now copy one reference
    set by VDD over an rppd, and the trim acts on the pull side only.

Pull units of unequal finger width
    With the pull bits drawn as 1 um fingers and the pull diode as 4 um
    fingers, the narrow-width effect put the two about 10 % apart and the
    trim had to cover it. Every pull device now has fingers of the unit's
    width.

Output switch headroom
    The T-switch from the first DAC, 2 um NMOS and PMOS on the gate side and
    4 um on the array side, dropped 0.27 V at code 63 at tt and 0.35 V at
    ss_cold, where the PMOS barely conducts near 0.6 V at a 1.08 V supply,
    and the push units left saturation. The array side's switch is gone:
    DA and DB are tied off directly, and each gate carries one 4 um switch,
    a PMOS on GA and an NMOS on GB, the same diffusion width as before, so
    the gate divider moved by 0.015 %.

Trim through the pull reference
    Trimming the pull reference scales every active pull unit, so the
    servo's loop gain grew 63 times from code 1 to code 63. Compensated for
    code 63 it crossed at 0.11 MHz at code 5; at code 0 it had nothing to
    trim and ran to a rail, and took 8 us at code 5 to come back. The trim
    is now a current of up to ±12 uA injected at DB, whose gain does not
    depend on the code (0.4 MHz at codes 5 and 63).

Trim pair in triode at ff_hot
    With the trim pair sinking from the pull diode, its source sat near
    REF − VGS and its drain at the diode's VGS, about 0.3 V, so at ff_hot the
    pair had no drain-source voltage and needed 140 mV of drive. The pair now
    works into PMOS diodes and its currents are mirrored into DB.

Servo start-up
    At TEST high SERVO started near VSS, held there through the Miller
    capacitor as the first stage came up, so the trim sat at one end and the
    gates' common mode was 6 mV low for 5 us. That dropped the input pair's
    current by about 17 uA, and FOLDR collapsed to 0.12 V. Both stages are
    now held balanced while TEST is low, REF carries a copy of the Miller
    capacitor, and each half of the trim pair is mirrored into DB, one as a
    source and one as a sink, so the trim starts at its centre.

Law current switched alone
    A 12 uA current switched onto FOLDI alone kicked the common-mode loop
    off its point at codes 50 and 63 (tt): FOLDI swung from 0.9 to 0.1 V and
    the reading fell below zero. Halving it to 5 uA still left a 0.9 mV
    excursion of the gates' common mode at code 63. The current is now split
    into two halves: one is sunk from FOLDI whenever TEST is high, the other
    from FOLDR with LAW low and from FOLDI with LAW high, so LAW moves only a
    differential current.

Law switch leakage
    An NMOS switch (w = 2 um, l = 0.5 um) with its gate at VSS leaked 20 nA
    out of FOLDI at ff_hot, above the 13 nA that moves the 20 mV peak reading
    by 0.1 dB. The switches are PMOS, off with their gates at VDD, and leak
    25 pA at ff_hot.

Ties into VMID
    With DA and DB tied to VMID while TEST is low, the off arrays' leakage
    flowed into VMID: 20.5 nA at tt and 526 nA at ff_hot with the code bits
    high. VMID's 5 kohm divider turns that into a common-mode difference
    between the two pairs, and the 100 mV peak reading at tt moved by
    −0.09 mV. The ties now go to VCMREF, the leakage into VMID is 3 pA at tt
    and 41 pA at ff_hot, and the reading moved by +0.014 mV against the
    macro before the law check was added (a 350 ns run at 2 GHz).

Gate common mode against VMID
    The servo holds (GA + GB)/2 at VMID within 2.1 uV at every corner, but
    the pairs see the difference between the gates' mean and the outputs'
    mean. A net current into the gate network flows through R_B/2 (500 ohm)
    and on through the 5 kohm divider, so VMID sits ten times further from
    the outputs' mean than the gates sit from VMID: −12.9 uV at code 5 at
    tt, −0.35 dB of that code's reading. Three attempts did not remove it.
    Referring the servo to the outputs' midpoint, through two 100 kohm
    resistors from OUTP and OUTN, made the servo's loop gain eleven times
    larger through the cmfb, and the macro oscillated at every corner
    (gates' common mode swinging ±10 to ±60 mV, fold nodes down to 0.1 V),
    also with the first stage's current halved and a 4 pF Miller capacitor.
    A first-stage mirror of l = 8 um halved the servo's random offset over 9
    samples (one sigma 914 to 469 uV) but raised the nominal residual from
    1.1 to 5.4 uV and cut the servo's margin to 55 degrees, so it was not
    kept. Under mismatch the servo's offset, amplified by the divider,
    exceeds the squarers' own.

Sequencer bridge
    With the input bridge's two thresholds at 0.3 and 0.7 of VDD, each 2 ns
    edge passed through the unknown state, and the sequencer counted 0 to x
    and x to 1 as two rising edges, so one strobe moved two codes. The
    bench's bridge has one threshold at VDD/2. A tester's strobe into the
    macro needs a clean edge for the same reason.

Code 5 at ff_hot
    At ff_hot the macro rests at no input on the point held by the sign
    guard (VOUT near −21 mV, u near −10 mV). At code 5, u² = 78e-6 V², below
    the square of that point, so the loop stays there unless it is moved off
    it: with the design of 1cde33a code 5 read VOUT = −25 mV for 10 us; with
    the servo input pair of 7e65d2a, which changes only the start-up
    transient at TEST high, it reached 16.8 mV. The reading at code 5 at
    ff_hot therefore depends on where the loop stands when the code is
    applied.

Real-number model
-----------------

These were met while the model and its bench were built. Figures are from
``signoff sim`` of the model bench, or from the bench's decks run alone, on
the commit named.

Integrator operating points at ss_cold
    The integrator bench holds VOUT and VMID with two servos, and each of
    its dc sweeps starts cold. At ss_cold, with reltol = 1e-6, most of
    those starts and many points within a sweep failed Newton, gmin and
    source stepping, and ngspice's transient fallback then froze the
    servos' chokes and landed at a rail (VMID 1.01 V). Guesses for the
    servos' own nodes and for INTP and INTN made it worse. At reltol = 1e-4
    and with those guesses left out, every grid point holds, and at tt the
    fitted parameters moved by under 1e-4 of their values (decks of
    e0c1d3a's bench run alone). The held current is read from the servo's
    node, so the looser tolerance costs it nothing measurable.

Overflow in the device law
    With a narrow weak-inversion edge the model's exponential overflowed,
    and the output became NaN, which the first form of the bench took as
    a drifting reading. The soft overdrive is now written in two halves,
    and the bench fails a model run that prints anything but a number.

Readings at 20 mV peak on the common-mode ring-down
    At tt and ff_hot the model read 20 mV peak 0.16 and 0.28 dB under the
    transistors' reading, and within 0.03 dB at the other levels (model
    bench on e0c1d3a). The transistors' reading is the lin bench's, and it
    was taken on the ring-down after the preset: the same deck run for
    2.5 us (tt) and 3 us (ff_hot) in gear steps of 1/40 period settles at
    17.630 and about 16.48 mV, where the lin bench read 17.965 and 16.987 mV
    in 500 ns runs and the model reads 17.632 and 16.445 mV. The reading
    method is shared with the lin bench, so model.agree_db carries this
    error and the lin rows read 20 mV peak 0.19 dB (tt) and 0.26 dB
    (ff_hot) high. It is not mended here.

Drain conductance of the pairs
    Each squarer device shows about 40 uS of drain conductance at its bias,
    and the fold nodes part by about 8.6 mV per volt of VOUT. With that
    term in the held current the model read the transistors' dc-drive
    points at tt from 9 to 34 mV 0.02 to 0.20 dB low, without it within
    ±0.034 dB, so the model leaves it out, with the drain voltages taken at
    the no-input point at low level (decks of e0c1d3a).

Top of the range at ss_cold
    At ss_cold the model reads 200 mV peak 0.13 dB under the transistors,
    where VCM falls to about 0.42 V and the input device is cut off over
    part of each cycle. On the same dc drive the model and the
    transistors agree within 0.022 dB from 30 to 220 mV, so the difference
    comes from the rf reading. The fitted law accounts for about 0.06 dB of
    it (the swept table in its place reads 0.074 dB under), and the rest is
    not explained.

Integrator sweeps at ss_cold with the idle test DAC
    With the test DAC of 7e65d2a in the macro, the model bench's
    common-mode sweep at ss_cold fell back to gmin stepping at every point
    and took minutes, where it had taken 8 s with the earlier DAC. While
    TEST is low several of the DAC's internal nodes float between off
    devices. The integrator decks now run with rshunt=1e12, 1 pA a volt
    from every node to ground, far below the 20 nA that the static fit
    resolves, and the same sweep takes seconds (modelfit at ss_cold on
    51893d6 with the change, offset −2.08 uV against −2.07 uV on e0c1d3a).

Operating points at ss_cold with the idle test DAC
    The clean-clone CI run of 5128a61 took the loop bench's operating point
    at ss_cold through gmin stepping, source stepping and ngspice's
    transient op, which then failed, so the loop row had no value there;
    the same bench had taken 0.3 minutes on bfecc71 and took 7.8 here. One
    mismatch sample at ss_cold stopped on a drift that implied a
    non-positive time constant, and the mismatch samples took 122 job
    minutes against 71. While TEST is low several nodes of the test DAC of
    7e65d2a float between off devices. Every whole-macro deck now runs with
    rshunt=1e12 (signoff/almos.toml, the rf and start-up options, the model
    bench's gate and integrator decks). The loop bench at ss_cold then
    converges by dynamic gmin stepping alone in 29 s and prints the same
    63.94 degrees, and noise at tt reads 0.418 mV rms as before (runs on
    92f07ed). The floating nodes themselves are not tied off yet.

Output buffer
-------------

These failures were met when the buffer testbench was given the macro's own
bias. Figures are from the buffer testbench, run through ``signoff sim`` or
as the decks that it wrote with the buffer cell changed, and from the cmfb
and loop testbenches at ss_cold, all on d742e4f with the cell named.

Common-mode margin under the macro's bias
    The buffer testbench biased the buffers from ideal 10 uA sources at
    every corner. With the bias block in their place, as in the macro, the
    common-mode margin read 53.5 degrees at ff_hot against 60, at a 64 MHz
    crossover, and 66.1 and 78.6 degrees at tt and ss_cold, while the
    difference loop kept 89 to 92 degrees. Fast devices at low supply
    (ff, 1.08 V, 85 °C) gave 57.6 degrees and at cold (ff, 1.32 V,
    −40 °C) 55.6 degrees. The reference carries 15.3 uA at ff_hot against
    10.1 uA at tt, and the input pairs run near weak inversion, so their
    transconductance and the crossover follow it. In common mode each
    feedback tap sees rf against rd/2 + 2 rc, about 17 kohm, loaded by the
    input gate (cgg of 0.1 pF at ff_hot), a pole near 100 MHz that takes
    about 30 degrees at 64 MHz. A 0.1 pF cmim across each rf puts a zero
    near 80 MHz under it. The variants tried, common-mode margin in
    degrees:

    ==================================  ======  =====  =======  =============
    buffer cell                         ff_hot  tt     ss_cold  cmfb, ss_cold
    ==================================  ======  =====  =======  =============
    as before                           53.5    66.1   78.6     51.41
    0.9 pF Miller capacitors            67.9    82.4   95.0
    feedback resistors halved           62.0    74.7   85.0     51.33
    0.1 pF from each output to FBC      67.1    77.1   85.7     50.91
    0.1 pF across each rf (kept)        70.5    78.9   85.7     51.11
    ==================================  ======  =====  =======  =============

    The larger Miller capacitors cut the difference loop's crossover at
    ss_cold from 9.9 to 6.8 MHz, and the zero resistor at 20 or 40 um
    (5.2 or 10.4 kohm) gave 54.1 and 40.4 degrees at ff_hot. The capacitors
    to FBC act on the common mode alone but cost the common-mode loop more.
    With the lead across rf the loop margin at ss_cold is 62.6 degrees
    (63.9 before), and the fast crossings read 71.5 degrees (1.08 V) and
    71.6 degrees (−40 °C).

Shunt resistance on the non-quasi-static nodes
    With the configuration's rshunt of 1e12 ohm, the buffer testbench's
    loop gain at tt showed a sharp resonance near 12.6 Hz, and the unity
    crossing was found there (2.8 degrees). ngspice adds the shunt to every
    node, also to the internal nodes of the reference squarers'
    non-quasi-static model (rfmode=1), and near that frequency the ac
    solution grew without bound at those nodes and even at the held fold
    nodes. With 1e15 ohm the loop gain is smooth from 10 Hz and the margins
    equal those without a shunt. The buffer testbench has no test DAC and
    sets 1e15 ohm itself. The noise testbench, the other small-signal bench
    with rfmode=1 squarers, was not checked for the same effect.

Drawn cells
-----------

Substrate ties of the sink rows
    The fold cell's sinks were tied to the substrate by their ring alone,
    and the middle of the second and third sink rows lay up to 22.60 um
    from it, over the 20 um of the kit's latch-up rule LU.b. ``signoff
    run`` passed the cell, because the kit's KLayout deck keeps a whole N+
    Activ shape once any part of it lies within reach of a tie, and part of
    every sink island lies within 20 um of the ring. A strip of p+ ties now
    runs under the VSS bar between those two rows, and ``make ties``, which
    measures every part of the N+ Activ, reads 11.00 um (commit 5860c9f).
    The strip lies under a bar that was already at VSS, and the sign-off of
    the cell on the same commit read the same wiring capacitance (513.5 fF)
    and match figures as before.
