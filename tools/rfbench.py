#!/usr/bin/env python3
"""RF benches of the ALMOS macro, run by signoff as command benches.

usage: rfbench.py lin|band|twotone|mismatch|supply|startup
"""

import math
import os
import pathlib
import re
import concurrent.futures
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mismatch_shares
import rfmeas
from rfmeas import MeasureError

# nominal conversion gain, VOUT per volt of CW peak from the 50 ohm source,
# the typical schematic's value at 100 mV peak and 2 GHz, rounded
G0 = 0.905
# differential gain of the output buffers
BUFFER_GAIN = 3.0
LEVELS_MV = (20.0, 35.6, 63.2, 112.5, 200.0)
CARRIER = 2e9
SETTLE = 300e-9
# Trapezoidal steps of 1/12 period came closer to a gear run at 1/40 than
# gear at 1/20 does, at 0.65 of its time (design notes).
STEPS_PER_CYCLE = 12
# A loop settled for this many of its time constants has left its preset
# behind (under 2 % of the preset's error at 200 mV peak), so a second run
# from another preset tells nothing new.
FORGET_TAUS = 4
# Such a run is continued rather than made again: a second run from another
# preset settles to the same window mean, so only more settling time helps.
# It pauses every half window from the end of SETTLE and stops at the first
# pause whose residual over the loop's time constant is within this share of
# the single-run target, or at twice SETTLE.
CONTINUE_SHARE = 0.8
TONE_SPACING = 10e6
RAMP = 2e-9

def switch(name, default):
    value = os.environ.get(name, default)
    if value not in ("0", "1"):
        sys.exit(f"rfbench: {name} must be 0 or 1, not {value!r}")
    return value


# the kit's rf model, switched off only to compare with the quasi-static one
RFMODE = switch("ALMOS_RFMODE", "1")

# the mismatch samples' 20 mV peak reading, outside CI
MISMATCH_LOW = switch("ALMOS_MISMATCH_LOW", "0") == "1"

# the mismatch samples' current differences at 200 mV peak, outside CI
MISMATCH_SHARES = switch("ALMOS_MISMATCH_SHARES", "0") == "1"
# test current sunk from FOLDI for the loop's exchange rate, large enough
# that the reading moves well clear of the 0.02 dB residual
TEST_CURRENT = 5e-6

ROOT = pathlib.Path(__file__).resolve().parent.parent
# While TEST is low some nodes of the idle test DAC float between off
# devices, and without rshunt (1 pA a volt to ground) the operating points
# at ss_cold fell through gmin and source stepping to ngspice's transient op.
RF_OPTIONS = "method=trap reltol=1e-3 rshunt=1e12"
STARTUP_OPTIONS = "method=gear reltol=1e-3 rshunt=1e12"
FALLBACK_OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"


class Simulator:
    def __init__(self, prefix=""):
        self.prefix = prefix
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.count = 0
        self._write_spiceinit()

    def _write_spiceinit(self):
        models = None
        for line in self.header.read_text().splitlines():
            match = re.match(r"\.lib\s+(\S+)", line)
            if match:
                models = pathlib.Path(match.group(1)).parent
                break
        if models is None:
            raise MeasureError(f"no .lib line in {self.header}")
        osdi = sorted((models.parent / "osdi").glob("*.osdi"))
        if not osdi:
            raise MeasureError(f"no OSDI models beside {models}")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {path}" for path in osdi]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, title, body, control, supply="{vdd}", rfmode=RFMODE, options=RF_OPTIONS):
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'cells' / 'almos.spice'}",
            f".options {options}",
            f"vdd vdd 0 {supply}",
            "vtest test 0 0",
            f"xdut rfin outp outn test 0 0 0 0 0 0 0 vdd 0 almos rfmode={rfmode}",
            "cloadp outp 0 2p",
            "cloadn outn 0 2p",
            body,
            ".control",
            "set num_threads=1",
            control,
            ".endc",
            ".end",
            "",
        ])

    def run(self, deck):
        self.count += 1
        name = f"{self.prefix}run{self.count:02d}"
        data = self.folder / f"{name}.dat"
        result = self._ngspice(name, deck, data)

        # The kit's models can stall a large-signal run ("timestep too
        # small", overload at ss_cold), so such a run is made once more with
        # gear at reltol 1e-4 on the same steps.
        options = re.search(r"^\.options (.*)$", deck, re.MULTILINE)
        if result.returncode != 0 and "Timestep too small" in result.stdout + result.stderr \
                and options and options.group(1) != FALLBACK_OPTIONS:
            print(f"note: {name} stalled with timestep too small, made again with {FALLBACK_OPTIONS}")
            deck = deck.replace(options.group(0), f".options {FALLBACK_OPTIONS}")
            name = f"{name}b"
            data = self.folder / f"{name}.dat"
            result = self._ngspice(name, deck, data)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode} in {name}")
        if not data.exists():
            raise MeasureError(f"{name} wrote no data")
        return name, data.read_text()

    def _ngspice(self, name, deck, data):
        if data.exists():
            data.unlink()
        (self.folder / f"{name}.sp").write_text(deck.replace("@DATA@", str(data)))
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        return result


