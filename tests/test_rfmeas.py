import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import rfmeas
from rfmeas import MeasureError, Run

CASES = ROOT / "tests" / "cases"


def waveform(stop, step, function):
    count = int(round(stop / step))
    lines = [" time vout idd rfin"]
    for index in range(count + 1):
        t = index * step
        lines.append(f" {t:.9e} {function(t):.9e} 7.6e-04 {0.1 * math.sin(2 * math.pi * 2e9 * t):.9e}")
    return "\n".join(lines) + "\n"


# window

def test_window_holds_whole_periods():
    window = rfmeas.rf_window(200e-9, 0.5e-9, 100)
    assert window.stop == pytest.approx(200e-9)
    assert window.start == pytest.approx(150e-9)
    assert window.middle == pytest.approx(175e-9)


@pytest.mark.parametrize("cycles", [0, 101])
def test_window_rejects_odd_or_empty(cycles):
    with pytest.raises(MeasureError):
        rfmeas.rf_window(200e-9, 0.5e-9, cycles)


def test_window_longer_than_run_fails():
    with pytest.raises(MeasureError, match="before the run"):
        rfmeas.rf_window(40e-9, 0.5e-9, 100)


# mean and drift

def test_mean_and_drift_of_known_signal():
    drift = 2e4
    ripple = lambda t: 0.05 * math.sin(2 * math.pi * 2e9 * t)
    text = waveform(200e-9, 12.5e-12, lambda t: 0.1 + drift * (t - 175e-9) + ripple(t))
    table = rfmeas.read_wrdata(text, ["vout", "idd", "rfin"])
    run = rfmeas.read_run(table, rfmeas.rf_window(200e-9, 0.5e-9, 100), 200e-9)
    assert run.mean == pytest.approx(0.1, abs=2e-5)
    assert run.drift == pytest.approx(drift, rel=0.01)


def test_falling_output_gives_negative_drift():
    text = waveform(200e-9, 25e-12, lambda t: 0.1 - 1e4 * t)
    table = rfmeas.read_wrdata(text, ["vout"])
    run = rfmeas.read_run(table, rfmeas.rf_window(200e-9, 0.5e-9, 100), 200e-9)
    assert run.drift == pytest.approx(-1e4, rel=1e-3)


def test_mean_interpolates_between_samples():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 0.0]
    assert rfmeas.mean_between(time, values, 0.5, 1.5) == pytest.approx(0.75)


def test_peak_of_rfin():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.1, -0.3, 0.2, 0.5]
    assert rfmeas.peak_between(time, values, 0.5, 2.5) == pytest.approx(0.3)
    assert rfmeas.peak_between(time, list(reversed(values)), 0.5, 2.5) == pytest.approx(0.3)


# failed runs

def read_case(name):
    return rfmeas.read_wrdata((CASES / name).read_text(), ["vout", "idd", "rfin"])


def test_run_cut_short_fails():
    table = read_case("run_cut_short.dat")
    with pytest.raises(MeasureError, match="ended early"):
        rfmeas.read_run(table, rfmeas.Window(50e-9, 100e-9, 150e-9), 200e-9)


def test_negative_branch_run_fails():
    table = read_case("run_negative_branch.dat")
    with pytest.raises(MeasureError, match="negative"):
        rfmeas.read_run(table, rfmeas.Window(100e-9, 150e-9, 200e-9), 200e-9)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="not numeric"):
        read_case("run_garbled.dat")


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="lacks column idd"):
        read_case("run_missing_column.dat")


def test_empty_waveform_fails():
    with pytest.raises(MeasureError, match="empty"):
        rfmeas.read_wrdata("", ["vout"])


def test_short_line_fails():
    with pytest.raises(MeasureError, match="fields"):
        rfmeas.read_wrdata(" time vout\n 0 0.1\n 1e-9\n", ["vout"])


# operating point under a dc drive

def test_drive_point_at_no_input():
    point = rfmeas.read_drive_point((CASES / "drive_zero.txt").read_text())
    assert point["intp"] == pytest.approx(0.33252554601)
    assert point["intn"] == pytest.approx(0.33251463284)
    assert point["vout"] == pytest.approx(1.6253e-5, rel=1e-3)


def test_drive_point_held_by_the_guard():
    point = rfmeas.read_drive_point((CASES / "drive_guard.txt").read_text())
    assert point["vout"] == pytest.approx(-8.42838e-3)
    assert point["intp"] < point["intn"]


def test_drive_point_at_200_mv():
    point = rfmeas.read_drive_point((CASES / "drive_200mv.txt").read_text())
    assert point["vout"] == pytest.approx(0.1828)
    assert point["vgp"] == pytest.approx(0.6087)


