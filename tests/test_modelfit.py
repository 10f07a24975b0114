import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import modelfit
from modelfit import Shape, Static
from rfmeas import MeasureError

CASES = ROOT / "tests" / "cases"


# tables

def test_sweep_table_reads_the_scale_and_columns():
    table = modelfit.read_sweep((CASES / "sweep_current.txt").read_text(), ["current"])
    assert table["scale"] == [0.0, 0.1, 0.2, 0.3]
    assert table["current"] == pytest.approx([1e-9, 2e-6, 8e-6, 18e-6])


@pytest.mark.parametrize("case, message", [
    ("sweep_garbled.txt", "not numeric"),
    ("sweep_short_line.txt", "has 1 fields"),
    ("sweep_empty.txt", "no data"),
])
def test_broken_sweep_tables_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        modelfit.read_sweep((CASES / case).read_text(), ["current"])


def test_sweep_table_without_the_column_fails():
    with pytest.raises(MeasureError, match="lacks held"):
        modelfit.read_sweep((CASES / "sweep_current.txt").read_text(), ["held"])


def test_interpolation_is_exact_on_a_cubic():
    xs = [0.1 * k for k in range(11)]
    ys = [2 * x ** 3 - x + 0.5 for x in xs]
    assert modelfit.interpolate(xs, ys, 0.437) == pytest.approx(2 * 0.437 ** 3 - 0.437 + 0.5, rel=1e-12)


def test_interpolation_outside_the_table_fails():
    with pytest.raises(MeasureError, match="outside"):
        modelfit.interpolate([0.0, 0.1, 0.2], [0.0, 1.0, 2.0], 0.25)
    with pytest.raises(MeasureError, match="ascending"):
        modelfit.interpolate([0.0, 0.2, 0.1], [0.0, 1.0, 2.0], 0.15)


def test_least_squares_recovers_a_plane_of_mixed_units():
    rows = [(1.0, v, i) for v in (0.0, 0.05, 0.1, 0.2) for i in (300e-6, 340e-6, 380e-6)]
    values = [-2e-9 + 2e-6 * v + 3e-4 * i for _, v, i in rows]
    assert modelfit.least_squares(rows, values) == pytest.approx([-2e-9, 2e-6, 3e-4], rel=1e-6)


def test_least_squares_needs_as_many_points_as_coefficients():
    with pytest.raises(MeasureError, match="cannot fit"):
        modelfit.least_squares([(1.0, 0.0, 1.0), (1.0, 1.0, 0.0)], [1.0, 2.0])


# devices

SHAPE = Shape(beta=6.2e-3, threshold=0.21, theta=-0.19, edge=0.064)


def test_device_law_is_the_square_law_far_above_threshold():
    plain = Shape(beta=6e-3, threshold=0.2, theta=0.0, edge=1e-4)
    assert modelfit.drain_current(plain, 0.45) == pytest.approx(3e-3 * 0.25 ** 2, rel=1e-9)
    # mobility degradation lowers the current
    assert modelfit.drain_current(Shape(6e-3, 0.2, 0.5, 1e-4), 0.45) == pytest.approx(3e-3 * 0.0625 / 1.125)


def test_device_fit_recovers_its_own_law():
    gates = [0.25 + 0.004 * k for k in range(101)]
    currents = [modelfit.drain_current(SHAPE, v) for v in gates]
    fitted = modelfit.fit_shape(gates, currents)
    assert fitted.beta == pytest.approx(SHAPE.beta, rel=1e-4)
    assert fitted.threshold == pytest.approx(SHAPE.threshold, abs=1e-5)
    assert fitted.theta == pytest.approx(SHAPE.theta, rel=1e-3)
    assert fitted.edge == pytest.approx(SHAPE.edge, rel=1e-3)


def test_device_fit_sees_a_doubled_current():
    gates = [0.25 + 0.004 * k for k in range(101)]
    fitted = modelfit.fit_shape(gates, [2 * modelfit.drain_current(SHAPE, v) for v in gates])
    assert fitted.beta == pytest.approx(2 * SHAPE.beta, rel=1e-3)


def test_device_fit_needs_points():
    with pytest.raises(MeasureError, match="eight or more"):
        modelfit.fit_shape([0.3, 0.4], [1e-5, 4e-5])


