Operating point
===============

In the settled loop both squarer pairs carry the same mean current, so every
branch current and node voltage at a given RF level is a DC quantity. The op
testbench (``benches/op.sp``) sets the level with a symmetric DC drive at the
input-pair gates instead of an RF tone. A drive of GA − GB = k·V\ :sub:`peak`
gives the input pair the same mean current as a CW tone of peak
V\ :sub:`peak`, where k is the gate drive per volt of source level at 2 GHz.

The testbench measures k with an AC run at the zero-input operating point,
with rfmode=1 on the macro. The DC runs use rfmode=0, which gives the same
operating point, because the kit's non-quasi-static card makes the test-mode
operating point fail to converge at ss_cold. The drive comes from the test
DAC (TEST high) wherever code 63 reaches the target, and otherwise from a
bench current source into GA and out of GB with TEST low. Every operating
point starts from a ``.nodeset`` on the positive branch.

The saturation margin is VDS − VDSsat, taken from the PSP outputs ``vds`` and
``vdss``. PSP reports both in the device's own polarity, so a saturated PMOS
has a positive ``vds``. The testbench checks this sign against the node
voltages of xint.xfold.xmpi at every level.

Runs
----

Every figure comes from the schematic view, one run per corner, made by
``make op`` on commit f4f523d, which runs ``signoff sim signoff/almos.toml op --schematic`` at tt, ss_cold
and ff_hot and writes the tables below with ``tools/op_tables.py``. The
figure ``op.min_margin_mv`` is the smallest margin at 200 mV peak over the
devices that must saturate in normal operation, and the log names the device.
A level more than 5% from its target, or a loop off the positive branch,
fails the run and prints no figure. No row of the locked limits uses this
bench, so ``signoff run`` does not run it. Its shortfalls are listed in
``signoff/pending``.

.. include:: operating_point_tables.rst

Open margins
------------

The limit is 50 mV at 200 mV peak. Diode-connected devices are left out of
the list, since they cannot leave saturation. The tables above were made
before the CMFB tail had a bias diode of its own, and there the tail misses
the limit at ss_cold.

The CMFB tail (xcmfb.xmt) sits one pair VGS below VMID. At ss_cold the
steered fold sources near the end of their range at 200 mV peak, the CMFB
pair runs unbalanced, and VMID sags 22 mV under VCMREF, which leaves the
tail about 140 mV of VDS. A copy of VBQ ran the tail at a quarter of the
unit's density, with 97.4 mV of VDSsat there. The tail now runs at a
sixteenth of that density from its own diode, fed by one VBQ unit through a
PMOS mirror, at about the same current. The pair and its loads are
unchanged, so the common-mode loop gain stays where it was.

====================  ===================  ===================  ===================
xcmfb.xmt             tt                   ss_cold              ff_hot
====================  ===================  ===================  ===================
VBQ copy, 40/2 um     87.5 (217.9/130.3)   42.2 (139.5/97.4)    138.7 (303.0/164.4)
current (uA)          19.7                 10.7                 32.0
own diode, 160/2 um   102.4 (216.9/114.4)  52.6 (140.5/87.9)    160.9 (300.2/139.3)
current (uA)          20.5                 10.2                 35.3
====================  ===================  ===================  ===================

The margins are given as VDS − VDSsat (VDS/VDSsat) in mV at 200 mV peak,
from the op testbench on the schematic at commits 0132aa3 (VBQ copy) and
7306423 (own diode). With the own diode the smallest margin at 200 mV peak is
52.6 mV at ss_cold (xcmfb.xmt), 102.4 mV at tt (xcmfb.xmt) and 104.1 mV at
ff_hot (xbuf.xmirrorp). The feed devices (xmq, xmqs) are not in the
testbench's list. A stand-alone ngspice run of the tail's bias chain at the
three corners, outside the project, gives them at least 450 mV of margin.