def source_line(tones):
    """50 ohm source, EMF twice the matched peak, ramped on."""
    terms = " + ".join(f"{2 * amplitude:.6g}*sin(2*pi*{frequency:.9g}*time)" for amplitude, frequency in tones)
    if not terms:
        terms = "0"
    return f"brf src 0 v = min(time/{RAMP:g}, 1)*({terms})\nrsource src rfin 50"


# positive branch, with the bias, power-good and guard nodes near their tt
# values; several zero-input solutions exist, and their common modes agree
# within 1 mV
DRIVE_NODESET = "\n".join([
    ".param idrive=0 unode=0.01",
    ".nodeset v(outp)={0.41+unode} v(outn)={0.41-unode} v(xdut.intp)={0.34+unode/3} v(xdut.intn)={0.34-unode/3}",
    ".nodeset v(xdut.vbn)=0.36 v(xdut.vbp)={vdd-0.56} v(xdut.vbq)=0.27 v(xdut.vcmref)=0.42 v(xdut.vgp)={vdd-0.6}",
    ".nodeset v(xdut.foldi)={0.69*vdd} v(xdut.foldr)={0.69*vdd} v(xdut.vmid)=0.41 v(xdut.ga)={0.41+unode} v(xdut.gb)={0.41-unode}",
    ".nodeset v(xdut.pg)={vdd} v(xdut.xint.pgb)=0 v(xdut.xint.gx)={vdd} v(xdut.xint.gy)=0 v(xdut.xint.gz)={vdd}",
    ".nodeset v(xdut.xbias.timer)={vdd} v(xdut.xbias.timer_n)=0 v(xdut.xbias.kick)=0",
])

# bench currents into GA and out of GB, and a 1 V matched level for k
DRIVE_SOURCES = "\n".join([
    "vrf src 0 dc 0 ac 2",
    "rsource src rfin 50",
    "idrivea 0 xdut.ga {idrive}",
    "idriveb xdut.gb 0 {idrive}",
])

DRIVE_PASSES = 3


def drive_control(tones, probes=None):
    """ngspice script: gate drive of the tones' mean square, then the op there.

    A symmetric dc drive vd at the gates gives the input pair the mean
    current of a CW tone of gate peak vd, so the tones' gate amplitudes from
    an ac run set vd, and the op under that drive is the operating point that
    the rf run settles to.
    """
    probes = probes or {}
    lines = ["let square = 0", "set square = 0"]
    for amplitude, frequency in tones:
        lines += [
            f"ac lin 1 {frequency:.9g} {frequency:.9g}",
            f"let term = (mag(v(xdut.ga) - v(xdut.gb))*{amplitude:.6g})^2 + $square",
            'set square = "$&term"',
        ]
    lines += [
        "let vd_target = sqrt($square)",
        'set target = "$&vd_target"',
        "let idrive_next = $target/2e3",
        'set idrive_now = "$&idrive_next"',
        "let unode_next = $target/2 + 0.002",
        "alterparam unode = $&unode_next",
        f"foreach pass {' '.join(str(n + 1) for n in range(DRIVE_PASSES))}",
        "  alterparam idrive = $idrive_now",
        "  reset",
        "  op",
        "  let vd_run = v(xdut.ga) - v(xdut.gb)",
        "  if $target gt 0",
        "    let idrive_next = $idrive_now*$target/vd_run",
        '    set idrive_now = "$&idrive_next"',
        "  end",
        "end",
        "let vout = v(outp) - v(outn)",
        "let vd = v(xdut.ga) - v(xdut.gb)",
        "let target = $target",
        "let intp = v(xdut.intp)",
        "let intn = v(xdut.intn)",
        "let vgp = v(xdut.vgp)",
        "let foldi = v(xdut.foldi)",
        "let foldr = v(xdut.foldr)",
        *[f"let {name} = {vector}" for name, vector in probes.items()],
        " ".join(["print vout vd target intp intn vgp foldi foldr", *probes, "> @DATA@"]),
    ]
    return "\n".join(lines)


