"""Readings of the detector output from ngspice waveforms."""

import math
import re
from dataclasses import dataclass

MAX_RESIDUAL_DB = 0.02
# how much slower than the guessed loop time constant the drift of runs that
# forget their preset may be before they count as still drifting
SLOW_TRANSIENT = 10
MIN_CYCLES = 100

# A part with a negative offset rests at the sign guard's threshold at no
# input (u near -3 mV); the negative branch proper sits at a rail.
GUARD_FLOOR = -0.05


class MeasureError(Exception):
    pass


class OffBranch(MeasureError):
    """A run that ends off the positive branch, with its last window mean."""

    def __init__(self, message, value):
        super().__init__(message)
        self.value = value


@dataclass
class Window:
    start: float
    middle: float
    stop: float


@dataclass
class Run:
    mean: float
    drift: float
    extra: dict


@dataclass
class Reading:
    vout: float
    residual_db: float
    runs: int
    run: Run = None


def rf_window(stop, period, cycles):
    """Last whole periods before stop, split into two equal halves."""
    if cycles < 2 or cycles % 2:
        raise MeasureError(f"window needs an even number of periods, got {cycles}")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period}")
    start = stop - cycles * period
    if start <= 0:
        raise MeasureError("window starts before the run")
    return Window(start, start + cycles // 2 * period, stop)


def read_wrdata(text, columns):
    """Table written by wrdata with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("waveform file is empty")
    header = lines[0].split()
    if header[0] != "time":
        raise MeasureError(f"waveform header does not start with time: {lines[0]!r}")
    index = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"waveform lacks column {name}")
        index[name] = header.index(name)
    table = {name: [] for name in ["time", *columns]}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"waveform line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"waveform line {number} is not numeric: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"waveform line {number} is not finite")
        table["time"].append(values[0])
        for name in columns:
            table[name].append(values[index[name]])
    time = table["time"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError("waveform time is not monotonic")
    return table


def read_values(text, names):
    """Named values printed as 'name = number', every one of them required."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{line.strip()!r} is not numeric") from None
    missing = sorted(set(names) - set(values))
    if missing:
        raise MeasureError(f"operating point lacks {', '.join(missing)}")
    return values


def read_drive_point(text):
    """Operating point under a dc gate drive, checked for its branch and level."""
    point = read_values(text, ("vout", "vd", "target", "intp", "intn", "vgp", "foldi", "foldr"))
    if abs(point["vd"] - point["target"]) > 0.01 * point["target"] + 1e-4:
        raise MeasureError(f"dc drive reached {point['vd']:g} V of {point['target']:g} V")
    floor = 0.25 * point["vd"] if point["target"] > 0 else GUARD_FLOOR
    if point["vout"] < floor:
        raise MeasureError(f"operating point is on the negative branch (VOUT {point['vout']:g} V)")
    return point


def _value_at(time, values, t):
    for i in range(1, len(time)):
        if time[i] >= t:
            span = time[i] - time[i - 1]
            if span == 0:
                return values[i]
            share = (t - time[i - 1]) / span
            return values[i - 1] + share * (values[i] - values[i - 1])
    raise MeasureError(f"no sample at {t:g} s")


