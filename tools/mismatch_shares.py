#!/usr/bin/env python3
"""Current differences between the input and reference halves of the detector
in each mismatch sample, and their table over the samples.

usage: mismatch_shares.py FOLDER CORNER SAMPLES

FOLDER holds the mismatch bench's sample folders from signoff sim, run with
ALMOS_MISMATCH_SHARES=1.
"""

import math
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from rfmeas import MeasureError

# PSP gives each device's DC drain current in its own polarity, so a PMOS
# value is the current that leaves its drain into the fold node and an NMOS
# value the current that enters its drain.
DEVICES = {
    "fixed_in": ("xint.xfold.xmfi", "pmos"),
    "fixed_ref": ("xint.xfold.xmfr", "pmos"),
    "steered_in": ("xint.xfold.xmpi", "pmos"),
    "steered_ref": ("xint.xfold.xmpr", "pmos"),
    "pair_in_a": ("xsq.xmia", "nmos"),
    "pair_in_b": ("xsq.xmib", "nmos"),
    "pair_ref_a": ("xsq.xmra", "nmos"),
    "pair_ref_b": ("xsq.xmrb", "nmos"),
    "sink_in": ("xint.xfold.xmsi", "nmos"),
    "sink_ref": ("xint.xfold.xmsr", "nmos"),
}
REFERENCE_PAIR = ("pair_ref_a", "pair_ref_b")

# The residual holds the guard's and the hold switch's leakage and the
# averaging capacitors' current from the window's drift, which reaches about
# 0.2 uA at a 0.02 dB residual.
KCL_LIMIT_UA = 0.25

# dB of the reading per unit share of u²
DB_PER_SHARE = 10 / math.log(10)

FIGURES = ("vout_mv", "error_db", "signed_error_db", "fixed_ua", "steered_ua", "fold_ua", "pair_ua", "sink_ua",
           "kcl_ua", "rise_ua", "signal_ua")

# the bench prints each figure to six digits
SUM_TOLERANCE_UA = 1e-3


def vector(device, kind):
    return f"@n.xdut.{device}.nsg13_lv_{kind}[ide]"


def probes():
    return {name: vector(*DEVICES[name]) for name in DEVICES}


def reference_probes():
    return {name: vector(*DEVICES[name]) for name in REFERENCE_PAIR}


def _checked(means, names):
    missing = sorted(set(names) - set(means))
    if missing:
        raise MeasureError(f"no mean current for {', '.join(missing)}")
    for name in names:
        value = means[name]
        if not math.isfinite(value):
            raise MeasureError(f"mean current of {name} is not finite")
        if value <= 0:
            raise MeasureError(f"mean current of {name} is {value:g} A, not positive: wrong device polarity")
    return {name: means[name] for name in names}


def shares(means):
    """Input half minus reference half, in A, and the KCL residual at the fold nodes."""
    current = _checked(means, DEVICES)
    fixed = current["fixed_in"] - current["fixed_ref"]
    steered = current["steered_in"] - current["steered_ref"]
    fold = fixed + steered
    pair = current["pair_in_a"] + current["pair_in_b"] - current["pair_ref_a"] - current["pair_ref_b"]
    sink = current["sink_in"] - current["sink_ref"]
    return {"fixed": fixed, "steered": steered, "fold": fold, "pair": pair, "sink": sink,
            "kcl": fold - pair - sink}


def reference_pair(means):
    return sum(_checked(means, REFERENCE_PAIR).values())


def signal_current(vout, tested, current):
    """beta·u² of the reference pair as the loop sees it, from the reading
    and the reading with a test current sunk from the input fold node."""
    if vout <= 0 or tested <= vout:
        raise MeasureError(f"the test current moved VOUT from {vout:g} to {tested:g} V, not up")
    return current / ((tested / vout) ** 2 - 1)


# table over the samples

def read_figures(text):
    failed = [line.strip() for line in text.splitlines() if "failed:" in line]
    if failed:
        raise MeasureError(failed[-1])
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name = match.group(1)
        if name in values:
            raise MeasureError(f"{name} printed twice")
        try:
            values[name] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{line.strip()!r} is not numeric") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} is not finite")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise MeasureError(f"lacks {', '.join(missing)}")
    if abs(abs(values["signed_error_db"]) - values["error_db"]) > 1e-5 * max(values["error_db"], 1e-3):
        raise MeasureError(f"signed_error_db {values['signed_error_db']:g} disagrees with error_db "
                           f"{values['error_db']:g}")
    fold = values["fixed_ua"] + values["steered_ua"]
    for name, parts in (("fold_ua", fold), ("kcl_ua", fold - values["pair_ua"] - values["sink_ua"])):
        if abs(values[name] - parts) > SUM_TOLERANCE_UA:
            raise MeasureError(f"{name} {values[name]:g} disagrees with the sum of its parts, {parts:g}")
    return values


