Design review
=============

The plan was reviewed before the first circuit was drawn, by reviewers who
had only the specification and the plan, and again by a second reading of
the plan (cases S1 to S3). Each finding below was worked as a concrete case.
The first cut was then reviewed in turn (cases R12 to R23), the drawn core
on a clean clone (R24 to R28) and the plan revised after it by one more
reader (R29 to R33). R34 was found when the buffer testbench took the
macro's own bias, and R35 by a latch-up check of the drawn fold cell that
measures every part of its N+ Activ. The states of R1 to R11 are those of
the first cut; R12 onwards give the state after the repairs, with the
squarers and the fold devices drawn and the rest on the schematic. R25 and R27 to R33 belong to
later work (the mismatch redesign, the offset trim and the averaging mode)
and are open.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 20 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - At power-up the input gates follow VMID through R_B·C_C while the
       reference gates follow the outputs at once, so u lands below −√X and
       the integrator runs to a rail. A part with a negative offset does the
       same at zero input.
     - fatal
     - Hold switch across INTP and INTN until power-good; sign guard that
       injects current into INTP while OUTP is below OUTN by about 3 mV.
     - startup row at every corner; planted fault without the hold switch
     - Built. The startup row is met at the three corners. The planted
       fault without the hold switch is caught at ff_hot (see R22).
   * - R2
     - The pairs' mean current rises by β·X with level and starves the fold
       branches at the top of the range.
     - fatal
     - The CMFB steers the PMOS sources, and sinks and cascodes keep a fixed
       40 uA.
     - op bench at three corners, 200 mV peak and 0 dBm; loop margin;
       linearity at ss_cold
     - Built. The loop margin is 82 degrees and linearity 0.12 dB at
       ss_cold (CI run of a580b3e). The PMOS sources' margins are in the
       operating-point page.
   * - R3
     - The headroom table used a threshold the kit does not have; at ff_hot
       the sinks leave saturation.
     - serious
     - One long NMOS sink per side, VCMREF from a replica, table at all three
       corners.
     - op bench, failing figure under 50 mV of margin
     - Met. Every device that must saturate keeps 50 mV at 200 mV peak at
       the three corners, the least being the CMFB tail with 52.6 mV at
       ss_cold (``make op`` on 974b70c).
   * - R4
     - The common-mode loop is faster than the differential one and had
       about 41° of margin.
     - serious
     - R_B near 3 kohm, fold poles above 50 MHz, C_AVG sized for the
       common-mode crossover.
     - cmfb row at no input and at 200 mV peak
     - Met: 53.9 to 59.7 degrees at the three corners (CI run of a580b3e),
       after CMFB degeneration, feed-forward across the midpoint divider and
       80 pF of C_AVG.
   * - R5
     - The rppd termination moves the reading by −0.42 dB at ff_hot before
       any mismatch.
     - serious
     - The termination is a budget line of its own; squarers at VGT = 0.2 V
       and 100 uA per device.
     - mismatch row; band bench prints the RFIN amplitude
     - Open. The mismatch row now samples three corners. It misses at
       ff_hot, 3.49 dB in sample 16 with 8 of 20 samples over 1 dB, and at
       ss_cold, 1.04 dB in sample 17, and meets it at tt with 0.93 dB. The
       transfer row misses at ff_hot (−1.46 dB), where RFIN is 0.4 dB low
       and the gate factor k falls to 0.79 (CI run of 659cb2f; k from the
       loop bench).
   * - R6
     - A 50 ns window covers half of the 100 ns beat, so the two-tone
       reading is off by 0.41 dB.
     - serious
     - Mean and drift over two whole beats, CW reference over the same
       window.
     - crest_factor row; a half-beat shift of the window printed as
       twotone.shift_db; unit tests on a known beat
     - Built.
   * - R7
     - The DAC step follows the bias current, so a bench set by a code
       measures at the wrong level.
     - serious
     - Benches set through the DAC print the level reached and refer their
       figures to it.
     - loop and noise benches
     - Built. The test DAC's step is now set by VDD over an rppd matched
       to R_B and tracks VDD within 1.2 %: 2.81, 3.17 and 3.52 mV a code at
       ss_cold, tt and ff_hot (testmode bench on 7e65d2a); the testmode
       bench prints the level reached at every code.
   * - R8
     - Leakage of the DAC into GA or GB moves the 20 mV reading by 2.7 dB.
     - serious
     - T-switches with the middle node at VMID while TEST is low; a servo on
       the gate common mode while TEST is high.
     - linearity at ff_hot with the DAC present; test-DAC bench printing the
       common-mode error at codes 5 and 50
     - Built. With TEST low the DAC's outputs are tied to VCMREF and leak
       3 pA at tt and 41 pA at ff_hot into VMID. With TEST high the servo
       holds the gates' mean within 2.1 uV of VMID at codes 5 and 50 at
       every corner, judged by the testmode rows (testmode bench on
       7e65d2a). Under mismatch its own offset, 0.67 mV of one sigma,
       reaches the pairs eleven times larger through the midpoint divider
       (pending, testmode-mismatch).
   * - R9
     - Quasi-static squarer models cannot show the transit-time loss at
       3 GHz.
     - serious
     - rfmode=1 on the squarers in every RF bench.
     - flatness row; ``make sweep-rfmode`` compares rfmode 0 and 1
     - Built and recorded. On the repaired circuit the 100 mV peak reading
       at 2 GHz is 0.096 dB lower with rfmode=1 than with rfmode=0 at tt and
       0.112 dB lower at ff_hot, and the spread over 1 to 3 GHz grows from
       0.024 to 0.116 dB at tt and from 0.038 to 0.100 dB at ff_hot (``make
       sweep-rfmode`` on commit c3925b1). On the first cut the reading was
       0.16 and 0.19 dB lower (commit 45cb468).
   * - R10
     - A bench may start on the wrong branch, or pass a run that stopped
       early.
     - serious
     - .nodeset on the positive branch, preset common mode from the
       zero-input point, absolute windows, failed figure on an early end, a
       missing measure, a negative VOUT or a residual drift over 0.02 dB.
     - unit tests of the measurement code with a run cut short, a
       negative-branch run and a negative-branch zero-input point
     - Built.
   * - R11
     - Mismatch sets the bottom of the range: one sigma of offset in u² is
       about four times u² at 20 mV peak.
     - serious, accepted
     - None within the specification. An offset trim is the first addition.
     - mismatch bench prints each sample's 20 mV reading, gating nothing
     - Built. The 20 mV reading is made by ``make mismatch-low`` outside
       CI (R16). On the repaired circuit (commit c3925b1) it ranges from
       −15.1 to 54.0 mV at tt (one sigma 20.7 mV), −9.0 to 44.8 mV at
       ss_cold (15.6 mV) and −19.8 to 64.3 mV at ff_hot (27.3 mV), against
       about 18 mV without mismatch. In 4, 2 and 6 of the 20 samples VOUT
       rests below zero, and 4, 5 and 5 samples settle within the two runs
       that the reading is given. On the first cut (commit 45cb468) it
       ranged from −13.5 to 80.4 mV at tt (27.4 mV), −9.9 to 64.8 mV at
       ss_cold and −22.5 to 92.4 mV at ff_hot. The datasheet states the
       range with and without trim.
   * - S1
     - The loop follows envelopes slower than a few MHz, so a two-tone
       signal 1 MHz apart reads low and ripples.
     - serious
     - A lower differential loop bandwidth without slowing the common mode,
       for example capacitance between INTP and INTN.
     - a two-tone run 1 MHz apart that also checks ripple
     - Open. C_AVG went from 30 to 60 pF for R4, which halves f_L; the
       slow two-tone run is not built yet.
   * - S2
     - The production test reads a straight line whatever law the squarers
       follow, so a part in weak inversion passes and reads 2.7 dB high.
     - serious
     - A fixed test current at one fold node, switched by the sequencer,
       with the rise of VOUT squared compared at three codes.
     - the sequencer's bench; the testmode rows at every corner
     - Built. LAW moves half of a 13.9 uA copy of the DAC reference from
       FOLDR to FOLDI (tt); the rises of VOUT² at codes 28, 50 and 63
       spread 3.8, 7.7 and 2.0 % at tt, ss_cold and ff_hot on the
       transistors (testmode bench on 7e65d2a) and must stay within 10 %,
       in the sequencer's bench too, where a cosh-law part spreads them by
       about 100 %.
   * - S3
     - The sequencer's first code and its exit from test mode can each be
       read two ways.
     - serious
     - TEST is TEST_EN and RST_N, unclocked; either low clears CODE and DONE;
       strobes 1 to 6 give codes 5 to 63 and strobe 7 raises DONE.
     - the sequencer's bench and its reset test
     - Built. The bench checks both exits at once and the restart from
       code 5, and the reset test counts no unknown output (sequencer
       bench on 349735e).
   * - R12
     - The sinks under INTN sit below VDSsat at 200 mV peak, so the loop's
       DC gain falls to 17.9 dB at ff_hot and 20 mV peak reads 5.1 dB below
       G0 times its level there.
     - fatal
     - One feedback network shared by both buffers, with a differential
       gain near 3 and a common-mode gain near 1.2, and every sink
       saturated.
     - loop bench DC gain at 20 and 200 mV peak; lin.offset_mv within
       ±1 mV; op bench
     - Built; 20 mV peak at ff_hot open. One network sets G_D = 3 and
       G_C = 1.2, and the sinks run at 20 uA over 2.5 kohm. The loop's dc
       gain at 200 and 20 mV peak is 47.7 and 27.8 dB at tt, 52.5 and
       33.2 dB at ss_cold and 43.2 and 22.9 dB at ff_hot, where
       beta·G_D·R_INT is about 1680. The intercept is −0.26, +0.05 and
       −0.47 mV at tt, ss_cold and ff_hot, within ±1 mV, and 20 mV peak
       reads −0.07 dB from G0 times its level at tt and −0.55 dB at ff_hot,
       against 0.5 dB, read on the common-mode ring-down (CI run of b94db85;
       settled figures in pending low-level-gain). The CI run
       of bfecc71, whose 200 mV peak readings are continued runs (R26),
       reads intercepts of −0.21, +0.29 and −0.47 mV and the same 20 mV
       peak readings. Sinks at 10 uA raised beta·G_D·R_INT at
       ff_hot to about 2670 and brought 20 mV peak to −0.43 dB there, but a
       preset error then rang through the common-mode loop and mismatch
       readings took up to six runs, so they were taken back (design notes,
       sinks still set the static loop gain).
   * - R13
     - The PMOS fold sources, not the squarers, set the mismatch.
     - serious
     - Fold sources with far more area; squarers wider near L = 1 um.
     - mismatch row at three corners; per-sample branch currents
     - Built and measured. Per-sample shares at tt: the fold sources fell from
       0.185 to 0.035 dB of one sigma, and the squarers' own mismatch now sets
       nearly all of the 0.22 dB (make mismatch-shares, see its page).
   * - R14
     - The locked mismatch row ran at tt only.
     - serious
     - The lock names tt, ss_cold and ff_hot; the project copies it again.
     - signoff run, 20 samples at each corner
     - Built. The row samples 20 seeds at each of the three corners; it
       misses at ff_hot (R21).
   * - R15
     - The start-up bench printed no figure, judged against extrapolated
       values, and was written out four times.
     - serious
     - One case loop at a 100 MHz carrier, each case long enough that its
       settled value is read with a tail under 0.1 dB, time from the start
       of the supply ramp.
     - startup row at every corner
     - Built and met: 4.36 us at tt, 4.86 us at ss_cold and 4.86 us at
       ff_hot (CI run of b94db85). A case that ends off the positive branch, or
       away from the power-up case's value, is printed as unsettled.
   * - R16
     - CI took 38.5 minutes and more.
     - moderate
     - Start-up at a reduced carrier; the per-sample 20 mV reading moved to
       a make target; presets from a DC-drive estimate.
     - the CI record
     - Built. Presets come from a dc-drive operating point, the
       lin and band benches read their levels in parallel, and the 20 mV reading
       of each mismatch sample is a make target. The RF runs use trapezoidal
       steps of 1/12 period, settled 200 mV peak runs are read alone and the
       four start-up cases run side by side. The CI run of b94db85 took 31.4
       minutes (spec rows 1460 s, faults 398 s). The 200 mV peak readings
       now continue their first run instead of making it again, and the
       start-up cases stop where they have settled; the CI run of bfecc71
       took 21.3 minutes (spec rows 1033 s, faults 221 s; CI page).
   * - R17
     - The CMFB tail is in triode at ss_cold, and the test DAC's arrays use
       m=, which shares one mismatch draw.
     - moderate
     - CMFB re-biased; DAC units as repeated instances.
     - op bench; cmfb row; test-mode bench under mismatch
     - Partly built. Every device that must saturate in normal operation
       keeps 50 mV at 200 mV peak at every corner; the CMFB tail runs from its
       own diode at a sixteenth of the unit density and keeps 52.6 mV at
       ss_cold (``make op`` on 974b70c). The DAC's push side is 14 instances,
       units of one LSB and of eight, each drawing its own mismatch with the
       spread of its count of single units; over 30 samples at tt the code
       ratios err by at most 0.089 dB (``make testdac-mismatch`` on
       4fee7b0). The pull side is one device per bit, trimmed to the push
       side by the servo.
   * - R18
     - The gate factor k spreads from 0.79 to 0.92 over the corners.
     - moderate
     - A larger coupling capacitor, so that the divider moves by less than
       0.15 dB.
     - transfer row at every corner
     - Missed by 0.0001 dB. The coupling capacitor is 3 pF with R_B =
       1 kohm, and k from RFIN to the gates is 0.94549, 0.95294 and 0.93662
       at tt, ss_cold and ff_hot, a spread of 0.1501 dB against less than
       0.15 dB (``make op`` on 974b70c; pending divider-spread). The
       transfer row holds within ±1 dB at every corner (CI run of b94db85). A third
       attempt, 5.9 pF with 500 ohm, brought the spread to 0.080 dB but
       slowed the common-mode transient so that mismatch readings failed,
       and was taken back (design notes, coupling divider over the
       corners).
   * - R19
     - The sign guard's strength and its leakage pull against each other.
     - serious
     - A comparator that switches a 60 uA source through a supply-side
       switch.
     - start-up rail cases; the guard's off-state current at ff_hot
     - Built. The guard's off-state current into INTP is 7.3 nA at ff_hot
       (``make op`` on 974b70c). Its trip point moved to about −5.5 mV in u, so that
       it is fully off where u rests at no input.
   * - R20
     - The larger fold sources load VGP and cost the common-mode margin.
     - serious
     - A large fixed part of each fold source mirrored from the replica,
       a small part steered by the CMFB.
     - cmfb row at no input and at 200 mV peak at every corner
     - Built. Each fold source has a fixed 264 uA part and a steered part of
       80 uA nominal; the cmfb row is met at no input and at 200 mV peak at every
       corner, 51.5 degrees at worst, at ss_cold (CI run of b94db85).
   * - R21
     - The mismatch budget does not close at ff_hot.
     - serious
     - One sigma at most 0.165 dB at ff_hot.
     - mismatch row at three corners
     - Open. One sigma is 0.33 dB at ff_hot and the worst of 20 samples
       reads 1.14 dB (CI run of b94db85), against the budget of 0.165 dB.
   * - R22
     - The hold-switch fault may pass the startup row.
     - moderate
     - The bench prints the lowest VOUT during power-up; a sign-guard fault
       is planted as well.
     - two faults against the startup row
     - Built. Both planted faults fail the startup row (faults checks of the
       CI runs of b94db85 and bfecc71). With the guard's inputs swapped no corner settles:
       the low-rail case ends off the positive branch at every corner.
       Without the hold switch the power-up case ends at ff_hot on the point
       held by the guard (VOUT −24.5 mV) and never reaches the positive
       branch; at tt it settles in 3.12 us against 4.36 us with the switch,
       and the lowest VOUT falls from −42 to −220 mV.
       Open again since the test DAC of 7e65d2a: its idle outputs are tied to
       VCMREF and leak nothing into VMID, and without the hold switch
       power-up now settles at every corner (11.6 to 15.8 mV, faults check
       of the CI run of 92f07ed), so that fault is a listed miss and the
       guard fault alone fails the startup row.
   * - R23
     - The loop and cmfb benches' operating points converged only through
       the transient fallback.
     - serious
     - A .nodeset on every loop node from a settled transient, and checks
       of the guard and PG before a margin is printed.
     - loop and cmfb rows with no fallback note
     - Built. The loop and cmfb benches solve their points as operating
       points: bench currents set the levels, and a dc-only choke holds the
       low-level points on the positive branch until it carries no current; the
       guard and PG are checked before a margin is printed. The CI run of
       b94db85 notes no transient fallback, and its loop and cmfb logs show
       none.
   * - R24
     - The kit's rfmode=0 and rfmode=1 draw different mismatch samples under
       one seed, and the RF benches solved their dc-drive preset at
       rfmode=0, so in every mismatch sample the preset came from another
       sample.
     - serious
     - Every dc point that shares a sample with an RF reading is solved at
       rfmode=1. In a mismatch sample the preset is the RMS of the two VOUTs
       under +vd and −vd, which cancels the one-sided drive's term in vd
       times the input pair's threshold difference.
     - a run printing preset against reading for 20 samples at one corner;
       the runs per sample in the CI page
     - Measured, not kept. On the 20 samples at tt the RMS of the two
       points at rfmode=1 lies 0.085 dB above the reading with 0.010 dB of
       one sigma, against 0.305 dB for the bench's rfmode=0 point. It saved
       no rf run and cost 38 CPU minutes against 29, since at 200 mV peak
       the second run follows the common-mode ring-down and not the preset
       (measurement page, presets in a mismatch sample). ``make
       mismatch-shares`` has not been run again on corrected points.
   * - R25
     - The mismatch row is set by the squarers' thresholds (0.30 of 0.31 dB
       of one sigma at ff_hot with their mismatch switched off, a run made
       outside the project), and the design fails about half of all
       fixed-seed sets.
     - serious
     - One sigma at most 0.15 dB at every corner on a dc estimator over 100
       samples; overdrive held near its tt value (R29); about three times
       the squarer area.
     - mismatch row at three corners; the estimator over 100 samples
     - Open. The estimator, the bias of R29 and the larger squarers are
       not built. The mismatch row stands in the pending list.
   * - R26
     - CI is over its time, with the model, its fault, the test-mode bench
       and the flow still to come.
     - moderate
     - Exact presets (R24), faults aimed at short rows, a time per bench
       in the CI page.
     - the clean-clone CI record
     - Partly built. The CI page gives the time of each bench and the rf
       runs per mismatch sample. The start-up cases all run side by side,
       and a loop with no dc-drive point at the burst level fails the
       overload case instead of running it after the power-up case. The
       clean-clone CI run of b94db85 took 31.4 minutes. A second run at
       200 mV peak read the same window mean as the first, so the first run
       is now continued in pauses until it settles, and each start-up case
       stops at the first 0.5 us pause where it has settled (design notes).
       The clean-clone CI run of bfecc71 took 21.3 minutes, every mismatch
       sample read in one rf run, and both faults still fail the startup
       row. Exact presets (R24) were measured and not kept.
       With the model bench, the test-mode bench, the flow and two more
       faults, the CI run of 92f07ed took 32.1 minutes (CI page), over the
       aim again.
   * - R27
     - Below 200 mV peak the untrimmed reading of a mismatch sample is the
       squarers' offset (−22 to 92 mV at 20 mV peak on the first cut).
     - moderate
     - A one-point offset trim at one fold node, set at no input through
       the test port, once the specification is built.
     - ``make mismatch-low`` before and after trim
     - Open. No trim is built. Untrimmed, 20 mV peak reads −19.8 to
       64.3 mV at ff_hot on the repaired circuit (``make mismatch-low`` on
       c3925b1, R11).
   * - R28
     - The loop follows envelopes slower than a few MHz, so random-phase
       multitone records read 0.5 to 0.8 dB below CW of equal power.
     - serious
     - An averaging mode (R31 to R33) with its own rows.
     - model rows in the averaging mode; the loop margin with AVG high;
       a multitone run at a reduced carrier
     - Open. The averaging mode is not built, and the two-tone case 1 MHz
       apart stands in the pending list (twotone-slow).
   * - R29
     - Holding the overdrive through the replica alone does nothing at
       ff_hot and starves the steered sources at ss_cold.
     - serious
     - One bias current that follows β feeds both the replica and the fixed
       fold sources.
     - op margins, cmfb row at ss_cold, fold-cell row, before any change of
       area
     - Open. The bias still comes from the beta multiplier, whose current
       spreads from 6.2 to 15.1 uA over the corners (pending bias-spread).
   * - R30
     - A one-sigma budget of 0.18 dB fails a seed set about one time in
       twenty.
     - serious
     - One sigma at most 0.15 dB at every corner on the estimator, the mean
       within the termination's share plus 0.05 dB.
     - the estimator over 100 samples at three corners
     - Open, with R25.
   * - R31
     - Thin-oxide MOS averaging capacitors leak 1 to 4 uA into the
       integrator outputs at ff_hot and kick them on the supply ramp.
     - serious
     - A cmim across INTP and INTN, not referred to VDD.
     - the averaging mode's static gain and 20 mV peak figures
     - Open, with the averaging mode.
   * - R32
     - Switching the averaging mode on shares charge and drops the reading
       by 12 dB for microseconds.
     - serious
     - The switched capacitor is held at FBP − FBN while AVG is low.
     - a mode-change case at 20 and 100 mV peak
     - Open, with the averaging mode.
   * - R33
     - A transistor two-tone row at 1 MHz spacing is too long for CI and too
       weak for the averaging mode.
     - serious
     - The mode's rows run on the model with the AVG-high loop pole from
       block benches; the transistors are checked at a reduced carrier by
       a make target.
     - model rows; the recorded make target
     - Open, with the averaging mode and the model.
   * - R34
     - Biased by the bias block (15.3 uA at ff_hot), the buffers'
       common-mode margin is 53.5°.
     - serious
     - 0.1 pF lead across each rf.
     - buffer row, with the macro's bias
     - Met, 70.5° at ff_hot (CI run of 08a3839).
   * - R35
     - The middle of the fold cell's second and third sink rows lies
       22.60 um from the substrate ring, over LU.b's 20 um, and the kit's
       deck, which judges each N+ Activ shape as a whole, passes it.
     - serious
     - A strip of p+ ties under the VSS bar between those rows.
     - ``make ties`` in ``make test``; the planted fault no_sink_strip in
       the unit tests
     - Met, 11.00 um (``make ties`` on 5860c9f).