def test_threshold_gives_the_current_exactly():
    current = modelfit.drain_current(SHAPE, 0.44, 0.2131)
    assert modelfit.threshold_for(SHAPE, 0.44, current) == pytest.approx(0.2131, abs=1e-12)
    # a larger current means a lower threshold
    assert modelfit.threshold_for(SHAPE, 0.44, 1.01 * current) < 0.2131


def test_threshold_of_no_current_fails():
    with pytest.raises(MeasureError, match="not positive"):
        modelfit.threshold_for(SHAPE, 0.44, 0.0)


def test_sine_mean_of_a_square():
    assert modelfit.sine_mean(lambda v: v * v, 0.4, 0.1) == pytest.approx(0.16 + 0.005, rel=1e-12)


def test_gate_loss_of_a_square_law():
    def square(v):
        return 3e-3 * (v - 0.2) ** 2

    rise = 3e-3 * (0.97 * 0.1) ** 2 / 2
    assert modelfit.gate_loss(square, 0.45, 0.1, rise) == pytest.approx(0.97, rel=1e-9)


def test_gate_loss_out_of_range_fails():
    def square(v):
        return 3e-3 * (v - 0.2) ** 2

    with pytest.raises(MeasureError, match="outside"):
        modelfit.gate_loss(square, 0.45, 0.1, 4 * 3e-3 * 0.1 ** 2 / 2)
    with pytest.raises(MeasureError, match="not positive"):
        modelfit.gate_loss(square, 0.45, 0.1, -1e-6)


# integrator

def test_crossing_of_a_rising_and_a_falling_curve():
    volts = [0.30 + 0.01 * k for k in range(31)]

    def load(v):
        return 400e-6 - 1e-3 * (v - 0.30)

    def supply(v):
        return 2e-3 * (v - 0.2) ** 2 * 4

    expected = modelfit.crossing(volts, load, supply)
    assert load(expected) == pytest.approx(supply(expected), rel=1e-9)
    # the same point whichever curve is named first
    assert modelfit.crossing(volts, supply, load) == pytest.approx(expected, abs=1e-12)


def test_curves_that_do_not_cross_fail():
    with pytest.raises(MeasureError, match="do not cross"):
        modelfit.crossing([0.3, 0.4, 0.5], lambda v: 1.0, lambda v: 2.0)


STATIC = Static(offset=-1e-10, conductance=2.06e-6, curvature=5e-9, common=3e-7, cross=2.9e-3)


def grid_points(static):
    return [(v, i, modelfit.static_current(static, v, i, 335e-6))
            for v in (0.01, 0.05, 0.09, 0.13, 0.17, 0.21) for i in (325e-6, 345e-6, 365e-6)]


def test_static_fit_recovers_the_integrator():
    fitted = modelfit.fit_static(grid_points(STATIC), 335e-6)
    assert fitted.conductance == pytest.approx(STATIC.conductance, rel=1e-6)
    assert fitted.cross == pytest.approx(STATIC.cross, rel=1e-4)
    assert fitted.offset == pytest.approx(STATIC.offset, abs=1e-13)


def test_static_fit_refuses_a_swapped_sign():
    swapped = Static(0.0, -2.06e-6, 0.0, 0.0, 0.0)
    with pytest.raises(MeasureError, match="not positive"):
        modelfit.fit_static(grid_points(swapped), 335e-6)
    with pytest.raises(MeasureError, match="eight or more"):
        modelfit.fit_static(grid_points(STATIC)[:5], 335e-6)


def test_integration_capacitance_of_a_lossy_integrator():
    conductance, capacitance = 2e-6, 30e-12
    frequencies = [20e3 * 2 ** k for k in range(6)]
    magnitudes = [1 / abs(complex(conductance, 2 * math.pi * f * capacitance)) for f in frequencies]
    assert modelfit.integration_capacitance(frequencies, magnitudes, conductance) == pytest.approx(capacitance)
    # twice the capacitance halves |H| well above the pole
    doubled = [1 / abs(complex(conductance, 4 * math.pi * f * capacitance)) for f in frequencies]
    assert modelfit.integration_capacitance(frequencies, doubled, conductance) == pytest.approx(2 * capacitance)


def test_integration_capacitance_above_the_static_gain_fails():
    with pytest.raises(MeasureError, match="exceeds"):
        modelfit.integration_capacitance([1e3, 2e3, 4e3], [1e6, 1e6, 1e6], 2e-6)


