#!/usr/bin/env python3
"""Model bench of the ALMOS macro, run by signoff as a command bench.

usage: model_bench.py [parameters]

With 'parameters' it runs the block benches and prints the fitted
parameters only, as the bench modelfit.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import modelfit
import rfbench
import rfmeas
from rfbench import CARRIER, G0, LEVELS_MV, emit
from rfmeas import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "almos.sv"
TESTBENCH = ROOT / "model" / "almos_tb.sv"
VIEW = ("real-number model model/almos.sv, its parameters fitted at this corner to the transistors "
        "with the squarers and fold devices drawn and extracted, the rest schematic")

# Device currents are read to about 1e-5 of their 200 uA, so the device
# bench's tolerances sit far below the rf benches'. The integrator's held
# current is read from its servo's node, not as a difference of currents, and
# at ss_cold tighter tolerances than these left many of its points to
# ngspice's transient fallback, which lands at a rail.
DEVICE_OPTIONS = "method=gear reltol=1e-7 abstol=1e-15 vntol=1e-10"
# rshunt gives the nodes of the idle test DAC, which float while TEST is low,
# 1 pA a volt to ground; without it every ss_cold sweep point fell back to
# gmin stepping and the common-mode sweep took minutes.
INTEGRATOR_OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"
GATE_OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"

# gate network at the dc-drive point of this level, or of twice and four times it
GATE_LEVEL = 0.0632
GATE_SPAN = 0.35
GATE_STEP = 0.005
DRAIN_OFFSETS = (-0.03, 0.0, 0.03)
# rectified rise at rf, gear steps of 1/400 period over four periods
RECTIFY_LEVELS = (0.0632, 0.2)
RECTIFY_STEPS = 400

# integrator, held by bench servos on VOUT and on VMID
SERVO_VOUT = 0.018
COMMON_SPAN = 0.15
GRID_COMMON = (-0.04, -0.03, -0.02, -0.01, 0.0, 0.01)
GRID_VOUT = (0.01, 0.21, 0.02)
# Under the guard's trip point no bench current holds VOUT, so the trip is
# where the held current first leaves the fit by this much.
GUARD_VOUT = (-0.005, -0.04, -0.001)
GUARD_DETECT = 1e-6
RATE_BAND = (20e3, 1e6)

# model runs
MODEL_STEP_NS = 0.05
MODEL_WINDOW = 200e-9
SETTLE_TAUS = 12
MIN_SETTLE = 1e-6
MODEL_RESIDUAL_DB = 0.002
# nine levels from 10 to 200 mV peak in equal ratios, rounded
CONFORMANCE_LEVELS_MV = (10.0, 14.5, 21.1, 30.7, 44.7, 65.0, 94.6, 137.5, 200.0)
MULTITONE_LEVEL = 0.07
MULTITONE_TONES = 16
MULTITONE_SPACING = 200e3
MULTITONE_SEED = 1
MULTITONE_RECORDS = 2


def run_deck(sim, name, deck, outputs):
    """ngspice on a deck whose control lines write the named output files."""
    paths = {key: sim.folder / f"{name}_{key}.dat" for key in outputs}
    for path in paths.values():
        if path.exists():
            path.unlink()
    for key, path in paths.items():
        deck = deck.replace(f"@{key.upper()}@", str(path))
    (sim.folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=sim.folder, capture_output=True, text=True)
    (sim.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} in {name}")
    missing = [key for key, path in paths.items() if not path.exists()]
    if missing:
        raise MeasureError(f"{name} wrote no {', '.join(missing)}")
    return {key: path.read_text() for key, path in paths.items()}


def block_deck(sim, title, body, control, options):
    return "\n".join([
        title,
        f".include {sim.header}",
        f".include {sim.netlist}",
        f".options {options}",
        body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        ".endc",
        ".end",
        "",
    ])


# gate network

# inner nodes of the macro whose values at the gate bench's point start the
# integrator's operating points
START_NODES = ("vbn", "vbp", "vbq", "vcmref", "vgp", "pg", "xint.pgb", "xint.gx", "xint.gy", "xint.gz",
               "xint.vgf", "xint.vbcp", "xint.vbs", "xbias.timer", "xbias.timer_n", "xbias.kick")


def start_name(node):
    return "start_" + node.replace(".", "_")


def gate_bench(sim):
    """RFIN and gate A per volt of level at 2 GHz, and the loop's nodes at a dc-drive point."""
    probes = {"vmid": "v(xdut.vmid)", "gate_a": "v(xdut.ga)", "gate_b": "v(xdut.gb)"}
    probes.update({start_name(node): f"v(xdut.{node})" for node in START_NODES})
    ac = "\n".join([
        f"ac lin 1 {CARRIER:g} {CARRIER:g}",
        "let rfin_ac = mag(v(rfin))",
        "let gate_a_ac = mag(v(xdut.ga))",
        "print rfin_ac gate_a_ac > @AC@",
    ])
    failures = []
    for scale in (1, 2, 4):
        control = rfbench.drive_control(rfbench.cw(GATE_LEVEL * scale), probes).replace("@DATA@", "@POINT@")
        deck = sim.deck("almos model bench, gate network", "\n".join([rfbench.DRIVE_SOURCES, rfbench.DRIVE_NODESET]),
                        "\n".join([control, ac]), rfmode="1", options=GATE_OPTIONS)
        try:
            texts = run_deck(sim, f"gate{scale}", deck, ("point", "ac"))
            point = rfmeas.read_drive_point(texts["point"])
            point.update(rfmeas.read_values(texts["point"], tuple(probes)))
            point.update(rfmeas.read_values(texts["ac"], ("rfin_ac", "gate_a_ac")))
            return point
        except MeasureError as error:
            failures.append(f"{GATE_LEVEL * scale * 1000:g} mV peak: {error}")
    raise MeasureError(f"no gate-network point ({'; '.join(failures)})")


