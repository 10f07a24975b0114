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
voltages of xint.xmpi at every level.

Runs
----

Every figure on this page comes from the schematic view, one run per corner:
``signoff sim signoff/almos.toml op --corner tt`` (likewise ``ss_cold`` and
``ff_hot``). The column heading names the corner of the run. The testbench gives
the same figures with and without ``--schematic`` while no block is drawn.
Once a block is drawn, its devices are renumbered and the ``@`` parameters
need ``--schematic``.

The figure ``op.min_margin_mv`` is the smallest margin at 200 mV peak over the
devices that must saturate in normal operation. The log names the device. A
level that is more than 5% from its target, or a loop that is not on the
positive branch, fails the run and prints no figure.

Gate drive
----------

=========  =====================  ==================
corner     k (from source level)  GA − GB per V RFIN
=========  =====================  ==================
tt         0.872                  0.880
ss_cold    0.924                  0.896
ff_hot     0.816                  0.861
=========  =====================  ==================

The difference between the two columns is the termination. At ff_hot the
rppd termination is low, so RFIN carries less than the nominal level.

Branch currents at 200 mV peak
------------------------------

Currents are in uA and voltages in mV. The cascode and sink of each side
carry the same current.

==============================  ===========  ===========  ===========
quantity                        tt           ss_cold      ff_hot
==============================  ===========  ===========  ===========
level reached (mV peak)         198.2        200.0        200.7
drive                           DAC code 45  28.3 uA      DAC code 30
GA − GB                         172.8        184.8        163.7
VOUT                            167.5        181.2        153.2
VMID / VCMREF                   393.6/431.2  402.3/451.8  397.6/429.1
INTP / INTN                     316.6/204.1  326.8/205.2  315.0/212.0
FOLDI / FOLDR                   714.7/720.0  667.2/672.6  760.3/766.5
input pair xsqi                 187.5        114.7        287.4
reference pair xsqr             185.4        113.0        284.3
PMOS sources xmpi / xmpr        225.5/225.3  137.3/137.2  345.2/345.0
cascode and sink, FOLDI side    37.9         22.6         57.8
cascode and sink, FOLDR side    39.9         24.2         60.6
CMFB tail xmt                   31.2         16.4         50.9
xbufp tail / output stage       18.9/86.4    9.1/53.0     32.2/130.7
xbufn tail / output stage       19.1/86.8    9.3/53.4     32.4/131.2
bias reference xn1              10.1         6.2          15.3
VCMREF replica xp4              24.7         15.2         37.5
IDD as driven                   848.1        461.1        1321.0
IDD with TEST low               763.9        461.1        1171.3
==============================  ===========  ===========  ===========

Where the DAC sets the level, IDD as driven includes the test DAC. The row
below it repeats the level with the bench current source and TEST low.

Branch currents at 0 dBm
------------------------

0 dBm is 316 mV peak. The DAC reaches it only at ff_hot.

==============================  ===========  ===========  ===========
quantity                        tt           ss_cold      ff_hot
==============================  ===========  ===========  ===========
level reached (mV peak)         316.0        316.0        317.5
drive                           45.9 uA      44.7 uA      DAC code 49
GA − GB                         275.4        292.0        259.0
VOUT                            268.6        287.1        244.4
VMID / VCMREF                   370.2/431.2  364.6/451.8  384.5/429.1
INTP / INTN                     334.9/154.3  337.1/144.3  336.8/172.2
FOLDI / FOLDR                   711.2/720.9  664.4/673.1  754.6/767.6
input pair xsqi                 206.3        132.0        302.7
reference pair xsqr             202.3        129.0        296.0
PMOS sources xmpi / xmpr        242.8/242.4  153.6/153.3  357.6/357.1
cascode and sink, FOLDI side    36.5         21.7         54.9
cascode and sink, FOLDR side    40.1         24.3         61.0
CMFB tail xmt                   30.2         15.2         50.2
xbufp tail / output stage       18.9/86.3    9.1/53.0     32.2/130.6
xbufn tail / output stage       19.2/87.0    9.3/53.6     32.5/131.3
bias reference xn1              10.1         6.2          15.3
VCMREF replica xp4              24.7         15.2         37.5
IDD as driven                   797.0        492.6        1319.3
IDD with TEST low               797.0        492.6        1194.9
==============================  ===========  ===========  ===========

Saturation margins
------------------

The tables list every device with less than 80 mV of margin at one corner
at least, as margin (VDS / VDSsat) in mV. All other devices that must
saturate have 80 mV or more at both levels.

At 200 mV peak:

