Test mode
=========

In test mode the macro reads known DC levels instead of an RF input. A
6-bit current-steering DAC pushes a current into GA and pulls the same
current from GB, behind the coupling capacitors, so the gates see a
symmetric drive vd = GA − GB. Such a drive gives the input pair the mean
current of a CW tone of gate peak vd, and the loop settles at VOUT near vd.
The sequencer (``rtl/almos_sequencer.sv``) steps the code on the tester's
strobe, and a switched current at the fold nodes checks that the squarers
follow a square law.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - TEST
     - input
     - test mode, active high; with TEST low the DAC, its servo and the law
       current draw no current and are isolated from the gates and the fold
       nodes
   * - LAW
     - input
     - square-law check current, active high, acts only while TEST is high
   * - CODE[5:0]
     - input
     - DAC code, ignored while TEST is low

DAC
---

The step is set by a voltage, not by the bias. An amplifier holds half of
VDD across an rppd resistor of 50 R_B at R_B's width, and eight PMOS units
copy that current, so one unit carries VDD/(2·8·50·R_B) and the gate step
2·R_B·I_LSB is nominally VDD/400. The resistors' heads make it about 5 %
larger. The resistor corner cancels, and the step follows VDD within
±1.2 %: 2.81, 3.17 and 3.52 mV at ss_cold, tt and ff_hot. Code 63 lies near
the top of the RF range, 186, 211 and 236 mV peak equivalent at ss_cold, tt
and ff_hot.

The push side is built from PMOS units of one LSB (bits 0 to 2) and of
eight LSBs (bits 3 to 5), 14 instances in all, each drawing its own
mismatch. The unit of eight has eight times the area, so under the kit's
area-scaled mismatch each bit spreads as its count of single units would.
Sixty-three single units gave the same statistics but lengthened every RF
run, in which the idle DAC is simulated too, by 14 to 20 % (user CPU of one
2 GHz run at tt, against 0 to 2 % for one device per bit). The pull side is
one NMOS device per bit. A servo compares the gates' mean,
sensed through two 100 kohm resistors, with VMID and trims the pull side by
up to ±12 uA injected at its output, so the pull side's own mismatch is
taken out at every code and the push units alone set the step. The trim
enters after the code switches, which keeps the servo's loop gain and
crossover (about 0.4 MHz) the same at every code.

While TEST is low the DAC's outputs are tied to VCMREF, the level at which
the CMFB holds VMID, so the output switches see no drain-source voltage and
leak nothing into the gates. The off arrays leak up to 0.5 uA at ff_hot, and
none of it may reach VMID: a current into VMID moves the outputs' common
mode against the gates' through the 5 kohm midpoint divider, and 1 nA there
moves the 20 mV peak reading by about 0.1 dB.

Square-law check
----------------

With LAW high, a fixed current I_T is sunk from FOLDI. The loop then settles
where the reference pair carries I_T more than the input pair, so u² rises
by I_T/β, the same at every code for a square law. The test compares the
rise of VOUT² at codes 28, 50 and 63. I_T is a copy of the DAC reference
(14 uA at tt), and the rise of u² is close to u² at code 28 (0.97 times at
tt, 0.75 at ss_cold, 1.27 at ff_hot).

Half of I_T is sunk from FOLDI whenever TEST is high. The other half is sunk
from FOLDR with LAW low and from FOLDI with LAW high, so switching LAW only
moves a differential current and leaves the common-mode loop undisturbed.
The switches are PMOS with their gates at VDD when off, and leak 25 pA at
ff_hot.

Test sequence
-------------

After reset, with TEST_EN high, strobes 1 to 6 give codes 5, 9, 16, 28, 50
and 63 and strobe 7 raises DONE. LAW_EN is raised for a second reading at
codes 28, 50 and 63. Each code is read against code 50 as an error in dB
from n/50, because the step follows VDD.

The testmode bench runs this sequence on the whole macro with the sequencer
in Icarus through d_cosim, 2 ns edges on the tester's inputs and bridges of
2 ns at the corner's VDD on TEST, LAW and CODE. Code 5 gets 10 us, code 9
7 us and the others 4 to 5 us. A reading is the mean of the last
microsecond of its interval. The bench also prints the gate common mode
against VMID and against the outputs' midpoint, the drift between the two
halves of each reading, the pins read back at each reading, DONE, and the
number of readings off the positive branch, whose ratios are printed as
failing figures.

Results
-------

Figures from ``signoff sim`` of the testmode and testdac benches on the
schematic (squarers from their extracted netlist) at commit 7e65d2a.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gate step, testdac (mV)
     - 3.165
     - 2.808
     - 3.516
   * - largest code ratio error of the DAC, testdac (dB)
     - 0.046
     - 0.073
     - 0.035
   * - gate common mode against VMID at codes 5 and 50 (uV)
     - −1.22, −0.61
     - −0.67, 2.04
     - 0.08, −1.38
   * - gate common mode against the outputs' midpoint at codes 5 and 50 (uV)
     - −12.9, −6.6
     - −7.1, 21.4
     - 0.8, −14.6
   * - reading error at codes 5, 9, 16, 28, 63 (dB)
     - −0.68, −0.28, −0.10, −0.03, 0.00
     - −0.32, −0.11, −0.02, 0.01, −0.01
     - −0.35, −0.25, −0.13, −0.05, 0.01
   * - u at codes 5 and 63 (mV)
     - 7.29, 99.35
     - 6.76, 88.32
     - 8.39, 110.17
   * - rise of VOUT² at codes 28, 50, 63 (mV²)
     - 7553, 7710, 7848
     - 4668, 4857, 5043
     - 12045, 12182, 12286
   * - spread of the rises (%)
     - 3.8
     - 7.7
     - 2.0
   * - servo crossover and phase margin, codes 5 and 63, testdac
     - 0.41 MHz, 70 to 72°
     - 0.40 MHz, 68 to 71°
     - 0.43 MHz, 71 to 73°
   * - law current leakage into the fold nodes with TEST low (nA)
     - 0.001
     - 0.0001
     - 0.025

DONE rose after the seventh strobe and every pin read back its expected
level at every corner. The code 5 error is mostly the loop's static error at
u near 7 mV and the gates' common mode against the outputs' midpoint, which
is 11 times the servo's residual against VMID (see the design notes, test
mode).

Mismatch
--------

``make testdac-mismatch`` runs the testdac bench over 30 fixed-seed samples
at tt and records the code ratios and the gate common mode of each sample
in ``doc/runs/testdac_mismatch.log``. On commit 4fee7b0, with the push side
built from units of one and eight, the DAC's ratio error at code 5 lies
between +0.011 and +0.089 dB (one sigma 0.021 dB), and no code is off by
more than 0.089 dB; the same run on 7e65d2a, with 63 single units, gave
+0.006 to +0.081 dB and one sigma of 0.022 dB. The DAC therefore serves
the production test. The servo's own offset, however, puts the gates'
common mode 0.67 mV from VMID (one sigma, 4fee7b0), which the midpoint
divider turns into about 7 mV between the two pairs. Six samples of the
testmode bench at tt on 7e65d2a (``signoff sim`` with ``--samples 6``, not
a make target) read code 5
12.5 to 14.6 dB high or off the positive branch, and two of the six left
the positive branch up to code 28, while the rise of VOUT² at codes 28 to
63 still agreed within 4.4 % in the five samples that stayed on it. The
code ratios of the production test are therefore not usable before the
offset is trimmed, and the square-law check is.
