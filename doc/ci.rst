Continuous integration
======================

``.ci/run`` installs what is missing (make and patch from Debian, pytest
and matplotlib from PyPI), checks that ngspice, signoff, Icarus, Yosys and
OpenROAD are there, then runs ``make test``: the unit tests, the layout, the
tie check and the sign-off. It prints ``signoff/pending``.

``make test`` first builds the drawn cells' GDS and the squarers' extracted
netlist (``make netlist``), checks the drawn cells' substrate ties (``make
ties``), then runs ``signoff run`` on every configuration in ``signoff/``:
almos.toml, almos_fold.toml and almos_squarers.toml.
``.ci/run`` fails unless each of them ends in SIGNOFF PASS or SIGNOFF OPEN.

The run of commit c1cf95b (the strip of p+ ties in the fold cell and the
tie check) in a fresh clone with an empty HOME took 45.2 minutes, with no
other simulation running on the machine. The tie check read 5.50 um for
the squarers and 11.00 um for the fold cell against 20 um, and the unit
tests' planted tie fault was caught. It ended in SIGNOFF OPEN for
almos.toml (spec 2257 s, faults 417 s, the same two pending rows at 1.141
and 0.374 dB and the same listed miss), SIGNOFF OPEN for almos_fold.toml
(fold_match 0.541 uA at ss_cold, as before) and SIGNOFF PASS for
almos_squarers.toml. The spec and faults checks took 19 and 9 % longer than
in the run of c8dac22; the cause was not found.

The run of commit c8dac22 (documents and the pending list only, after
08a3839) in a fresh clone with an empty HOME took 38.8 minutes and ended in
SIGNOFF OPEN for almos.toml (spec 1901 s, faults 382 s, the same two
pending rows and the same listed miss), SIGNOFF OPEN for almos_fold.toml
and SIGNOFF PASS for almos_squarers.toml.

The run of commit 08a3839 in a fresh clone with an empty HOME on 8 cores
took 39.9 minutes and ended in SIGNOFF OPEN for almos.toml (spec 1954 s,
faults 385 s, the hold-switch fault a listed miss), SIGNOFF OPEN for
almos_fold.toml and SIGNOFF PASS for almos_squarers.toml. Against the run of
92f07ed (table below) the rf jobs' spans grew by 26 to 32 %, while the loop,
noise, supply, buffer and flow jobs kept theirs:

=========  ====  ===================  ===========
bench      jobs  job minutes, summed  longest job
=========  ====  ===================  ===========
lin           3                 31.4     10.8 min
band          3                 30.8     12.6 min
twotone       1                  9.4      9.4 min
noise         1                  1.1      1.1 min
mismatch     60                 95.5      6.3 min
supply        1                  3.3      3.3 min
loop          3                  0.9      0.5 min
buffer        3                  0.2      0.1 min
cmfb          3                  3.3      1.6 min
startup       3                 15.2      8.5 min
model         3                 28.5     10.6 min
modelfit      3                  7.1      4.4 min
testmode      3                  2.1      0.7 min
sequencer     1                  0.8      0.8 min
flow          1                  2.0      2.0 min
=========  ====  ===================  ===========

The lead capacitors of 08a3839 do not account for it: the lin bench at tt
of 08a3839 and of d742e4f, which lacks them, took 242 and 264 s when run
side by side outside CI, with the same readings within 0.05 mV. The cause
of the longer spans was not found.

The run of commit 07348c0 (pending list and documents only, after
92f07ed) in a fresh clone took 30.2 minutes and ended in SIGNOFF OPEN for
almos.toml (spec 1511 s, faults 272 s, the hold-switch fault a listed
miss), SIGNOFF OPEN for almos_fold.toml and SIGNOFF PASS for
almos_squarers.toml.