class Detector:
    def __init__(self, simulator):
        self.sim = simulator
        self._points = {}
        self._failures = {}
        self.last_run = None
        self.probes = {}
        self.additions = []

    def operating_point(self, tones, probes=None):
        """Operating point under the dc drive equivalent to the tones, with the probes' values."""
        probes = probes or {}
        key = (tuple(tones), tuple(probes.items()))
        if key in self._points:
            return self._points[key]
        # a point that failed once fails again, so its runs are not repeated
        # for every transient of a reading
        if key in self._failures:
            raise MeasureError(self._failures[key])
        body = "\n".join([DRIVE_SOURCES, DRIVE_NODESET])
        control = drive_control(tones, probes)

        # The kit's rf card does not move the dc point. The point failed to
        # converge in a few mismatch samples with one card or the other, so
        # the second is tried when the first fails.
        failures = []
        for rfmode in ("0", "1"):
            try:
                _, text = self.sim.run(self.sim.deck("almos dc-drive point", body, control, rfmode=rfmode))
                point = rfmeas.read_drive_point(text)
                point.update(rfmeas.read_values(text, tuple(probes)))
            except MeasureError as error:
                failures.append(f"run{self.sim.count:02d} with rfmode={rfmode}: {error}")
                continue
            self._points[key] = point
            return point
        self._failures[key] = f"no dc-drive point ({'; '.join(failures)})"
        raise MeasureError(self._failures[key])

    def transient(self, tones, preset, period, cycles, stop=None, check_vout=True, pauses=None, tau=None):
        """One run from a preset VOUT; returns the Run and its table.

        With pauses (times, the last one the run's end) the run stops at the
        first pause where its residual over tau is within CONTINUE_SHARE of
        the single-run target, and is read there.
        """
        point, _ = self.base_point(tones, check_vout)
        common = (point["intp"] + point["intn"]) / 2
        stop = pauses[-1] if pauses else stop or SETTLE + cycles * period
        step = min([1 / frequency for _, frequency in tones] or [period]) / STEPS_PER_CYCLE
        half = preset / BUFFER_GAIN / 2
        # the fold nodes too, since without the rf the input pair's branch
        # sits 70 mV off and kicks the integrator when released
        body = source_line(tones) + (f"\n.ic v(xdut.intp)={common + half:.6f} v(xdut.intn)={common - half:.6f}"
                                     f" v(xdut.vgp)={point['vgp']:.6f} v(xdut.foldi)={point['foldi']:.6f}"
                                     f" v(xdut.foldr)={point['foldr']:.6f}")
        body = "\n".join([body, *self.additions])
        if pauses:
            analysis = pause_control(step, pauses, period, cycles, tau,
                                     CONTINUE_SHARE * rfmeas.MAX_RESIDUAL_DB / 2)
        else:
            analysis = [f"tran {step:.4g} {stop:.6g}"]
        control = "\n".join([
            " ".join(["save outp outn rfin vdd#branch", *self.probes.values()]),
            *analysis,
            "let vout = v(outp)-v(outn)",
            "let idd = -i(vdd)",
            "let rfin = v(rfin)",
            *[f"let {name} = {vector}" for name, vector in self.probes.items()],
            "set wr_singlescale",
            "set wr_vecnames",
            " ".join(["wrdata @DATA@ vout idd rfin", *self.probes]),
        ])
        name, text = self.sim.run(self.sim.deck("almos rf run", body, control))
        try:
            table = rfmeas.read_wrdata(text, ["vout", "idd", "rfin", *self.probes])
            if pauses:
                stop = paused_at(table["time"], pauses)
            window = rfmeas.rf_window(stop, period, cycles)
            run = rfmeas.read_run(table, window, stop, check_vout)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        run.extra["idd"] = rfmeas.mean_between(table["time"], table["idd"], window.start, window.stop)
        run.extra["rfin"] = rfmeas.peak_between(table["time"], table["rfin"], window.start, window.stop)
        run.extra["table"] = table
        run.extra["window"] = window
        run.extra["stop"] = stop
        self.last_run = run
        return run

    def base_point(self, tones, check_vout=True):
        """The tones' dc-drive point, or one at a higher level for its common mode.

        Near the bottom of the range at ff_hot Newton leaves the positive
        branch for the point held by the sign guard, so the nodes that the rf
        run starts from are then taken at twice or four times the level. The
        second value says whether the point is the tones' own.
        """
        try:
            return self.operating_point(tones), True
        except MeasureError as error:
            failure = error
        for scale in (2, 4):
            try:
                return self.operating_point([(amplitude * scale, frequency) for amplitude, frequency in tones]), False
            except MeasureError:
                continue
        # a mismatch sample read below its range may have no positive point
        if not check_vout:
            return self.operating_point([]), False
        raise failure

    def reading(self, tones, period, cycles, expected=None, max_runs=5, stop=None, check_vout=True):
        """Settled VOUT by secant steps on the preset, from the dc-drive estimate unless one is given."""
        level = math.sqrt(2 * sum(amplitude ** 2 / 2 for amplitude, _ in tones))
        if expected is None:
            point, own = self.base_point(tones, check_vout)
            expected = point["vout"] if own else G0 * level
        tau_guess = 70e-9 * 0.2 / max(level, 0.01)

        made = {}

        def run_at(preset):
            if preset in made:
                return made.pop(preset)
            return self.transient(tones, preset, period, cycles, stop, check_vout)

        def settled(settling):
            return rfmeas.settle(run_at, expected, tau_guess, max_runs=max_runs,
                                 forgets=settling >= FORGET_TAUS * tau_guess)

        # A run that forgets its preset is continued up to twice the settling
        # time, and read alone where its residual meets the single-run target.
        # One that reaches twice the settling time still drifting is the
        # first run of the secant there.
        target = rfmeas.MAX_RESIDUAL_DB / 2
        if stop is None and SETTLE >= FORGET_TAUS * tau_guess:
            window = cycles * period
            count = int(round(SETTLE / (window / 2)))
            pauses = [SETTLE + window + k * window / 2 for k in range(count + 1)]
            first = self.transient(tones, expected, period, cycles, check_vout=check_vout,
                                   pauses=pauses, tau=tau_guess)
            residual = rfmeas.residual_db(first.mean, first.drift, tau_guess)
            if abs(residual) <= target:
                return rfmeas.Reading(first.mean, residual, 1, first)
            if first.extra["stop"] == pauses[-1]:
                stop = pauses[-1]
                made[expected] = first
                return settled(2 * SETTLE)

        # A slow common-mode transient after the rf starts can outlast the
        # settling time (200 mV peak at ss_cold), so runs that still drift
        # are made once more with twice the settling time.
        try:
            return settled(stop - cycles * period if stop else SETTLE)
        except rfmeas.StillDrifting:
            if stop is not None:
                raise
            stop = 2 * SETTLE + cycles * period
            return settled(2 * SETTLE)


