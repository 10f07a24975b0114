#!/usr/bin/env python3
"""Datasheet plots from a sign-off run of signoff/almos.toml.

usage: datasheet.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is signoff's folder of that run (build/signoff/almos), OUT_FOLDER
receives the PNG files.
"""

import csv
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from rfbench import G0, LEVELS_MV

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FREQUENCIES_GHZ = (1, 2, 3)
SIZE = (5.0, 3.2)
DPI = 100


class DataError(Exception):
    pass


def read_figures(path):
    """Every 'name = number' line of a bench log, the last value of each name."""
    if not path.exists():
        raise DataError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DataError(f"{path}: unreadable value in {line!r}") from None
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DataError(f"{path} has no {name}")
    return figures[name]


def level_key(level):
    return f"{level:g}".replace(".", "p")


def transfer(run, corner):
    """VOUT in mV at the five levels, from the lin bench."""
    path = run / "spec" / "lin" / corner / "command.log"
    figures = read_figures(path)
    return [figure(figures, f"vout_mv_{level_key(level)}", path) for level in LEVELS_MV]


def fitted_line(levels, values):
    count = len(levels)
    mean_x = sum(levels) / count
    mean_y = sum(values) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(levels, values)) \
        / sum((x - mean_x) ** 2 for x in levels)
    return slope, mean_y - slope * mean_x


def plot_transfer(run, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.6), sharex=True)
    for corner in CORNERS:
        values = transfer(run, corner)
        slope, offset = fitted_line(LEVELS_MV, values)
        line_error = [20 * math.log10(v / (slope * x + offset)) for x, v in zip(LEVELS_MV, values)]
        gain_error = [20 * math.log10(v / (G0 * x)) for x, v in zip(LEVELS_MV, values)]
        top.loglog(LEVELS_MV, values, "o-", color=COLOURS[corner], label=corner)
        bottom.semilogx(LEVELS_MV, line_error, "o-", color=COLOURS[corner], label=f"{corner}, fitted line")
        bottom.semilogx(LEVELS_MV, gain_error, "x--", color=COLOURS[corner], label=f"{corner}, G0")
    top.set_ylabel("VOUT (mV)")
    top.set_yticks([20, 50, 100, 200])
    top.set_yticklabels(["20", "50", "100", "200"])
    top.minorticks_off()
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=7)
    bottom.set_xticks(LEVELS_MV)
    bottom.set_xticklabels([f"{level:g}" for level in LEVELS_MV])
    bottom.minorticks_off()
    bottom.set_xlabel("input level, 2 GHz CW (mV peak)")
    bottom.set_ylabel("error (dB)")
    bottom.grid(True, which="both", alpha=0.3)
    bottom.legend(fontsize=6, ncol=2, loc="center right")
    save(fig, out / "transfer.png")


def plot_flatness(run, out):
    fig, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = run / "spec" / "band" / corner / "command.log"
        figures = read_figures(path)
        values = [figure(figures, f"vout_mv_{f}g", path) for f in FREQUENCIES_GHZ]
        axes.plot(FREQUENCIES_GHZ, [20 * math.log10(v / values[1]) for v in values], "o-",
                  color=COLOURS[corner], label=corner)
    axes.set_xlabel("carrier (GHz), 100 mV peak")
    axes.set_ylabel("VOUT against 2 GHz (dB)")
    axes.set_xticks(FREQUENCIES_GHZ)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(fig, out / "flatness.png")


def read_table(path):
    """A wrdata table with vector names in its first line."""
    if not path.exists():
        raise DataError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DataError(f"{path} is too short")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def plot_startup(run, out):
    fig, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = run / "spec" / "startup" / corner / "power_up_run01.dat"
        table = read_table(path)
        for name in ("time", "vout"):
            if name not in table:
                raise DataError(f"{path} has no column {name}")
        axes.plot([t * 1e6 for t in table["time"]], [v * 1e3 for v in table["vout"]],
                  color=COLOURS[corner], label=corner, linewidth=0.8)
    axes.set_xlabel("time from the supply ramp (us)")
    axes.set_ylabel("VOUT (mV)")
    axes.set_title("power-up, 20 mV peak", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(fig, out / "startup.png")


def mismatch_errors(run):
    """Signed error against G0 at 200 mV peak for every sample, by corner."""
    errors = {corner: [] for corner in CORNERS}
    folder = run / "spec" / "mismatch"
    if not folder.is_dir():
        raise DataError(f"{folder} is missing")
    for path in sorted(folder.glob("*_sample_*/command.log")):
        corner = path.parent.name.rsplit("_sample_", 1)[0]
        if corner not in errors:
            raise DataError(f"{path}: unknown corner {corner}")
        figures = read_figures(path)
        vout = figure(figures, "vout_mv", path)
        errors[corner].append(20 * math.log10(vout / (G0 * LEVELS_MV[-1])))
    for corner, values in errors.items():
        if not values:
            raise DataError(f"no mismatch samples at {corner} in {folder}")
    return errors


def plot_mismatch(run, out):
    errors = mismatch_errors(run)
    fig, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        values = errors[corner]
        axes.plot([index] * len(values), values, "o", color=COLOURS[corner], alpha=0.6)
    axes.axhline(1.0, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(-1.0, color="black", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels(CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    axes.set_ylabel("error against G0 at 200 mV peak (dB)")
    axes.grid(True, axis="y", alpha=0.3)
    save(fig, out / "mismatch.png")


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip())
    run = pathlib.Path(argv[1])
    out = pathlib.Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_transfer(run, out)
        plot_flatness(run, out)
        plot_startup(run, out)
        plot_mismatch(run, out)
    except DataError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv)
