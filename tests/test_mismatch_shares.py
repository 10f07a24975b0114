import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import mismatch_shares
import rfbench
from rfmeas import MeasureError

# fixed + steered = pair + sink exactly: 2 + 1 = 2 + 1 uA
MEANS = {
    "fixed_in": 265e-6,
    "fixed_ref": 263e-6,
    "steered_in": 81e-6,
    "steered_ref": 80e-6,
    "pair_in_a": 164e-6,
    "pair_in_b": 162.5e-6,
    "pair_ref_a": 162e-6,
    "pair_ref_b": 162.5e-6,
    "sink_in": 20.5e-6,
    "sink_ref": 19.5e-6,
}

POINT = "vout = 2.43e-02\nvd = 0\ntarget = 0\nintp = 2.802e-01\nintn = 2.694e-01\nvgp = 0.61\nfoldi = 0.83\nfoldr = 0.83\n"
REFERENCE_POINT = POINT + "pair_ref_a = 1.1976872471e-04\npair_ref_b = 7.7145065917e-05\n"


def sample_log(means=MEANS, vout_mv=166.0, signal_ua=16.0):
    error_db = rfbench.rfmeas.db(vout_mv / 166.0)
    lines = [f"vout_mv = {vout_mv:.6g}", "residual_db = 0.00312", f"error_db = {abs(error_db):.6g}",
             f"signed_error_db = {error_db:.6g}"]
    lines += [f"{name}_ua = {value * 1e6:.6g}" for name, value in mismatch_shares.shares(means).items()]
    lines += ["rise_ua = 6.2", f"signal_ua = {signal_ua:.6g}"]
    return "\n".join(lines) + "\n"


def write_samples(folder, logs, corner="tt"):
    for seed, text in enumerate(logs, start=1):
        sample = folder / f"{corner}_sample_{seed}"
        sample.mkdir()
        (sample / "command.log").write_text(text)


# differences

def test_shares_of_known_currents():
    shares = mismatch_shares.shares(MEANS)
    assert shares["fixed"] == pytest.approx(2e-6)
    assert shares["steered"] == pytest.approx(1e-6)
    assert shares["fold"] == pytest.approx(3e-6)
    assert shares["pair"] == pytest.approx(2e-6)
    assert shares["sink"] == pytest.approx(1e-6)
    assert shares["kcl"] == pytest.approx(0, abs=1e-12)


def test_probes_name_the_psp_instances():
    probes = mismatch_shares.probes()
    assert probes["fixed_in"] == "@n.xdut.xint.xfold.xmfi.nsg13_lv_pmos[ide]"
    assert probes["steered_ref"] == "@n.xdut.xint.xfold.xmpr.nsg13_lv_pmos[ide]"
    assert probes["pair_in_b"] == "@n.xdut.xsq.xmib.nsg13_lv_nmos[ide]"
    assert probes["pair_ref_b"] == "@n.xdut.xsq.xmrb.nsg13_lv_nmos[ide]"
    assert probes["sink_ref"] == "@n.xdut.xint.xfold.xmsr.nsg13_lv_nmos[ide]"
    assert len(set(probes.values())) == 10


def test_swapped_sink_fails_the_kcl_check():
    swapped = dict(MEANS, sink_in=MEANS["sink_ref"], sink_ref=MEANS["sink_in"])
    rows = [(1, mismatch_shares.read_figures(sample_log())),
            (2, mismatch_shares.read_figures(sample_log(swapped, vout_mv=160.0)))]
    _, failures = mismatch_shares.table(rows)
    assert len(failures) == 1
    assert failures[0].startswith("sample 2: kcl residual +2.000 uA")


@pytest.mark.parametrize("part, residual", [("fixed", "-4.000"), ("steered", "-2.000")])
def test_swapped_fold_part_fails_the_kcl_check(part, residual):
    swapped = dict(MEANS, **{f"{part}_in": MEANS[f"{part}_ref"], f"{part}_ref": MEANS[f"{part}_in"]})
    rows = [(1, mismatch_shares.read_figures(sample_log())),
            (2, mismatch_shares.read_figures(sample_log(swapped, vout_mv=160.0)))]
    _, failures = mismatch_shares.table(rows)
    assert len(failures) == 1
    assert failures[0].startswith(f"sample 2: kcl residual {residual} uA")


@pytest.mark.parametrize("name", ["fixed_in", "steered_ref"])
def test_pmos_in_the_wrong_polarity_fails(name):
    with pytest.raises(MeasureError, match=f"{name} .* not positive"):
        mismatch_shares.shares(dict(MEANS, **{name: -MEANS[name]}))


