import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import sequencer
from sequencer import BenchError

CASES = ROOT / "tests" / "cases"


# figure lines

def test_count_read():
    assert sequencer.parse_count("  code 5: vout = 20 mV\nfailures = 3\n", "failures") == 3


@pytest.mark.parametrize("output", [
    "code 5: vout = 20 mV\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
])
def test_bad_count_fails(output):
    with pytest.raises(BenchError):
        sequencer.parse_count(output, "failures")


# the bench around known macros

def run_bench(model, tmp_path):
    result = subprocess.run([sys.executable, "tools/sequencer.py", "--model", str(model), "--work", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout


@pytest.mark.parametrize("case, failures", [
    ("macro_square_law.sv", 0),
    ("macro_code16_doubled.sv", 1),
    ("macro_law_reversed.sv", 4),
    ("macro_weak_inversion.sv", 1),
    ("macro_rise_growing.sv", 1),
    ("macro_slow_settling.sv", 11),
])
def test_bench_counts_failures(case, failures, tmp_path):
    status, output = run_bench(CASES / case, tmp_path)
    assert status == 0, output
    assert sequencer.parse_count(output, "failures") == failures
    assert sequencer.parse_count(output, "reset_unknowns") == 0


def test_ratio_failure_names_the_code(tmp_path):
    status, output = run_bench(CASES / "macro_code16_doubled.sv", tmp_path)
    assert "ratio of code 16 to code 50" in output
    assert "against code 50 +6.021 dB" in output


def test_unsettled_reading_is_named(tmp_path):
    status, output = run_bench(CASES / "macro_slow_settling.sv", tmp_path)
    assert "VOUT settled at code 5" in output


@pytest.mark.parametrize("case", ["macro_garbled.sv", "no_such_macro.sv"])
def test_broken_model_fails(case, tmp_path):
    status, output = run_bench(CASES / case, tmp_path)
    assert status != 0
    assert "failures =" not in output


def test_missing_simulator_fails(tmp_path):
    result = subprocess.run([sys.executable, "tools/sequencer.py", "--model", str(CASES / "macro_square_law.sv"),
                             "--work", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "iverilog not found" in result.stdout
