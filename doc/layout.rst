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
diffusion lies within 5.5 um of it.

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