===========  =========================  ======================  ======================  =======================
device       function                   tt                      ss_cold                 ff_hot
===========  =========================  ======================  ======================  =======================
xcmfb.xmt    CMFB tail                  −75.8 (97.4/173.2)      −66.6 (57.2/123.8)      −86.4 (142.4/228.8)
xint.xmbn    cascode-bias sink          −36.4 (128.0/164.4)     −47.2 (66.7/113.9)      −32.4 (189.3/221.7)
xint.xmsi    sink on INTN               30.9 (204.1/173.2)      81.4 (205.2/123.8)      −16.8 (212.0/228.8)
xint.xmgt    sign-guard tail            39.2 (206.4/167.2)      34.9 (152.5/117.7)      40.5 (263.5/223.0)
===========  =========================  ======================  ======================  =======================

At 0 dBm:

===========  =========================  ======================  ======================  =======================
device       function                   tt                      ss_cold                 ff_hot
===========  =========================  ======================  ======================  =======================
xcmfb.xmt    CMFB tail                  −82.2 (91.1/173.2)      −73.4 (50.4/123.8)      −90.4 (138.4/228.8)
xint.xmbn    cascode-bias sink          −36.4 (128.0/164.4)     −47.2 (66.7/113.9)      −32.4 (189.3/221.7)
xint.xmsi    sink on INTN               −18.9 (154.3/173.2)     20.5 (144.3/123.8)      −56.5 (172.2/228.8)
xint.xmgt    sign-guard tail            62.0 (229.1/167.2)      47.8 (165.4/117.7)      66.6 (289.7/223.0)
xbufn.xinp   buffer input, INTN side    57.5 (176.5/118.9)      74.2 (163.2/89.0)       37.4 (183.9/146.5)
xbufn.xinn   buffer input, INTN side    113.8 (232.1/118.3)     144.7 (233.1/88.4)      78.3 (224.2/145.9)
===========  =========================  ======================  ======================  =======================

The figure op.min_margin_mv is −75.8 mV (tt), −66.6 mV (ss_cold) and
−86.4 mV (ff_hot), each at xcmfb.xmt.

In test mode the DAC's own current sources have at least 85 mV at 200 mV
peak. At 0 dBm at ff_hot (code 49) the pull units xpull0, xpull4 and xpull5
have 48.4, 43.5 and 43.8 mV.

Findings at 200 mV peak
-----------------------

Four devices have less than the required 50 mV. Every one of them is an NMOS
current source biased from VBN. Such a device has a VDSsat of 114 to 124 mV at
ss_cold, 164 to 173 mV at tt and 222 to 229 mV at ff_hot, and each of these
four sits on a node below about 260 mV.

xcmfb.xmt is in the triode region at every corner and level, so the CMFB tail
carries 31 uA instead of 40 uA at tt. Its drain sits one pair VGS and the
2 kohm degeneration drop below VMID. The proposed fix is a tail at a quarter
of the unit density (w=80u l=2u ng=16, gate from its own w=20u l=2u ng=4
diode at 10 uA), no degeneration resistors, and a pair four times wider so
that it works in weak inversion. The change moves the CMFB loop gain, so the
cmfb phase margin must be measured again.

xint.xmbn cannot saturate, because VBCP is only 67 to 189 mV. The proposed
fix is to raise SREP from 0.6 to about 0.68 of VDD (xrft near 23 kohm) and to
bias the sink at a quarter of the unit density (w=5u l=2u on the same line as
above). The fold nodes then rise by about 8% of VDD. The PMOS sources have
250 mV or more of margin at 200 mV peak, so they can afford it.

xint.xmsi, the sink on INTN, has 30.9 mV at tt and −16.8 mV at ff_hot,
because INTN falls to about 205 mV at 200 mV peak. Near the triode edge it
carries 2 uA less than the sink on INTP, and the loop reads that difference
as an error current. The proposed fix is to build both sinks at a quarter of
the unit density (w=80u l=2u ng=16) on the quarter-density line, which keeps
40 uA at a lower VDSsat.

xint.xmgt, the sign-guard tail, has 35 to 41 mV. The proposed fix is the same
quarter-density line (w=10u l=2u ng=2 for 5 uA).

VMID falls below VCMREF as the level rises, by 38 mV at 200 mV peak at tt and
by 87 mV at 0 dBm at ss_cold. The reference side of the CMFB pair must carry
the PMOS sources' share of current, so the pair is unbalanced, and the
degenerated pair turns that imbalance into an offset. The squarers then run
below their intended gate drive at the top of the range.