def test_corner_of_a_single_pole():
    frequencies = [1e5 * 10 ** (k / 10) for k in range(31)]
    magnitudes = [1000 / abs(complex(1, f / 2.5e6)) for f in frequencies]
    low, pole = modelfit.corner(frequencies, magnitudes)
    assert low == pytest.approx(1000, rel=1e-3)
    assert pole == pytest.approx(2.5e6, rel=0.01)


def test_response_that_never_falls_has_no_corner():
    with pytest.raises(MeasureError, match="within 3 dB"):
        modelfit.corner([1e3, 1e4, 1e5], [10.0, 9.0, 8.0])


def held_line(v):
    return 2e-6 * v


def test_guard_floor_where_the_held_current_leaves_the_line():
    vouts = [-0.005 - 0.001 * k for k in range(20)]
    currents = [held_line(v) - (60e-6 if v < -0.0214 else 0.0) for v in vouts]
    assert modelfit.guard_floor(vouts, currents, held_line, 1e-6) == pytest.approx(-0.022)


@pytest.mark.parametrize("vouts, currents, message", [
    ([-0.005, -0.006, -0.007], [held_line(v) for v in (-0.005, -0.006, -0.007)], "does not turn on"),
    ([-0.007, -0.006, -0.005], [held_line(v) - 60e-6 for v in (-0.007, -0.006, -0.005)], "downwards"),
    ([-0.005, -0.006, -0.007], [held_line(v) - 60e-6 for v in (-0.005, -0.006, -0.007)], "at the sweep's start"),
])
def test_guard_floor_fails_on_an_unusable_sweep(vouts, currents, message):
    with pytest.raises(MeasureError, match=message):
        modelfit.guard_floor(vouts, currents, held_line, 1e-6)


# readings

def test_settled_mean_and_its_residual():
    mean, residual = modelfit.settled_mean(0.0179, 0.0181, 100e-9, 0.5e-6)
    assert mean == pytest.approx(0.018)
    # a rising output still has 1 mV to go over 0.5 us
    assert residual == pytest.approx(20 * math.log10(0.019 / 0.018))
    with pytest.raises(MeasureError, match="not positive"):
        modelfit.settled_mean(-0.01, -0.01, 100e-9, 0.5e-6)


def test_agreement_picks_the_worst_level_in_either_order():
    transistors = [0.018, 0.032, 0.057]
    model = [0.0176, 0.0321, 0.0575]
    worst, index = modelfit.agreement_db(model, transistors)
    assert worst == pytest.approx(abs(20 * math.log10(0.0176 / 0.018)))
    assert index == 0
    worst, index = modelfit.agreement_db(list(reversed(model)), list(reversed(transistors)))
    assert index == 2
    # a model twice too high is 6 dB off, whichever side is larger
    assert modelfit.agreement_db([0.036], [0.018])[0] == pytest.approx(6.0206, abs=1e-4)
    assert modelfit.agreement_db([0.009], [0.018])[0] == pytest.approx(6.0206, abs=1e-4)


def test_agreement_needs_matching_positive_values():
    with pytest.raises(MeasureError, match="one model and one transistor"):
        modelfit.agreement_db([0.018], [0.018, 0.032])
    with pytest.raises(MeasureError, match="cannot compare"):
        modelfit.agreement_db([0.018, -0.001], [0.018, 0.032])


def test_multitone_has_the_power_of_its_cw_tone():
    tones = modelfit.multitone(0.07, 16, 200e3, 2e9, 1)
    assert sum(a * a / 2 for a, _, _ in tones) == pytest.approx(0.07 ** 2 / 2)
    assert [f for _, f, _ in tones][0] == pytest.approx(2e9 - 7.5 * 200e3)
    assert tones == modelfit.multitone(0.07, 16, 200e3, 2e9, 1)
    assert tones != modelfit.multitone(0.07, 16, 200e3, 2e9, 2)
    with pytest.raises(MeasureError, match="one or more"):
        modelfit.multitone(0.07, 0, 200e3, 2e9, 1)


@pytest.mark.parametrize("volts", [[], [0.4]])
def test_crossing_on_too_few_points_fails(volts):
    with pytest.raises(MeasureError, match="too few"):
        modelfit.crossing(volts, lambda v: 1.0, lambda v: 2.0)
