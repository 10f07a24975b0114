import math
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
    """Runs that drift until settle_at, and are read at the last pause they reach."""

    def __init__(self, settle_at=None):
        super().__init__(FakeSimulator({}))
        self.settle_at = settle_at
        self.calls = []

    def transient(self, tones, preset, period, cycles, stop=None, check_vout=True, pauses=None, tau=None):
        self.calls.append((preset, stop, pauses))
        if pauses:
            reached = [pause for pause in pauses if self.settle_at and pause >= self.settle_at]
            stop = reached[0] if reached else pauses[-1]
        drift = 0.0 if self.settle_at and (stop or rfbench.SETTLE) >= self.settle_at else 5e5
        return rfmeas.Run(0.1 + 1e-7 * preset, drift, {"stop": stop})


def test_reading_runs_longer_when_the_runs_still_drift():
    detector = DriftingDetector(settle_at=2 * rfbench.SETTLE + 100 * 0.5e-9)
    reading = detector.reading(rfbench.cw(0.2), 0.5e-9, 100, expected=0.09)
    assert reading.vout == pytest.approx(0.1, rel=1e-5)
    assert reading.runs == 1
    assert detector.calls[0][2][0] == pytest.approx(rfbench.SETTLE + 100 * 0.5e-9)
    assert detector.calls[0][2][-1] == pytest.approx(2 * rfbench.SETTLE + 100 * 0.5e-9)
    assert len(detector.calls) == 1


def test_a_continued_run_stops_at_the_first_settled_pause():
    window = 100 * 0.5e-9
    detector = DriftingDetector(settle_at=rfbench.SETTLE + 2 * window)
    reading = detector.reading(rfbench.cw(0.2), 0.5e-9, 100, expected=0.09)
    assert reading.runs == 1
    assert reading.run.extra["stop"] == pytest.approx(rfbench.SETTLE + 2 * window)
    pauses = detector.calls[0][2]
    assert [b - a for a, b in zip(pauses, pauses[1:])] == pytest.approx([window / 2] * (len(pauses) - 1))


def test_a_run_still_drifting_at_its_last_pause_starts_the_secant_there():
    detector = DriftingDetector()
    with pytest.raises(rfmeas.StillDrifting):
        detector.reading(rfbench.cw(0.2), 0.5e-9, 100, expected=0.09)
    # the continued run is the secant's first, not made again
    assert detector.calls[0][0] == 0.09 and detector.calls[0][2]
    assert all(preset != 0.09 and stop == pytest.approx(2 * rfbench.SETTLE + 100 * 0.5e-9) and not pauses
               for preset, stop, pauses in detector.calls[1:])
    assert len(detector.calls) >= 2


@pytest.mark.parametrize("level", [0.1125, 0.02])
def test_readings_below_the_top_are_not_continued(level):
    detector = DriftingDetector(settle_at=1e-9)
    detector.reading(rfbench.cw(level), 0.5e-9, 100, expected=0.9 * level)
    assert all(pauses is None for _, _, pauses in detector.calls)


def test_pause_script_goes_on_only_while_the_residual_is_large():
    pauses = [350e-9, 375e-9, 400e-9]
    lines = rfbench.pause_control(4e-11, pauses, 0.5e-9, 100, 70e-9, 0.008)
    assert lines[:3] == ["stop when time > 3.5e-07", "tran 4e-11 4e-07", "let go = 1"]
    # a pause window is the read window before it, in two halves
    assert "  meas tran pause_p1 avg v(outp) from=3e-07 to=3.25e-07" in lines
    assert "  meas tran pause_n2 avg v(outn) from=3.5e-07 to=3.75e-07" in lines
    assert "      if abs(20*log10(pause_final/pause_mean)) le 0.008" in lines
    # the last stretch runs to the end with no breakpoint, and is not measured
    assert lines[-4:] == ["if go = 1", "  delete all", "  resume", "end"]
    assert lines.count("  resume") == 2
    assert "  stop when time > 3.75e-07" in lines and "  stop when time > 4e-07" not in lines


def test_paused_at_names_the_last_pause_passed():
    pauses = [350e-9, 375e-9, 400e-9]
    assert rfbench.paused_at([0.0, 3.76e-7], pauses) == pytest.approx(375e-9)
    assert rfbench.paused_at([0.0, 4e-7], pauses) == pytest.approx(400e-9)
    with pytest.raises(MeasureError, match="before its first pause"):
        rfbench.paused_at([0.0, 3e-7], pauses)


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
    assert f".options {rfbench.FALLBACK_OPTIONS}\n" in decks[1]
    assert "method=gear" in rfbench.FALLBACK_OPTIONS and "reltol=1e-4" in rfbench.FALLBACK_OPTIONS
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
    # runs that never settle, so that a continued run hands on to the secant
    detector = DriftingDetector()
    detector.reading(rfbench.cw(level), 0.5e-9, 100, expected=0.9 * level)
    assert seen["forgets"] is forgets


