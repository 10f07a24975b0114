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

The figures below come from its run on commit 8c080ec, whose cells and
testbenches are those of c679e6e. All 21 runs completed, in 496 s on one
core. The supply testbench took 78 to 110 s at each corner and every other
testbench 30 s or less. Every figure is from the schematic with estimated
wire loads.

The RF testbenches (lin, band, twotone, mismatch, startup) and the noise
testbench were not run at the crossings, so linearity, flatness, transfer,
crest factor, mismatch, start-up and noise are not judged there.

For comparison, the bias, buffer, cmfb, testdac, loop and op testbenches
were also run at ss_cold and ff_hot with ``signoff sim signoff/almos.toml
BENCH --corner CORNER`` on the same commit. Their figures are quoted below
as those of the regular corners.

Results
-------

Limits are the specification's where a row applies. The 50 mV saturation
margin is the target of the Operating point page (Open margins), and the
10 uV gate common-mode error is the target of the test-DAC servo item in the
pending list. Neither is a row. Misses are marked.

=============================  ============  ============  =============  =============
figure                         limit         ss_cold_bcs   ff_hot_1v08    ff_hot_wcs
=============================  ============  ============  =============  =============
loop.pm_deg, 200 mV peak       at least 50°  83.9°         94.0°          93.4°
cmfb.pm_deg, no input          at least 50°  51.9°         56.1°          57.3°
cmfb.pm_deg, 200 mV peak       at least 50°  57.2°         60.3°          61.8°
buffer.pm_deg                  at least 60°  69.5°         67.0°          73.2°
supply.idd_ma                  1.2 mA at tt  0.654 mA      1.166 mA       0.998 mA
op.min_margin_mv, 200 mV peak  50 mV target  −5.7, missed  −70.6, missed  −89.4, missed
device with that margin                      xcmfb.xmt     xint.xmsi      xint.xmsi
op.margin316_mv                none          −13.3         −104.2         −133.5
op.dac_margin200_mv            none          34.4          89.8           83.0
op.dac_margin316_mv            none          not printed   22.1           −209.8
bias.iref_ua                   none          8.77          15.10          12.65
bias.pg_delay_us, 1 us ramp    none          1.05          0.44           1.34
bias.pg_delay_slow_us, 10 us   none          −0.84         −0.87          −0.95
testdac.lsb_mv                 none          4.00          4.53           5.54
testdac.min_step_mv            none          3.66          4.18           5.06
testdac.gate63_mv              none          252.2         285.7          349.3
testdac.cm_err5_uv             10 uV target  −2.6          −3.9           −6.5
testdac.cm_err50_uv            10 uV target  85.8, missed  9.3            9.9
testdac.leak_na                none          0.0018        0.0083         0.0131
testdac.idd_on_ua              none          130.6         150.8          157.1
loop.code, 200 mV peak         none          50            26             28
loop.k                         none          0.822         0.805          0.889
=============================  ============  ============  =============  =============

The supply row holds at tt alone, so no limit applies to supply.idd_ma at
the crossings, and the 1.2 mA is shown for reference. The op margins are in
mV. The DAC's margins are taken in test mode, to which the 50 mV target does
not apply. At ss_cold_bcs code 63 does not reach 316 mV peak, so the op
testbench drives that level from a bench current and prints no DAC margin
for it.

Findings
--------

No row of the specification is missed at the crossings, and every testbench
ran and printed its figures. The following miss a target, or differ from the
regular corners.

Saturation margin
   The 50 mV target is missed at every crossing. At ss_cold_bcs the smallest
   margin is the CMFB tail xcmfb.xmt at −5.7 mV, against −12.1 mV at
   ss_cold, because the fast resistors raise the bias reference to 8.77 uA
   (6.81 uA at ss_cold) and VCMREF from 452 to 471 mV. At both fast
   crossings it is the INTN sink xint.xmsi, at −70.6 mV (ff_hot_1v08) and
   −89.4 mV (ff_hot_wcs), against −75.9 mV at ff_hot. At ff_hot_wcs the slow
   resistors cut the bias reference to 12.65 uA, so VCMREF falls to 394 mV
   (418 mV at ff_hot_1v08) and INTN to 191 mV at 200 mV peak (216 mV). At
   316 mV peak the same sink reaches −133.5 mV. Also under 50 mV at 200 mV
   peak are xint.xmsr (25.1 and 17.2 mV) and xcmfb.xmt (17.7 and 18.2 mV) at
   the two fast crossings, xint.xmbn (49.0 mV) at ff_hot_1v08 and the test
   DAC's xdac.xtrimtail (34.4 mV) at ss_cold_bcs.

Test-DAC servo at ff_hot_wcs
   In the op testbench's 316 mV peak case (test mode, code 47) the servo
   amplifier xdac.xservoamp leaves saturation by 209.8 mV (VDS 81.6 mV
   against VDSsat 291.4 mV), and the gates' common mode stands 1.9 mV above
   VMID (GA 503.6 mV, GB 216.4 mV, VMID 358.1 mV). At 200 mV peak (code 29)
   it holds within the 0.1 mV resolution of the log, and ff_hot keeps a
   49.3 mV margin at 316 mV peak. The test-DAC testbench, whose VMID is held
   near 0.45 V, shows 9.9 uV at code 50 at the same corner, so the failure
   follows the lower VMID of the macro. 316 mV peak is above the
   specification's range, but the test sequence's last two codes (50 and
   63) lie above code 47, so at this corner the servo is not shown to hold
   there.

Test-DAC servo at ss_cold_bcs
   The gate common-mode error at code 50 is 85.8 uV against the 10 uV
   target, as at ss_cold (85.5 uV).

Power-good on a slow ramp
   On the bias testbench's 10 us supply ramp, PG rises 0.84 to 0.95 us
   before the bias reference reaches 90% of its final current at every
   crossing. ff_hot does the same (−1.54 us) and ss_cold does not
   (+0.21 us). No row judges it, and the start-up testbench, which would show
   its effect on the loop, was not run at the crossings.

Common-mode margin at ss_cold_bcs
   The CMFB margin at no input is 51.9°, 1.9° above the row and 2.0° below
   ss_cold (53.9°).

Supply current
   ff_hot_1v08 draws 1.166 mA, more than ff_hot_wcs at 1.32 V (0.998 mA),
   because the bias reference follows the resistor corner more than the
   supply. The op testbench's supply current at 200 mV peak with TEST low
   agrees with the supply testbench within 1 uA at each crossing.

Gate factor
   The RFIN-to-gate factor k at 2 GHz follows the passive corner rather than
   the transistors. It is 0.822 at ss_cold_bcs against 0.919 at ss_cold
   (−0.97 dB), and 0.889 at ff_hot_wcs against 0.789 at ff_hot (+1.04 dB).
   The transfer row, missed at ss_cold and ff_hot, is therefore expected to
   move by about these amounts at the crossings, which the band testbench
   did not measure.

Operating point at ss_cold_bcs
   The op testbench reached the three TEST-low operating points of its
   200 mV peak supply-current case only through ngspice's transient
   fallback, after gmin and source stepping failed. Its level and branch
   checks passed, and the supply current found there (654.7 uA) agrees with
   the supply testbench (0.654 mA).