# squarer devices

DEVICES = {
    # name: gate source, drain source
    "input_a": ("vga", "vdi"),
    "input_b": ("vgb", "vdi"),
    "reference_a": ("vop", "vdr"),
    "reference_b": ("von", "vdr"),
}


def squarer_bench(sim, center, drain_input, drain_reference, amplitudes):
    """Each device's current against its gate at three drain voltages, and the
    input pair's rectified rise at rf for each gate amplitude."""
    body = "\n".join([
        ".param drain_input=0 drain_reference=0 bias=0 amplitude=0",
        "vdi foldi 0 {drain_input}",
        "vdr foldr 0 {drain_reference}",
        "vga ga gx {bias}",
        f"vsin gx 0 dc 0 sin(0 {{amplitude}} {CARRIER:g})",
        "vgb gb 0 {bias}",
        "vop outp 0 {bias}",
        "von outn 0 {bias}",
        "xsq foldi foldr ga gb outp outn 0 almos_squarers rfmode=1",
    ])
    lines = []
    outputs = []
    stop = center + GATE_SPAN
    for index, offset in enumerate(DRAIN_OFFSETS):
        lines += [f"alterparam drain_input = {drain_input + offset:.6f}",
                  f"alterparam drain_reference = {drain_reference + offset:.6f}",
                  "reset"]
        for device, (gate, drain) in DEVICES.items():
            key = f"{device}_{index}"
            outputs.append(key)
            lines += [f"dc {gate} 0 {stop:.6f} {GATE_STEP:g}",
                      f"let current = -i({drain})",
                      f"wrdata @{key.upper()}@ current"]

    # rf at the loop's own drain voltages, every other gate at the bias
    period = 1 / CARRIER
    step = period / RECTIFY_STEPS
    lines += [f"alterparam drain_input = {drain_input:.6f}",
              f"alterparam drain_reference = {drain_reference:.6f}",
              f"alterparam bias = {center:.6f}"]
    for index, amplitude in enumerate(amplitudes):
        key = f"rectify_{index}"
        outputs.append(key)
        lines += [f"alterparam amplitude = {amplitude:.6g}",
                  "reset",
                  f"tran {step:.6g} {4 * period:.6g} 0 {step:.6g}",
                  "let input = -i(vdi)",
                  "let reference = -i(vdr)",
                  f"wrdata @{key.upper()}@ input reference"]
    texts = run_deck(sim, "squarers", block_deck(sim, "almos model bench, squarer devices", body, "\n".join(lines),
                                                 DEVICE_OPTIONS), outputs)

    curves = {}
    for device in DEVICES:
        tables = [modelfit.read_sweep(texts[f"{device}_{index}"], ["current"]) for index in range(len(DRAIN_OFFSETS))]
        curves[device] = tables
    rises = []
    for index in range(len(amplitudes)):
        table = rfmeas.read_wrdata(texts[f"rectify_{index}"], ["input", "reference"])
        rises.append(rfmeas.mean_between(table["time"], table["input"], 2 * period, 4 * period)
                     - rfmeas.mean_between(table["time"], table["reference"], 2 * period, 4 * period))
    return curves, rises


