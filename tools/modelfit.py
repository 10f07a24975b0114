"""Parameters of the real-number model from block-bench tables."""

import math
import random
from dataclasses import dataclass

from rfmeas import MeasureError


def read_sweep(text, columns):
    """Table written by wrdata with wr_singlescale and wr_vecnames, any scale."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError("sweep table has no data")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"sweep table lacks {', '.join(missing)}")
    index = {name: header.index(name) for name in [header[0], *columns]}
    table = {name: [] for name in index}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"sweep line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"sweep line {number} is not numeric: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"sweep line {number} is not finite")
        for name, column in index.items():
            table[name].append(values[column])
    table["scale"] = table[header[0]]
    return table


def interpolate(xs, ys, x):
    """Cubic through the four samples around x on an ascending grid, linear at the ends."""
    if len(xs) < 2 or len(xs) != len(ys):
        raise MeasureError("interpolation needs two or more samples")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise MeasureError("interpolation grid is not ascending")
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside the table ({xs[0]:g} to {xs[-1]:g})")
    i = max(0, min(len(xs) - 2, next(k for k in range(len(xs) - 1) if x <= xs[k + 1])))
    if i == 0 or i >= len(xs) - 2:
        share = (x - xs[i]) / (xs[i + 1] - xs[i])
        return ys[i] + share * (ys[i + 1] - ys[i])
    total = 0.0
    points = range(i - 1, i + 3)
    for j in points:
        weight = 1.0
        for m in points:
            if m != j:
                weight *= (x - xs[m]) / (xs[j] - xs[m])
        total += weight * ys[j]
    return total


def solve_linear(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    n = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(n):
        pivot = max(range(column, n), key=lambda r: abs(rows[r][column]))
        if rows[pivot][column] == 0:
            raise MeasureError("singular system in the fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(n):
            if r != column:
                factor = rows[r][column] / rows[column][column]
                for k in range(column, n + 1):
                    rows[r][k] -= factor * rows[column][k]
    return [rows[i][n] / rows[i][i] for i in range(n)]


def least_squares(rows, values):
    """Coefficients c minimising the sum of (rows . c - values)^2."""
    if len(rows) < len(rows[0]):
        raise MeasureError(f"{len(rows)} points cannot fit {len(rows[0])} coefficients")
    size = len(rows[0])
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    # scale the columns, whose units differ by many decades
    scale = [math.sqrt(normal[i][i]) or 1.0 for i in range(size)]
    normal = [[normal[i][j] / (scale[i] * scale[j]) for j in range(size)] for i in range(size)]
    right = [right[i] / scale[i] for i in range(size)]
    return [c / s for c, s in zip(solve_linear(normal, right), scale)]


# squarer devices

@dataclass
class Shape:
    beta: float
    threshold: float
    theta: float
    edge: float


def drain_current(shape, gate, threshold=None):
    """Square law with a weak-inversion edge and a mobility term, as in the model."""
    threshold = shape.threshold if threshold is None else threshold
    x = (gate - threshold) / shape.edge
    soft = x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))
    overdrive = shape.edge * soft
    return shape.beta / 2 * overdrive ** 2 / (1 + shape.theta * overdrive)


def fit_shape(volts, currents, start=Shape(6e-3, 0.25, 0.0, 0.05), iterations=200):
    """Levenberg-Marquardt fit of the device law to one device's sweep."""
    if len(volts) != len(currents) or len(volts) < 8:
        raise MeasureError("the device fit needs eight or more points")
    names = ("beta", "threshold", "theta", "edge")

    def cost(shape):
        return sum((drain_current(shape, v) - i) ** 2 for v, i in zip(volts, currents))

    shape = start
    best = cost(shape)
    damping = 1e-3
    for _ in range(iterations):
        jacobian, residual = [], []
        for v, i in zip(volts, currents):
            base = drain_current(shape, v)
            row = []
            for name in names:
                value = getattr(shape, name)
                step = 1e-6 * max(abs(value), 1e-3)
                moved = Shape(**{**shape.__dict__, name: value + step})
                row.append((drain_current(moved, v) - base) / step)
            jacobian.append(row)
            residual.append(i - base)
        normal = [[sum(r[a] * r[b] for r in jacobian) for b in range(4)] for a in range(4)]
        gradient = [sum(r[a] * e for r, e in zip(jacobian, residual)) for a in range(4)]
        improved = False
        while damping < 1e12:
            damped = [[normal[a][b] * (1 + damping if a == b else 1) for b in range(4)] for a in range(4)]
            try:
                delta = solve_linear(damped, gradient)
            except MeasureError:
                damping *= 10
                continue
            trial = Shape(*(getattr(shape, name) + d for name, d in zip(names, delta)))
            if trial.edge > 0 and trial.beta > 0 and cost(trial) < best:
                relative = (best - cost(trial)) / best
                shape, best = trial, cost(trial)
                damping /= 3
                improved = True
                break
            damping *= 5
        if not improved or relative < 1e-12:
            break
    return shape