@pytest.mark.parametrize("name", ["pair_in_b", "fixed_ref", "steered_in"])
def test_missing_device_fails(name):
    means = dict(MEANS)
    del means[name]
    with pytest.raises(MeasureError, match=f"no mean current for {name}"):
        mismatch_shares.shares(means)


# table

def test_error_current_of_two_samples():
    # beta = 16 uA / 160² mV² in both, mean u² 20000 mV², so beta·(u² − U²) = ±3.5 uA
    rows = [(1, mismatch_shares.read_figures(sample_log(vout_mv=160.0, signal_ua=16.0))),
            (2, mismatch_shares.read_figures(sample_log(vout_mv=120.0, signal_ua=9.0)))]
    lines, failures = mismatch_shares.table(rows)
    assert failures == []
    first, second = rows[0][1], rows[1][1]
    assert first["error_ua"] == pytest.approx(3.5)
    assert second["error_ua"] == pytest.approx(-3.5)
    assert first["rest_ua"] == pytest.approx(5.5)
    assert lines[-3].startswith("sigma in dB at 12.50 uA of signal: fixed 0.000, steered 0.000, fold 0.000, "
                                "pair 0.000, sink 0.000, rest 1.720, error 1.720")
    assert lines[-2].startswith("worst sample: 2, error -2.819 dB")


def test_sigma_of_each_fold_part():
    # 2 uA more from xmfi and 1 uA less from xmpr, all of it taken by the input pair
    moved = dict(MEANS, fixed_in=267e-6, steered_ref=79e-6, pair_in_a=167e-6)
    rows = [(1, mismatch_shares.read_figures(sample_log(vout_mv=160.0, signal_ua=16.0))),
            (2, mismatch_shares.read_figures(sample_log(moved, vout_mv=120.0, signal_ua=9.0)))]
    lines, failures = mismatch_shares.table(rows)
    assert failures == []
    assert [rows[1][1][name] for name in ("fixed_ua", "steered_ua", "fold_ua", "pair_ua")] == pytest.approx(
        [4.0, 2.0, 6.0, 5.0])
    assert lines[-3].startswith("sigma in dB at 12.50 uA of signal: fixed 0.491, steered 0.246, fold 0.737, "
                                "pair 0.737, sink 0.000")
    assert lines[-2] == ("worst sample: 2, error -2.819 dB, fixed +4.000 uA, steered +2.000 uA, "
                         "fold +6.000 uA, pair +5.000 uA, sink +1.000 uA, rest +1.500 uA")


def test_signal_current_of_a_known_loop():
    # 5 uA more in the reference pair on top of 20 uA raises u² by a quarter
    assert mismatch_shares.signal_current(0.16, 0.16 * 1.25 ** 0.5, 5e-6) == pytest.approx(20e-6)


def test_signal_current_fails_when_the_reading_does_not_rise():
    with pytest.raises(MeasureError, match="not up"):
        mismatch_shares.signal_current(0.16, 0.159, 5e-6)


def test_collect_reads_every_sample(tmp_path):
    write_samples(tmp_path, [sample_log(), sample_log(vout_mv=160.0)])
    rows, misses = mismatch_shares.collect(tmp_path, "tt", 2)
    assert misses == []
    assert [seed for seed, _ in rows] == [1, 2]
    assert rows[1][1]["vout_mv"] == pytest.approx(160.0)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [sample_log()])
    rows, misses = mismatch_shares.collect(tmp_path, "tt", 2)
    assert [seed for seed, _ in rows] == [1]
    assert len(misses) == 1
    assert misses[0].startswith("sample 2: no bench log")


