ALMOS true-RMS RF power detector
================================

ALMOS is a true-RMS power detector macro for IHP SG13G2 (sg13_lv devices,
1.2 V). It takes a 50 ohm input at 1 to 3 GHz and gives a differential DC
output proportional to the RMS voltage of the input from 20 to 200 mV peak
(−24 to −4 dBm), whatever the crest factor of the signal. It is meant for
the power-control loop of a transmitter, behind a directional coupler.

The input drives one gate of a tail-less NMOS pair, and a matched pair is
driven symmetrically by the output. Both pairs fold their drain currents
into a fully differential folded-cascode integrator, which charges its
averaging capacitors until the mean currents of the pairs are equal. The
loop then holds the reference pair's gate difference at √2 times the RMS
voltage at the input pair's gate, so that a CW tone of peak V reads

    VOUT = OUTP − OUTN = G0 · V,    G0 = 0.905 V/V

and any other waveform of the same mean square reads the same. The common
second-order errors of the two pairs cancel in their difference. Two
two-stage Miller buffers drive OUTP and OUTN and the reference pair. A
production test mode checks the square law without RF through a 6-bit
current DAC at the input pair's gates, stepped by a small SystemVerilog
sequencer.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Type
     - Description
   * - RFIN
     - input
     - RF input, 50 ohm to VSS, DC level 0 V, AC coupled inside
   * - OUTP, OUTN
     - output
     - differential output VOUT = OUTP − OUTN, common mode near VCMREF
       (0.40 to 0.60 V over the corners), load at most 2 pF each
   * - TEST
     - input
     - test mode, active high, 1.2 V CMOS
   * - LAW
     - input
     - square-law check current, active high, effective only while TEST is high
   * - CODE[5:0]
     - input
     - test DAC code, ignored while TEST is low
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Junction temperature
     - −40
     - 27
     - 85
     - °C
   * - Carrier frequency
     - 1
     - 2
     - 3
     - GHz
   * - Input level, peak into 50 ohm
     - 20
     -
     - 200
     - mV
   * - Load on OUTP and OUTN, each to VSS
     -
     -
     - 2
     - pF

The corners are tt (27 °C, 1.20 V), ss_cold (slow devices, −40 °C, 1.08 V,
worst-case resistors and capacitors) and ff_hot (fast devices, 85 °C,
1.32 V, best-case resistors and capacitors).

Electrical characteristics
--------------------------

Each figure is the least, typical (tt) and greatest value over tt, ss_cold
and ff_hot, from the CI run of commit 92f07ed (``signoff run
signoff/almos.toml`` in a clean clone) unless the row names another run.
The view is the squarers and the integrator's fold devices drawn and
extracted, with the other blocks from their schematics and estimated wiring
between the blocks ("mixed"), or the real-number model where the row says
so. Levels are the peak voltage that a 50 ohm source delivers into a
matched load, at 2 GHz CW unless stated.

.. list-table::
   :header-rows: 1
   :widths: 34 22 8 8 8 8 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Conversion gain G0 (nominal)
     - VOUT per volt of CW peak
     - 
     - 0.905
     - 
     - V/V
     - definition
   * - Transfer against G0
     - 100 mV peak
     - −0.49
     - +0.01
     - +0.47
     - dB
     - ±1 (±0.5 at tt)
   * - Deviation from the fitted line
     - five levels, 20 to 200 mV peak; 20 mV peak read on the common-mode
       ring-down, 0.19 to 0.26 dB high (signoff/pending, lin-20mv-reading)
     - 0.05
     - 0.05
     - 0.20
     - dB
     - 1
   * - Intercept of the fitted line
     - the same fit
     - −0.38
     - −0.13
     - +0.28
     - mV
     - 
   * - Slope of the fitted line
     - the same fit
     - 0.858
     - 0.906
     - 0.945
     - V/V
     - 
   * - Flatness
     - 1, 2 and 3 GHz at 100 mV peak
     - 0.11
     - 0.12
     - 0.12
     - dB
     - 1
   * - Two tones 10 MHz apart against CW
     - 100 mV peak CW-equivalent, tt
     - 
     - 0.12
     - 
     - dB
     - 0.5
   * - Input-referred noise
     - 1 kHz to 1 MHz at 20 mV peak, tt, .noise estimate on the schematic
     - 
     - 0.42
     - 
     - mV rms
     - 1
   * - Mismatch, error against G0
     - 200 mV peak, 20 samples at each corner
     - −1.14
     - 
     - +0.59
     - dB
     - ±1 (pending)
   * - Supply current
     - tt, larger of no input and 200 mV peak, test mode off
     - 
     - 1.09
     - 
     - mA
     - 1.2
   * - Loop phase margin
     - 200 mV peak, CI run of 08a3839
     - 62.6
     - 66.0
     - 72.8
     - °
     - 50 min
   * - Buffer phase margin
     - worse of difference and common mode, biased by the bias block, 2 pF,
       CI run of 08a3839
     - 70.5
     - 78.9
     - 85.7
     - °
     - 60 min
   * - Common-mode phase margin
     - worse of no input and 200 mV peak, CI run of 08a3839
     - 51.1
     - 53.3
     - 53.3
     - °
     - 50 min
   * - Start-up settling
     - worst of four cases at 20 mV peak
     - 4.24
     - 4.24
     - 4.82
     - us
     - 20
   * - Test DAC step
     - GA − GB per code
     - 2.81
     - 3.17
     - 3.52
     - mV
     - 
   * - Test mode, code 16, 28, 63 against code 50
     - error from n/50
     - −0.13
     - −0.10 to 0.00
     - +0.01
     - dB
     - ±0.25
   * - Test mode, codes 5 and 9 against code 50
     - read, not judged
     - −0.69
     - −0.69, −0.28
     - −0.11
     - dB
     - 
   * - Square-law check spread
     - rises of VOUT² at 28, 50, 63
     - 2.0
     - 3.8
     - 7.7
     - %
     - 10
   * - Gate common mode against VMID
     - codes 5 and 50
     - −1.4
     - −1.2, −0.6
     - +2.0
     - uV
     - ±10
   * - Model against transistors (model)
     - five levels, 2 GHz
     - 0.13
     - 0.21
     - 0.38
     - dB
     - 0.3 (pending)
   * - Model conformance (model)
     - 10 to 200 mV peak
     - 0.04
     - 0.23
     - 0.63
     - dB
     - 1, stretch
   * - Model, 16 tones 200 kHz apart against CW (model)
     - 70 mV peak CW-equivalent
     - 0.43
     - 0.50
     - 0.59
     - dB
     - 0.5, stretch
   * - Model's systematic offset (model parameters)
     - between the pairs, as a gate voltage
     - −2.18
     - −2.18
     - +0.87
     - uV
     - ±25
   * - Sequencer slack, slow / fast corner
     - 5 % derate, stock flow
     - 
     - 0.42 / 0.18
     - 
     - ns
     - 0 min