def pause_control(step, pauses, period, cycles, tau, target_db):
    """ngspice script: a run that pauses at each of the times in pauses and
    goes on while the residual of its last window over tau exceeds target_db.

    The window is the last cycles periods before the pause, in two halves,
    as rfmeas.read_run reads it; VOUT's means are taken from OUTP and OUTN.
    """
    def check(pause):
        window = rfmeas.rf_window(pause, period, cycles)
        return [
            f"  meas tran pause_p1 avg v(outp) from={window.start:.9g} to={window.middle:.9g}",
            f"  meas tran pause_n1 avg v(outn) from={window.start:.9g} to={window.middle:.9g}",
            f"  meas tran pause_p2 avg v(outp) from={window.middle:.9g} to={window.stop:.9g}",
            f"  meas tran pause_n2 avg v(outn) from={window.middle:.9g} to={window.stop:.9g}",
            "  let pause_mean = (pause_p1 - pause_n1 + pause_p2 - pause_n2)/2",
            f"  let pause_final = pause_mean + (pause_p2 - pause_n2 - pause_p1 + pause_n1)"
            f"/{window.middle - window.start:.9g}*{tau:.6g}",
            "  if pause_mean > 0",
            "    if pause_final > 0",
            f"      if abs(20*log10(pause_final/pause_mean)) le {target_db:.6g}",
            "        let go = 0",
            "      end",
            "    end",
            "  end",
            f"  echo pause at {pause:.9g} s: mean $&pause_mean, equilibrium $&pause_final",
        ]
    return paused_tran(f"tran {step:.4g} {pauses[-1]:.9g}", pauses, check)


def paused_tran(analysis, pauses, check):
    """ngspice script: the transient analysis, paused at each time in pauses
    but the last, where the lines of check(pause) run and set go to 0 to end
    it there; otherwise it resumes, up to the last pause, its stop."""
    lines = [f"stop when time > {pauses[0]:.9g}", analysis, "let go = 1"]
    for index, pause in enumerate(pauses):
        if index:
            lines += ["if go = 1", "  delete all"]
            if index < len(pauses) - 1:
                lines.append(f"  stop when time > {pause:.9g}")
            lines += ["  resume", "end"]
        if index < len(pauses) - 1:
            lines += ["if go = 1", *check(pause), "end"]
    return lines