def test_failed_bench_is_a_miss_with_its_own_message(tmp_path):
    failed = "vout_mv = 169.011\nrfbench mismatch: failed: residual drift +0.031 dB exceeds 0.02 dB after 5 runs\n"
    write_samples(tmp_path, [sample_log(), failed])
    _, misses = mismatch_shares.collect(tmp_path, "tt", 2)
    assert misses == ["sample 2: rfbench mismatch: failed: residual drift +0.031 dB exceeds 0.02 dB after 5 runs"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("fold_ua", "fold_uA"), "lacks fold_ua"),
    (lambda text: text.replace("steered_ua = 1\n", ""), "lacks steered_ua"),
    (lambda text: text.replace("fixed_ua = 2\n", "fixed_ua = -2\n"), "fold_ua 3 disagrees"),
    (lambda text: re.sub(r"kcl_ua = \S+", "kcl_ua = 0.5", text), "kcl_ua 0.5 disagrees"),
    (lambda text: text.replace("signal_ua = 16", "signal_ua = 1G"), "not numeric"),
    (lambda text: text + "kcl_ua = 0\n", "kcl_ua printed twice"),
    (lambda text: text.replace("signed_error_db = -0.3", "signed_error_db = -0.4"), "disagrees"),
])
def test_garbled_sample_fails(tmp_path, edit, message):
    write_samples(tmp_path, [sample_log(), edit(sample_log(vout_mv=160.0))])
    rows, misses = mismatch_shares.collect(tmp_path, "tt", 2)
    assert [seed for seed, _ in rows] == [1]
    assert len(misses) == 1
    assert re.match(f"sample 2: .*{message}", misses[0])


def test_main_prints_the_table_and_fails_on_kcl(tmp_path, capsys):
    swapped = dict(MEANS, fixed_in=MEANS["fixed_ref"], fixed_ref=MEANS["fixed_in"],
                   steered_in=MEANS["steered_ref"], steered_ref=MEANS["steered_in"])
    write_samples(tmp_path, [sample_log(), sample_log(swapped, vout_mv=160.0)])
    assert mismatch_shares.main(["mismatch_shares.py", str(tmp_path), "tt", "2"]) == 1
    output = capsys.readouterr()
    assert "sigma" in output.out
    assert "sample 2: kcl residual -6.000 uA" in output.err


def test_main_passes_a_clean_table(tmp_path, capsys):
    write_samples(tmp_path, [sample_log(), sample_log(vout_mv=160.0)])
    assert mismatch_shares.main(["mismatch_shares.py", str(tmp_path), "tt", "2"]) == 0
    output = capsys.readouterr()
    assert output.out.startswith("table over 2 of 2 samples\n")
    assert "largest kcl residual: 0.000 uA" in output.out
    assert output.err == ""


def test_main_prints_the_rest_and_fails_on_a_missed_sample(tmp_path, capsys):
    write_samples(tmp_path, [sample_log(), sample_log(vout_mv=160.0), sample_log().replace("pair_ua", "pair")])
    assert mismatch_shares.main(["mismatch_shares.py", str(tmp_path), "tt", "3"]) == 1
    output = capsys.readouterr()
    assert output.out.startswith("table over 2 of 3 samples\n")
    assert "largest kcl residual" in output.out
    assert output.err == "mismatch_shares: failed: sample 3: lacks pair_ua\n"


def test_main_fails_without_two_samples(tmp_path, capsys):
    write_samples(tmp_path, [sample_log()])
    assert mismatch_shares.main(["mismatch_shares.py", str(tmp_path), "tt", "2"]) == 1
    err = capsys.readouterr().err
    assert "sample 2: no bench log" in err
    assert "the table needs at least two samples" in err


def test_main_fails_on_a_garbled_count(tmp_path, capsys):
    assert mismatch_shares.main(["mismatch_shares.py", str(tmp_path), "tt", "twenty"]) == 1
    assert "not a sample count" in capsys.readouterr().err


# bench

class FakeSimulator:
    """Answers each deck by its title."""

    def __init__(self, answers):
        self.answers = answers
        self.count = 0
        self.decks = []

    def deck(self, title, body, control, supply="{vdd}", rfmode="1"):
        return title, control, rfmode, body

    def run(self, deck):
        self.count += 1
        self.decks.append(deck)
        answer = self.answers[deck[0]]
        if callable(answer):
            answer = answer(deck[2])
        if isinstance(answer, Exception):
            raise answer
        return f"run{self.count:02d}", answer


def flat_waveform(stop, names):
    step = 1 / rfbench.CARRIER / 4
    lines = [" ".join(["time", "vout", "idd", "rfin", *names])]
    for index in range(int(round(stop / step)) + 1):
        lines.append(" ".join([f"{index * step:.9e}", "0.166", "7.6e-04", "0.0", *[f"{MEANS[name]:.6e}" for name in names]]))
    return "\n".join(lines) + "\n"


