RF measurement
==============

The RF benches (lin, band, twotone, mismatch, supply and startup) are
command benches in ``tools/rfbench.py``. Each reading is one or more
ngspice transient runs of the whole macro, with the squarers at rfmode=1,
a 50 ohm source whose amplitude ramps up over 2 ns, and 2 pF on OUTP and
OUTN. The measurement
code is ``tools/rfmeas.py``, tested by ``tests/test_rfmeas.py``. The model
bench reads its transistor side at the five linearity levels through the
same function as the lin bench (Real-number model page).

Level and gain
--------------

A level is the peak voltage that the source delivers into a matched load, so
the source EMF is twice the level. The five linearity levels are 20.0, 35.6,
63.2, 112.5 and 200.0 mV peak at 2 GHz. The nominal conversion gain G0 is
0.905, the typical schematic's VOUT per volt of level at 100 mV peak and
2 GHz, rounded (band bench at tt, commit 96b8fd0). The band bench prints the RFIN amplitude at each frequency,
which shows the termination's share of any gain error.

Reading
-------

1. An operating point is solved under a dc gate drive of the same mean
   square as the tones. A symmetric drive vd at the gates gives the input
   pair the mean current of a CW tone of gate peak vd, so an ac run at each
   tone's frequency gives the gate amplitude, and equal bench currents into
   GA and out of GB are scaled in three passes until GA − GB reaches it.
   The ``.nodeset`` holds the positive branch, the bias lines, fold nodes,
   gates, power-good and the sign guard near their tt values. The point is
   solved with rfmode=0, and with rfmode=1 if that fails. A driven point
   with VOUT under a quarter of the drive, or an undriven one with VOUT
   below −50 mV, is on the negative branch. Near the bottom of the range at
   ff_hot Newton leaves the positive branch, and the point at twice or four
   times the level is then used for the nodes below, with G0 times the level
   as the first preset.
2. Each run starts from ``.ic`` on INTP, INTN, VGP, FOLDI and FOLDR from
   that point, with the differential part of INTP and INTN equal to the
   preset VOUT over the buffers' differential gain of 3. The first preset is
   the point's VOUT.
3. The window is the last whole RF periods of the run, and starts 300 ns
   after the preset. It is about 50 ns long at 100 mV peak and above, and
   grows to 200 ns at 20 mV peak, where the loop's time constant reaches
   about 0.7 us and the drift must be read to a few uV. Times are absolute,
   and two tones are read over two whole beats. The mean of VOUT over the
   window is the reading, and the difference between the means of its two
   halves gives the drift.
4. A first run whose drift, carried over twice a guessed loop time
   constant (0.7 us at 20 mV peak, scaled as 1/level), moves its mean by
   under 0.005 dB is the reading, with that figure as its residual.
   Otherwise the second preset is the first run's mean plus its drift times
   the guessed time constant. Each later
   preset moves by the distance from the last window mean to the equilibrium
   of the line through the last two runs' mean and drift, divided by how far
   the last two window means followed their presets. At most five runs are
   made.
5. The same line gives the loop's time constant, and with it the residual:
   the distance from the window mean to the equilibrium extrapolated from
   the drift. The run with the smallest residual is kept.
6. At 200 mV peak the loop forgets its preset before the window opens, and
   the runs' means agree whatever the preset. The line then has no meaning,
   and the residual is taken from each run's drift over the guessed time
   constant. Where the settling time is at least four guessed time
   constants, the first run is continued instead of being made again: it
   pauses every half window from the end of its 300 ns, measures its
   window there with ngspice's ``meas``, and stops at the first pause where
   the residual on that constant is under 0.008 dB (0.8 of the single-run
   target), or at twice the settling time. It is read at that pause, and is
   the reading if its residual is under 0.01 dB. A run that is still
   drifting at twice the settling time is the first run of the secant
   there, and a slower transient then outlasts even that time.