def paused_at(time, pauses):
    """The pause that a run stopped at: the last one that its time passed."""
    reached = [pause for pause in pauses if time and time[-1] >= pause * (1 - 1e-9)]
    if not reached:
        raise MeasureError(f"run ended at {time[-1] if time else 0:g} s, before its first pause at {pauses[0]:g} s")
    return reached[-1]


def cw(level, frequency=CARRIER):
    return [(level, frequency)]


def cycles_for(frequency, level=0.1):
    """Whole periods in the window: about 50 ns, longer at low levels.

    The loop's time constant reaches about 1.3 us at 20 mV peak, so the drift
    between the window's halves must be read to a few uV to resolve a
    residual of 0.02 dB.
    """
    window = 50e-9 * max(1.0, min(4.0, 0.08 / level))
    return max(rfmeas.MIN_CYCLES, 2 * math.ceil(frequency * window / 2))


def emit(name, value):
    print(f"{name} = {value:.6g}")


def parallel_jobs(count):
    """ngspice runs at once for count tasks: all of them, or ALMOS_RF_JOBS where that is set."""
    value = os.environ.get("ALMOS_RF_JOBS", "")
    if not value:
        return count
    if not value.isdigit() or int(value) < 1:
        sys.exit(f"rfbench: ALMOS_RF_JOBS must be a positive whole number, not {value!r}")
    return min(count, int(value))


def in_parallel(detector, tasks):
    """Readings of independent (tones, period, cycles) tasks, one ngspice each at a time.

    Each task gets its own detector and run names, so that a bench's levels
    share out over the cores instead of queueing behind each other.
    """
    if not isinstance(detector.sim, Simulator):
        return [detector.reading(*task) for task in tasks]
    detectors = [Detector(Simulator(prefix=f"t{index}_")) for index in range(len(tasks))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel_jobs(len(tasks))) as pool:
        futures = [pool.submit(worker.reading, *task) for worker, task in zip(detectors, tasks)]
        return [future.result() for future in futures]


def read_levels(detector, levels):
    """Settled VOUT of CW at the carrier, one reading per level, read side by side."""
    return in_parallel(detector, [(cw(level), 1 / CARRIER, cycles_for(CARRIER, level)) for level in levels])


def bench_lin(detector):
    results = read_levels(detector, [level_mv / 1000 for level_mv in LEVELS_MV])
    readings = []
    for level_mv, reading in zip(LEVELS_MV, results):
        readings.append(reading.vout)
        tag = f"{level_mv:g}".replace(".", "p")
        emit(f"vout_mv_{tag}", reading.vout * 1000)
        emit(f"residual_db_{tag}", reading.residual_db)
    slope, offset, deviation = rfmeas.line_deviation_db([level / 1000 for level in LEVELS_MV], readings)
    emit("slope", slope)
    emit("offset_mv", offset * 1000)
    emit("dev_db", deviation)


def bench_band(detector):
    level = 0.1
    frequencies = (1e9, 2e9, 3e9)
    results = in_parallel(detector, [(cw(level, frequency), 1 / frequency, cycles_for(frequency))
                                     for frequency in frequencies])
    readings = {}
    for frequency, reading in zip(frequencies, results):
        readings[frequency] = reading.vout
        tag = f"{frequency / 1e9:g}g"
        emit(f"vout_mv_{tag}", reading.vout * 1000)
        emit(f"rfin_mv_{tag}", reading.run.extra["rfin"] * 1000)
        emit(f"residual_db_{tag}", reading.residual_db)
    emit("gain_db", rfmeas.db(readings[2e9] / (G0 * level)))
    emit("spread_db", rfmeas.spread_db(list(readings.values())))


def bench_twotone(detector):
    level = 0.1
    beat = 1 / TONE_SPACING
    beats = 2
    stop = SETTLE + (beats + 0.5) * beat
    carrier = cw(level)
    tones = [(level / math.sqrt(2), CARRIER - TONE_SPACING / 2), (level / math.sqrt(2), CARRIER + TONE_SPACING / 2)]
    reference = detector.reading(carrier, beat, beats, stop=stop)
    twotone = detector.reading(tones, beat, beats, reference.vout, stop=stop)
    emit("cw_mv", reference.vout * 1000)
    emit("twotone_mv", twotone.vout * 1000)
    emit("residual_db_cw", reference.residual_db)
    emit("residual_db_twotone", twotone.residual_db)
    emit("error_db", abs(rfmeas.db(twotone.vout / reference.vout)))

    # the same record read half a beat earlier must agree
    table = twotone.run.extra["table"]
    window = twotone.run.extra["window"]
    shifted = rfmeas.mean_between(table["time"], table["vout"], window.start - beat / 2, window.stop - beat / 2)
    emit("shift_db", abs(rfmeas.db(shifted / twotone.vout)))


