import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import rfbench
import rfmeas
from rfmeas import MeasureError

POINT = "vout = 2.43e-02\nvd = 0\ntarget = 0\nintp = 2.802e-01\nintn = 2.694e-01\nvgp = 0.61\nfoldi = 0.83\nfoldr = 0.83\n"


class FakeSimulator:
    """Answers the dc-drive deck per rfmode with text or an error."""

    def __init__(self, answers):
        self.answers = answers
        self.count = 0
        self.decks = []

    def deck(self, title, body, control, supply="{vdd}", rfmode="1"):
        return rfmode, body

    def run(self, deck):
        self.count += 1
        rfmode, body = deck
        self.decks.append((rfmode, body))
        answer = self.answers[rfmode]
        if isinstance(answer, Exception):
            raise answer
        return f"run{self.count:02d}", answer


def test_drive_point_uses_the_first_card_that_converges():
    sim = FakeSimulator({"0": MeasureError("ngspice exited with 1 in run01"), "1": POINT})
    point = rfbench.Detector(sim).operating_point([])
    assert (point["intp"], point["intn"]) == pytest.approx((0.2802, 0.2694))
    assert [rfmode for rfmode, _ in sim.decks] == ["0", "1"]
    assert all(".nodeset v(xdut.vbn)" in body for _, body in sim.decks)


def test_drive_point_stops_at_rfmode_0_when_it_converges():
    sim = FakeSimulator({"0": POINT, "1": MeasureError("not reached")})
    detector = rfbench.Detector(sim)
    assert detector.operating_point([])["vout"] == pytest.approx(0.0243)
    assert detector.operating_point([])["vgp"] == pytest.approx(0.61)
    assert len(sim.decks) == 1


def test_drive_point_fails_when_both_cards_fail():
    sim = FakeSimulator({"0": MeasureError("ngspice exited with 1 in run01"), "1": "vout = 0.01\n"})
    with pytest.raises(MeasureError, match="rfmode=0: ngspice exited.*rfmode=1: operating point lacks"):
        rfbench.Detector(sim).operating_point([])


def test_drive_point_on_the_negative_branch_fails():
    negative = "vout = -0.7\nvd = 0\ntarget = 0\nintp = 0.0\nintn = 0.7\nvgp = 0.6\nfoldi = 0.83\nfoldr = 0.83\n"
    sim = FakeSimulator({"0": negative, "1": negative})
    with pytest.raises(MeasureError, match="negative branch"):
        rfbench.Detector(sim).operating_point([])


def test_drive_script_sums_the_tones_mean_square():
    script = rfbench.drive_control([(0.1, 2e9), (0.1, 2.01e9)])
    assert script.count("ac lin 1") == 2
    assert "2.01e+09" in script and "sqrt($square)" in script
    assert "print vout vd target intp intn vgp foldi foldr" in script


class LevelSimulator(FakeSimulator):
    """Fails the dc-drive point below a gate drive, as Newton does at ff_hot."""

    def __init__(self, floor):
        super().__init__({})
        self.floor = floor

    def deck(self, title, body, control, supply="{vdd}", rfmode="1"):
        return rfmode, control

    def run(self, deck):
        self.count += 1
        rfmode, control = deck
        self.decks.append(deck)
        amplitude = float(control.split(")*")[1].split(")")[0]) if ")*" in control else 0.0
        if amplitude < self.floor:
            raise MeasureError("operating point is on the negative branch")
        return f"run{self.count:02d}", POINT.replace("vout = 2.43e-02", f"vout = {0.9 * amplitude:g}")


def test_base_point_takes_twice_the_level_when_the_own_point_fails():
    detector = rfbench.Detector(LevelSimulator(floor=0.03))
    point, own = detector.base_point([(0.02, 2e9)])
    assert not own
    assert point["vout"] == pytest.approx(0.036)


def test_base_point_does_not_repeat_a_failed_point():
    detector = rfbench.Detector(LevelSimulator(floor=0.03))
    detector.base_point([(0.02, 2e9)])
    first = detector.sim.count
    point, own = detector.base_point([(0.02, 2e9)])
    assert (first, detector.sim.count) == (3, 3)
    assert not own and point["vout"] == pytest.approx(0.036)
    with pytest.raises(MeasureError, match="no dc-drive point.*negative branch"):
        detector.operating_point([(0.02, 2e9)])


def test_base_point_uses_the_own_point_when_it_converges():
    detector = rfbench.Detector(LevelSimulator(floor=0.01))
    point, own = detector.base_point([(0.02, 2e9)])
    assert own
    assert point["vout"] == pytest.approx(0.018)


def test_base_point_fails_when_no_level_converges():
    detector = rfbench.Detector(LevelSimulator(floor=1.0))
    with pytest.raises(MeasureError, match="negative branch"):
        detector.base_point([(0.02, 2e9)])


