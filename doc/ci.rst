Continuous integration
======================

``.ci/run`` installs what is missing (make and patch from Debian, pytest from
PyPI), then runs ``make test``: the unit tests of the RF measurement code and
``signoff run signoff/almos.toml``. It prints ``signoff/pending`` and fails
unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

The run of commit a580b3e in a fresh clone with an empty HOME on 8 cores took
38.5 minutes of wall time and 191 minutes of CPU, with the verdict SIGNOFF
OPEN. The spec check took 1637 s and the hold-switch fault, which reruns the
start-up bench at three corners, 670 s. This is over the 30 minute aim. The
longest single jobs are the linearity bench at one corner (up to five runs at
each of five levels) and the start-up bench.

Sweeps longer than CI are make targets: ``make op`` (operating point at three
corners, writes the tables of the operating-point page), ``make blocks``
(bias and test-DAC benches at three corners) and ``make sweep-rfmode``
(rfmode 1 against 0, not run yet).