def bench_mismatch(detector):
    level = 0.2
    if MISMATCH_SHARES:
        detector.probes = mismatch_shares.probes()
    reading = detector.reading(cw(level), 1 / CARRIER, cycles_for(CARRIER))
    emit("vout_mv", reading.vout * 1000)
    emit("residual_db", reading.residual_db)
    emit("error_db", abs(rfmeas.db(reading.vout / (G0 * level))))
    if MISMATCH_SHARES:
        emit("signed_error_db", rfmeas.db(reading.vout / (G0 * level)))
        emit_shares(detector, reading)

    # the bottom of the range without trim, printed only, by make mismatch-low
    # Many samples have no positive equilibrium at 20 mV peak and rest at the
    # sign guard, so the last window mean is printed whether or not it settled.
    if not MISMATCH_LOW:
        return
    low = 0.02
    try:
        low_reading = detector.reading(cw(low), 1 / CARRIER, cycles_for(CARRIER, low), G0 * low,
                                       max_runs=2, check_vout=False)
        emit("low_vout_mv", low_reading.vout * 1000)
        emit("low_settled", 1)
    except MeasureError as error:
        print(f"note: no settled reading at 20 mV peak in this sample ({error})")
        if detector.last_run is not None:
            emit("low_vout_mv", detector.last_run.mean * 1000)
        emit("low_settled", 0)


def emit_shares(detector, reading):
    table = reading.run.extra["table"]
    window = reading.run.extra["window"]
    means = {name: rfmeas.mean_between(table["time"], table[name], window.start, window.stop)
             for name in detector.probes}
    for name, value in mismatch_shares.shares(means).items():
        emit(f"{name}_ua", value * 1e6)
    idle = detector.operating_point([], mismatch_shares.reference_probes())
    emit("rise_ua", (mismatch_shares.reference_pair(means) - mismatch_shares.reference_pair(idle)) * 1e6)

    # exchange rate from a second reading with the test current, taken
    # between the two readings' extrapolated equilibria
    detector.probes = {}
    detector.additions = [f"itest xdut.foldi 0 dc {TEST_CURRENT:g}"]
    tested = detector.reading(cw(0.2), 1 / CARRIER, cycles_for(CARRIER), 1.07 * reading.vout)
    detector.additions = []
    emit("test_vout_mv", tested.vout * 1000)
    signal = mismatch_shares.signal_current(equilibrium(reading), equilibrium(tested), TEST_CURRENT)
    emit("signal_ua", signal * 1e6)


def equilibrium(reading):
    return reading.vout * 10 ** (reading.residual_db / 20)


def bench_supply(detector):
    idle = detector.transient([], 0.0, 1 / CARRIER, 100, stop=SETTLE + 50e-9, check_vout=False)
    loaded = detector.reading(cw(0.2), 1 / CARRIER, cycles_for(CARRIER))
    emit("idd_idle_ma", idle.extra["idd"] * 1000)
    emit("idd_200mv_ma", loaded.run.extra["idd"] * 1000)
    emit("idd_ma", max(idle.extra["idd"], loaded.run.extra["idd"]) * 1000)


# start-up cases at a reduced carrier
# The loop settles at MHz rates, so 100 MHz, well above the loop and the
# gates' coupling corner, settles the same way as 2 GHz with a twentieth of
# the time points.
STARTUP_CARRIER = 100e6
STARTUP_LEVEL = 0.02
OVERLOAD_LEVEL = 0.316
OVERLOAD_TIME = 2e-6
SUPPLY_RAMP = 1e-6
STARTUP_EDGE = 10e-9
STARTUP_WINDOW = 0.5e-6
STARTUP_STEPS_PER_CYCLE = 20
# the high rail sits 50 mV inside VDD, where an exact VDD start stopped with
# "timestep too small" at ff_hot
RAIL_MARGIN = 0.05


def envelope_line(points):
    """Source EMF envelope, twice the matched peak, as a PWL of (time, level)."""
    pairs = " ".join(f"{t:.6g} {2 * level:.6g}" for t, level in points)
    return (f"venvelope envelope 0 pwl({pairs})\n"
            f"brf src 0 v = v(envelope)*sin(2*pi*{STARTUP_CARRIER:.9g}*time)\n"
            "rsource src rfin 50")