@pytest.mark.parametrize("case, message", [
    ("drive_negative.txt", "negative branch"),
    ("drive_200mv_low_branch.txt", "negative branch"),
    ("drive_short.txt", "reached"),
    ("drive_missing.txt", "lacks intp"),
    ("drive_garbled.txt", "not numeric"),
])
def test_drive_point_failures(case, message):
    with pytest.raises(MeasureError, match=message):
        rfmeas.read_drive_point((CASES / case).read_text())


# secant on the preset

def first_order_loop(final, tau, settle=150e-9, half=25e-9):
    """Window mean and drift of a first-order loop started at the preset."""
    calls = []

    def run_at(preset):
        calls.append(preset)
        def value(t):
            return final + (preset - final) * math.exp(-t / tau)
        def mean(a, b):
            return final + (preset - final) * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)
        first = mean(settle, settle + half)
        second = mean(settle + half, settle + 2 * half)
        return Run((first + second) / 2, (second - first) / half, {})
    return run_at, calls


@pytest.mark.parametrize("start", [0.8, 1.2])
def test_secant_reaches_equilibrium_from_either_side(start):
    final = 0.0166
    run_at, calls = first_order_loop(final, 300e-9)
    reading = rfmeas.settle(run_at, start * final, 100e-9)
    assert reading.vout == pytest.approx(final, rel=0.002)
    assert abs(reading.residual_db) <= rfmeas.MAX_RESIDUAL_DB
    assert len(calls) <= 4


def test_drift_line_of_known_loop():
    runs = [Run(0.09, (0.1 - 0.09) / 300e-9, {}), Run(0.105, (0.1 - 0.105) / 300e-9, {}), Run(0.0995, (0.1 - 0.0995) / 300e-9, {})]
    final, tau = rfmeas.drift_line(runs)
    assert final == pytest.approx(0.1)
    assert tau == pytest.approx(300e-9)
    final, tau = rfmeas.drift_line(list(reversed(runs)))
    assert final == pytest.approx(0.1)


def test_drift_line_rejects_one_run():
    with pytest.raises(MeasureError, match="two runs"):
        rfmeas.drift_line([Run(0.1, 0.0, {})])


def test_secant_residual_sign_follows_drift():
    run_at, _ = first_order_loop(0.1, 300e-9)
    low = rfmeas.residual_db(0.09, 1e5, 100e-9)
    high = rfmeas.residual_db(0.11, -1e5, 100e-9)
    assert low > 0 > high


def test_secant_gives_up_after_its_runs():
    run_at, calls = first_order_loop(0.0166, 3e-6)
    with pytest.raises(MeasureError, match="exceeds"):
        rfmeas.settle(run_at, 0.5 * 0.0166, 1e-9, max_runs=2)
    assert len(calls) == 2


def test_secant_rejects_growing_runs():
    def run_at(preset):
        return Run(preset, 1e4 * preset, {})
    with pytest.raises(MeasureError, match="non-positive"):
        rfmeas.settle(run_at, 0.1, 100e-9)


def test_secant_accepts_runs_settled_before_the_window():
    # both runs land on 0.1 V whatever the preset, with ripple for drift
    drifts = iter([2e3, 5e3])

    def run_at(preset):
        return Run(0.1 + 1e-7 * preset, next(drifts), {})
    reading = rfmeas.settle(run_at, 0.09, 50e-9)
    assert reading.vout == pytest.approx(0.1, rel=1e-5)
    assert reading.runs == 2


def test_secant_rejects_settled_runs_with_a_large_drift():
    drifts = iter([2e5, 5e5, 5e5, 5e5])

    def run_at(preset):
        return Run(0.1 + 1e-7 * preset, next(drifts), {})
    with pytest.raises(rfmeas.StillDrifting, match="still drift"):
        rfmeas.settle(run_at, 0.09, 50e-9)


# figures that pick a worst

def test_line_fit_finds_the_bent_level_in_either_order():
    levels = [0.02, 0.0356, 0.0632, 0.1125, 0.2]
    readings = [0.83 * level for level in levels]
    readings[0] *= 10 ** (1 / 20)
    _, _, deviation = rfmeas.line_deviation_db(levels, readings)
    reversed_deviation = rfmeas.line_deviation_db(list(reversed(levels)), list(reversed(readings)))[2]
    assert deviation == pytest.approx(reversed_deviation)
    assert 0.5 < deviation < 1.0


def test_line_fit_of_a_straight_line():
    levels = [0.02, 0.0356, 0.0632, 0.1125, 0.2]
    slope, offset, deviation = rfmeas.line_deviation_db(levels, [0.83 * level + 0.001 for level in levels])
    assert slope == pytest.approx(0.83)
    assert offset == pytest.approx(0.001)
    assert deviation == pytest.approx(0.0, abs=1e-9)