The run of commit 92f07ed in a fresh clone with an empty HOME on 8 cores,
with nothing else running, took 32.1 minutes, over the 30 minutes
that CI aims at (signoff/pending, ci-time). It ended in SIGNOFF FAIL for
almos.toml, SIGNOFF OPEN for almos_fold.toml and SIGNOFF PASS for
almos_squarers.toml. The spec check of almos.toml took 1586 s and its
faults check 307 s. The one failing item was the planted fault that leaves
the start-up hold switch out, which no longer fails the startup row; it is
now a listed miss in signoff/pending, and the spec check's two failing
rows (mismatch and model agreement) are pending.

The spec check runs one job per corner or mismatch sample, eight at a time,
in the order of the rows: the locked limits' rows first (linearity first,
the model's rows after start-up), then the project's own (the model's
offset and the test mode), whatever the order of the benches in the
configuration. The lin, band and model benches read their levels in
parallel within a job, and the start-up bench runs its four cases side by
side:

=========  ====  ===================  ===========
bench      jobs  job minutes, summed  longest job
=========  ====  ===================  ===========
lin           3                 23.9      8.4 min
band          3                 23.6      9.8 min
twotone       1                  7.1      7.1 min
noise         1                  1.1      1.1 min
mismatch     60                 83.4      4.9 min
supply        1                  3.4      3.4 min
loop          3                  0.9      0.4 min
buffer        3                  0.2      0.1 min
cmfb          3                  1.6      1.1 min
startup       3                 11.5      6.3 min
model         3                 22.7      8.6 min
modelfit      3                  5.4      3.3 min
testmode      3                  1.8      0.6 min
sequencer     1                  0.6      0.6 min
flow          1                  1.9      1.9 min
=========  ====  ===================  ===========

Against the run of bfecc71 (table below), the model bench adds 22.7 job
minutes at the end of the row order, where fewer jobs are left to share
the cores, and the start-up bench at ss_cold takes 6.3 minutes against
2.9. Every job is also slower: the RF runs of the test DAC of 7e65d2a,
whose idle devices are simulated in every run, cost 3 % more on one core,
and the lin jobs' spans grew by 14 %. The run of 5128a61, before the
whole-macro decks got rshunt, took the loop bench's ss_cold operating
point through ngspice's transient op (7.8 minutes, no value) and one
mismatch sample to an error; it was stopped during its faults check after
2049 s of spec check (design notes, operating points at ss_cold with the
idle test DAC).

The run of bfecc71, 21.3 minutes in all (spec 1033 s, faults 221 s):

=========  ====  ===================  ===========
bench      jobs  job minutes, summed  longest job
=========  ====  ===================  ===========
lin           3                 21.5      7.3 min
band          3                 18.8      6.5 min
twotone       1                  6.5      6.5 min
noise         1                  0.8      0.8 min
mismatch     60                 67.2      3.4 min
supply        1                  1.8      1.8 min
loop          3                  0.8      0.4 min
buffer        3                  0.2      0.1 min
cmfb          3                  1.5      0.6 min
startup       3                  5.2      2.7 min
=========  ====  ===================  ===========

The times are the spans of the file times in each job's folder, with eight
jobs sharing the cores, so a lone job runs faster. In the run of bfecc71
the mismatch samples took 23.8 job minutes at tt, 29.1 at ss_cold and 14.3
at ff_hot. Each sample solves one dc-drive point and then makes one rf run
at 200 mV peak, continued in pauses of 25 ns until its residual is under
0.008 dB (RF measurement page); every one of the 60 samples was read from
that one run:

=======  ============================================  =======
corner   samples stopped at 350, 375, 400, 425, 450,   rf runs
         475, 500 and 525 ns
=======  ============================================  =======
tt       2, 5, 3, 8, 2, 0, 0, 0                         20
ss_cold  5, 0, 2, 0, 3, 3, 4, 3                         20
ff_hot   20, 0, 0, 0, 0, 0, 0, 0                        20
=======  ============================================  =======