# A case pauses every window from this long after its event on, and stops
# at the first pause where its last three windows have settled on a positive
# value by rfmeas.settled_value's rule, its tail within this share of
# MAX_EXTRAPOLATION_DB, or at its stop.
STARTUP_FIRST_PAUSE = 4e-6
STARTUP_PAUSE_SHARE = 0.8


def startup_pauses(event, stop):
    """Pause times of a case: every STARTUP_WINDOW from STARTUP_FIRST_PAUSE after the event to its stop."""
    first = event + STARTUP_FIRST_PAUSE
    count = int(math.floor((stop - first) / STARTUP_WINDOW + 1e-9))
    pauses = [first + k * STARTUP_WINDOW for k in range(count + 1)]
    if stop - pauses[-1] > 1e-12:
        pauses.append(stop)
    return pauses


def settle_pause_control(step, pauses, window, tail_db):
    """ngspice script: a run that pauses at each of the times in pauses and
    goes on unless its last three windows have settled on a positive value:
    the last step between their means under 1e-4 of the value, or steps that
    shrink with one sign and leave a tail within tail_db.
    """
    def check(pause):
        lines = []
        for k in range(3):
            start, end = pause - (3 - k) * window, pause - (2 - k) * window
            lines += [f"  meas tran settle_p{k} avg v(outp) from={start:.9g} to={end:.9g}",
                      f"  meas tran settle_n{k} avg v(outn) from={start:.9g} to={end:.9g}",
                      f"  let settle_m{k} = settle_p{k} - settle_n{k}"]
        lines += [
            "  let settle_first = settle_m1 - settle_m0",
            "  let settle_second = settle_m2 - settle_m1",
            "  if settle_m2 > 0",
            "    if abs(settle_second) le 1e-4*settle_m2",
            "      let go = 0",
            "    end",
            "    if settle_first ne 0",
            "      let settle_ratio = settle_second/settle_first",
            "      if settle_ratio > 0",
            "        if settle_ratio < 1",
            "          let settle_final = settle_m2 + settle_second*settle_ratio/(1 - settle_ratio)",
            "          if settle_final > 0",
            f"            if abs(20*log10(settle_final/settle_m2)) le {tail_db:.6g}",
            "              let go = 0",
            "            end",
            "          end",
            "        end",
            "      end",
            "    end",
            "  end",
            f"  echo pause at {pause:.9g} s: window means $&settle_m0 $&settle_m1 $&settle_m2",
        ]
        return lines
    return paused_tran(f"tran {step:.4g} {pauses[-1]:.9g} 0 {step:.4g}", pauses, check)


def startup_case(sim, name, supply, envelope, start, stop, pauses=None):
    """One start-up run; returns its table of vout, intp, intn and rfin, and
    the time it was read to: its stop, or the pause where it settled."""
    period = 1 / STARTUP_CARRIER
    step = period / STARTUP_STEPS_PER_CYCLE
    body = envelope_line(envelope)
    if start is not None:
        body += f"\n.ic v(xdut.intp)={start[0]:.6f} v(xdut.intn)={start[1]:.6f}"
    if pauses:
        analysis = settle_pause_control(step, pauses, STARTUP_WINDOW,
                                        STARTUP_PAUSE_SHARE * rfmeas.MAX_EXTRAPOLATION_DB)
    else:
        analysis = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"]
    control = "\n".join([
        "save outp outn rfin xdut.intp xdut.intn",
        *analysis,
        "let vout = v(outp)-v(outn)",
        "let intp = v(xdut.intp)",
        "let intn = v(xdut.intn)",
        "let rfin = v(rfin)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata @DATA@ vout intp intn rfin",
    ])
    run, text = sim.run(sim.deck(f"almos start-up, {name.replace('_', ' ')}", body, control, supply,
                                 options=STARTUP_OPTIONS))
    try:
        table = rfmeas.read_wrdata(text, ["vout", "intp", "intn", "rfin"])
        return table, paused_at(table["time"], pauses) if pauses else stop
    except MeasureError as error:
        raise MeasureError(f"{run}: {error}") from None


def startup_read(sim, name, supply, envelope, start, event, stop):
    """A case's table, the time it was read to and its settling.

    A case that stopped at a pause but whose settling the full rule does not
    accept there is made again to its stop without pauses.
    """
    def read(table, reached):
        try:
            return table, reached, rfmeas.settling(table, 1 / STARTUP_CARRIER, event, reached, STARTUP_WINDOW)
        except rfmeas.OffBranch as error:
            return table, reached, error

    table, reached = startup_case(sim, name, supply, envelope, start, stop, startup_pauses(event, stop))
    try:
        return read(table, reached)
    except MeasureError as error:
        if reached >= stop:
            raise
        print(f"note: {name} stopped at {reached * 1e6:.1f} us but {error}; made again to {stop * 1e6:.0f} us")
    return read(*startup_case(sim, name, supply, envelope, start, stop))


