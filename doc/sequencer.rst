Test-mode sequencer
===================

The sequencer (``rtl/almos_sequencer.sv``) steps the test DAC through the
production test's codes on the tester's strobe. A three-bit register counts
the strobes and a table turns the count into CODE. A second register holds
DONE once the last code has been passed. TEST is the AND of TEST_EN and
RST_N without a clock, and while it is low both registers are held clear,
so either input low leaves test mode and clears CODE and DONE at once.

Ports
-----

=========  =========  ======================================================
port       direction  description
=========  =========  ======================================================
STROBE     input      tester strobe, each rising edge advances the sequence
RST_N      input      reset, active low, asynchronous
TEST_EN    input      test mode enable, active high, asynchronous
LAW_EN     input      requests the square-law check current
CODE[5:0]  output     test DAC code, 0 while TEST is low
TEST       output     TEST_EN and RST_N, to the macro's TEST
LAW        output     TEST and LAW_EN at codes 28, 50 and 63
DONE       output     high from strobe 7 until TEST falls
=========  =========  ======================================================

Sequence
--------

The count starts at 0 when TEST rises. Strobes while TEST is low are
ignored.

=============  ====  =====  ===============
strobe         CODE  DONE   LAW with LAW_EN
=============  ====  =====  ===============
none              0  low    low
1                 5  low    low
2                 9  low    low
3                16  low    low
4                28  low    high
5                50  low    high
6                63  low    high
7 and later      63  high   high
=============  ====  =====  ===============

The tester reads VOUT = OUTP − OUTN at each code, at least 5 us after the
code changes, because the loop's time constant is about 0.3 us at code 5.
At codes 28, 50 and 63 it reads once with LAW_EN low and once with LAW_EN
high. LAW switches a fixed test current into one fold node. Under the square
law the loop then raises u² by that current over β at every code, so the
rise of VOUT² is the same at the three codes, and a pair that has left the
square law gives unequal rises.

In simulation the registers' clear acts on a falling edge of TEST, so a
testbench must take RST_N or TEST_EN low after time zero. Driven from
ngspice through d_cosim, the inputs start unknown and a clearing input held
low from time zero does clear the registers. The d_cosim port vectors
follow the module's port order, with CODE from bit 5 down to bit 0 (a deck
with adc and dac bridges run by hand on commit dcea6cd).

Production test
---------------

==================  ========================================================
check               pass criterion
==================  ========================================================
code ratio          VOUT(n)/VOUT(50) within 0.25 dB of n/50 at codes 16,
                    28 and 63; codes 5 and 9 are read and not judged
law rise            VOUT² with LAW_EN high less VOUT² with it low, positive
                    at codes 28, 50 and 63
law spread          largest less smallest rise at most 10 % of their mean
==================  ========================================================

The DAC step follows the supply, so the readings are compared with code 50
and not with a voltage. At codes 5 and 9 the loop's static error and the
gates' common mode against the outputs' midpoint move the reading by up to
0.68 dB on the transistors (test mode page), so those codes are only read.
From code 16 up the transistors stay within 0.13 dB of n/50 at every corner,
and the nearest wrong code lies 2 dB away (50 for 63). The rises of a part on the square
law still differ by the law's second-order terms, such as the
weak-inversion edge of the lower reference device at code 63. A pair with
the cosh law of weak inversion spreads them by about 100 % (the
known-answer macros below), so 10 % leaves room for those terms and still
fails a part that has left the square law.

Testbench
---------

The command bench ``sequencer`` (``tools/sequencer.py``) compiles
``benches/sequencer_tb.sv`` with the sequencer and the macro's real-number
model (``model/almos.sv``) in Icarus and runs the whole test as a tester
would, then runs the reset test. It prints ``failures`` and
``reset_unknowns``, and exits with an error, printing neither, when a
simulator is missing, a source does not compile, a simulation stops with an
error or a figure line is missing or garbled.

The testbench starts with every input unknown, applies RST_N and TEST_EN
low, enters test mode, gives seven strobes and two more, and reads VOUT as
the mean over a 1 us window after 6 us of settling, twice in a row. It then
leaves test mode through RST_N after DONE and at code 28, and through
TEST_EN at code 50 and after DONE, each with LAW_EN high. It counts a
failure for each of these:

* CODE, TEST, LAW and DONE after every strobe and every change of an input
  (outputs are checked 1 ns after an input change, with no strobe);
* DONE low before strobe 7 and held, with CODE at 63, on strobes 7 to 9;
* TEST equal to TEST_EN and RST_N in all four states, with no strobe;
* CODE, DONE, TEST and LAW all low at once when either input falls, and
  strobes ignored until both are high again, after which the sequence
  starts from code 5;
* LAW high only with LAW_EN at codes 28, 50 and 63, and low in reset;
* the two windows of a reading differing by more than 0.1 %;
* a reading not positive, and the three production checks above.

The reset test (``benches/sequencer_reset.sv``) runs two sequencers, one
cleared by RST_N and one by TEST_EN. Each starts with every input unknown,
takes its clearing input low, sees a strobe edge from unknown, gets its
other inputs driven, is released and is stepped through eight strobes with
LAW_EN low and high. Every output bit that is not 0 or 1 at any of these
points is counted in ``reset_unknowns``.

The bench's measurement is tested against known-answer macros in
``tests/cases`` (``tests/test_sequencer.py``):

=============================  ========  ======================================
macro                          failures  failing checks
=============================  ========  ======================================
square law, 4 mV a code              0
code 16 read twice as high           1   ratio of code 16 (+6.02 dB)
law current of opposite sign         4   three rises and the spread
rise growing with the code           1   spread
cosh law (weak inversion)            1   spread
first-order lag of 5 us             11   nine readings unsettled, code 63 ratio,
                                         spread
=============================  ========  ======================================

The planted fault ``tests/faults/reset_not_asynchronous.patch`` leaves the
clear out of the register's sensitivity list. The reset test then counts 14
unknown bits and the testbench 5 failures.

Layout flow
-----------

``flow/run.sh`` takes the sequencer through the stock OpenROAD flow
(OpenROAD-flow-scripts in ``$FLOW_HOME``, platform ihp-sg13g2) into
``build/flow``, with its design settings in ``flow/config.mk``, and reads
the figures from the flow's own reports with ``tools/flowreport.py``. The
command bench ``flow`` and ``make flow`` run it, and ``make flow-picture``
draws the routed GDS into ``doc/almos_sequencer.png``.

Synthesis reads the RTL through read_slang. The flow times two library
corners in one session (CORNERS), slow at 1.08 V and 125 °C and fast at
1.32 V and −40 °C, and repairs hold with a margin of 0.1 ns. The clock tree
is built with at most eight sinks a cluster, because the library's fanout
limit of 8 binds the tree too. The filler cells are placed before detailed
routing, so that the router's count of violations covers them, and without
the platform's decap cells. The die is 105 um square with a 70 um core, the
smallest on which the stock power grid fits its straps.

The constraints (``flow/constraint.sdc``) clock STROBE at 10 ns, far faster
than any tester strobe, and put 2 ns of input and output delay on every
other port against it. RST_N and TEST_EN reach the registers' clear pins,
so their recovery and removal are timed against STROBE. A derate of 0.95
early and 1.05 late applies to every delay.

=======================  =================================================
figure                   definition
=======================  =================================================
flow.route_violations    detailed router's violations plus antenna-violating
                         nets after routing
flow.slack_slow_ns       worst of setup and hold slack at the slow corner,
                         derated, after extraction
flow.slack_fast_ns       the same at the fast corner
=======================  =================================================

A hook at the end of the flow's final report (``flow/corner_slack.tcl``)
writes the worst setup and hold slack of each corner. The reader fails
unless all four are there, their worst per check agrees with the flow's own
metrics within 1 ps, the final constraints carry the derate, and the router's
metrics give both counts.

Results of ``sh flow/run.sh`` on commit 8483614, which took 45 s on
2 cores, with no violation left after routing:

==============  ========  ========
slack           slow      fast
==============  ========  ========
setup           5.309 ns  5.719 ns
hold            0.421 ns  0.176 ns
==============  ========  ========

The routed block holds 33 standard cells (4 flip-flops, 3 clock buffers and
12 port buffers) with 497 um² of cell area.

.. image:: almos_sequencer.png
   :width: 60%

The picture is made by ``make flow-picture`` from the GDS of commit 8483614.
