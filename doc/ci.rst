Continuous integration
======================

``.ci/run`` installs what is missing (make and patch from Debian, pytest from
PyPI), then runs ``make test``: the unit tests of the RF measurement code and
``signoff run signoff/almos.toml``. It prints ``signoff/pending`` and fails
unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

The run of commit 659cb2f in a fresh clone with an empty HOME on 8 cores
took 23 minutes of wall time (1377 s), with the verdict SIGNOFF OPEN. The
spec check took 1137 s and the hold-switch fault, which reruns the start-up
bench at three corners, 235 s. The spec check ran one ngspice job per
corner or mismatch sample, eight at a time:

=========  ====  ===========  ===========
bench      jobs  CPU minutes  longest job
=========  ====  ===========  ===========
lin           3         22.9    8.5 min
band          3         12.3    4.2 min
twotone       1          5.0    5.0 min
mismatch     60         74.9    1.9 min
supply        1          1.6    1.6 min
startup       3         11.6    4.1 min
loop          3          1.1    0.7 min
cmfb          3          1.7    1.0 min
buffer        3          0.1    0.0 min
noise         1          0.8    0.8 min
=========  ====  ===========  ===========

A second clean-clone run, of commit c3212c7, took 19 minutes (1158 s,
spec check 934 s, fault 221 s) with the same verdict and the same figures.

The times are the spans of the file times in each job's folder of the run
of 659cb2f,
132 CPU minutes in all. Mismatch, with 20 samples at each of three corners,
takes more than half. The op, bias and testdac benches are not run by
``signoff run``, because no row uses them.

The run of a580b3e took 38.5 minutes with mismatch at tt alone, and a clean
clone of 23decc2 took 72 minutes, both mostly in the first start-up bench,
which reached signoff's 30 minute limit at tt and ff_hot in the second.

Sweeps longer than CI are make targets: ``make op`` (operating point at
three corners, writes the tables of the operating-point page),
``make blocks`` (bias and test-DAC benches at three corners),
``make sweep-rfmode`` (rfmode 1 against 0) and ``make mismatch-low`` (the
20 mV peak reading of every mismatch sample at three corners).
``make sweep-rfmode`` and ``make mismatch-low`` were run on commit
45cb468 and keep their logs under ``doc/runs``. ``make mismatch-low`` took
21 minutes on 8 cores, and ``make sweep-rfmode`` 13.5 minutes on one.
``make crossings`` runs the short block testbenches at three crossing
corners from its own configuration, ``crossings/crossings.toml``, which is
kept outside ``signoff/`` so that CI does not run it. Its run on commit
8c080ec took 8.3 minutes on one core and keeps its log under ``doc/runs``.
The Crossing corners page gives its results.