The start-up cases stop at the first 0.5 us pause where they have settled.
At tt they were read to 7, 5.5, 5.5 and 6.01 us (power-up, low rail, high
rail, overload), at ss_cold to 7, 14, 14 and 6.01 us and at ff_hot to 8,
6.5, 5 and 7.01 us, against 18, 14, 14 and 15 us before.

The faults check plants four faults and reruns each one's row at every
corner. In the run of 92f07ed the sign guard's swapped inputs failed the
startup row (1000 us at every corner), the sink slip failed the model's
offset row (34.5 to 78.7 uV), and the reset slip failed the sequencer's
reset test (14 unknown bits). With the hold switch left out, power-up
settled on the positive branch at every corner (11.6 to 15.8 mV), so that
fault was not caught. In the run of bfecc71 the two start-up faults took
six jobs of three or four ngspice each; the longest took 3.6 minutes, and
with the hold switch left out the power-up case at ff_hot ran 18 us and
ended at −24.9 mV.

Earlier runs: b94db85 took 31.4 minutes (spec 1460 s, faults 398 s), with
111.2 job minutes of mismatch: a sample's second run at 200 mV peak, from
the first run's mean, read the same window mean again, and at ss_cold seven
samples then made a run of twice the settling time; its start-up cases ran
to fixed stops of 14 to 18 us (design notes, readings at 200 mV peak made
again instead of continued, and start-up cases run past their settling).
944b150 took 30.8 minutes (spec 1375 s, faults 446 s), with
the overload case after the power-up case and mismatch at three corners;
f4f523d took 56 minutes, with 183 job minutes of mismatch, before the RF
runs moved to trapezoidal steps of 1/12 period and settled 200 mV peak runs
were read alone. The run of 1d841a3 ended in SIGNOFF FAIL: its overload
case started from its own dc-drive point and stopped the bench under the
guard fault (design notes, overload case from its own point). The spec
check takes 179 job minutes, which on 8 cores is 22.4 minutes before any
wait, and mismatch is 62 % of them.

The first cut's CI run, of commit 659cb2f, took 23 minutes, and the run of
c3212c7 19 minutes, with a loop twice as slow at 200 mV peak, 150 ns of
settling and no drawn cells.

Sweeps longer than CI are make targets: ``make model`` (the model bench at
tt), ``make sequencer``, ``make flow`` and ``make flow-picture`` (the
sequencer's benches, the stock flow and its picture), ``make
testdac-mismatch`` (the test DAC over 30 mismatch samples at tt, recorded
in ``doc/runs``), ``make datasheet`` (the datasheet's plots from the last
sign-off run), ``make op`` (operating point at
three corners, writes the tables of the operating-point page),
``make blocks`` (bias and test-DAC benches at three corners),
``make sweep-rfmode`` (rfmode 1 against 0) and ``make mismatch-low`` (the
20 mV peak reading of every mismatch sample at three corners).
``make transfer``, ``make sweep-rfmode`` and ``make mismatch-low`` build the
squarers' extracted netlist first, and the last two fail when a run gives
no value. ``make mismatch-low`` on commit c3925b1 took 51 minutes on 8
cores (16, 24 and 11 minutes at tt, ss_cold and ff_hot; at ss_cold a sample
takes up to eleven runs in all), and keeps its log under
``doc/runs``.
``make sweep-rfmode`` on c3925b1 took about 6 minutes after it, and keeps
its log under ``doc/runs`` (figures in the design review, R9).
``make crossings`` runs the short block testbenches at three crossing
corners from its own configuration, ``crossings/crossings.toml``, which is
kept outside ``signoff/`` so that CI does not run it. Its run on commit
974b70c took 797 s on one core, beside a faults check, and keeps its log
under ``doc/runs``. ``make op`` was run on 974b70c.
``make mismatch-shares`` prints the per-sample current differences at tt
(see its page).
The Crossing corners page gives its results.
