Crossing corners
================

The corners of the specification's rows move process, supply, temperature
and the passives together. ss_cold is slow and cold at 1.08 V with the
passives at wcs, and ff_hot is fast and hot at 1.32 V with the passives at
bcs. The specification's ranges (1.08 to 1.32 V, −40 to 85 °C, every process
and passive corner) also allow crossings of these. Each block's shortest
testbench is run once at three of them, outside CI, to find any block that
stops working or misses a row there.

Corners
-------

===========  =======  =======  ===========  =============
corner       process  VDD (V)  temperature  res, cap, hbt
===========  =======  =======  ===========  =============
ss_cold_bcs  ss       1.08     −40 °C       bcs
ff_hot_1v08  ff       1.08     85 °C        bcs
ff_hot_wcs   ff       1.32     85 °C        wcs
===========  =======  =======  ===========  =============

ss_cold_bcs puts fast passives against slow transistors, ff_hot_1v08 is the
fast and hot corner at low supply, and ff_hot_wcs puts slow passives against
fast transistors.

The corners are defined in ``crossings/crossings.toml``. It lists the same
cells, SPICE options and testbenches as the sign-off configuration but none
of its limits, so these runs judge no row. It is kept outside ``signoff/``
because CI runs every configuration there.

Runs
----

``make crossings`` runs ``signoff sim crossings/crossings.toml BENCH
--corner CORNER`` for the bias, buffer, cmfb, testdac, loop, op and supply
testbenches at each corner, one ngspice job at a time. It writes every
figure that they print to ``doc/runs/crossings.log``, together with the
testbenches' own warnings and the op testbench's devices under 50 mV of
saturation margin. The target fails if any run fails.

The figures below come from its run on commit 974b70c, the repaired loop
with the 20 uA sinks, the 3 pF coupling network and the CMFB tail's own
diode, the circuit that CI signs off. All 21 runs completed, in 797 s on
one core while a sign-off run of the planted faults shared the machine.
Every figure is from the schematic with estimated wire loads, since the
crossings configuration lists no layout. The first cut's run (commit
8c080ec) is in the history of this page.

The RF testbenches (lin, band, twotone, mismatch, startup) and the noise
testbench were not run at the crossings, so linearity, flatness, transfer,
crest factor, mismatch, start-up and noise are not judged there.

Results
-------

Limits are the specification's where a row applies. The 50 mV saturation
margin is the target of the Operating point page, and the 10 uV gate
common-mode error is the target of the test-DAC servo item in the pending
list. Neither is a row. Misses are marked.

=============================  ============  =============  =============  =============
figure                         limit         ss_cold_bcs    ff_hot_1v08    ff_hot_wcs
=============================  ============  =============  =============  =============
loop.pm_deg, 200 mV peak       at least 50°  64.1°          74.8°          70.4°
cmfb.pm_deg, no input          at least 50°  52.9°          54.0°          53.9°
cmfb.pm_deg, 200 mV peak       at least 50°  52.9°          57.3°          57.6°
buffer.pm_deg                  at least 60°  65.0°          63.9°          67.8°
supply.idd_ma                  1.2 mA at tt  0.842 mA       1.474 mA       1.304 mA
op.min_margin_mv, 200 mV peak  50 mV target  65.0           65.6           86.5
op.margin316_mv                none          57.5           65.4           51.9
op.dac_margin200_mv            none          −70.1          2.1            55.0
op.dac_margin316_mv            none          not printed    −92.4          −39.1
op.k_rfin                      none          0.941          0.937          0.949
op.guard_leak200_na            10 nA target  0.00           7.25           7.22
loop.k, 200 mV peak            none          0.878          0.875          0.969
bias.iref_ua                   none          8.77           15.10          12.65
bias.pg_delay_us, 1 us ramp    none          1.04           0.43           1.34
bias.pg_delay_slow_us, 10 us   none          −0.84          −0.86          −0.94
testdac.lsb_mv                 none          3.80           4.86           6.33
testdac.gate63_mv              none          239.4          306.1          398.9
testdac.cm_err5_uv             10 uV target  −18.5, missed  −37.5, missed  −34.2, missed
testdac.cm_err50_uv            10 uV target  −7551, missed  −78.7, missed  −18.0, missed
=============================  ============  =============  =============  =============

The supply row holds at tt alone, so no limit applies to supply.idd_ma at
the crossings, and the 1.2 mA is shown for reference. The op margins are in
mV. The smallest margin at 200 mV peak is the CMFB tail's (xcmfb.xmt) at
ss_cold_bcs, the fixed fold source's (xint.xfold.xmfr) at ff_hot_1v08 and
the sink's (xint.xfold.xmsi) at ff_hot_wcs. The DAC's margins are taken in
test mode, to which the 50 mV target does not apply. At ss_cold_bcs code 63
does not reach 316 mV peak, so the op testbench drives that level from a
bench current and prints no DAC margin for it.

Findings
--------

No row of the specification is missed at the crossings, and every testbench
ran and printed its figures. The following miss a target or differ from the
regular corners.

Test-DAC servo
   The gate common-mode error at code 50 is −7.6 mV at ss_cold_bcs and
   −78.7 uV at ff_hot_1v08, against the 10 uV target, and at code 5 every
   crossing misses it. At ss_cold_bcs the servo's trim runs out, as it does
   at ss_cold, and the push units leave saturation by up to 70 mV in test
   mode. This is the test-DAC servo item of the pending list.

Power-good on a slow ramp
   On the bias testbench's 10 us supply ramp, PG rises 0.84 to 0.94 us
   before the bias reference reaches 90% of its final current at every
   crossing. No row judges it, and the start-up testbench, which would show
   its effect on the loop, was not run at the crossings.

Supply current
   ff_hot_1v08 draws 1.474 mA, more than ff_hot_wcs at 1.32 V (1.304 mA),
   because the bias reference follows the resistor corner more than the
   supply.

Gate factor
   The loop testbench's k from the source to the gates follows the resistor
   corner, 0.878 at ss_cold_bcs and 0.969 at ff_hot_wcs, because the rppd
   termination moves with it. The divider from RFIN to the gates (k_rfin)
   lies between 0.937 and 0.949, against 0.937 to 0.953 over the regular
   corners (Operating point page). The transfer row is expected to move with
   the termination at the crossings, which the band testbench did not
   measure.

Testbench failures on a trial circuit
   A run on commit 4757196, with 5.9 pF coupling capacitors and 500 ohm gate
   resistors that were later taken back, failed in three testbenches. The
   supply testbench at ff_hot_wcs stepped its preset to 10.8 V, because
   both runs at 200 mV peak rose by 8.9 uV/ns in the window whatever their
   preset and the line through them implied a time constant of 58 us. Runs
   that forget their preset but drift on a time constant more than ten
   times the loop's now count as still drifting, and the reading is made
   again with twice the settling time (commit 5c8b0f1). The cmfb
   testbench's 200 mV peak point at ss_cold_bcs did not converge from a
   first drive step at half the level. The op testbench's TEST-low point at
   200 mV peak at ss_cold_bcs did not converge, on the cells of 0132aa3
   too. On commit 974b70c all three complete.

Common-mode testbench at ss_cold_bcs
   The first run on the final cells (commit 1d841a3) stopped at the cmfb
   testbench's 200 mV peak point at ss_cold_bcs: its three drive passes
   converged, but the last operating point, at a drive that differed from
   the third pass's by a millionth, failed gmin stepping, source stepping
   and the transient fallback, and the testbench printed that the point was
   off the positive branch. The testbench now measures at the third pass's
   drive, whose point has converged (commit 974b70c), and gives 52.9° there.
