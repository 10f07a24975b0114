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
``make op`` on commit 974b70c, which runs ``signoff sim signoff/almos.toml op --schematic`` at tt, ss_cold
and ff_hot and writes the tables below with ``tools/op_tables.py``. The
figure ``op.min_margin_mv`` is the smallest margin at 200 mV peak over the
devices that must saturate in normal operation, and the log names the device.
A level more than 5% from its target, or a loop off the positive branch,
fails the run and prints no figure. No row of the locked limits uses this
bench, so ``signoff run`` does not run it. Its shortfalls are listed in
``signoff/pending``.

Every device that must saturate in normal operation keeps the 50 mV margin
at 200 mV peak at every corner. The smallest margins are 102.4 mV at tt and
52.6 mV at ss_cold (both the CMFB tail, xcmfb.xmt) and 104.1 mV at ff_hot
(xbuf.xmirrorp). The gate factor k_rfin from RFIN to the gates is 0.94549,
0.95294 and 0.93662 at tt, ss_cold and ff_hot, a spread of 0.1501 dB
against the review's less than 0.15 dB (pending divider-spread). Only
test-mode devices of the test DAC miss the margin, at ss_cold.

.. include:: operating_point_tables.rst

CMFB tail
---------

The CMFB tail (xcmfb.xmt) sits one pair VGS below VMID. At ss_cold the
steered fold sources near the end of their range at 200 mV peak, the CMFB
pair runs unbalanced, and VMID sags about 22 mV under VCMREF, which leaves
the tail about 140 mV of VDS. At −40 °C the kit's VDSsat stays above about
85 mV at any density. A copy of VBQ ran the tail at a quarter of the unit's
density, with 97.4 mV of VDSsat there and 42.2 mV of margin. The tail now
runs at a sixteenth of that density from its own diode, fed by one VBQ unit
through a PMOS mirror, at about the same current, with 87.9 mV of VDSsat.
The pair and its loads are unchanged, so the common-mode loop gain stays
where it was. The design notes list the attempts.