class DriftingDetector(rfbench.Detector):
    """Runs that still drift unless they are made longer."""

    def __init__(self):
        super().__init__(FakeSimulator({}))
        self.stops = []

    def transient(self, tones, preset, period, cycles, stop=None, check_vout=True):
        self.stops.append(stop)
        drift = 0.0 if stop else 5e5
        return rfmeas.Run(0.1 + 1e-7 * preset, drift, {})


def test_reading_runs_longer_when_the_runs_still_drift():
    detector = DriftingDetector()
    reading = detector.reading(rfbench.cw(0.2), 0.5e-9, 100, expected=0.09)
    assert reading.vout == pytest.approx(0.1, rel=1e-5)
    assert detector.stops[0] is None
    assert detector.stops[-1] == pytest.approx(2 * rfbench.SETTLE + 100 * 0.5e-9)


class FakeProcess:
    def __init__(self, returncode, stdout):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = ""


def simulator_in(tmp_path, monkeypatch, answers):
    """A Simulator whose ngspice answers from a list, writing data on success."""
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/models/cornerMOSlv.lib mos_tt\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(rfbench.pathlib.Path, "glob", lambda self, pattern: [pathlib.Path("/kit/osdi/psp103.osdi")])
    decks = []

    def fake_run(command, cwd, capture_output, text):
        deck = (pathlib.Path(cwd) / command[-1]).read_text()
        decks.append(deck)
        returncode, stdout = answers.pop(0)
        if returncode == 0:
            data = deck.split("wrdata ")[1].split()[0]
            pathlib.Path(data).write_text("vout = 1\n")
        return FakeProcess(returncode, stdout)

    monkeypatch.setattr(rfbench.subprocess, "run", fake_run)
    return rfbench.Simulator(), decks


DECK = "title\n.options method=trap reltol=1e-3\n.control\nwrdata @DATA@ vout\n.endc\n"


def test_stalled_run_is_made_again_with_gear_at_the_tighter_tolerance(tmp_path, monkeypatch):
    sim, decks = simulator_in(tmp_path, monkeypatch, [(1, "Timestep too small"), (0, "")])
    name, text = sim.run(DECK)
    assert name == "run01b" and text == "vout = 1\n"
    assert ".options method=gear reltol=1e-4\n" in decks[1]
    assert "trap" not in decks[1] and "reltol=1e-3" not in decks[1]


def test_a_stalled_gear_run_is_made_again_at_the_tighter_tolerance(tmp_path, monkeypatch):
    sim, decks = simulator_in(tmp_path, monkeypatch, [(1, "Timestep too small"), (0, "")])
    sim.run(DECK.replace("method=trap", "method=gear"))
    assert decks[1].count(".options method=gear reltol=1e-4") == 1


def test_other_failures_are_not_made_again(tmp_path, monkeypatch):
    sim, decks = simulator_in(tmp_path, monkeypatch, [(1, "singular matrix")])
    with pytest.raises(MeasureError, match="exited with 1 in run01"):
        sim.run(DECK)
    assert len(decks) == 1


def test_a_second_stall_fails(tmp_path, monkeypatch):
    sim, decks = simulator_in(tmp_path, monkeypatch, [(1, "Timestep too small"), (1, "Timestep too small")])
    with pytest.raises(MeasureError, match="exited with 1 in run01b"):
        sim.run(DECK)


class ListDetector(rfbench.Detector):
    """Readings that name their task, for the order of in_parallel."""

    def reading(self, tones, period, cycles, **options):
        return (tones[0][0], period, cycles)


def test_in_parallel_keeps_the_task_order_without_a_simulator():
    detector = ListDetector(FakeSimulator({}))
    tasks = [(rfbench.cw(level), 0.5e-9, 100) for level in (0.2, 0.02, 0.1)]
    assert rfbench.in_parallel(detector, tasks) == [(0.2, 0.5e-9, 100), (0.02, 0.5e-9, 100), (0.1, 0.5e-9, 100)]


@pytest.mark.parametrize("level, forgets", [(0.2, True), (0.1125, False), (0.02, False)])
def test_readings_forget_their_preset_only_near_the_top(monkeypatch, level, forgets):
    seen = {}

    def fake_settle(run_at, expected, tau_guess, max_runs=5, forgets=False):
        seen["forgets"] = forgets
        return rfmeas.Reading(expected, 0.0, 1)
    monkeypatch.setattr(rfbench.rfmeas, "settle", fake_settle)
    detector = rfbench.Detector(FakeSimulator({}))
    detector.reading(rfbench.cw(level), 0.5e-9, 100, expected=0.9 * level)
    assert seen["forgets"] is forgets
