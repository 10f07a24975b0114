import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import rfbench
from rfmeas import MeasureError

POINT = "vout = 2.43e-02\nintp = 2.802e-01\nintn = 2.694e-01\n"


class FakeSimulator:
    """Answers the zero-input deck per rfmode with text or an error."""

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


def test_zero_input_uses_the_first_card_that_converges():
    sim = FakeSimulator({"0": MeasureError("ngspice exited with 1 in run01"), "1": POINT})
    common = rfbench.Detector(sim).zero_input()
    assert common == pytest.approx((0.2802 + 0.2694) / 2)
    assert [rfmode for rfmode, _ in sim.decks] == ["0", "1"]
    assert all(".nodeset v(xdut.vbn)" in body for _, body in sim.decks)


def test_zero_input_stops_at_rfmode_0_when_it_converges():
    sim = FakeSimulator({"0": POINT, "1": MeasureError("not reached")})
    assert rfbench.Detector(sim).zero_input() == pytest.approx(0.2748)
    assert len(sim.decks) == 1


def test_zero_input_fails_when_both_cards_fail():
    sim = FakeSimulator({"0": MeasureError("ngspice exited with 1 in run01"), "1": "vout = 0.01\n"})
    with pytest.raises(MeasureError, match="rfmode=0: ngspice exited.*rfmode=1: operating point lacks"):
        rfbench.Detector(sim).zero_input()


def test_zero_input_on_the_negative_branch_fails():
    sim = FakeSimulator({"0": "vout = -0.7\nintp = 0.0\nintn = 0.7\n", "1": "vout = -0.7\nintp = 0.0\nintn = 0.7\n"})
    with pytest.raises(MeasureError, match="negative branch"):
        rfbench.Detector(sim).zero_input()