def test_line_fit_needs_matching_lists():
    with pytest.raises(MeasureError):
        rfmeas.line_deviation_db([0.02, 0.2], [0.01])


@pytest.mark.parametrize("readings", [[0.1, 0.2], [0.2, 0.1]])
def test_spread_in_either_order(readings):
    assert rfmeas.spread_db(readings) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("values", [[0.3, -0.7, 0.1], [0.1, -0.7, 0.3], [-0.7, 0.3, 0.1]])
def test_worst_abs_in_any_order(values):
    assert rfmeas.worst_abs(values) == pytest.approx(0.7)


def test_db_of_negative_fails():
    with pytest.raises(MeasureError):
        rfmeas.db(-1.0)


# two tones read over whole beats

def two_tone_ripple(t):
    beat = 100e-9
    return 0.083 * (1 + 0.11 * math.cos(2 * math.pi * t / beat + 0.3))


def test_half_beat_shift_does_not_move_the_reading():
    text = waveform(400e-9, 50e-12, two_tone_ripple)
    table = rfmeas.read_wrdata(text, ["vout"])
    time, vout = table["time"], table["vout"]
    whole = rfmeas.mean_between(time, vout, 150e-9, 350e-9)
    shifted = rfmeas.mean_between(time, vout, 100e-9, 300e-9)
    assert abs(rfmeas.db(shifted / whole)) < 0.02
    assert whole == pytest.approx(0.083, rel=1e-4)


def test_half_beat_window_would_move_the_reading():
    text = waveform(400e-9, 50e-12, two_tone_ripple)
    table = rfmeas.read_wrdata(text, ["vout"])
    time, vout = table["time"], table["vout"]
    half = rfmeas.mean_between(time, vout, 150e-9, 200e-9)
    assert abs(rfmeas.db(half / 0.083)) > 0.1


# start-up settling

CARRIER = 100e6


def startup_table(function, stop=12e-6, step=0.5e-9):
    count = int(round(stop / step))
    time = [index * step for index in range(count + 1)]
    ripple = lambda t: 2e-3 * math.sin(2 * math.pi * 2 * CARRIER * t)
    return {"time": time, "vout": [function(t) + ripple(t) for t in time]}


def test_cycle_means_remove_the_ripple():
    table = startup_table(lambda t: 0.0116, stop=1e-6)
    times, means = rfmeas.cycle_means(table["time"], table["vout"], 1 / CARRIER)
    assert times[0] == pytest.approx(1 / CARRIER)
    assert max(abs(mean - 0.0116) for mean in means) < 1e-6


def test_cycle_means_follow_a_ramp_one_half_period_late():
    table = startup_table(lambda t: 1e3 * t, stop=1e-6)
    times, means = rfmeas.cycle_means(table["time"], table["vout"], 1 / CARRIER)
    assert means[-1] == pytest.approx(1e3 * (times[-1] - 0.5 / CARRIER), abs=1e-5)


def test_settling_of_a_first_order_rise():
    tau, final = 1e-6, 0.0116
    table = startup_table(lambda t: final * (1 - math.exp(-t / tau)))
    result = rfmeas.settling(table, 1 / CARRIER, 0.0, 12e-6, 0.5e-6)
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20))) + 0.5 / CARRIER
    assert result.settle == pytest.approx(expected, rel=0.01)
    assert result.value == pytest.approx(final, rel=1e-3)
    assert abs(result.extrapolation_db) < 0.01


def test_settling_from_above_and_from_a_later_event():
    tau, final, event = 1e-6, 0.0116, 2e-6
    def fall(t):
        return 0.26 if t < event else final * (1 + 2 * math.exp(-(t - event) / tau))
    result = rfmeas.settling(startup_table(fall), 1 / CARRIER, event, 12e-6, 0.5e-6)
    expected = tau * math.log(2 / (10 ** (1 / 20) - 1))
    assert result.settle == pytest.approx(expected, rel=0.01)


def test_settling_reports_the_lowest_cycle_mean():
    def dip(t):
        return -0.01 * math.exp(-t / 0.2e-6) + 0.0116 * (1 - math.exp(-t / 1e-6))
    result = rfmeas.settling(startup_table(dip), 1 / CARRIER, 0.0, 12e-6, 0.5e-6)
    assert -0.01 < result.lowest < -0.005


def test_settling_on_the_negative_branch_fails():
    table = startup_table(lambda t: -0.7)
    with pytest.raises(MeasureError, match="positive branch"):
        rfmeas.settling(table, 1 / CARRIER, 0.0, 12e-6, 0.5e-6)