Every row above that has a limit is a row of signoff/almos.toml. The
mismatch row misses by one sample of 60 and stands in signoff/pending with
its four recorded attempts, and the model's agreement misses at ff_hot at
20 mV peak, where the transistors' reading is taken on a common-mode
ring-down (signoff/pending); the fold cell's match (0.541 uA at ss_cold
against 0.5 uA, signoff/almos_fold.toml) also stands there.

Transfer
--------

.. image:: datasheet/transfer.png
   :width: 70%

VOUT against level at the three corners (top), and its error against the
straight line fitted at each corner and against G0 times the level
(bottom). The fitted line's intercept is the loop's static error, which
falls as β·G_D·R_INT rises; at ff_hot the termination's best-case
resistance lowers the gate drive by about 0.4 dB against G0.

.. image:: datasheet/flatness.png
   :width: 60%

VOUT at 1, 2 and 3 GHz against its value at 2 GHz, 100 mV peak.

Start-up
--------

.. image:: datasheet/startup.png
   :width: 60%

The power-up case at 20 mV peak at each corner. A hold switch shorts the
integrator until the bias block's power-good, and the sign guard lifts u
whenever it falls below about −11 mV, so the output settles on the
positive branch. The start-up row takes the worst of four cases: power-up,
recovery from either rail, and 0 dBm for 2 us followed by 20 mV peak.

Mismatch
--------

.. image:: datasheet/mismatch.png
   :width: 60%

The error against G0 at 200 mV peak in each of the 20 fixed-seed mismatch
samples at each corner. The squarers' threshold mismatch sets nearly all
of the spread, and the termination's resistor corner moves the mean at
ss_cold and ff_hot.

Range with and without trim
---------------------------

Without mismatch the macro reads from 20 to 200 mV peak at every corner.
With mismatch the bottom of the range is set by the squarers' offset: one
sigma of offset in u² is about four times u² at 20 mV peak, so an
untrimmed part one sigma off reads within 1 dB only from about 85 mV peak.
The untrimmed 20 mV peak reading over 20 samples ranged from −15.1 to
54.0 mV at tt, −9.0 to 44.8 mV at ss_cold and −19.8 to 64.3 mV at ff_hot,
against about 18 mV without mismatch (``make mismatch-low`` on c3925b1).
The specification judges the range without mismatch and the mismatch at
200 mV peak. An offset trim at one fold node, set at no input through the
test port, is the first addition and will open the range to 20 mV peak for
every part; it is not built.

Test mode
---------

With TEST high a 6-bit current DAC pushes n·I_LSB into GA and pulls the
same current from GB, behind the coupling capacitors, so the input pair
sees a symmetric DC drive that gives it the mean current of a CW tone, and
the loop settles near VOUT = n times the step. The step is VDD/400 over an
rppd matched to the gate resistors (2.81, 3.17 and 3.52 mV at ss_cold, tt
and ff_hot), so the readings are compared with the reading at code 50. A
servo holds the gates' common mode at VMID. LAW sinks a fixed current from
the fold node FOLDI while TEST is high, which raises VOUT² by the same
amount at every code for a square law. With TEST low the test circuits
draw no current and leak under 0.1 nA into VMID, the gates and the fold
nodes.

The sequencer (``rtl/almos_sequencer.sv``) steps the DAC on the tester's
strobe:

=========  =========  ======================================================
Pin        Direction  Description
=========  =========  ======================================================
STROBE     input      each rising edge advances the sequence
RST_N      input      reset, active low, asynchronous
TEST_EN    input      test mode enable, active high
LAW_EN     input      requests the law-check current
CODE[5:0]  output     DAC code, 0 while TEST is low
TEST       output     TEST_EN and RST_N, without a clock
LAW        output     TEST and LAW_EN at codes 28, 50 and 63
DONE       output     high from strobe 7 until TEST falls
=========  =========  ======================================================

========  ====  ===  ===  ===  ===  ===  ===  ============
Strobe    none  1    2    3    4    5    6    7 and later
========  ====  ===  ===  ===  ===  ===  ===  ============
CODE      0     5    9    16   28   50   63   63
DONE      low   low  low  low  low  low  low  high
========  ====  ===  ===  ===  ===  ===  ===  ============

Either TEST_EN or RST_N low leaves test mode and clears CODE and DONE at
once. VOUT is read at least 10 us after the change to code 5 and 5 us after
the others, and at codes 28, 50 and 63 once with LAW_EN low and once high.
A part passes when:

* VOUT(n)/VOUT(50) is within 0.25 dB of n/50 at codes 16, 28 and 63 (codes 5
  and 9 are read and recorded; the loop's static error moves them by up to
  0.68 dB);
* each rise of VOUT² under LAW is positive;
* the three rises lie within 10 % of their mean.

The test-mode figures of the transistors at each corner (testmode bench in
the CI run of 92f07ed, the sequencer in Icarus through d_cosim):

==================================  ======================  ======================  ======================
figure                              tt                      ss_cold                 ff_hot
==================================  ======================  ======================  ======================
step, GA − GB per code              3.165 mV                2.809 mV                3.516 mV
code 5, 9, 16, 28, 63 against 50    −0.69, −0.28, −0.10,    −0.32, −0.11, −0.02,    −0.36, −0.25, −0.13,
                                    −0.03, 0.00 dB          +0.01, −0.01 dB         −0.05, +0.01 dB
square-law check spread             3.8 %                   7.7 %                   2.0 %
gates against VMID, codes 5 / 50    −1.24 / −0.63 uV        −0.67 / +2.04 uV        +0.06 / −1.39 uV
==================================  ======================  ======================  ======================

Under mismatch the servo's own offset (0.67 mV of one sigma) reaches the
pairs about eleven times larger through the midpoint divider, so below
code 28 the readings of an untrimmed part follow its offset, and two of six
samples at tt left the positive branch up to code 28; the square-law check
held within 4.4 % wherever the loop stayed on the branch (test mode page).
The production test therefore needs the offset trim before it screens every
part. This stands in signoff/pending.

Model
-----

``model/almos.sv`` is a real-number SystemVerilog model with the macro's
ports. It samples RFIN, forms each squarer device's current from the square
law with β, its own threshold, a mobility term and a weak-inversion edge,
and integrates the pairs' difference with the integrator's static load and
pole. Its parameters come from block benches of the transistors at each
corner (gate network, squarer devices, integrator), in the same run that
compares it with the transistors (model page).

Figures of the model bench in the CI run of 92f07ed. The transistor side
is the lin bench's reading; at 20 mV peak it is taken on the common-mode
ring-down and reads high, which sets the agreement figure at tt and ff_hot
(pending).

=====================================  ==========  ==========  ==========
figure                                 tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
agreement, worst of five levels (dB)   0.212       0.131       0.376
level of the worst difference          20          mV          200         mV          20          mV
conformance, 10 to 200 mV peak (dB)    0.229       0.630       0.036
16 tones against CW (dB)               0.501       0.591       0.428
K_GATE                                 0.937       0.945       0.928
β (mA/V²)                              6.154       8.466       5.058
threshold (mV)                         212.8       303.6       133.3
offset between the pairs (uV)          −2.18       −2.08       +0.87
static load (kohm)                     486.4       651.8       386.3
loop pole at 20 / 200 mV peak (MHz)    0.35/3.46   0.46/4.35   0.28/2.74
=====================================  ==========  ==========  ==========

Layout
------

The squarers (313.86 um², 25.60 × 12.26 um) and the integrator's fold
devices (6359.5 um², 66.78 × 95.23 um) are drawn from the kit's device
generators, each common-centroid with dummies and rings, clean in DRC and
LVS (signoff/almos_squarers.toml and signoff/almos_fold.toml); every RF
bench simulates their extracted netlists. The other blocks are simulated
from their schematics with estimated wiring. The sequencer goes through the
stock OpenROAD flow into a 105 um square block with 33 standard cells.

.. image:: almos_squarers.png
   :width: 60%

.. image:: almos_fold.png
   :width: 40%

.. image:: almos_sequencer.png
   :width: 40%

Plots
-----

The plots of this page are made by ``make datasheet`` (``tools/datasheet.py``)
from the folder of a sign-off run of signoff/almos.toml; those shown come
from the CI run of 92f07ed. The layout pictures come from ``make picture`` and
``make flow-picture``.
