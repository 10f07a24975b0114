import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench
from rfmeas import MeasureError

CASES = ROOT / "tests" / "cases"


def test_open_macro_drops_the_squarers_and_brings_out_their_nodes():
    subckt, instance = model_bench.open_macro((ROOT / "cells" / "almos.spice").read_text())
    assert "almos_squarers" not in subckt
    assert subckt.splitlines()[0].split()[-5:-1] == ["FOLDI", "FOLDR", "GA", "GB"]
    assert instance.startswith("xdut rfin outp outn 0 ")
    assert instance.endswith(" vdd 0 foldi foldr ga gb almos_open")


def test_open_macro_refuses_a_port_it_cannot_connect():
    with pytest.raises(MeasureError, match="port AVG"):
        model_bench.open_macro((CASES / "macro_unknown_port.spice").read_text())


def test_open_macro_needs_one_squarer_instance():
    with pytest.raises(MeasureError, match="exactly one"):
        model_bench.open_macro((CASES / "macro_no_squarers.spice").read_text())


def sweep(gate_values, function):
    return {"scale": list(gate_values), "current": [function(v) for v in gate_values]}


def test_devices_interpolate_in_drain_voltage_and_remove_the_other_leakage():
    gates = [0.005 * k for k in range(181)]
    drains = [0.80 + offset for offset in model_bench.DRAIN_OFFSETS]

    def law(gate, drain):
        # 2 nA of leakage from each device of the pair at 0 V
        return 3e-3 * max(gate - 0.2, 0) ** 2 * (1 + 0.02 * (drain - 0.8)) + 2e-9

    curves = {device: [sweep(gates, lambda v, d=d: law(v, d) + 2e-9) for d in drains]
              for device in model_bench.DEVICES}
    devices = model_bench.Devices(curves, 0.80, 0.80)
    expected = 3e-3 * 0.24 ** 2 * (1 + 0.02 * 0.015) + 2e-9
    assert devices.current("input_a", 0.44, 0.815) == pytest.approx(expected, rel=1e-9)
    assert devices.pair("reference", 0.44, 0.815) == pytest.approx(2 * expected, rel=1e-9)


PLAIN = {
    "K_GATE": 1.0, "BETA": 6e-3, "THETA": 0.0, "V_EDGE": 1e-4,
    "VT_INPUT_A": 0.2, "VT_INPUT_B": 0.2, "VT_REFERENCE_A": 0.2, "VT_REFERENCE_B": 0.2,
    "VCM_ZERO": 0.45, "I_CM_ZERO": 375e-6, "R_CM": 0.0, "TAU_CM": 20e-9,
    "I_OFFSET": 0.0, "G_OFFSET_CM": 0.0, "G_STATIC": 2e-6, "G_STATIC_CM": 0.0, "G_STATIC_2": 0.0,
    "POLE_HZ": 10e3, "U_GUARD": -0.01,
}


def test_loop_pole_of_a_square_law():
    # reference slope beta*u against the static conductance
    vout = 0.1
    expected = PLAIN["POLE_HZ"] * (1 + 6e-3 * 0.05 / 2e-6)
    assert model_bench.loop_pole(PLAIN, vout) == pytest.approx(expected, rel=1e-6)


def test_offset_of_a_higher_input_threshold_is_negative():
    assert model_bench.offset_uv(PLAIN) == pytest.approx(0.0, abs=1e-9)
    shifted = {**PLAIN, "VT_INPUT_A": 0.20001, "VT_INPUT_B": 0.20001}
    assert model_bench.offset_uv(shifted) == pytest.approx(-10.0, rel=1e-3)
    assert model_bench.offset_uv({**PLAIN, "I_OFFSET": 25e-9}) == pytest.approx(-25e-9 / (2 * 6e-3 * 0.25) * 1e6)


def model_reading(tmp_path, parameters, level, window=100e-9):
    runner = model_bench.ModelRunner(tmp_path, parameters, 1.2)
    return runner.reading("case", [(level, 2e9, 0.0)], level, window)


def test_model_settles_to_the_difference_of_squares(tmp_path):
    level = 0.1
    vout, residual = model_reading(tmp_path, PLAIN, level)
    c = PLAIN["G_STATIC"] / PLAIN["BETA"]
    assert vout == pytest.approx(2 * (math.sqrt(level ** 2 / 4 + c ** 2) - c), rel=2e-4)
    assert abs(residual) < model_bench.MODEL_RESIDUAL_DB


def test_model_reads_an_offset_current_with_its_sign(tmp_path):
    level = 0.05
    # an integrator of almost no loss, with the same capacitance
    lossless = {**PLAIN, "G_STATIC": 1e-9, "POLE_HZ": 5.0}
    base, _ = model_reading(tmp_path / "base", lossless, level)
    raised, _ = model_reading(tmp_path / "raised", {**lossless, "I_OFFSET": -1e-6}, level)
    assert base == pytest.approx(level, rel=1e-3)
    # a negative held current adds I/beta to u squared
    assert raised == pytest.approx(2 * math.sqrt(level ** 2 / 4 + 1e-6 / 6e-3), rel=1e-3)


def test_model_run_with_a_garbled_or_missing_tone_file_fails(tmp_path):
    runner = model_bench.ModelRunner(tmp_path, PLAIN, 1.2)
    (tmp_path / "model" / "broken").mkdir(parents=True)
    (tmp_path / "model" / "broken" / "tones.txt").write_text((CASES / "tones_garbled.txt").read_text())
    with pytest.raises(MeasureError, match="tone line 2"):
        runner.run("broken", 2e-6, 1e-7, 0.05, 2)
    (tmp_path / "model" / "broken" / "tones.txt").unlink()
    with pytest.raises(MeasureError, match="cannot open"):
        runner.run("broken", 2e-6, 1e-7, 0.05, 2)


def test_model_test_mode_reads_the_code_and_the_law_current(tmp_path):
    lossless = {**PLAIN, "G_STATIC": 1e-9, "POLE_HZ": 5.0, "TEST_STEP": 4e-3, "I_LAW": 15e-6}
    runner = model_bench.ModelRunner(tmp_path, lossless, 1.2)
    (tmp_path / "model" / "test").mkdir(parents=True)
    (tmp_path / "model" / "test" / "tones.txt").write_text("")

    # a symmetric drive of 25 steps reads as a CW peak of 100 mV
    values = runner.run("test", 4e-6, 100e-9, 0.09, 0, ("+code=25",))
    assert (values["first"] + values["second"]) / 2 == pytest.approx(0.1, rel=1e-3)

    # the law current at FOLDI adds I/beta to u squared
    values = runner.run("test", 4e-6, 100e-9, 0.09, 0, ("+code=25", "+law"))
    assert (values["first"] + values["second"]) / 2 == pytest.approx(2 * math.sqrt(0.05 ** 2 + 15e-6 / 6e-3), rel=1e-3)

    # without TEST the law current stays off and the output stays near zero
    values = runner.run("test", 4e-6, 100e-9, 0.0, 0, ("+law",))
    assert abs(values["second"]) < 1e-3


def test_model_defaults_read_the_typical_fit(tmp_path):
    # The model bench at tt on e0c1d3a read 57.163 mV at 63.2 mV peak, with
    # 0.97510 V at RFIN per volt of level; the defaults are that fit, rounded.
    level = 0.0632
    runner = model_bench.ModelRunner(tmp_path, {}, 1.2)
    values = runner.start("defaults", [(0.97510 * level, 2e9, 0.0)], 3e-6, 100e-9, 0.057)
    assert (values["first"] + values["second"]) / 2 == pytest.approx(0.057163, rel=2e-3)