def mean_between(time, values, start, stop):
    """Trapezoidal mean over [start, stop], interpolating at both edges."""
    if not time or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    stop = min(stop, time[-1])
    points = [(start, _value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, _value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def peak_between(time, values, start, stop):
    inside = [abs(v) for t, v in zip(time, values) if start <= t <= stop]
    if not inside:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return max(inside)


def read_run(table, window, stop, check_vout=True):
    """Mean VOUT over the window and its drift, from a finished run."""
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"run ended early at {time[-1]:g} s of {stop:g} s")
    vout = table["vout"]
    first = mean_between(time, vout, window.start, window.middle)
    second = mean_between(time, vout, window.middle, window.stop)
    mean = (first + second) / 2
    if check_vout and mean <= 0:
        raise MeasureError(f"VOUT is negative ({mean:g} V): the loop is not on its positive branch")
    drift = (second - first) / (window.middle - window.start)
    return Run(mean, drift, {})


def residual_db(mean, drift, tau):
    """Distance in dB from the window mean to the extrapolated equilibrium."""
    final = mean + drift * tau
    if final <= 0 or mean <= 0:
        raise MeasureError("extrapolated equilibrium is not positive")
    return 20 * math.log10(final / mean)


def drift_line(runs):
    """Least-squares line drift = (final - mean) / tau through the runs."""
    if len(runs) < 2:
        raise MeasureError("the drift line needs at least two runs")
    n = len(runs)
    mean_m = sum(run.mean for run in runs) / n
    mean_d = sum(run.drift for run in runs) / n
    smm = sum((run.mean - mean_m) ** 2 for run in runs)
    if smm == 0:
        raise MeasureError("the runs gave the same window mean")
    slope = sum((run.mean - mean_m) * (run.drift - mean_d) for run in runs) / smm
    if slope >= 0:
        raise MeasureError(f"runs imply a non-positive loop time constant (slope {slope:g} per s)")
    tau = -1 / slope
    final = mean_m + mean_d * tau
    return final, tau


class StillDrifting(MeasureError):
    """The runs still drift at the window, after every preset that was tried."""


def settled_before_window(presets, runs, follow=0.05):
    """True when the window means no longer follow the presets.

    A fast loop forgets its preset before the window opens, so what drift is
    left is ripple and the drift line through such runs has no meaning.
    """
    if len(runs) < 2:
        return False
    moved = abs(presets[-1] - presets[0])
    spread = max(run.mean for run in runs) - min(run.mean for run in runs)
    return moved > 0 and spread <= follow * moved


def settle(run_at, first_preset, tau_guess, max_runs=5, target_db=MAX_RESIDUAL_DB / 2, forgets=False):
    """Presets stepped onto the equilibrium until the residual drift is small.

    run_at(preset) returns a Run. A first run that has all but stopped is
    read alone. Otherwise the second preset is the first run's mean
    plus its drift times tau_guess. Each later step moves the preset by the
    distance from the last window mean to the equilibrium of the line through
    the last two runs' (mean, drift), scaled by how far the last two window
    means followed their presets. The reading is the window mean of the run
    closest to that equilibrium, and it fails above MAX_RESIDUAL_DB.
    forgets says that the settling time is several tau_guess, so that no
    preset moves the window mean and a first run within target_db on
    tau_guess is read alone.
    """
    if max_runs < 2:
        raise MeasureError("the secant needs at least two runs")
    presets = [first_preset]
    runs = [run_at(first_preset)]

    # a first run from a good preset whose drift over twice the guessed time
    # constant moves it by under half the target needs no second run
    alone = residual_db(runs[0].mean, runs[0].drift, 2 * tau_guess)
    if abs(alone) <= target_db / 2:
        return Reading(runs[0].mean, alone, 1, runs[0])
    if forgets:
        alone = residual_db(runs[0].mean, runs[0].drift, tau_guess)
        if abs(alone) <= target_db:
            return Reading(runs[0].mean, alone, 1, runs[0])
    preset = runs[0].mean + runs[0].drift * tau_guess
    if preset == first_preset:
        preset = 1.01 * first_preset
    while True:
        presets.append(preset)
        runs.append(run_at(preset))
        # the drift is not linear in the mean far from equilibrium, so the
        # last two runs set the line once there are more
        forgotten = False
        try:
            final, tau = drift_line(runs[-2:])
        except MeasureError:
            try:
                final, tau = drift_line(runs)
            except MeasureError:
                if not settled_before_window(presets, runs):
                    raise
                forgotten, tau = True, tau_guess
        # Runs that forget their preset yet drift alike follow a slower
        # transient than the loop's own, and the line through them would
        # step the preset far off.
        if forgets and not forgotten and tau > SLOW_TRANSIENT * tau_guess:
            raise StillDrifting(f"runs drift alike on a time constant of {tau:.3g} s, more than "
                                f"{SLOW_TRANSIENT} times the loop's {tau_guess:.3g} s")
        residual, best = min(((residual_db(run.mean, run.drift, tau), run) for run in runs),
                             key=lambda pair: abs(pair[0]))
        # no preset moves runs that forget it, so the best of them is final
        if forgotten:
            if abs(residual) > MAX_RESIDUAL_DB:
                raise StillDrifting("runs settle to one mean before the window whatever the preset, "
                                    "yet still drift there")
            break
        if abs(residual) <= target_db or len(runs) >= max_runs:
            break
        # the window mean follows the preset only in part where the loop is fast
        follow = 1.0
        if presets[-1] != presets[-2]:
            follow = (runs[-1].mean - runs[-2].mean) / (presets[-1] - presets[-2])
        # A window mean that moves against the preset in runs that forget it
        # rides on a common-mode ring-down, which no preset settles.
        if forgets and follow < 0:
            raise StillDrifting(f"window means move against the preset (follow {follow:.3g}) "
                                f"and still drift {residual:+.3f} dB")
        follow = min(max(follow, 0.05), 1.5)
        preset = presets[-1] + (final - runs[-1].mean) / follow
    if abs(residual) > MAX_RESIDUAL_DB:
        raise StillDrifting(f"residual drift {residual:+.3f} dB exceeds {MAX_RESIDUAL_DB} dB after {len(runs)} runs")
    return Reading(best.mean, residual, len(runs), best)


def db(ratio):
    if ratio <= 0:
        raise MeasureError(f"cannot take dB of {ratio:g}")
    return 20 * math.log10(ratio)


def line_deviation_db(levels, readings):
    """Least-squares line VOUT = a*V + b, and the largest |dB| from it."""
    if len(levels) != len(readings) or len(levels) < 3:
        raise MeasureError("the fit needs at least three levels with one reading each")
    n = len(levels)
    mean_x = sum(levels) / n
    mean_y = sum(readings) / n
    sxx = sum((x - mean_x) ** 2 for x in levels)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(levels, readings))
    slope = sxy / sxx
    offset = mean_y - slope * mean_x
    deviations = [abs(db(y / (slope * x + offset))) for x, y in zip(levels, readings)]
    return slope, offset, max(deviations)


