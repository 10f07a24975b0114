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

The figures below come from its run on commit 4757196, the repaired loop
with the 5.9 pF coupling capacitors, the 15 uA sinks and the CMFB tail's own
diode. 20 of the 21 runs completed, in 646 s on one core. Every figure is
from the schematic with estimated wire loads, since the crossings
configuration lists no layout. The first cut's run (commit 8c080ec) is in
the history of this page.

The RF testbenches (lin, band, twotone, mismatch, startup) and the noise
testbench were not run at the crossings, so linearity, flatness, transfer,
crest factor, mismatch, start-up and noise are not judged there.

Results
-------

Limits are the specification's where a row applies. The 50 mV saturation
margin is the target of the Operating point page, and the 10 uV gate
common-mode error is the target of the test-DAC servo item in the pending
list. Neither is a row. Misses are marked. The op testbench printed no
figure at ss_cold_bcs (see below).

=============================  ============  =============  =============  =============
figure                         limit         ss_cold_bcs    ff_hot_1v08    ff_hot_wcs
=============================  ============  =============  =============  =============
loop.pm_deg, 200 mV peak       at least 50°  64.8°          71.3°          67.8°
cmfb.pm_deg, no input          at least 50°  55.9°          56.7°          57.8°
cmfb.pm_deg, 200 mV peak       at least 50°  52.9°          61.1°          62.3°
buffer.pm_deg                  at least 60°  63.1°          61.2°          66.5°
supply.idd_ma                  1.2 mA at tt  0.838 mA       1.470 mA       1.299 mA
op.min_margin_mv, 200 mV peak  50 mV target  not printed    84.9           91.1
op.margin316_mv                none          not printed    84.0           57.0
op.dac_margin200_mv            none          not printed    2.9            64.5
op.dac_margin316_mv            none          not printed    −87.1          −32.5
op.k_rfin                      none          not printed    0.966          0.972
op.guard_leak200_na            10 nA target  not printed    7.25           7.22
loop.k, 200 mV peak            none          0.883          0.881          0.972
bias.iref_ua                   none          8.77           15.10          12.65
bias.pg_delay_us, 1 us ramp    none          1.04           0.43           1.34
bias.pg_delay_slow_us, 10 us   none          −0.84          −0.86          −0.94
testdac.lsb_mv                 none          3.86           4.94           6.42
testdac.gate63_mv              none          243.4          310.9          404.3
testdac.cm_err5_uv             10 uV target  −19.2, missed  −37.8, missed  −34.4, missed
testdac.cm_err50_uv            10 uV target  −5175, missed  −86.8, missed  −18.0, missed
=============================  ============  =============  =============  =============

The supply row holds at tt alone, so no limit applies to supply.idd_ma at
the crossings, and the 1.2 mA is shown for reference. The op margins are in
mV. The DAC's margins are taken in test mode, to which the 50 mV target does
not apply.

Findings
--------

No row of the specification is missed at the crossings. One testbench did
not complete, and the following miss a target or differ from the regular
corners.

Operating point at ss_cold_bcs
   The op testbench's 200 mV peak case with TEST low, which gives the supply
   current of the same drive, did not converge: gmin stepping, source
   stepping and ngspice's transient fallback all failed, and the run printed
   no figure. Its log still shows the test-mode points, where the smallest
   margin at 200 mV peak is the CMFB tail with 65.4 mV. The testbench fails
   the same way on the cells of 0132aa3, before the coupling, sink and CMFB
   changes, and the first cut reached that point only through the
   transient fallback. The supply testbench, which solves the same drive
   from the RF benches' nodeset, gives 0.838 mA there. It stays listed.

Supply testbench at ff_hot_wcs
   On the first run of the repaired circuit (commit 07cb881) the supply
   testbench stopped at ff_hot_wcs. At 200 mV peak both runs of the preset
   search rose by 8.9 uV/ns in the window whatever their preset, on a slow
   common-mode transient after the rf starts, and the line through them set
   the next preset at 10.8 V. Runs that forget their preset but drift on a
   time constant more than ten times the loop's now count as still
   drifting, and the reading is made again with twice the settling time
   (commit 5c8b0f1). The 0132aa3 cells settle there within the usual
   time, so the slower transient comes with the larger gate network on
   VMID.

Common-mode testbench at ss_cold_bcs
   On the same first run the cmfb testbench's 200 mV peak point did not
   converge at ss_cold_bcs. Its bench current started from the 1 kohm gate
   resistors' scale, half the drive, and the second step failed. The drives
   of the cmfb, loop and noise testbenches and the RF benches' dc-drive
   point now start from the 500 ohm scale (commit 5c8b0f1), and the margin
   is 52.9° there.

Test-DAC servo
   The gate common-mode error at code 50 is −5.2 mV at ss_cold_bcs and
   −86.8 uV at ff_hot_1v08, against the 10 uV target, and at code 5 every
   crossing misses it. At ss_cold_bcs the servo's trim runs out, as it does
   at ss_cold. This is the test-DAC servo item of the pending list.

Power-good on a slow ramp
   On the bias testbench's 10 us supply ramp, PG rises 0.84 to 0.94 us
   before the bias reference reaches 90% of its final current at every
   crossing. No row judges it, and the start-up testbench, which would show
   its effect on the loop, was not run at the crossings.

Supply current
   ff_hot_1v08 draws 1.470 mA, more than ff_hot_wcs at 1.32 V (1.299 mA),
   because the bias reference follows the resistor corner more than the
   supply.

Gate factor
   The loop testbench's k from the source to the gates follows the resistor
   corner, 0.883 at ss_cold_bcs and 0.972 at ff_hot_wcs, because the rppd
   termination moves with it. The divider from RFIN to the gates (k_rfin)
   is 0.966 and 0.972 at the two fast crossings, within the 0.081 dB spread
   of the regular corners. The transfer row is expected to move with the
   termination at the crossings, which the band testbench did not measure.