def threshold_for(shape, gate, current):
    """The threshold that gives exactly this current at this gate voltage."""
    if current <= 0:
        raise MeasureError(f"device current {current:g} A is not positive")
    low, high = gate - 2.0, gate + 2.0
    if not drain_current(shape, gate, high) < current < drain_current(shape, gate, low):
        raise MeasureError(f"no threshold gives {current:g} A at {gate:g} V")
    for _ in range(200):
        middle = (low + high) / 2
        if drain_current(shape, gate, middle) > current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sine_mean(function, center, amplitude, samples=64):
    """Mean of function over one period of center + amplitude * sin."""
    return sum(function(center + amplitude * math.sin(2 * math.pi * (k + 0.5) / samples))
               for k in range(samples)) / samples


def gate_loss(function, center, amplitude, rise):
    """Share of the gate amplitude that gives the rectified rise measured at rf."""
    def rise_at(share):
        return sine_mean(function, center, share * amplitude) - function(center)

    if rise <= 0:
        raise MeasureError(f"rectified rise {rise:g} A is not positive")
    low, high = 0.5, 1.5
    if not rise_at(low) < rise < rise_at(high):
        raise MeasureError(f"the rf rise {rise:g} A lies outside half to one and a half of the gate amplitude")
    for _ in range(100):
        middle = (low + high) / 2
        if rise_at(middle) < rise:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# integrator

def crossing(volts, load, supply):
    """Voltage where load(v) meets supply(v), one rising and one falling in v.

    volts is an ascending grid on which both functions are known.
    """
    if len(volts) < 2:
        raise MeasureError(f"{len(volts)} points are too few to find a crossing")
    differences = [supply(v) - load(v) for v in volts]
    for (v0, d0), (v1, d1) in zip(zip(volts, differences), zip(volts[1:], differences[1:])):
        if d0 == 0:
            return v0
        if d0 * d1 < 0:
            low, high = v0, v1
            for _ in range(100):
                middle = (low + high) / 2
                if (supply(middle) - load(middle)) * d0 > 0:
                    low = middle
                else:
                    high = middle
            return (low + high) / 2
    raise MeasureError(f"the curves do not cross between {volts[0]:g} and {volts[-1]:g} V")


@dataclass
class Static:
    offset: float
    conductance: float
    curvature: float
    common: float
    cross: float


def fit_static(points, common_zero):
    """Held current of the integrator by least squares over operating points held by the bench:
    I = offset + common*d + (conductance + cross*d)*V + curvature*V^2, with d = Icm - Icm0.

    points are (vout, icm, current).
    """
    if len(points) < 8:
        raise MeasureError("the static fit needs eight or more points")
    rows = [(1.0, v, v * v, icm - common_zero, v * (icm - common_zero)) for v, icm, _ in points]
    offset, conductance, curvature, common, cross = least_squares(rows, [i for _, _, i in points])
    if conductance <= 0:
        raise MeasureError(f"the integrator's static conductance {conductance:g} A/V is not positive")
    return Static(offset, conductance, curvature, common, cross)