The common-mode loop rings for about 600 ns after the rf starts, and the
ringing is not a first-order drift. At ss_cold it leaves the window mean
at 300 ns up to 0.05 dB from the settled value at 200 mV peak, whatever the
residual says (design notes). Before the runs were continued, a second run
from the first run's mean gave the same window mean within 0.05 mV, and
the line through the two runs, near singular, accepted residuals of up to
0.045 dB on the guessed constant. Continued runs of the CI's mismatch
samples that had needed two to four runs (tt samples 1 and 4, ss_cold
samples 2, 4 and 16, CI run of b94db85) stopped between 425 and 500 ns,
with residuals under 0.004 dB, and read 0.016 to 0.018 dB below the CI's
readings at tt (350 ns windows) and 0.017 to 0.028 dB below them at ss_cold
(650 ns runs); ff_hot sample 16 read the same in one run of 350 ns
(``tools/rfbench.py`` on each sample's header and netlist, run by hand).
The continued run stops at the ring-down's first trough: ss_cold sample 2
settles at 192.795 mV in a run of 1.5 us, and the continued run read it
0.013 dB low (design notes).

A reading fails when a run ends before its stop time, a waveform column is
missing or not numeric, VOUT is not positive, or the best residual exceeds
0.02 dB. The bench then exits with an error and prints no figure.

Start-up
--------

The startup bench runs four cases of the whole macro at 20 mV peak, each a
single transient from time zero. The carrier is 100 MHz instead of 2 GHz.
The loop settles at MHz rates, and 100 MHz lies well above the loop and
above the gates' coupling corner near 40 MHz, so the settled mean is of the
same kind with a twentieth of the time points. The step is held at 1/20 of
the carrier period. The four cases run side by side, one ngspice each.

==========  ====================================================  ==========
case        start                                                 time from
==========  ====================================================  ==========
power_up    supply ramps from 0 V to VDD in 1 us, no input until  start of
            the ramp ends, then 20 mV peak with a 10 ns edge      the ramp
rail_low    supply at VDD, INTP at 0 V and INTN 50 mV below VDD   start
rail_high   supply at VDD, INTP 50 mV below VDD and INTN at 0 V   start
overload    supply at VDD, INTP and INTN at the dc-drive point    end of the
            of 316 mV peak, 0 dBm (316 mV peak) for 2 us, then    burst
            20 mV peak with a 10 ns edge
==========  ====================================================  ==========

The rail and overload starts use ``.ic``, so the operating point is solved
with INTP and INTN held there. The burst, not its start, sets the state
that the overload case recovers from, so it starts from the dc-drive point
of the burst's own level and runs beside the others, which took the bench
at tt from 4.96 to 2.21 minutes with the same figures but an overload time
of 0.831 us against 0.839 us (``signoff sim`` of the startup bench at tt on
the cells of 0132aa3, both runs beside other jobs). A loop that has no
dc-drive point on its positive branch at that level, as with the sign
guard's inputs swapped, gives the case no start: the bench prints a note
and overload_us = 1000, so the case fails as unsettled. The bench first
stopped with an error on such a loop, so that planted fault crashed the
bench instead of failing the row. The high rail sits 50 mV inside VDD, because an exact VDD start stopped with
"timestep too small" at ff_hot.

Each case reads its own settled value, the mean of VOUT over the last 0.5 us
of the run. The means of the three last 0.5 us windows must step towards the
value with one sign and shrinking steps, unless the last step is under 1e-4
of the value, and the tail that their geometric series still adds must be
within 0.1 dB. A settled value that is not positive means the loop is not on
its positive branch, and fails the case. The settling time is the last time
at which VOUT, averaged over the preceding carrier period, lies outside
±1 dB of the settled value, less the case's start time. It must fall before
the last three windows. A failed case prints no figure and fails the bench.
The runs are at most 18 us (power_up), 14 us (rail cases) and 13 us after
the burst (overload) long, which leaves the tail under 0.1 dB at ff_hot,
where the loop is slowest at 20 mV peak. A case stops earlier where it has
settled: from 4 us after its event on, ngspice pauses it at the end of
every 0.5 us window, takes the means of its last three windows with
``meas``, and stops when they have settled on a positive value by the rule
above with a tail within 0.08 dB (0.8 of the 0.1 dB allowed). The case is
read at that pause, and each case prints the time it was read to
(``<case>_run_us``). A case that ngspice stopped but whose settling the
bench's own reading does not accept there is made again to its full stop
without pauses. A case that does not settle on a positive value runs to its
stop, so a loop that ends off its positive branch is read as before. At
ff_hot the four cases stopped at 8, 6.5, 5 and 7.01 us, the bench took
1.3 minutes beside the two runs with faults, and the row read 4.764 us against 4.855 us in the CI run of
b94db85, where each case ran to its stop; with the hold switch left out
the power-up case ran to 18 us and ended at −24.9 mV, and with the sign
guard's inputs swapped at tt the low rail case ran to 14 us and ended at
−836.6 mV (``signoff sim`` of the startup bench on the code of 5140e8b before its
commit and on copies with each planted fault applied).

Figures
-------

==========================  ====================================================
figure                      definition
==========================  ====================================================
lin.dev_db                  largest abs(20·log10(VOUT/(a·V + b))) after a least-
                            squares line over the five levels
band.gain_db                20·log10(VOUT/(G0·V)) at 100 mV peak, 2 GHz
band.spread_db              20·log10(max/min) of VOUT at 1, 2 and 3 GHz, 100 mV
                            peak
twotone.error_db            abs(20·log10) of two tones 10 MHz apart (each at 100
                            mV/√2) against CW at 100 mV peak, both over the same
                            two beats
twotone.shift_db            the same two-tone record read half a beat earlier,
                            against the reading; it gates nothing
mismatch.error_db           abs(20·log10(VOUT/(G0·V))) at 200 mV peak, each
                            sample
mismatch.low_vout_mv        VOUT at 20 mV peak in each sample, with low_settled
                            set to 0 where the loop did not settle; it gates
                            nothing and is read only by ``make mismatch-low``
supply.idd_ma               mean supply current over the window, the larger of
                            no input and 200 mV peak
startup.settle_us           largest settling time of the four start-up cases;
                            each case also prints its settling time, settled
                            VOUT, tail, RFIN peak and the time it was read
                            to (``<case>_run_us``)
startup.power_up_lowest_mv  lowest one-period mean of VOUT in the power_up case,
                            which shows the hold switch's effect; it gates
                            nothing
==========================  ====================================================


Time step
---------

The RF runs use trapezoidal integration with the step held at 1/12 of the
shortest RF period and reltol = 1e-3. A run that stops with "timestep too
small" is made once more with gear integration at reltol = 1e-4 on the same
steps, and the bench prints a note. The table compares single runs from the
same preset against gear integration at 1/40 of the period. The decks were
the lin bench's 20 mV peak run at tt and the first run of mismatch sample 1
at tt from the CI run of f4f523d, run alone with ngspice on an idle machine.

=================  ==================  ===================  =============
integration        20 mV peak, 500 ns  200 mV peak, 350 ns  time, 200 mV
=================  ==================  ===================  =============
gear, 1/40         18.020 mV           180.671 mV           111 s
gear, 1/20         −0.142 dB           −0.007 dB            59 s
trapezoidal, 1/20  −0.039 dB           +0.001 dB            58 s
trapezoidal, 1/12  −0.091 dB           −0.001 dB            40 s
=================  ==================  ===================  =============

The start-up runs keep gear integration at 1/20 of the 100 MHz period. With
trapezoidal steps the power-up case's output had not settled at the end of
its run, and gear at 1/10 moved its settled value by 0.8 dB.

Gear at 1/12 of the period moved the power-up case at tt from 13.44 mV to
about 12.5 mV and left its last windows drifting apart, so the bench failed
(``signoff sim`` of the startup bench at tt, cells of 0132aa3).

Presets in a mismatch sample
----------------------------

The kit's rfmode=0 and rfmode=1 draw different mismatch samples under one
seed, so a dc-drive point solved at rfmode=0 belongs to another sample than
the rf runs. A one-sided dc drive also adds a term in vd times the input
pair's threshold difference, which the rf tone does not have. Both were
measured on the 20 samples at tt, against the reading that the mismatch
bench made in each sample (``signoff sim`` of the mismatch bench at tt on
the cells of 0132aa3, with commit 8d7dc78 for the last two rows):

=====================================  ==============  =======  ===================
preset                                 mean (dB)       σ (dB)   range (dB)
=====================================  ==============  =======  ===================
rfmode=0, +vd (the bench's preset)     +0.222          0.305    −0.633 to +0.624
rfmode=1, +vd                          +0.082          0.122    −0.092 to +0.327
rfmode=1, RMS of +vd and −vd           +0.085          0.010    +0.067 to +0.100
=====================================  ==============  =======  ===================

The RMS of the two points tracks the reading within 0.02 dB once its
offset is taken off. It did not shorten the bench. With it the 20 samples
took 32 rf runs against 30, and 38 CPU minutes against 29, because each
reversed point at rfmode=1 needs gmin stepping and costs about 25 s more
than the point at rfmode=0. At 200 mV peak the loop forgets its preset
within the 300 ns before the window, and a second run is made when the
common-mode ring-down after the rf starts still drifts in the window. In
sample 1 the integrator's common mode settles 1.2 mV above the dc-drive
point and VGP 2.3 mV above it, and VOUT rings by about 0.5 mV at 2.5 MHz
(a 1.2 us run of that sample's deck), whatever the differential preset.
The bench therefore keeps the rfmode=0 point as its preset. The readings
agree within 0.33 mV between the two presets, and the worst sample (16)
reads 0.41 dB with either.