# start-up cases that stop where they have settled

def test_startup_pauses_run_from_the_first_pause_to_the_stop():
    pauses = rfbench.startup_pauses(2.01e-6, 15.01e-6)
    assert pauses[0] == pytest.approx(2.01e-6 + rfbench.STARTUP_FIRST_PAUSE)
    assert pauses[-1] == pytest.approx(15.01e-6)
    assert [b - a for a, b in zip(pauses, pauses[1:])] == pytest.approx([rfbench.STARTUP_WINDOW] * (len(pauses) - 1))


def test_startup_pauses_end_at_a_stop_off_the_grid():
    pauses = rfbench.startup_pauses(0.0, 5.2e-6)
    assert pauses == pytest.approx([4e-6, 4.5e-6, 5e-6, 5.2e-6])


def test_settle_pause_script_reads_three_windows_and_stops_only_on_a_positive_value():
    lines = rfbench.settle_pause_control(5e-10, [4e-6, 4.5e-6, 5e-6], 0.5e-6, 0.08)
    assert lines[:3] == ["stop when time > 4e-06", "tran 5e-10 5e-06 0 5e-10", "let go = 1"]
    assert "  meas tran settle_p0 avg v(outp) from=2.5e-06 to=3e-06" in lines
    assert "  meas tran settle_n2 avg v(outn) from=3.5e-06 to=4e-06" in lines
    assert "  if settle_m2 > 0" in lines
    assert "    if abs(settle_second) le 1e-4*settle_m2" in lines
    assert "            if abs(20*log10(settle_final/settle_m2)) le 0.08" in lines
    assert lines[-4:] == ["if go = 1", "  delete all", "  resume", "end"]
    assert lines.count("  resume") == 2


def first_order(final, tau, stop, step=0.5e-9):
    count = int(round(stop / step))
    time = [index * step for index in range(count + 1)]
    return {"time": time, "vout": [final * (1 - math.exp(-t / tau)) for t in time]}


def test_a_case_read_at_its_pause_is_not_made_again(monkeypatch):
    calls = []

    def fake_case(sim, name, supply, envelope, start, stop, pauses=None):
        calls.append(pauses)
        return first_order(0.0116, 0.5e-6, 6e-6), 6e-6
    monkeypatch.setattr(rfbench, "startup_case", fake_case)
    table, reached, result = rfbench.startup_read(None, "rail_low", "{vdd}", [], None, 0.0, 14e-6)
    assert reached == 6e-6 and len(calls) == 1 and calls[0]
    assert result.value == pytest.approx(0.0116, rel=1e-3)


def test_a_case_that_the_full_rule_rejects_at_its_pause_is_made_again_to_its_stop(monkeypatch):
    calls = []

    def fake_case(sim, name, supply, envelope, start, stop, pauses=None):
        calls.append(pauses)
        if pauses:
            # still rising by far more than the tail allows
            return first_order(0.0116, 3e-6, 6e-6), 6e-6
        return first_order(0.0116, 0.5e-6, stop), stop
    monkeypatch.setattr(rfbench, "startup_case", fake_case)
    table, reached, result = rfbench.startup_read(None, "rail_low", "{vdd}", [], None, 0.0, 14e-6)
    assert len(calls) == 2 and calls[0] and calls[1] is None
    assert reached == 14e-6
    assert result.value == pytest.approx(0.0116, rel=1e-4)


def test_a_case_off_the_positive_branch_is_handed_back(monkeypatch):
    monkeypatch.setattr(rfbench, "startup_case",
                        lambda sim, name, supply, envelope, start, stop, pauses=None: (first_order(-0.02, 0.5e-6, stop), stop))
    _, reached, result = rfbench.startup_read(None, "power_up", "{vdd}", [], None, 0.0, 18e-6)
    assert isinstance(result, rfmeas.OffBranch) and reached == 18e-6


def test_a_full_case_that_does_not_settle_fails(monkeypatch):
    monkeypatch.setattr(rfbench, "startup_case",
                        lambda sim, name, supply, envelope, start, stop, pauses=None: (first_order(0.0116, 6e-6, stop), stop))
    with pytest.raises(MeasureError):
        rfbench.startup_read(None, "power_up", "{vdd}", [], None, 0.0, 18e-6)
