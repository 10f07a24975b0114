Design review
=============

The plan was reviewed before the first circuit was drawn, by reviewers who
had only the specification and the plan, and again by a second reading of
the plan (cases S1 to S3). Each finding below was worked as a concrete case.
The state is that of the first cut on the schematic.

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
     - Built. The start-up bench runs its cases but does not yet print
       settle_us, so the startup row and the fault are open.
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
     - Open. The CMFB tail and the INTN sink are under 50 mV at 200 mV peak
       (operating-point page).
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
     - Partly open. Mismatch is run at tt, as the locked row states, and
       meets it (0.93 dB worst of 20). The transfer row misses at ff_hot
       (−1.46 dB), where RFIN is 0.4 dB low and the gate factor k falls to
       0.79 (CI run of a580b3e; k from the loop bench).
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
     - Built.
   * - R8
     - Leakage of the DAC into GA or GB moves the 20 mV reading by 2.7 dB.
     - serious
     - T-switches with the middle node at VMID while TEST is low; a servo on
       the gate common mode while TEST is high.
     - linearity at ff_hot with the DAC present; test-DAC bench printing the
       common-mode error at codes 5 and 50
     - Built.
   * - R9
     - Quasi-static squarer models cannot show the transit-time loss at
       3 GHz.
     - serious
     - rfmode=1 on the squarers in every RF bench.
     - flatness row; ``make sweep-rfmode`` compares rfmode 0 and 1
     - Built. The comparison run is a make target outside CI.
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
     - Built.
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
     - the sequencer's bench
     - Not built yet (sequencer).
   * - S3
     - The sequencer's first code and its exit from test mode can each be
       read two ways.
     - serious
     - TEST is TEST_EN and RST_N, unclocked; either low clears CODE and DONE;
       strobes 1 to 6 give codes 5 to 63 and strobe 7 raises DONE.
     - the sequencer's bench
     - Not built yet (sequencer).
