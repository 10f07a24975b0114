Squarer layout
==============

The two squarer pairs (``almos_squarers``) are drawn as one row of eighteen
fingers of the kit's ``nmos`` PCell (sg13_lv_nmos, L 0.9 um, 5 um per finger)
on a common diffusion. The sixteen inner fingers are the unit fingers of the
four devices, four each, and the two end fingers are dummies with gate,
source and drain at VSS. The schematic's devices are W 20 um, L 0.9 um in
four fingers each, and LVS drops the shorted dummies, so the schematic lists
none.
``layout/draw.py`` places the PCell and draws the wiring, the ties and the
guard ring by hand.

.. image:: almos_squarers.png
   :width: 100%

The picture is made by ``make picture`` from the GDS of commit 92a0751.

Floorplan
---------

Fingers are numbered from the left, without the dummies. Each pair of
fingers shares one drain column, and the sources lie between the pairs.

=======  ==========  =====
fingers  gates       drain
=======  ==========  =====
1, 2     GA, GB      FOLDI
3, 4     OUTP, OUTN  FOLDR
5, 6     OUTN, OUTP  FOLDR
7, 8     GB, GA      FOLDI
9, 10    GA, GB      FOLDI
11, 12   OUTP, OUTN  FOLDR
13, 14   OUTN, OUTP  FOLDR
15, 16   GB, GA      FOLDI
=======  ==========  =====

======  ======  ===============
device  gate    fingers
======  ======  ===============
xmia    GA      1, 8, 9, 16
xmib    GB      2, 7, 10, 15
xmra    OUTP    3, 6, 11, 14
xmrb    OUTN    4, 5, 12, 13
======  ======  ===============

Every device has its centroid at the middle of the row, so a linear gradient
of threshold or oxide along the row gives no difference between any two of
them. Each device has two fingers with the source on the left and two with
the source on the right. The pattern is symmetric about the middle of the
row, and the dummies give the end fingers the same poly neighbours as the
inner ones.

Wiring
------

The drain columns join two metal2 buses that run along the middle of the row,
FOLDI above the centre line and FOLDR below it, each 0.8 um wide and 1.5 um
from the edge of the diffusion. The two buses are mirror images of each other
and leave the cell at its right edge.

The input gates are contacted above the row and the reference gates below
it. Each side has two metal2 tracks, GA and GB above the row, OUTP and OUTN
below it, and every riser runs up to the outer track of its side whichever
track it joins. GA and GB therefore have the same length of metal1 and
metal2 and the same neighbours, and so do OUTP and OUTN. The two tracks of a
side lie between grounded metal2 strips over the source bar and over the
ring. The gate tracks leave the cell at its left edge.

The extracted wiring capacitances (``make netlist``, commit 92a0751), in fF:

=====  =====  =====  =====  =====  =====  =====  =====  =====
net    GA     GB     OUTP   OUTN   FOLDI  FOLDR  VSS    total
=====  =====  =====  =====  =====  =====  =====  =====  =====
GA            2.69   0.01   0.01   0.69   0.12   7.48   11.00
GB     2.69          0.05   0.00   0.72   0.15   7.59   11.21
OUTP   0.01   0.05          2.69   0.15   0.72   7.57   11.19
OUTN   0.01   0.00   2.69          0.15   0.72   7.34   10.91
FOLDI  0.69   0.72   0.15   0.15          2.91   3.23   7.86
FOLDR  0.12   0.15   0.72   0.72   2.91          3.23   7.86
=====  =====  =====  =====  =====  =====  =====  =====  =====

The tracks of GA and GB are alike, so the 0.21 fF between their totals comes
from where their fingers sit in the row (GA has the two end fingers, next to
the dummies).

Ties and guard ring
-------------------

The source columns run into metal1 bars above and below the row, and the
dummy gates are contacted into the same bars. Both bars join a p+ substrate
ring (Activ with pSD, 0.6 um wide, one row of contacts, metal1 over it)
around the cell, 0.5 um from the diffusion at the ends of the row. The ring
is the VSS port and the only substrate tie, and every point of the row's
diffusion lies within 5.5 um of it (``make ties`` on commit 5860c9f, see the
tie check below).

Ports
-----

=====  ======  =================================
port   layer   place
=====  ======  =================================
GA     metal2  left edge, inner track above row
GB     metal2  left edge, outer track above row
OUTP   metal2  left edge, inner track below row
OUTN   metal2  left edge, outer track below row
FOLDI  metal2  right edge, upper bus
FOLDR  metal2  right edge, lower bus
VSS    metal1  ring, lower left corner
=====  ======  =================================