def test_transient_saves_and_reads_the_probes_and_adds_the_test_current():
    probes = mismatch_shares.probes()
    stop = rfbench.SETTLE + 100 / rfbench.CARRIER
    sim = FakeSimulator({
        "almos dc-drive point": POINT.replace("vout = 2.43e-02\nvd = 0\ntarget = 0",
                                             "vout = 0.166\nvd = 0.17\ntarget = 0.17"),
        "almos rf run": flat_waveform(stop, list(probes)),
    })
    detector = rfbench.Detector(sim)
    detector.probes = probes
    detector.additions = ["itest xdut.foldi 0 dc 5e-06"]
    run = detector.transient(rfbench.cw(0.2), 0.166, 1 / rfbench.CARRIER, 100)
    _, control, _, body = sim.decks[-1]
    assert body.splitlines()[-1] == "itest xdut.foldi 0 dc 5e-06"
    assert body.splitlines()[-2].startswith(".ic v(xdut.intp)=")
    assert "@n.xdut.xint.xfold.xmsi.nsg13_lv_nmos[ide]" in control.splitlines()[0]
    assert "let sink_in = @n.xdut.xint.xfold.xmsi.nsg13_lv_nmos[ide]" in control
    assert control.splitlines()[-1] == "wrdata @DATA@ vout idd rfin " + " ".join(probes)
    assert run.extra["table"]["steered_ref"][-1] == pytest.approx(80e-6)


def test_transient_without_probes_is_unchanged():
    stop = rfbench.SETTLE + 100 / rfbench.CARRIER
    sim = FakeSimulator({"almos dc-drive point": POINT, "almos rf run": flat_waveform(stop, [])})
    rfbench.Detector(sim).transient([], 0.0, 1 / rfbench.CARRIER, 100, check_vout=False)
    _, control, _, body = sim.decks[-1]
    assert body.splitlines()[-1].startswith(".ic v(xdut.intp)=")
    assert control.splitlines()[0] == "save outp outn rfin vdd#branch"
    assert control.splitlines()[-1] == "wrdata @DATA@ vout idd rfin"


def test_drive_script_prints_the_probes():
    script = rfbench.drive_control([], mismatch_shares.reference_probes())
    assert "let pair_ref_a = @n.xdut.xsq.xmra.nsg13_lv_nmos[ide]" in script
    assert script.splitlines()[-1] == "print vout vd target intp intn vgp foldi foldr pair_ref_a pair_ref_b > @DATA@"


# zero-input point

def reference_point(answer):
    sim = FakeSimulator({"almos dc-drive point": answer})
    return sim, rfbench.Detector(sim).operating_point([], mismatch_shares.reference_probes())


def test_reference_point():
    _, point = reference_point(REFERENCE_POINT)
    assert mismatch_shares.reference_pair(point) == pytest.approx(196.913790627e-6)


def test_reference_point_is_its_own_deck():
    sim = FakeSimulator({"almos dc-drive point": lambda rfmode: REFERENCE_POINT if "pair_ref_a" in
                         sim.decks[-1][1] else POINT})
    detector = rfbench.Detector(sim)
    plain = detector.operating_point([])
    probed = detector.operating_point([], mismatch_shares.reference_probes())
    assert "pair_ref_a" not in plain
    assert probed["pair_ref_b"] == pytest.approx(7.7145065917e-05)
    assert len(sim.decks) == 2


@pytest.mark.parametrize("text, message", [
    (REFERENCE_POINT.replace("vout = 2.43e-02", "vout = -0.7"), "negative branch"),
    (POINT + "pair_ref_a = 1e-4\n", "lacks pair_ref_b"),
    (POINT + "pair_ref_a = 1e-4\npair_ref_b = 1.0e-4x\n", "not numeric"),
])
def test_reference_point_failures(text, message):
    with pytest.raises(MeasureError, match=message):
        reference_point(text)


def test_reference_point_of_the_wrong_polarity_fails():
    _, point = reference_point(REFERENCE_POINT.replace("pair_ref_b = 7", "pair_ref_b = -7"))
    with pytest.raises(MeasureError, match="pair_ref_b .* not positive"):
        mismatch_shares.reference_pair(point)


def test_zero_input_reference_pair_tries_the_second_card():
    sim, point = reference_point(lambda rfmode: MeasureError("ngspice exited with 1") if rfmode == "0"
                                 else REFERENCE_POINT)
    assert mismatch_shares.reference_pair(point) == pytest.approx(196.913790627e-6)
    assert [deck[2] for deck in sim.decks] == ["0", "1"]


def test_zero_input_reference_pair_fails_when_both_cards_fail():
    with pytest.raises(MeasureError, match="rfmode=0: operating point lacks.*rfmode=1: operating point lacks"):
        reference_point(POINT)
