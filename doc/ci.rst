Continuous integration
======================

``.ci/run`` installs what is missing (make and patch from Debian, pytest from
PyPI), then runs ``make test``: the unit tests of the RF measurement code,
the layout and the sign-off. It prints ``signoff/pending``.

``make test`` first builds the drawn cells' GDS and the squarers' extracted
netlist (``make netlist``), then runs ``signoff run`` on every configuration
in ``signoff/``: almos.toml, almos_fold.toml and almos_squarers.toml.
``.ci/run`` fails unless each of them ends in SIGNOFF PASS or SIGNOFF OPEN.

The run of commit f4f523d in a fresh clone with an empty HOME on 8 cores
took 56 minutes, over the 30 minutes aimed at (pending ci-time). It ended in
SIGNOFF FAIL for almos.toml only because the hold-switch fault, listed as a
miss, was caught; the row was then removed from ``signoff/pending``. The
spec check of almos.toml took 2754 s; the two start-up faults rerun the
start-up bench at three corners each. The spec check ran one job per corner
or mismatch sample, eight at a time, and the lin and band benches read their
levels in parallel within a job:

=========  ====  ==================  ===========
bench      jobs  job minutes, summed  longest job
=========  ====  ==================  ===========
lin           3                42.9    15.2 min
band          3                35.1    12.0 min
twotone       1                11.7    11.7 min
mismatch     60               183.0    15.0 min
supply        1                 3.3     3.3 min
startup       3                29.8    12.0 min
loop          3                 0.7     0.3 min
cmfb          3                 1.3     0.6 min
buffer        3                 0.2     0.1 min
noise         1                 1.1     1.1 min
=========  ====  ==================  ===========

The times are the spans of the file times in each job's folder, with eight
jobs sharing the cores, so a lone job runs faster. Mismatch takes 60 % of
the total: each sample is a dc-drive operating point and two transient runs
of about 14,000 time points, and samples at ss_cold that still drift are
made again with twice the settling time. The first clean-clone run of the
repaired circuit, of commit 10b5528, took 55 minutes with lin read one level
after another (its lin job at ss_cold took 19.8 minutes).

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
