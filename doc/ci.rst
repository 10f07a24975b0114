Continuous integration
======================

``.ci/run`` installs what is missing (make and patch from Debian, pytest from
PyPI), then runs ``make test``: the unit tests of the RF measurement code,
the layout and the sign-off. It prints ``signoff/pending``.

``make test`` first builds the drawn cells' GDS and the squarers' extracted
netlist (``make netlist``), then runs ``signoff run`` on every configuration
in ``signoff/``: almos.toml, almos_fold.toml and almos_squarers.toml.
``.ci/run`` fails unless each of them ends in SIGNOFF PASS or SIGNOFF OPEN.

The run of commit 944b150 in a fresh clone with an empty HOME on 8 cores
took 30.8 minutes (``.ci/run`` prints whole minutes, 30), just over the 30
minutes aimed at (pending ci-time). It ended in SIGNOFF OPEN for almos.toml
and almos_fold.toml and SIGNOFF PASS for almos_squarers.toml. The spec
check of almos.toml took 1375 s and its faults 446 s, since the two
start-up faults rerun the start-up bench at three corners each. The spec
check ran one job per corner or mismatch sample, eight at a time; the lin
and band benches read their levels in parallel within a job, and the
start-up bench runs its first three cases side by side:

=========  ====  ==================  ===========
bench      jobs  job minutes, summed  longest job
=========  ====  ==================  ===========
lin           3                23.3     8.9 min
band          3                18.2     6.3 min
twotone       1                 6.0     6.0 min
mismatch     60                87.3     7.2 min
supply        1                 2.6     2.6 min
startup       3                14.1     5.9 min
loop          3                 0.7     0.4 min
cmfb          3                 1.8     0.9 min
buffer        3                 0.2     0.1 min
noise         1                 0.7     0.7 min
=========  ====  ==================  ===========

The times are the spans of the file times in each job's folder, with eight
jobs sharing the cores, so a lone job runs faster. The run of f4f523d took
56 minutes, with 183 job minutes of mismatch. Three changes took it to
944b150: the RF runs use trapezoidal steps of 1/12 period in place of gear
at 1/20, a 200 mV peak run that has settled for four loop time constants is
read alone when its drift allows, and the start-up cases run side by side.
A failed dc-drive point is also no longer solved again for every run of a
reading. Mismatch still takes more than half of the job minutes, and the
start-up bench, whose rows come last, ends the spec check.

The first cut's CI run, of commit 659cb2f, took 23 minutes, and the run of
c3212c7 19 minutes, with a loop twice as slow at 200 mV peak, 150 ns of
settling and no drawn cells.

Sweeps longer than CI are make targets: ``make op`` (operating point at
three corners, writes the tables of the operating-point page),
``make blocks`` (bias and test-DAC benches at three corners),
``make sweep-rfmode`` (rfmode 1 against 0) and ``make mismatch-low`` (the
20 mV peak reading of every mismatch sample at three corners).
``make sweep-rfmode`` and ``make mismatch-low`` were run on the first cut,
commit 45cb468, and keep their logs under ``doc/runs``; neither was run
again on the repaired circuit. ``make mismatch-low`` took
21 minutes on 8 cores, and ``make sweep-rfmode`` 13.5 minutes on one.
``make crossings`` runs the short block testbenches at three crossing
corners from its own configuration, ``crossings/crossings.toml``, which is
kept outside ``signoff/`` so that CI does not run it. Its run on the first
cut, commit 8c080ec, took 8.3 minutes on one core and keeps its log under
``doc/runs``; it was not run again on the repaired circuit.
``make mismatch-shares`` prints the per-sample current differences at tt
(see its page).
The Crossing corners page gives its results.