Extracted netlist and rfmode
----------------------------

Magic's netlist of the cell has no parameters. Each finger is a separate
sg13_lv_nmos with W 5 um and ``pre_layout=0``, so it takes the kit's
default rfmode=0, and a parent that passes ``rfmode=`` to the cell stops
ngspice with "Mismatch: 0 formal but 1 actual params". The RF benches need
rfmode=1 on the squarers, so ``make netlist`` extracts the cell with
``signoff extract`` and ``layout/rfmode.py`` writes
``build/layout/almos_squarers.spice``, Magic's netlist with ``rfmode=0`` on
its ``.subckt`` line and ``rfmode={rfmode}`` on every device. The sign-off
configuration names that file under ``extracted``, and ``signoff run``
checks that it matches the schematic and holds at least half of Magic's
capacitance. The file is built from the GDS in the build folder, so
``make netlist`` must follow every change of the layout.

The kit's RF card assumes gates contacted at both ends of a finger, and the
layout contacts each gate at one end. By estimate from the card's gate sheet
resistance, a 5 um finger contacted at one end puts the gate's RC pole
several hundred GHz up, so the difference is negligible at 2 GHz.

Building
--------

=================  ============================================  ======
command            makes                                         time
=================  ============================================  ======
``make layout``    ``build/gds/almos_squarers.gds``              0.4 s
``make netlist``   the layout, then the netlist with rfmode      1.8 s
``make picture``   the layout, then ``doc/almos_squarers.png``   1 s
=================  ============================================  ======

The scripts run with ``$PYTHON_EXE``, a Python with the ``klayout`` module,
and read the kit's PCells from ``$PDK_ROOT``. The sign-off of the cell is
``signoff run signoff/almos_squarers.toml``, after ``make netlist``.

Results
-------

``signoff run signoff/almos_squarers.toml`` on commit 92a0751, after
``make netlist``, ended in SIGNOFF PASS in 9 s.

=====================  =========================================
check                  result
=====================  =========================================
drc                    no violation (density and antenna rules not run)
lvs                    4 devices and 7 ports match
area                   313.86 um² (25.60 um × 12.26 um)
wiring                 48.2 fF
fault gb_finger_on_ga  caught by lvs (xmia W 25 um, xmib W 15 um)
=====================  =========================================

The row ``square_error`` compares the input pair at 100 mV peak and 2 GHz on
GA, through the macro's termination, 1 pF coupling and 3 kohm bias
resistors, with the reference pair at a DC drive of the same mean square.
Its figure is the difference of the two pairs' mean drain currents as an
error of the squared level, and the limit is ±0.25 dB at every corner. The
schematic values come from ``signoff sim signoff/almos_squarers.toml
squarers --schematic`` at each corner on the same commit.

=======  =========  =========
corner   extracted  schematic
=======  =========  =========
tt       −0.058 dB  −0.134 dB
ss_cold  −0.039 dB  −0.111 dB
ff_hot   −0.055 dB  −0.139 dB
=======  =========  =========

The gap between the two views comes from the kit's RF card, which treats four
devices of one finger differently from one device of four fingers. A run of
the schematic with each device split into four single-finger instances read
−0.058 dB at tt, as the extracted view does, and with rfmode=0 both views
read −0.031 dB at tt.

Fold layout
===========

The matched fold devices of the integrator (``almos_fold``) are drawn as
one cell from the kit's ``pmos`` and ``nmos`` PCells. The cell holds four
pairs: the fixed PMOS sources (xmfi, xmfr), the steered PMOS sources (xmpi,
xmpr), the PMOS cascodes (xmci, xmcr) and the NMOS sinks (xmsi, xmsr). Each
pair has an I side (FOLDI, INTN, SSI) and an R side (FOLDR, INTP, SSR), and
any current difference between the two sides reads as an offset in u², so
every pair is interleaved about the middle of its group. ``draw_fold()`` in
``layout/draw.py`` places the PCells and draws the wiring, the ties and the
guard ring by hand, with the helpers that the squarers use.

.. image:: almos_fold.png
   :width: 60%

The picture is made by ``make picture`` from the GDS of commit 5860c9f.

Floorplan
---------

The PMOS devices share one n-well in the upper part of the cell, and the
sinks sit in a p+ ring below it. Rows are listed from the top, and every
finger is 10 um wide except the cascodes' 5 um.