def startup_tables(sim, cases):
    """Tables, read times and settling of the start-up cases, run side by side, one ngspice each."""
    if not isinstance(sim, Simulator):
        return {case[0]: startup_read(sim, *case) for case in cases}
    simulators = [Simulator(prefix=f"{case[0]}_") for case in cases]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = {case[0]: pool.submit(startup_read, worker, *case) for worker, case in zip(simulators, cases)}
        return {name: future.result() for name, future in futures.items()}


# printed time of a case that never settles, beyond every run
UNSETTLED = 1e-3
# largest distance of a case's settled value from the power-up case's
STARTUP_AGREEMENT_DB = 1.0


def bench_startup(detector):
    sim = detector.sim
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    high = vdd - RAIL_MARGIN
    on = [(0, 0), (STARTUP_EDGE, STARTUP_LEVEL)]
    burst_end = OVERLOAD_TIME + STARTUP_EDGE
    overload = [(0, 0), (STARTUP_EDGE, OVERLOAD_LEVEL), (OVERLOAD_TIME, OVERLOAD_LEVEL), (burst_end, STARTUP_LEVEL)]

    # name, supply, envelope, start of INTP and INTN, event, stop
    cases = [
        ("power_up", f"pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})",
         [(0, 0), (SUPPLY_RAMP, 0), (SUPPLY_RAMP + STARTUP_EDGE, STARTUP_LEVEL)], None, 0.0, 18e-6),
        ("rail_low", "{vdd}", on, (0.0, high), 0.0, 14e-6),
        ("rail_high", "{vdd}", on, (high, 0.0), 0.0, 14e-6),
    ]
    worst = 0.0

    # The overload case starts where the 0 dBm burst holds the loop, from
    # that level's dc-drive point, so that it runs beside the other cases.
    # A loop with no such point on its positive branch (the sign guard's
    # inputs swapped) gives the case no state to start from: it cannot run,
    # and it fails as unsettled.
    try:
        point = detector.operating_point(cw(OVERLOAD_LEVEL, STARTUP_CARRIER))
        cases.append(("overload", "{vdd}", overload, (point["intp"], point["intn"]),
                      burst_end, burst_end + 13e-6))
    except MeasureError as error:
        print(f"note: {error}; the overload case cannot run and counts as unsettled")
        emit("overload_us", UNSETTLED * 1e6)
        worst = UNSETTLED

    tables = startup_tables(sim, cases)
    reference = None
    for name, supply, envelope, start, event, stop in cases:
        table, stop, result = tables[name]
        emit(f"{name}_run_us", stop * 1e6)

        # a case that ends off the positive branch never settles, and its
        # time is printed beyond every run so that the row fails
        if isinstance(result, rfmeas.OffBranch):
            print(f"note: {name} ends off the positive branch at {result.value * 1000:.1f} mV")
            emit(f"{name}_us", UNSETTLED * 1e6)
            emit(f"{name}_mv", result.value * 1000)
            worst = max(worst, UNSETTLED)
            continue
        # every case must settle where the power-up case does, not at a rail
        if reference is not None and abs(rfmeas.db(result.value / reference)) > STARTUP_AGREEMENT_DB:
            print(f"note: {name} settles at {result.value * 1000:.1f} mV, away from the power-up case's "
                  f"{reference * 1000:.1f} mV")
            emit(f"{name}_us", UNSETTLED * 1e6)
            emit(f"{name}_mv", result.value * 1000)
            worst = max(worst, UNSETTLED)
            continue
        if name == "power_up":
            reference = result.value
        emit(f"{name}_us", result.settle * 1e6)
        emit(f"{name}_mv", result.value * 1000)
        emit(f"{name}_extrapolation_db", result.extrapolation_db)
        emit(f"{name}_rfin_mv", rfmeas.peak_between(table["time"], table["rfin"], stop - STARTUP_WINDOW, stop) * 1000)
        if name == "power_up":
            emit("power_up_lowest_mv", result.lowest * 1000)
        worst = max(worst, result.settle)
    emit("settle_us", worst * 1e6)


BENCHES = {
    "lin": bench_lin,
    "band": bench_band,
    "twotone": bench_twotone,
    "mismatch": bench_mismatch,
    "supply": bench_supply,
    "startup": bench_startup,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Detector(Simulator()))
    except MeasureError as error:
        print(f"rfbench {argv[1]}: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