def collect(folder, corner, samples):
    """Rows of the samples that gave every figure, and a line for each that did not."""
    rows = []
    misses = []
    for seed in range(1, samples + 1):
        log = pathlib.Path(folder) / f"{corner}_sample_{seed}" / "command.log"
        if not log.is_file():
            misses.append(f"sample {seed}: no bench log at {log}")
            continue
        try:
            rows.append((seed, read_figures(log.read_text())))
        except MeasureError as error:
            misses.append(f"sample {seed}: {error}")
    return rows, misses


def derive(rows):
    """The reading's error as a current in the reference pair, and what the
    fold sources and sinks leave of that error.

    The error current is beta·(u² − U²), with u = VOUT and U² the mean u² of
    the samples. The loop holds the pairs' difference at the fold sources'
    difference less the sinks', which moves the reference pair by minus the
    pair difference, so the rest is the error current plus the pair
    difference.
    """
    if len(rows) < 2:
        raise MeasureError("the table needs at least two samples")
    for seed, values in rows:
        if values["vout_mv"] <= 0 or values["signal_ua"] <= 0:
            raise MeasureError(f"sample {seed}: VOUT and the signal current must be positive")
    square = statistics.fmean(values["vout_mv"] ** 2 for _, values in rows)
    for _, values in rows:
        values["error_ua"] = values["signal_ua"] * (1 - square / values["vout_mv"] ** 2)
        values["rest_ua"] = values["error_ua"] + values["pair_ua"]
    return rows


COLUMNS = (
    ("seed", None, 4),
    ("vout_mv", 2, 8),
    ("error_db", 3, 9),
    ("signed_error_db", 3, 16),
    ("fixed_ua", 3, 8),
    ("steered_ua", 3, 10),
    ("fold_ua", 3, 8),
    ("pair_ua", 3, 8),
    ("sink_ua", 3, 8),
    ("kcl_ua", 3, 8),
    ("rise_ua", 2, 8),
    ("signal_ua", 2, 10),
    ("error_ua", 3, 9),
    ("rest_ua", 3, 8),
)


def table(rows):
    """Lines of the table, its mean and sigma, and the KCL failures."""
    rows = derive(rows)
    lines = ["  ".join(f"{name:>{width}}" for name, _, width in COLUMNS)]
    for seed, values in rows:
        cells = [f"{seed:>{COLUMNS[0][2]}}"]
        cells += [f"{values[name]:>{width}.{digits}f}" for name, digits, width in COLUMNS[1:]]
        lines.append("  ".join(cells))
    for label, function in (("mean", statistics.fmean), ("sigma", statistics.stdev)):
        cells = [f"{label:>{COLUMNS[0][2]}}"]
        cells += [f"{function([values[name] for _, values in rows]):>{width}.{digits}f}"
                  for name, digits, width in COLUMNS[1:]]
        lines.append("  ".join(cells))

    # sigma of each current in dB of the reading, at the mean signal current
    signal = statistics.fmean(values["signal_ua"] for _, values in rows)
    shares = []
    for name in ("fixed", "steered", "fold", "pair", "sink", "rest", "error"):
        sigma = statistics.stdev(values[f"{name}_ua"] for _, values in rows)
        shares.append(f"{name} {DB_PER_SHARE * sigma / signal:.3f}")
    lines.append(f"sigma in dB at {signal:.2f} uA of signal: {', '.join(shares)}")

    worst_seed, worst = max(rows, key=lambda row: row[1]["error_db"])
    lines.append(f"worst sample: {worst_seed}, error {worst['signed_error_db']:+.3f} dB, "
                 f"fixed {worst['fixed_ua']:+.3f} uA, steered {worst['steered_ua']:+.3f} uA, "
                 f"fold {worst['fold_ua']:+.3f} uA, pair {worst['pair_ua']:+.3f} uA, "
                 f"sink {worst['sink_ua']:+.3f} uA, rest {worst['rest_ua']:+.3f} uA")
    largest = max(abs(values["kcl_ua"]) for _, values in rows)
    lines.append(f"largest kcl residual: {largest:.3f} uA (limit {KCL_LIMIT_UA} uA)")
    failures = [f"sample {seed}: kcl residual {values['kcl_ua']:+.3f} uA exceeds {KCL_LIMIT_UA} uA"
                for seed, values in rows if abs(values["kcl_ua"]) > KCL_LIMIT_UA]
    return lines, failures


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, corner, samples = argv[1], argv[2], argv[3]
    try:
        count = int(samples)
    except ValueError:
        print(f"mismatch_shares: failed: {samples!r} is not a sample count", file=sys.stderr)
        return 1
    rows, failures = collect(folder, corner, count)

    # the table is still printed over the samples left, and the run fails
    print(f"table over {len(rows)} of {count} samples", flush=True)
    try:
        lines, kcl_failures = table(rows)
        print("\n".join(lines), flush=True)
        failures += kcl_failures
    except MeasureError as error:
        failures.append(str(error))
    for failure in failures:
        print(f"mismatch_shares: failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