def test_settling_of_a_ramp_fails():
    table = startup_table(lambda t: 1e3 * t)
    with pytest.raises(MeasureError, match="not settled"):
        rfmeas.settling(table, 1 / CARRIER, 0.0, 12e-6, 0.5e-6)


def test_settling_too_far_from_the_end_fails():
    table = startup_table(lambda t: 0.0116 * (1 - math.exp(-t / 3e-6)))
    with pytest.raises(MeasureError, match="beyond the last window"):
        rfmeas.settling(table, 1 / CARRIER, 0.0, 12e-6, 0.5e-6)


def test_settling_of_a_run_cut_short_fails():
    table = startup_table(lambda t: 0.0116, stop=8e-6)
    with pytest.raises(MeasureError, match="ended early"):
        rfmeas.settling(table, 1 / CARRIER, 0.0, 12e-6, 0.5e-6)


def test_settled_value_off_the_branch_carries_its_mean():
    time = [n * 1e-8 for n in range(301)]
    values = [-0.8 for _ in time]
    with pytest.raises(rfmeas.OffBranch, match="not positive") as caught:
        rfmeas.settled_value(time, values, 3e-6, 0.5e-6)
    assert caught.value.value == pytest.approx(-0.8)


def test_secant_reads_a_still_first_run_alone():
    calls = []

    def run_at(preset):
        calls.append(preset)
        return Run(0.1, 1e2, {})
    reading = rfmeas.settle(run_at, 0.1, 70e-9)
    assert reading.runs == 1 and len(calls) == 1
    assert reading.residual_db == pytest.approx(20 * math.log10(1 + 1e2 * 140e-9 / 0.1))


def test_secant_does_not_read_a_moving_first_run_alone():
    run_at, calls = first_order_loop(0.0166, 3e-6)
    rfmeas.settle(run_at, 0.98 * 0.0166, 3e-6)
    assert len(calls) >= 2


def test_secant_reads_a_forgetting_first_run_alone():
    calls = []

    def run_at(preset):
        calls.append(preset)
        return Run(0.18, 2e3, {})
    reading = rfmeas.settle(run_at, 0.2, 70e-9, forgets=True)
    assert reading.runs == 1 and calls == [0.2]
    assert reading.residual_db == pytest.approx(20 * math.log10(1 + 2e3 * 70e-9 / 0.18))


def test_secant_makes_a_second_run_unless_the_loop_forgets():
    calls = []

    def run_at(preset):
        calls.append(preset)
        return Run(0.18 + 1e-7 * preset, 2e3, {})
    rfmeas.settle(run_at, 0.2, 70e-9)
    assert len(calls) == 2


def test_secant_does_not_read_a_drifting_forgetting_run_alone():
    drifts = iter([5e4, 5e3])

    def run_at(preset):
        return Run(0.18 + 1e-7 * preset, next(drifts), {})
    reading = rfmeas.settle(run_at, 0.2, 70e-9, forgets=True)
    assert reading.runs == 2


def test_secant_does_not_follow_a_slow_transient_of_forgetting_runs():
    # both runs rise alike on a slow transient, barely following the preset,
    # as at ff_hot with the passives at wcs
    calls = []

    def run_at(preset):
        calls.append(preset)
        return Run(0.18841 + 0.07 * (preset - 0.194), 8915 - 1.2e3 * (preset - 0.194), {})
    with pytest.raises(rfmeas.StillDrifting, match="slower|time constant"):
        rfmeas.settle(run_at, 0.194, 70e-9, forgets=True)
    assert len(calls) == 2
    assert all(0.18 < preset < 0.2 for preset in calls)


def test_secant_keeps_a_slow_loop_that_does_not_forget():
    run_at, calls = first_order_loop(0.0166, 1.5e-6)
    reading = rfmeas.settle(run_at, 0.9 * 0.0166, 100e-9)
    assert reading.vout == pytest.approx(0.0166, rel=0.003)


def test_secant_stops_when_forgetting_runs_move_against_the_preset():
    # a lower preset gives a higher window mean, as a common-mode ring-down
    # after the rf starts does at 200 mV peak
    calls = []

    def run_at(preset):
        calls.append(preset)
        return Run(0.186978 - 0.0154 * (preset - 0.18095), -1.29e4 + 0.57e6 * (preset - 0.18095), {})
    with pytest.raises(rfmeas.StillDrifting, match="against the preset"):
        rfmeas.settle(run_at, 0.18095, 70e-9, forgets=True)
    assert len(calls) == 2


def test_secant_reads_a_slow_loop_from_above_its_equilibrium():
    run_at, calls = first_order_loop(0.0166, 1.5e-6)
    reading = rfmeas.settle(run_at, 1.1 * 0.0166, 100e-9)
    assert reading.vout == pytest.approx(0.0166, rel=0.003)