class Devices:
    """Device currents from the sweeps, at any drain voltage between them.

    Each sweep holds the pair's other device at 0 V, whose leakage is half
    the current at 0 V on both gates.
    """

    def __init__(self, curves, drain_input, drain_reference):
        self.curves = curves
        self.drains = {"vdi": drain_input, "vdr": drain_reference}

    def current(self, device, gate, drain):
        tables = self.curves[device]
        base = self.drains[DEVICES[device][1]]
        values = []
        for table in tables:
            volts, currents = table["scale"], table["current"]
            values.append(modelfit.interpolate(volts, currents, gate) - currents[0] / 2)
        drains = [base + offset for offset in DRAIN_OFFSETS]
        return sum(value * math.prod((drain - drains[m]) / (drains[j] - drains[m])
                                     for m in range(len(drains)) if m != j)
                   for j, value in enumerate(values))

    def pair(self, side, gate, drain):
        return self.current(f"{side}_a", gate, drain) + self.current(f"{side}_b", gate, drain)


# integrator

def open_macro(text):
    """The macro's subcircuit without its squarers, the fold nodes and gates brought out."""
    match = re.search(r"^\.subckt\s+almos\s+(.*?)$(.*?)^\.ends\s+almos\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError("cells/almos.spice has no subcircuit almos")
    fields = match.group(1).split()
    ports = [field for field in fields if "=" not in field]
    parameters = [field for field in fields if "=" in field]
    body = match.group(2).splitlines()
    kept = [line for line in body if not re.match(r"\s*x\S*\s.*\balmos_squarers\b", line, re.IGNORECASE)]
    if len(body) - len(kept) != 1:
        raise MeasureError("the macro must hold exactly one almos_squarers instance")
    nodes = {"RFIN": "rfin", "OUTP": "outp", "OUTN": "outn", "VDD": "vdd", "VSS": "0"}
    connections = []
    for port in ports:
        if port.upper() in nodes:
            connections.append(nodes[port.upper()])
        elif re.fullmatch(r"TEST|LAW|CODE\d", port, re.IGNORECASE):
            connections.append("0")
        else:
            raise MeasureError(f"no bench connection for the macro's port {port}")
    subckt = "\n".join([".subckt almos_open " + " ".join([*ports, "FOLDI", "FOLDR", "GA", "GB", *parameters]),
                        *kept, ".ends almos_open"])
    instance = "xdut " + " ".join([*connections, "foldi", "foldr", "ga", "gb"]) + " almos_open"
    return subckt, instance


def integrator_body(sim, start):
    """The macro less its squarers, with servos on VOUT and VMID; start is the gate
    bench's point, from which every sweep starts."""
    subckt, instance = open_macro((ROOT / "cells" / "almos.spice").read_text())
    path = sim.folder / "almos_open.spice"
    path.write_text(subckt + "\n")
    return "\n".join([
        f".include {path}",
        f".param vtarget={start['vout']:.6f} vcommon={start['vmid']:.6f} acd=0 acc=0",
        "vdd vdd 0 {vdd}",
        "rsource rfin 0 50",
        instance,
        "cloadp outp 0 2p",
        "cloadn outn 0 2p",
        "vtarget target 0 {vtarget}",
        "vcommon common 0 {vcommon}",
        # The servos reach the fold nodes through chokes, so that they hold
        # the operating point and leave every ac response open.
        "* servo on vout, the current difference is v(sd) uA",
        "esd sd0 0 vol='1e3*(v(target) - v(outp) + v(outn))'",
        "lsd sd0 sd 1e6",
        "csd sd 0 1e3",
        "gsdi foldi 0 sd 0 0.5e-6",
        "gsdr 0 foldr sd 0 0.5e-6",
        "* servo on vmid, each fold node's common current is v(sc) mA",
        "esc sc0 0 vol='1e3*(v(xdut.vmid) - v(common))'",
        "lsc sc0 sc 1e6",
        "csc sc 0 1e3",
        "gsci foldi 0 sc 0 1e-3",
        "gscr foldr 0 sc 0 1e-3",
        "iacd foldi foldr dc 0 ac {acd/2}",
        "iaci foldi 0 dc 0 ac {acc}",
        "iacr foldr 0 dc 0 ac {acc}",
        # Each sweep starts cold, so the guesses follow the bench's targets.
        # Guesses for the servos' own nodes and the integrator outputs kept
        # Newton off the operating point at ss_cold, so those start free.
        ".nodeset v(outp)={vcommon+vtarget/2} v(outn)={vcommon-vtarget/2}",
        ".nodeset v(xdut.vmid)={vcommon} v(ga)={vcommon} v(gb)={vcommon}",
        f".nodeset v(foldi)={start['foldi']:.6f} v(foldr)={start['foldr']:.6f}",
        ".nodeset " + " ".join(f"v(xdut.{node})={start[start_name(node)]:.6f}" for node in START_NODES),
    ])


HELD = ["held", "icm", "vout", "vmid", "foldi", "foldr"]
# a point counts as held when its servos come this close to their targets
HOLD_TOLERANCE = 1e-3
HELD_VECTORS = "\n".join([
    "let held = v(sd)*1e-6",
    "let icm = v(sc)*1e-3",
    "let vout = v(outp) - v(outn)",
    "let vmid = v(xdut.vmid)",
    "let foldi = v(foldi)",
    "let foldr = v(foldr)",
])


def held_sweep(key, source, start, stop, step, **values):
    """A dc sweep of one target from a cold start at the targets given."""
    lines = [f"alterparam {name} = {value:.6g}" for name, value in values.items()]
    lines += ["reset", f"dc {source} {start:.6g} {stop:.6g} {step:.6g}", HELD_VECTORS,
              f"wrdata @{key.upper()}@ {' '.join(HELD)}"]
    return lines


def read_held(text, target, fixed):
    """Points of a held sweep over the named target, the other target fixed at its value.

    A point whose servos miss a target is left out of a sweep over vcommon,
    which may run past the common-mode feedback's range, and fails any other.
    """
    table = modelfit.read_sweep(text, HELD)
    points = []
    for scale, *values in zip(table["scale"], *(table[name] for name in HELD)):
        point = dict(zip(HELD, values))
        vcommon, vtarget = (scale, fixed) if target == "vcommon" else (fixed, scale)
        if abs(point["vmid"] - vcommon) > HOLD_TOLERANCE or abs(point["vout"] - vtarget) > HOLD_TOLERANCE:
            if target == "vcommon":
                continue
            raise MeasureError(f"the servos did not hold VMID {vcommon:g} V and VOUT {vtarget:g} V "
                               f"(reached {point['vmid']:g} V and {point['vout']:g} V)")
        points.append(point)
    return points


def common_bench(sim, start):
    """Each fold node's common current that holds VMID, over a range around the gate bench's VMID."""
    center = round(start["vmid"], 2)
    control = [*held_sweep("up", "vcommon", center, center + COMMON_SPAN, 0.01, vcommon=center),
               *held_sweep("down", "vcommon", center, center - COMMON_SPAN, -0.01, vcommon=center)]
    texts = run_deck(sim, "common", block_deck(sim, "almos model bench, integrator common mode",
                                               integrator_body(sim, start), "\n".join(control), INTEGRATOR_OPTIONS),
                     ("up", "down"))
    points = read_held(texts["up"], "vcommon", start["vout"]) + read_held(texts["down"], "vcommon", start["vout"])
    return sorted({round(p["vmid"], 9): p for p in points}.values(), key=lambda p: p["vmid"])


def integrator_bench(sim, start, center):
    """Held current difference over VOUT and VMID near the bias, the guard, and the ac responses."""
    first, last, step = GRID_VOUT
    control = []
    outputs = []
    for index, offset in enumerate(GRID_COMMON):
        outputs.append(f"grid_{index}")
        control += held_sweep(f"grid_{index}", "vtarget", first, last, step, vcommon=center + offset, vtarget=first)
    first, last, step = GUARD_VOUT
    outputs += ["guard", "differential", "common"]
    control += [*held_sweep("guard", "vtarget", first, last, step, vcommon=center, vtarget=first),
                f"alterparam vtarget = {SERVO_VOUT:g}",
                "alterparam acd = 1",
                "reset",
                "ac dec 10 1k 100meg",
                "let magnitude = mag(v(outp) - v(outn))",
                "wrdata @DIFFERENTIAL@ magnitude",
                "alterparam acd = 0",
                "alterparam acc = 1",
                "reset",
                "ac dec 10 1k 100meg",
                "let magnitude = mag(v(xdut.vmid))",
                "wrdata @COMMON@ magnitude"]
    texts = run_deck(sim, "integrator", block_deck(sim, "almos model bench, integrator",
                                                   integrator_body(sim, start), "\n".join(control), INTEGRATOR_OPTIONS),
                     outputs)
    grid = [point for index, offset in enumerate(GRID_COMMON)
            for point in read_held(texts[f"grid_{index}"], "vtarget", center + offset)]
    # under the guard's trip point VOUT no longer follows its target
    guard = modelfit.read_sweep(texts["guard"], HELD)
    guard = [dict(zip(HELD, values)) for values in zip(*(guard[name] for name in HELD))]
    if any(abs(point["vmid"] - center) > HOLD_TOLERANCE for point in guard):
        raise MeasureError("the common-mode servo did not hold VMID in the guard's sweep")
    responses = {}
    for key in ("differential", "common"):
        table = modelfit.read_sweep(texts[key], ["magnitude"])
        responses[key] = (table["scale"], table["magnitude"])
    return grid, guard, responses


# fit

def bias_point(devices, common):
    """Gate voltage at no input, where the input pair draws what the integrator holds at that VMID."""
    drain = devices.drains["vdi"]
    volts = [p["vmid"] for p in common]
    held = [p["icm"] for p in common]
    center = modelfit.crossing(volts, lambda v: modelfit.interpolate(volts, held, v),
                               lambda v: devices.pair("input", v, drain))
    return center, devices.pair("input", center, drain)


def fit(gate, devices, rises, common, grid, guard, responses):
    parameters = {}
    figures = {}
    center, common_zero = bias_point(devices, common)

    # drain voltages near the bias, from the grid point closest to it at low level
    near = min(grid, key=lambda p: (abs(p["vmid"] - center), abs(p["vout"] - SERVO_VOUT)))
    drains = {"vdi": near["foldi"], "vdr": near["foldr"]}

    # device law over the input device's swing at 200 mV peak
    k_network = gate["gate_a_ac"] / gate["rfin_ac"]
    rfin_gain = gate["rfin_ac"]
    span = k_network * rfin_gain * max(LEVELS_MV) / 1000 + 0.02
    gates = [center - span + 2 * span * k / 100 for k in range(101)]
    currents = [devices.current("input_a", v, drains["vdi"]) for v in gates]
    shape = modelfit.fit_shape(gates, currents)
    figures["shape_error_ua"] = max(abs(modelfit.drain_current(shape, v) - i) for v, i in zip(gates, currents)) * 1e6

    # each device's threshold from its own current at the bias
    thresholds = {}
    for device, (_, drain) in DEVICES.items():
        thresholds[device] = modelfit.threshold_for(shape, center, devices.current(device, center, drains[drain]))

    # rf gate loss from the rectified rise, less the pairs' static difference at the bench's drains
    losses = []
    static_difference = (devices.pair("input", gate["vmid"], gate["foldi"])
                         - devices.pair("reference", gate["vmid"], gate["foldr"]))
    for level, rise in zip(RECTIFY_LEVELS, rises):
        losses.append(modelfit.gate_loss(lambda v: devices.current("input_a", v, gate["foldi"]), gate["vmid"],
                                         gate["gate_a_ac"] * level, rise - static_difference))
    loss = sum(losses) / len(losses)

    # integrator
    points = [(p["vout"], p["icm"], p["held"]) for p in grid]
    static = modelfit.fit_static(points, common_zero)
    figures["static_fit_na"] = max(abs(modelfit.static_current(static, v, i, common_zero) - h)
                                   for v, i, h in points) * 1e9
    slope, intercept = modelfit.fit_line([p["icm"] for p in grid], [p["vmid"] for p in grid])
    vcm_zero = intercept + slope * common_zero
    floor = modelfit.guard_floor([p["vout"] for p in guard], [p["held"] for p in guard],
                                 lambda v: modelfit.static_current(static, v, near["icm"], common_zero), GUARD_DETECT)

    # integration rate well above the integrator's pole, where the servos are open
    conductance = (static.conductance + static.cross * (near["icm"] - common_zero)
                   + 2 * static.curvature * SERVO_VOUT)
    frequencies, magnitudes = responses["differential"]
    selected = [(f, m) for f, m in zip(frequencies, magnitudes) if RATE_BAND[0] <= f <= RATE_BAND[1]]
    capacitance = modelfit.integration_capacitance(*zip(*selected), conductance)

    # The common-mode path falls off as a second-order pair past a little
    # peaking, so its lag in the model is one pole at its -3 dB point.
    _, common_pole = modelfit.corner(*responses["common"])

    parameters.update({
        "K_GATE": k_network * loss,
        "BETA": shape.beta,
        "THETA": shape.theta,
        "V_EDGE": shape.edge,
        "VT_INPUT_A": thresholds["input_a"],
        "VT_INPUT_B": thresholds["input_b"],
        "VT_REFERENCE_A": thresholds["reference_a"],
        "VT_REFERENCE_B": thresholds["reference_b"],
        "VCM_ZERO": vcm_zero,
        "I_CM_ZERO": common_zero,
        "R_CM": -slope,
        "TAU_CM": 1 / (2 * math.pi * common_pole),
        "I_OFFSET": static.offset,
        "G_OFFSET_CM": static.common,
        "G_STATIC": static.conductance,
        "G_STATIC_CM": static.cross,
        "G_STATIC_2": static.curvature,
        "POLE_HZ": static.conductance / (2 * math.pi * capacitance),
        "U_GUARD": floor / 2,
    })
    figures.update({
        "rfin_gain": rfin_gain,
        "k_network": k_network,
        "gate_loss_63mv": losses[0],
        "gate_loss_200mv": losses[-1],
        "drain_input_mv": drains["vdi"] * 1000,
        "drain_reference_mv": drains["vdr"] * 1000,
        "capacitance_pf": capacitance * 1e12,
    })
    return parameters, figures


# model runs

def model_shape(parameters):
    return modelfit.Shape(parameters["BETA"], parameters["VT_INPUT_A"], parameters["THETA"], parameters["V_EDGE"])


def loop_pole(parameters, vout):
    """Closed-loop pole of the model at this VOUT, from its reference pair's slope."""
    shape = model_shape(parameters)
    center, u, step = parameters["VCM_ZERO"], vout / 2, 1e-5

    def slope(gate, threshold):
        return (modelfit.drain_current(shape, gate + step, threshold)
                - modelfit.drain_current(shape, gate - step, threshold)) / (2 * step)

    reference = (slope(center + u, parameters["VT_REFERENCE_A"]) - slope(center - u, parameters["VT_REFERENCE_B"])) / 2
    return parameters["POLE_HZ"] * (1 + (reference + 2 * parameters["G_STATIC_2"] * vout) / parameters["G_STATIC"])


def offset_uv(parameters):
    """Systematic offset between the pairs at no input, referred to their common gate voltage."""
    shape = model_shape(parameters)
    center = parameters["VCM_ZERO"]
    pairs = (modelfit.drain_current(shape, center, parameters["VT_INPUT_A"])
             + modelfit.drain_current(shape, center, parameters["VT_INPUT_B"])
             - modelfit.drain_current(shape, center, parameters["VT_REFERENCE_A"])
             - modelfit.drain_current(shape, center, parameters["VT_REFERENCE_B"]))
    step = 1e-5
    slope = (modelfit.drain_current(shape, center + step) - modelfit.drain_current(shape, center - step)) / step
    return (pairs - parameters["I_OFFSET"]) / slope * 1e6


class ModelRunner:
    def __init__(self, folder, parameters, vdd):
        self.folder = folder / "model"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters = parameters
        self.vdd = vdd
        self.count = 0

    def start(self, name, tones, stop, window, preset):
        """Compiles and runs the model for one record; returns the half-window means."""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        (folder / "tones.txt").write_text("".join(f"{a:.12g} {f:.12g} {p:.12g}\n" for a, f, p in tones))
        return self.run(name, stop, window, preset, len(tones))

    def run(self, name, stop, window, preset, tones, options=()):
        """The model in Icarus on the tone file in its folder, read over the window that ends at stop.

        options are more plusargs of the testbench (+code=N, +law).
        """
        folder = self.folder / name
        values = {**self.parameters, "STEP_NS": MODEL_STEP_NS, "VOUT_START": preset}
        (folder / "parameters.sv").write_text("module almos_parameters;\n" + "".join(
            f"  defparam almos_tb.dut.{key} = {value:.12g};\n" for key, value in values.items())
            + f"  defparam almos_tb.STEP_NS = {MODEL_STEP_NS:g};\nendmodule\n")
        compiled = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", str(TESTBENCH), str(MODEL), "parameters.sv"],
                                  cwd=folder, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasureError(f"iverilog failed for {name}: {compiled.stderr.strip()}")
        result = subprocess.run(["vvp", "-n", "model.vvp", "+tones=tones.txt", f"+start={(stop - window) * 1e9:.6f}",
                                 f"+stop={stop * 1e9:.6f}", f"+vdd={self.vdd:g}", *options],
                                cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        errors = [line for line in result.stdout.splitlines() if line.startswith("error")]
        if result.returncode != 0 or errors:
            raise MeasureError(f"model run {name} failed: {'; '.join(errors) or 'vvp exited with ' + str(result.returncode)}")
        values = rfmeas.read_values(result.stdout, ("tones", "first", "second", "common", "stopped"))
        if not all(math.isfinite(value) for value in values.values()):
            raise MeasureError(f"model run {name} gave a value that is not a number")
        if values["tones"] != tones:
            raise MeasureError(f"model run {name} read {values['tones']:g} of {tones} tones")
        if values["stopped"] < stop * 1e9:
            raise MeasureError(f"model run {name} stopped early")
        return values

    def reading(self, name, tones, level, window):
        """Settled model VOUT from a preset of G0 times the level: a run of SETTLE_TAUS loop
        time constants, made once more at twice that length if its drift leaves more than
        MODEL_RESIDUAL_DB."""
        preset = G0 * level
        tau = 1 / (2 * math.pi * loop_pole(self.parameters, preset))
        settle = max(SETTLE_TAUS * tau, MIN_SETTLE)
        for attempt in (1, 2):
            values = self.start(f"{name}_{attempt}", tones, settle + window, window, preset)
            mean, residual = modelfit.settled_mean(values["first"], values["second"], window / 2, tau)
            if abs(residual) <= MODEL_RESIDUAL_DB:
                return mean, residual
            settle *= 2
        raise MeasureError(f"model run {name} still drifts {residual:+.4f} dB")


def in_parallel(tasks):
    with concurrent.futures.ThreadPoolExecutor(max_workers=rfbench.parallel_jobs(len(tasks))) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def cw_record(level, gain):
    return [(gain * level, CARRIER, 0.0)]


def tag(level_mv):
    return f"{level_mv:.4g}".replace(".", "p")


def main(argv):
    if argv[1:] not in ([], ["parameters"]):
        raise MeasureError(f"usage: model_bench.py [parameters], not {' '.join(argv[1:])}")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    sim = rfbench.Simulator(prefix="model_")

    if argv[1:] == ["parameters"]:
        print(f"note: every modelfit.* figure is a parameter of the {VIEW}")
    else:
        print(f"note: every model.* figure but transistor_mv_* comes from the {VIEW}; "
              "transistor_mv_* are that view's transistors, read as the lin bench reads them")

    # block benches
    gate = gate_bench(sim)
    amplitudes = [gate["gate_a_ac"] * level for level in RECTIFY_LEVELS]
    curves, rises = squarer_bench(sim, gate["vmid"], gate["foldi"], gate["foldr"], amplitudes)
    devices = Devices(curves, gate["foldi"], gate["foldr"])
    common = common_bench(sim, gate)
    center, _ = bias_point(devices, common)
    grid, guard, responses = integrator_bench(sim, gate, center)
    parameters, figures = fit(gate, devices, rises, common, grid, guard, responses)
    if argv[1:] == ["parameters"]:
        emit_parameters(parameters, figures)
        return

    # transistors at the five levels, read as the lin bench reads them
    levels = [level_mv / 1000 for level_mv in LEVELS_MV]
    transistors = [reading.vout for reading in rfbench.read_levels(rfbench.Detector(sim), levels)]

    # the model at the same levels, over 10 to 200 mV peak, and the multitone record
    runner = ModelRunner(sim.folder, parameters, vdd)
    gain = figures["rfin_gain"]
    period = 1 / CARRIER
    window = round(MODEL_WINDOW / period) * period
    record = MULTITONE_RECORDS / MULTITONE_SPACING
    tones = modelfit.multitone(MULTITONE_LEVEL * gain, MULTITONE_TONES, MULTITONE_SPACING, CARRIER, MULTITONE_SEED)
    tasks = [lambda level=level: runner.reading(f"level_{tag(level * 1000)}", cw_record(level, gain), level, window)
             for level in levels]
    conformance_levels = [level_mv / 1000 for level_mv in CONFORMANCE_LEVELS_MV]
    tasks += [lambda level=level: runner.reading(f"conformance_{tag(level * 1000)}", cw_record(level, gain), level,
                                                 window)
              for level in conformance_levels]
    tasks += [lambda: runner.reading("multitone_cw", cw_record(MULTITONE_LEVEL, gain), MULTITONE_LEVEL, record),
              lambda: runner.reading("multitone", tones, MULTITONE_LEVEL, record)]
    results = in_parallel(tasks)
    model = [mean for mean, _ in results[:len(levels)]]
    conformance = [mean for mean, _ in results[len(levels):len(levels) + len(conformance_levels)]]
    (multitone_cw, _), (multitone, _) = results[-2:]

    for level_mv, m, t in zip(LEVELS_MV, model, transistors):
        emit(f"model_mv_{tag(level_mv)}", m * 1000)
        emit(f"transistor_mv_{tag(level_mv)}", t * 1000)
        emit(f"diff_db_{tag(level_mv)}", rfmeas.db(m / t))
    agree, _ = modelfit.agreement_db(model, transistors)
    emit("agree_db", agree)

    for level_mv, value in zip(CONFORMANCE_LEVELS_MV, conformance):
        emit(f"conformance_mv_{tag(level_mv)}", value * 1000)
    slope, offset, deviation = rfmeas.line_deviation_db(conformance_levels, conformance)
    emit("conformance_slope", slope)
    emit("conformance_offset_mv", offset * 1000)
    emit("conformance_db", deviation)

    emit("multitone_cw_mv", multitone_cw * 1000)
    emit("multitone_mv", multitone * 1000)
    emit("multitone_db", abs(rfmeas.db(multitone / multitone_cw)))

    emit("loop_mhz_20", loop_pole(parameters, model[0]) / 1e6)
    emit("loop_mhz_200", loop_pole(parameters, model[-1]) / 1e6)
    emit_parameters(parameters, figures)


def emit_parameters(parameters, figures):
    """Fitted parameters, printed only."""
    emit("k_gate", parameters["K_GATE"])
    for name, value in figures.items():
        emit(name, value)
    emit("beta_ma", parameters["BETA"] * 1000)
    emit("theta", parameters["THETA"])
    emit("edge_mv", parameters["V_EDGE"] * 1000)
    emit("vt_mv", parameters["VT_INPUT_A"] * 1000)
    emit("offset_uv", offset_uv(parameters))
    emit("offset_na", parameters["I_OFFSET"] * 1e9)
    emit("static_kohm", 1 / parameters["G_STATIC"] / 1000)
    emit("pole_khz", parameters["POLE_HZ"] / 1000)
    emit("vcm_mv", parameters["VCM_ZERO"] * 1000)
    emit("icm_ua", parameters["I_CM_ZERO"] * 1e6)
    emit("rcm_kohm", parameters["R_CM"] / 1000)
    emit("cm_pole_mhz", 1 / (2 * math.pi * parameters["TAU_CM"]) / 1e6)
    emit("guard_mv", parameters["U_GUARD"] * 1000)
    print("parameters: " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items()))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"model_bench: failed: {error}", file=sys.stderr)
        sys.exit(1)
