Mismatch shares
===============

The mismatch reading moves with every mismatch that unbalances FOLDI
against FOLDR. Each fold node is fed by two PMOS sources in the fold cell, a
fixed source mirrored from the bias (xint.xfold.xmfi and xmfr, gate VGF) and
a source steered by the CMFB (xint.xfold.xmpi and xmpr, gate VGP). The node
feeds its squarer pair and its cascode, and at equilibrium the cascode
carries the NMOS sink's current (xint.xfold.xmsi and xmsr). The loop
therefore holds the difference between the pairs at the difference between
the fold sources less the difference between the sinks, and the reference
pair gives that difference up from its signal current. The squarers' own
mismatch (xsq.xmia, xmib, xmra and xmrb) moves u without showing in any of
these current differences.

Measurement
-----------

``make mismatch-shares`` runs the mismatch bench at tt over its 20 fixed
seeds (samples 1 to 20, as ``signoff sim`` draws them for the mismatch row)
with ``ALMOS_MISMATCH_SHARES=1``. It runs the squarers from their schematic
(``--schematic``), because the bench probes the devices by their schematic
names. The readings are those of the mismatch row, and in each sample the
bench also does the following:

1. Every run saves PSP's DC drain current (``ide``) of the ten devices
   named above. The currents are averaged over the window of the run that
   gives the reading, so they hold the input pair's RF current and cost no
   extra run.
2. The no-input dc-drive point is solved again with the reference pair's
   currents printed. It uses the same deck, nodesets and rfmode fallback as
   the point that every reading starts from, and gives the reference pair's
   rise to 200 mV peak.
3. The reading is repeated with 5 uA sunk from FOLDI into VSS by a current
   source in the deck, which acts like a fold-source difference of −5 uA.
   The extrapolated equilibria V and V_test of the two readings give the
   signal current β·u² as the loop sees it, I_test/((V_test/V)² − 1).

``tools/mismatch_shares.py`` gathers the samples into a table with the mean
and sigma of each column and the sigma of each current in dB at the mean
signal current (10/ln 10 times sigma over signal). A sample whose bench
failed, or whose log lacks a figure or holds a garbled one, is listed as a
miss and the table is printed over the samples left. The tool fails on any
miss, on a fold or KCL column that disagrees with its parts, and on a KCL
residual above 0.25 uA, and the target then fails too. The target writes
its log under ``doc/runs`` with the commit and the run time.

===============  ==========================================================
column           definition
===============  ==========================================================
error_db         the mismatch row's figure, abs(20·log10(VOUT/(G0·V)))
signed_error_db  the same with its sign
fixed_ua         xint.xfold.xmfi less xint.xfold.xmfr
steered_ua       xint.xfold.xmpi less xint.xfold.xmpr
fold_ua          fixed_ua + steered_ua
pair_ua          input pair (xsq.xmia and xsq.xmib) less reference pair
                 (xsq.xmra and xsq.xmrb), each summed
sink_ua          xint.xfold.xmsi less xint.xfold.xmsr
kcl_ua           fold_ua − pair_ua − sink_ua, which holds the guard's and
                 the hold switch's leakage and the averaging capacitors'
                 current from the window's drift
rise_ua          reference pair current at 200 mV peak less that at the
                 no-input point
signal_ua        β·u² from the test current
error_ua         β·(u² − U²), with U² the mean u² of the samples in the
                 table
rest_ua          error_ua + pair_ua, the error that no fold-source or sink
                 difference explains
===============  ==========================================================

Results at tt
-------------

The first cut's figures come from ``make mismatch-shares`` on commit
6c478ad, whose cells and benches are those of c679e6e, at tt over 20
samples. Its only fold sources were xint.xmpi and xint.xmpr, so it has the
sum alone. The repaired circuit's figures come from ``make mismatch-shares``
on commit 9b412e4 (the cells of 7fc9ef5) at tt with ``--schematic``, where
11 of the 20 samples gave a reading. Both logs are kept under ``doc/runs``,
the first cut's under a name of its own. The dB figures are taken at each
run's mean signal current, 38.10 uA on the first cut and 58.18 uA on the
repaired circuit.

=========================  ==========  ==========  ==========  ==========
share                      first cut   first cut   repaired    repaired
                           sigma (uA)  sigma (dB)  sigma (uA)  sigma (dB)
=========================  ==========  ==========  ==========  ==========
fixed fold sources                                 0.441       0.033
steered fold sources                               0.298       0.022
fold sources, both         1.62        0.185       0.466       0.035
sinks                      0.26        0.029       0.082       0.006
pairs (fold less sinks)    1.65        0.188       0.467       0.035
rest (squarers' own)       2.60        0.296       2.84        0.212
whole reading              3.08        0.351       2.90        0.216
signed_error_db                        0.362                   0.221
=========================  ==========  ==========  ==========  ==========

On the repaired circuit the squarers' own mismatch sets nearly all of the
spread at tt, and the fold sources and sinks together give 0.035 dB of it.
The fold sources' share fell from 0.185 to 0.035 dB, while the rest rose
from 2.60 to 2.84 uA and fell in dB only because the signal current rose.

These figures cover 11 samples. Samples 2, 5, 9, 13, 16, 17 and 19 gave no
reading at 200 mV peak, and samples 8 and 20 none with the test current.
Each stopped with "runs settle to one mean before the window whatever the
preset, yet still drift there". The mismatch bench without the switch, run
by hand with ``signoff sim`` on samples 1 and 2 at tt with ``--schematic``
on the same cells, failed sample 2 in the same way, so the misses come
from the reading and not from the probes. That run is not kept. Whether the
nine samples spread like the eleven is not known.

The worst of the 11 samples is 1, at −0.450 dB with 52.2 uA of signal and
an error current of −7.77 uA. Its pair difference is +0.79 uA (fixed
sources +0.95 uA, steered sources −0.23 uA, sinks −0.13 uA) and its rest
−6.98 uA, so the squarers' own mismatch gives nearly all of its error.

The rest is uncorrelated with the pair difference (correlation −0.04), and
the sum in quadrature of the pairs' and the rest's shares is 0.215 dB
against 0.221 dB for the sigma of signed_error_db. On the first cut the
rest fell to 0.34 uA with the squarers' mismatch switched off (``mm_ok=0``
on the four squarer devices in a copy of the cells, run by hand and not
kept), which ties the rest to the squarers.

The sinks' difference has a mean of −0.30 uA (−0.41 to −0.13 uA), against
−1.19 uA on the first cut. Its mean is common to all samples and belongs
to the nominal gain.

The KCL residual lies between +0.008 and +0.060 uA, against −0.124 to
+0.001 uA on the first cut.

Signal current
--------------

β·u² averages 58.2 uA (52.2 to 60.9 uA) on the repaired circuit and follows
u², with β between 1.73 and 1.83 mA/V². The reference pair's rise between
the no-input point and 200 mV peak averages only 14.9 uA, because the gates'
common mode falls with the signal. That fall is common to both pairs and
leaves the exchange rate alone, so the rise is not the scale of an error
current. On the first cut β·u² averaged 38.1 uA and the rise 14.1 uA.