def static_current(static, vout, icm, common_zero):
    change = icm - common_zero
    return (static.offset + static.common * change + (static.conductance + static.cross * change) * vout
            + static.curvature * vout ** 2)


def fit_line(xs, ys):
    """Slope and intercept of the least-squares line."""
    slope_intercept = least_squares([(x, 1.0) for x in xs], ys)
    return slope_intercept[0], slope_intercept[1]


def integration_capacitance(frequencies, magnitudes, conductance):
    """C of an integrator |H| = 1/|G + j 2 pi f C|, the median over the frequencies given."""
    values = []
    for f, m in zip(frequencies, magnitudes):
        if f <= 0 or m <= 0:
            raise MeasureError(f"unusable response {m:g} at {f:g} Hz")
        excess = 1 / (m * m) - conductance ** 2
        if excess <= 0:
            raise MeasureError(f"|H| at {f:g} Hz exceeds the static transimpedance")
        values.append(math.sqrt(excess) / (2 * math.pi * f))
    if len(values) < 3:
        raise MeasureError("the integration capacitance needs three or more frequencies")
    values.sort()
    return values[len(values) // 2]


def corner(frequencies, magnitudes):
    """Low-frequency value and the frequency where |H| first falls 3 dB under it."""
    if len(frequencies) < 2 or any(m <= 0 for m in magnitudes):
        raise MeasureError("the corner needs two or more positive magnitudes")
    low = magnitudes[0]
    edge = low / math.sqrt(2)
    for (f0, m0), (f1, m1) in zip(zip(frequencies, magnitudes), zip(frequencies[1:], magnitudes[1:])):
        if m0 >= edge > m1:
            share = math.log(m0 / edge) / math.log(m0 / m1)
            return low, f0 * (f1 / f0) ** share
    raise MeasureError(f"the response stays within 3 dB up to {frequencies[-1]:g} Hz")


def guard_floor(vouts, currents, held, detect):
    """VOUT under which the sign guard holds the loop, from a sweep of VOUT downwards.

    currents are the bench currents that hold each VOUT and held(v) the same
    without the guard; the guard has turned on where their difference first
    exceeds detect.
    """
    if len(vouts) != len(currents) or len(vouts) < 3:
        raise MeasureError("the guard sweep needs three or more points")
    if any(b >= a for a, b in zip(vouts, vouts[1:])):
        raise MeasureError("the guard sweep must run downwards in VOUT")
    for v, i in zip(vouts, currents):
        if held(v) - i > detect:
            if v == vouts[0]:
                raise MeasureError(f"the guard is on at the sweep's start ({v:g} V)")
            return v
    raise MeasureError(f"the guard does not turn on down to {vouts[-1]:g} V")


# readings

def settled_mean(first, second, half_window, tau):
    """Window mean and its residual in dB over tau from the two half-window means."""
    mean = (first + second) / 2
    if mean <= 0:
        raise MeasureError(f"model VOUT is not positive ({mean:g} V)")
    drift = (second - first) / half_window
    final = mean + drift * tau
    if final <= 0:
        raise MeasureError("extrapolated model VOUT is not positive")
    return mean, 20 * math.log10(final / mean)


def agreement_db(model, transistors):
    """Largest |20 log10(model/transistor)| over the levels, and its index."""
    if len(model) != len(transistors) or not model:
        raise MeasureError("the agreement needs one model and one transistor value per level")
    errors = []
    for m, t in zip(model, transistors):
        if m <= 0 or t <= 0:
            raise MeasureError(f"cannot compare {m:g} V with {t:g} V")
        errors.append(abs(20 * math.log10(m / t)))
    worst = max(range(len(errors)), key=lambda k: errors[k])
    return errors[worst], worst


def multitone(level, count, spacing, center, seed):
    """Equal tones of random phase whose power equals a CW tone of this peak."""
    if count < 1:
        raise MeasureError("a record needs one or more tones")
    generator = random.Random(seed)
    amplitude = level / math.sqrt(count)
    first = center - (count - 1) / 2 * spacing
    return [(amplitude, first + k * spacing, generator.uniform(0, 2 * math.pi)) for k in range(count)]