def spread_db(readings):
    if not readings:
        raise MeasureError("no readings")
    return db(max(readings) / min(readings))


def worst_abs(values):
    if not values:
        raise MeasureError("no values")
    return max(abs(value) for value in values)


# start-up

STARTUP_BAND_DB = 1.0
MAX_EXTRAPOLATION_DB = 0.1
# window means closer than this share of the value are taken as equal
STILL = 1e-4


@dataclass
class Settling:
    value: float
    extrapolation_db: float
    settle: float
    lowest: float


def cycle_means(time, values, period):
    """Mean over the preceding period, at every sample from time[0] + period on."""
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period}")
    if not time or time[-1] - time[0] < period:
        raise MeasureError("run is shorter than one period")
    area = [0.0]
    for i in range(1, len(time)):
        area.append(area[-1] + (time[i] - time[i - 1]) * (values[i] + values[i - 1]) / 2)

    def area_at(t, hint):
        while time[hint + 1] < t:
            hint += 1
        span = time[hint + 1] - time[hint]
        share = (t - time[hint]) / span if span else 0.0
        value = values[hint] + share * (values[hint + 1] - values[hint])
        return area[hint] + (t - time[hint]) * (values[hint] + value) / 2, hint

    times, means = [], []
    hint = 0
    for i, t in enumerate(time):
        if t < time[0] + period:
            continue
        earlier, hint = area_at(t - period, hint)
        times.append(t)
        means.append((area[i] - earlier) / period)
    return times, means


def settled_value(time, values, stop, window):
    """Mean of the last window, and the dB still to come on a geometric tail.

    Three windows end at stop. Their steps must shrink with one sign, and
    what the series still adds must stay within MAX_EXTRAPOLATION_DB.
    """
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"run ended early at {time[-1]:g} s of {stop:g} s")
    means = [mean_between(time, values, stop - (3 - k) * window, stop - (2 - k) * window) for k in range(3)]
    value = means[2]
    if value <= 0:
        raise OffBranch(f"settled VOUT is not positive ({value:g} V): the loop is not on its positive branch", value)
    first, second = means[1] - means[0], means[2] - means[1]
    if abs(second) <= STILL * value:
        return value, 0.0
    ratio = second / first if first else math.inf
    if not 0 < ratio < 1:
        raise MeasureError(f"output has not settled: window means {means[0]:g}, {means[1]:g}, {means[2]:g} V")
    extrapolation = db((value + second * ratio / (1 - ratio)) / value)
    if abs(extrapolation) > MAX_EXTRAPOLATION_DB:
        raise MeasureError(f"settled value lies {extrapolation:+.3f} dB beyond the last window, more than "
                           f"{MAX_EXTRAPOLATION_DB} dB")
    return value, extrapolation


def settling(table, period, event, stop, window):
    """Time from the event until VOUT, averaged over one period, stays within
    STARTUP_BAND_DB of its settled value."""
    time, vout = table["time"], table["vout"]
    value, extrapolation = settled_value(time, vout, stop, window)
    low, high = value * 10 ** (-STARTUP_BAND_DB / 20), value * 10 ** (STARTUP_BAND_DB / 20)
    times, means = cycle_means(time, vout, period)
    outside = [t for t, mean in zip(times, means) if t >= event and not low <= mean <= high]
    last = max(outside, default=event)
    if last > stop - 3 * window:
        raise MeasureError(f"output leaves the {STARTUP_BAND_DB:g} dB band at {last:g} s, inside the settled windows")
    return Settling(value, extrapolation, last - event, min(means))