=============  ==========  ======  =====================  ================
row            devices     L (um)  fingers                order
=============  ==========  ======  =====================  ================
fixed, upper   xmfi, xmfr  2       24 and 2 dummies       I R R I, 3 times
fixed, lower   xmfi, xmfr  2       24 and 2 dummies       R I I R, 3 times
steered        xmpi, xmpr  1       8 and 2 dummies        I R R I
cascode        xmci, xmcr  0.5     4 islands of 2, dummy  I R R I
sink 1         xmsi, xmsr  4       4 islands of 2, dummy  I R R I
sink 2         xmsi, xmsr  4       4 islands of 2, dummy  R I I R
sink 3         xmsi, xmsr  4       4 islands of 2, dummy  R I I R
sink 4         xmsi, xmsr  4       4 islands of 2, dummy  I R R I
=============  ==========  ======  =====================  ================

In the fixed and steered rows the fingers share one diffusion, two fingers
to each drain column, and the order runs over the drain columns. Each row
has a dummy finger at either end with gate, source and drain at VDD. The
cascodes and sinks have both terminals on their own side, so each pair of
their fingers stands on its own diffusion (source, drain, source), and the
order runs over these islands. A one-finger dummy island at either end of
each row is tied to VDD or VSS. LVS drops the shorted dummies, so the
schematic lists none.

Every group has both sides' centroids at its middle. The two fixed rows and
the four sink rows are ordered in opposite senses, so a gradient across the
rows cancels too. Each fixed and steered drain column serves one finger
with its source on the left and one with its source on the right.

Wiring
------

Every row carries its nets on metal2 buses that run along the row over the
diffusion. The buses of a row are mirror images about its middle line: FOLDI
above FOLDR in the source rows, FOLDI, INTN, INTP, FOLDR from the top in the
cascode row, and SSI, INTN, INTP, SSR from the top in the sink rows. The
paired nets leave the rows on vertical metal3 spines, each the mirror image
of its partner about the cell's vertical centre line. The FOLDI and FOLDR
spines run from the cascode row to the top edge, the INTN, INTP, SSI and
SSR spines from their rows to the bottom edge, and the two spines of a pair
have the same length.

The gates of each row are contacted along one edge of the row and joined by
a metal1 strap, which is led out on metal2 to the left edge. The two fixed rows face one shared VGF strap, and the sink rows face
two VBS straps that are joined at the left edge.

The extracted wiring capacitances of the paired nets (the pex netlist of
``signoff run signoff/almos_fold.toml`` on commit e368492), in fF:

=====  =====  =====  ===========================
net    total  pair   largest other coupling
=====  =====  =====  ===========================
FOLDI  46.66  10.71  VGF 17.75
FOLDR  46.58  10.71  VGF 17.72
INTN   54.53  13.90  SSI 15.96
INTP   54.53  13.90  SSR 15.94
SSI    51.72  8.28   VBS 16.49
SSR    51.77  8.28   VBS 16.49
=====  =====  =====  ===========================

The column "pair" is the coupling to the partner net. The whole cell has
513.5 fF of wiring capacitance.

Ties and guard ring
-------------------

The n-well is tied to VDD by a ring of n+ ties (Activ without pSD, 0.6 um
wide, one row of contacts, metal1 over it) and by a strip of n+ ties under
the metal1 bar between the steered row and the lower fixed row. The middle
of the fixed rows lies more than 20 um from the ring, which breaks the kit's
latch-up rule LU.a, so the strip is needed. The sources of the fixed and
steered rows run into that bar and into a second bar above the upper fixed
row, and both bars join the ring.

The sinks sit in a p+ substrate ring (Activ with pSD, 0.6 um wide), which
is the VSS port. A metal1 bar at VSS runs between the second and third sink
rows, and the dummies' metal1 plates run to the ring or to that bar. The
middle of those two rows lies more than 20 um from the ring, which breaks
the kit's latch-up rule LU.b, so a strip of p+ ties (0.6 um wide, one row of
contacts) runs under the bar from the first to the last gate of the rows,
clear of the dummies' gate contacts. The ring and the strip are the cell's
substrate ties.

The kit's KLayout deck judges LU.b per shape of N+ Activ: a shape passes
once any part of it lies within reach of a tie, so the deck, and with it
``signoff run``, passes the cell without the strip. ``layout/ties.py``
measures every part instead. It grows the ties by a disc, a polygon
inscribed in the circle so that the growth never reaches past the radius,
and finds the smallest radius, to 0.01 um, at which the growth covers all
of the N+ Activ outside the n-well; the limit is the kit's LU.b value.
``make ties`` runs it on both drawn cells, and ``make test`` runs it after
the netlist. On commit 5860c9f it gave:

==============  ============================  =====
cell            farthest N+ Activ from a tie  limit
==============  ============================  =====
almos_squarers  5.50 um                       20 um
almos_fold      11.00 um                      20 um
==============  ============================  =====

Without the strip the fold cell reads 22.60 um, in the middle of the second
and third sink rows. The planted fault ``tests/faults/no_sink_strip.patch``
leaves the strip out; the unit tests apply it to a copy of the layout
script, draw the cell and expect the check to fail, since ``signoff run``
would not catch it.

Ports
-----

=====  ======  =================================
port   layer   place
=====  ======  =================================
FOLDI  metal3  top edge, left of the centre line
FOLDR  metal3  top edge, right of the centre line
INTN   metal3  bottom edge, left of the centre
INTP   metal3  bottom edge, right of the centre
SSI    metal3  bottom edge, outer left spine
SSR    metal3  bottom edge, outer right spine
VGF    metal2  left edge, between the fixed rows
VGP    metal2  left edge, below the steered row
VBCP   metal2  left edge, above the cascode row
VBS    metal2  left edge of the sink ring
VDD    metal1  n-well ring, lower left corner
VSS    metal1  substrate ring, lower left corner
=====  ======  =================================

Extracted netlist
-----------------

The fold devices do not use rfmode and the cell has no parameters, so
Magic's netlist simulates as it stands. The configuration has no
``extracted`` key, and ``signoff run`` extracts the cell itself, so no
netlist step has to follow a change of the layout.

Building
--------

``make layout`` writes ``build/gds/almos_fold.gds`` together with the
squarers' GDS, in 0.5 s for both. ``make ties`` draws both cells and checks
their substrate ties in 1.3 s. ``make picture`` redraws both pictures.
The sign-off of the cell is ``signoff run signoff/almos_fold.toml``, after
``make layout``.

Results
-------

``signoff run signoff/almos_fold.toml`` on commit e368492, after
``make layout``, ended in SIGNOFF OPEN in 21 s. The only open item is the
row ``fold_match``, which is on the pending list.

=====================  =================================================
check                  result
=====================  =================================================
drc                    no violation (density and antenna rules not run)
lvs                    8 devices and 12 ports match
area                   6359.5 um² (66.78 um × 95.23 um)
wiring                 513.5 fF
fault no_well_strip    caught by drc (LU.a in the middle of the fixed rows)
=====================  =================================================

The same run on commit 5860c9f, with the strip of p+ ties, gave the same
figures: no drc violation, 8 devices and 12 ports matched, 6359.5 um²,
513.5 fF, the fault caught by LU.a, and fold_match from 0.444 to 0.541 uA
over the corners. The substrate ties are judged apart from the sign-off, by
the tie check above (11.00 um against 20 um, with the planted fault
no_sink_strip caught at 22.60 um).

The row ``fold_match`` holds the four signal nodes near their operating
point at 200 mV peak (FOLDI and FOLDR at 0.69 VDD, INTP and INTN at 0.33 V),
biases the gates from diodes and replicas like those of the integrator and
the CMFB, and reads the difference between
the two sides' net currents, each side's current being what the cell
delivers into its fold node and its integrator node together. The squarers
would have to take up that difference, so it is the cell's share of the
offset in u². The op bench at tt (``signoff sim signoff/almos.toml op
--corner tt --schematic``, commit e368492) put FOLDI at 0.835 V and INTP
and INTN at 0.369 and 0.307 V at 200 mV peak. The bench's own devices,
including the degeneration resistors of the integrator, carry no mismatch,
so the figure is the cell's alone. The limit is a sigma of 0.5 uA over 20
mismatch samples at every corner.

=======  =========  =========  ==========
corner   extracted  schematic  systematic
=======  =========  =========  ==========
tt       0.480 uA   0.478 uA   0
ss_cold  0.541 uA   0.518 uA   0
ff_hot   0.445 uA   0.457 uA   0
=======  =========  =========  ==========

The extracted figures are those of the sign-off run. The schematic figures
come from ``signoff sim signoff/almos_fold.toml fold --schematic`` and the
systematic ones, without mismatch on the extracted cell, from ``signoff sim
signoff/almos_fold.toml fold --samples 0``, at each corner on the same
commit. The systematic difference is under 1e-12 uA at every corner,
because both sides of the drawn cell are alike and DC currents do not see
the wiring capacitance. The row misses at ss_cold by 8%. By estimate from
the kit's mismatch parameters the steered pair, at 40 um² a device, takes
the largest share.
