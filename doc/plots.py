# ---------------------------------------------------------------------------
# plots.py : datasheet figures from a finished sign-off run
# ---------------------------------------------------------------------------
"""Draws the datasheet's figures from a sign-off run folder into doc/.

Usage: python3 doc/plots.py RUN_FOLDER [--only NAME,...] [--out FOLDER],
where RUN_FOLDER is what 'signoff run signoff/okelo_pulse.toml' leaves, for
example build/signoff/okelo_pulse, and NAME is one of the figures below.
Every input is read before anything is drawn, so a missing file or figure
stops the script with its name and leaves no picture half made. The
layout pictures are doc/layout_png.py's.

  chain       chain_tt.png          QOUT, PEAK and HIT of the chain bench at tt
  gain        gain_corners.png      charge gain at each corner, in both ranges
  inl         inl_tt.png            INL against charge at tt, in both ranges
  peak        peak_error.png        held-peak error against QOUT's peak, each corner
  comparator  comparator_delay.png  hit comparator delay against overdrive
  noise       noise_tt.png          the ten largest noise contributions at tt
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

try:
    import matplotlib
except ImportError:
    sys.exit("plots: matplotlib is missing; run this script with a Python that has it")

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from okelo_pulse import inl, noise  # noqa: E402
from okelo_pulse.waves import BadInput, read_table  # noqa: E402

DOC = Path(__file__).resolve().parent
WIDTH = 8.0
DPI = 100

# the specification's gain windows: nominal and relative half width
GAIN_SENSITIVE_MV_PER_FC = 0.76
GAIN_BRIGHT_UV_PER_FC = 47.0
GAIN_WINDOW = 0.15

HIT_DELAY_LIMIT_NS = 10.0
OVERDRIVES_MV = (5, 10, 20, 50, 100)
PULSES = 5
SHOWN_NOISE = 10

# values.csv's netlist column: "schematic" where any of a bench's cells has
# no layout, else "layout" (or "configured" for a kind = "models"
# configuration such as this one). Under "schematic", the cells.spice that
# the bench ran tells whether the drawn blocks were extracted all the same.
SOURCES = {"schematic": "schematic", "layout": "extracted core", "configured": "extracted core"}
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.MULTILINE)


# ---------------------------------------------------------------------------
# Reading the run folder
# ---------------------------------------------------------------------------


class Run:
    """The run folder, its values.csv, and the files its benches left."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise BadInput(f"{self.folder} is not a folder")
        self.name = self.folder.resolve().name
        self.values_path = self.folder / "spec" / "values.csv"
        if not self.values_path.is_file():
            raise BadInput(f"{self.values_path} is missing")
        with open(self.values_path, newline="") as stream:
            self.rows = list(csv.DictReader(stream))
        if not self.rows or not {"row", "where", "value", "unit", "netlist"} <= set(self.rows[0]):
            raise BadInput(f"{self.values_path} has no row, where, value, unit and netlist columns")

    def file(self, bench, corner, name):
        path = self.folder / "spec" / bench / corner / name
        if not path.is_file():
            raise BadInput(f"{path} is missing")
        return path

    def row(self, name):
        """(where, value, unit, netlist) of each line of a row, in the file's order."""
        lines = [line for line in self.rows if line["row"] == name]
        if not lines:
            raise BadInput(f"{self.values_path} has no row {name}")
        try:
            return [(line["where"], float(line["value"]), line["unit"], line["netlist"]) for line in lines]
        except ValueError:
            raise BadInput(f"{self.values_path}: row {name} has a value that is not a number") from None

    def corners(self, name):
        return [where for where, *_ in self.row(name)]

    def source(self, names, bench, corners=None):
        """'schematic', 'extracted core' or both, from the netlist column of those rows."""
        lines = [line for name in names for line in self.row(name)]
        chosen = [(where, netlist) for where, _, _, netlist in lines if corners is None or where in corners]
        if not chosen:
            raise BadInput(f"{self.values_path}: rows {', '.join(names)} have no line at {', '.join(corners)}")
        words = {netlist for _, netlist in chosen}
        unknown = words - set(SOURCES)
        if unknown:
            raise BadInput(f"{self.values_path}: netlist '{unknown.pop()}' is none of {', '.join(SOURCES)}")
        if words != {"schematic"}:
            return " and ".join(sorted({SOURCES[word] for word in words}))
        netlists = [self.file(bench, where, "cells.spice") for where in dict.fromkeys(where for where, _ in chosen)]
        if all(EXTRACTED.search(path.read_text(errors="replace")) for path in netlists):
            return "extracted core, other blocks schematic"
        return "schematic"

    def caption(self, names, bench, corners=None):
        return f"{self.source(names, bench, corners)}, sign-off run {self.name}"


def printed(path, pattern):
    """Numbers of the lines of a log that match pattern, by its first group."""
    found = {}
    for match in re.finditer(pattern, path.read_text(errors="replace"), re.MULTILINE):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BadInput(f"{path}: '{match.group(0).strip()}' has no number") from None
    return found


# ---------------------------------------------------------------------------
# The figures: each read_ function gathers its data, each draw_ function
# draws it and returns the figure
# ---------------------------------------------------------------------------


def read_chain(run):
    tables = {name: read_table(run.file("chain", "tt", f"chain_{name}.txt")) for name in ("sensitive", "bright")}
    return tables, run.caption(["function_typical"], "chain", ["tt"])


def draw_chain(tables, caption):
    figure, axes = plt.subplots(2, 1, figsize=(WIDTH, 5.2), sharex=True)
    for axis, (name, table) in zip(axes, tables.items()):
        names = list(table)
        time = table[names[0]] * 1e6
        qout, peak, hit = (table[key] for key in names[2:5])
        axis.plot(time, qout, label="QOUT", linewidth=1)
        axis.plot(time, peak, label="PEAK", linewidth=1)
        axis.plot(time, 0.2 * hit, label="HIT / 5", linewidth=0.8)
        axis.set_ylabel(f"{name} range (V)")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper left", fontsize=7)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle(f"Chain at tt: one, two and four cells, 2 ns arrival jitter\n{caption}", fontsize=9)
    return figure


def read_gain(run):
    rows = {name: run.row(f"gain_{name}") for name in ("sensitive", "bright")}
    return rows, run.caption(["gain_sensitive", "gain_bright"], "gain")


def draw_gain(rows, caption):
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH, 3.6))
    nominals = {"sensitive": GAIN_SENSITIVE_MV_PER_FC, "bright": GAIN_BRIGHT_UV_PER_FC}
    for axis, (name, lines) in zip(axes, rows.items()):
        corners = [where for where, *_ in lines]
        values = [value for _, value, *_ in lines]
        unit = lines[0][2]
        nominal = nominals[name]
        low, high = nominal * (1 - GAIN_WINDOW), nominal * (1 + GAIN_WINDOW)
        axis.axhspan(low, high, color="tab:green", alpha=0.12, label=f"{nominal:g} {unit} ± {100 * GAIN_WINDOW:g} %")
        axis.axhline(nominal, color="tab:green", linewidth=0.8, linestyle="--")
        axis.plot(range(len(values)), values, "o", color="tab:blue", label="simulated")
        axis.set_xticks(range(len(corners)), corners, fontsize=8)
        axis.set_ylim(nominal * (1 - 1.6 * GAIN_WINDOW), nominal * (1 + 1.6 * GAIN_WINDOW))
        axis.set_ylabel(f"{name} gain ({unit})")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper left", fontsize=7)
    figure.suptitle(f"Charge gain at each corner against the specification's window\n{caption}", fontsize=9)
    return figure


def read_inl(run):
    points = {}
    for name in ("sensitive", "bright"):
        charge, swing = inl.read_points(run.file("inl", "tt", f"inl_{name}.txt"))
        worst = inl.inl_percent(charge, swing)
        # the same straight line as inl.inl_percent, kept point by point
        slope, offset = np.polyfit(charge, swing, 1)
        error = (swing - (slope * charge + offset)) / inl.FULL_SCALE * 100
        if not np.isclose(np.max(np.abs(error)), worst):
            raise BadInput(f"INL of {name} differs from okelo_pulse.inl's {worst:.4g} %")
        points[name] = (charge, error, worst)
    return points, run.caption(["inl_sensitive", "inl_bright"], "inl", ["tt"])


def draw_inl(points, caption):
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH, 3.4))
    for axis, (name, (charge, error, worst)) in zip(axes, points.items()):
        axis.axhline(0, color="grey", linewidth=0.8)
        axis.plot(charge * 1e12, error, "o-", linewidth=1)
        axis.set_title(f"{name} range: INL {worst:.2f} % of {inl.FULL_SCALE:g} V", fontsize=8)
        axis.set_xlabel("anode charge (pC)")
        axis.set_ylabel(f"swing - line (% of {inl.FULL_SCALE:g} V)")
        axis.grid(alpha=0.3)
    figure.suptitle(
        f"Integral nonlinearity at tt, 5% to 95% of full scale, against the best-fit line\n{caption}", fontsize=9
    )
    return figure


def read_peak(run):
    errors = {}
    for corner in run.corners("peak_accuracy"):
        path = run.file("peak", corner, "run.log")
        found = printed(path, r"^((?:qmax|held)\d+)\s*=\s*(\S+)")
        names = [f"{kind}{pulse}" for kind in ("qmax", "held") for pulse in range(1, PULSES + 1)]
        missing = [name for name in names if name not in found]
        if missing:
            raise BadInput(f"{path} has no {', '.join(missing)}")
        qmax = np.array([found[f"qmax{pulse}"] for pulse in range(1, PULSES + 1)])
        held = np.array([found[f"held{pulse}"] for pulse in range(1, PULSES + 1)])
        errors[corner] = (qmax, 1000 * (held - qmax))
    return errors, run.caption(["peak_accuracy"], "peak", list(errors))


def draw_peak(errors, caption):
    figure, axis = plt.subplots(figsize=(WIDTH, 4.2))
    axis.axhline(0, color="grey", linewidth=0.8)
    for corner, (qmax, error) in errors.items():
        axis.plot(qmax, error, "o-", linewidth=1, markersize=4, label=corner)
    axis.set_xlabel("QOUT peak at the pin (V); pulses of 0.2 to 1.0 V on the baseline, 20 ns peaking")
    axis.set_ylabel("held - QOUT peak (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=len(errors), loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    figure.suptitle(f"Held-peak error 150 ns after each peak\n{caption}", fontsize=9)
    return figure


THRESHOLDS = {"low": "VTH 50 mV", "high": "VTH 0.5 V"}


def delay_name(threshold, overdrive):
    """The comparator bench's figure at that threshold and overdrive."""
    return f"delay_{threshold}_ns" if overdrive == 20 else f"delay_{threshold}_{overdrive}mv_ns"


def read_comparator(run):
    delays = {}
    for corner in run.corners("hit_delay"):
        path = run.file("comparator", corner, "run.log")
        found = printed(path, r"^(delay_\w+_ns)\s*=\s*(\S+)")
        names = {threshold: [delay_name(threshold, overdrive) for overdrive in OVERDRIVES_MV] for threshold in THRESHOLDS}
        missing = [name for row in names.values() for name in row if name not in found]
        if missing:
            raise BadInput(
                f"{path} has no {', '.join(missing)}: that run predates the two thresholds of "
                "benches/comparator.sp; run the comparator bench again, or leave the figure out with --only"
            )
        delays[corner] = {threshold: [found[name] for name in row] for threshold, row in names.items()}
    return delays, run.caption(["hit_delay"], "comparator", list(delays))


def draw_comparator(delays, caption):
    figure, axis = plt.subplots(figsize=(WIDTH, 4.2))
    styles = {"low": "o-", "high": "s--"}
    for index, (corner, curves) in enumerate(delays.items()):
        color = f"C{index}"
        for threshold, values in curves.items():
            axis.plot(OVERDRIVES_MV, values, styles[threshold], color=color, linewidth=1, markersize=4,
                      label=f"{corner}, {THRESHOLDS[threshold]}")
    axis.plot([20], [HIT_DELAY_LIMIT_NS], "v", color="tab:red", label=f"limit at 20 mV, {HIT_DELAY_LIMIT_NS:g} ns")
    axis.set_xscale("log")
    axis.set_xticks(OVERDRIVES_MV, [str(overdrive) for overdrive in OVERDRIVES_MV])
    axis.set_xlabel("overdrive above VTH (mV)")
    axis.set_ylabel("F crossing VTH to HIT at VDD/2 (ns)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, ncol=2)
    figure.suptitle(f"Hit comparator delay against overdrive, 68 kOhm source, 20 fF load\n{caption}", fontsize=9)
    return figure


def read_noise(run):
    values = noise.read_values(run.file("noise", "tt", "noise_contributions.txt"))
    devices, blocks = noise.shares(values)
    return (values[noise.TOTAL], devices, blocks), run.caption(["enc_sensitive"], "noise", ["tt"])


def short_name(device):
    """xin.x45 (nfet_01v8) from m.xfs.xfe.xdut.xin.x45.msky130_fd_pr__nfet_01v8."""
    parts = device.split(".")[1:]
    parts = parts[parts.index("xdut") + 1:] if "xdut" in parts else ["bench", parts[-1]]
    if "sky130_fd_pr__" in parts[-1]:
        return ".".join(parts[:-1]) + f" ({parts[-1].split('sky130_fd_pr__', 1)[1]})"
    return ".".join(parts)


def draw_noise(data, caption):
    total, devices, blocks = data
    ranked = sorted(devices.items(), key=lambda item: (-item[1], item[0]))[:SHOWN_NOISE]
    figure, axis = plt.subplots(figsize=(WIDTH, 4.4))
    labels = [short_name(device) for device, _ in ranked][::-1]
    shares = [100 * share for _, share in ranked][::-1]
    bars = axis.barh(labels, shares, color="tab:blue")
    axis.bar_label(bars, [f"{share:.1f} %" for share in shares], fontsize=7, padding=2)
    axis.set_xlim(0, 1.15 * max(shares))
    axis.set_xlabel(f"share of the output noise power ({1000 * total:.1f} mV rms at QOUT)")
    axis.tick_params(axis="y", labelsize=7)
    axis.grid(alpha=0.3, axis="x")
    biggest = sorted(blocks.items(), key=lambda item: -item[1])[:3]
    by_block = ", ".join(f"{block} {100 * share:.1f} %" for block, share in biggest)
    figure.suptitle(
        f"Noise at QOUT, sensitive range at tt, estimated from .noise: the largest {len(ranked)} of "
        f"{len(devices)} devices\nby block {by_block}; {caption}",
        fontsize=9,
    )
    return figure


FIGURES = {
    "chain": (read_chain, draw_chain, "chain_tt.png"),
    "gain": (read_gain, draw_gain, "gain_corners.png"),
    "inl": (read_inl, draw_inl, "inl_tt.png"),
    "peak": (read_peak, draw_peak, "peak_error.png"),
    "comparator": (read_comparator, draw_comparator, "comparator_delay.png"),
    "noise": (read_noise, draw_noise, "noise_tt.png"),
}


def main(arguments):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="Datasheet figures from a sign-off run folder.")
    parser.add_argument("folder", help="the run folder, for example build/signoff/okelo_pulse")
    parser.add_argument("--only", help=f"these figures, with commas between them: {', '.join(FIGURES)}")
    parser.add_argument("--out", default=str(DOC), help="folder for the pictures (default doc/)")
    options = parser.parse_args(arguments)
    names = options.only.split(",") if options.only else list(FIGURES)
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}; the figures are {', '.join(FIGURES)}")

    try:
        run = Run(options.folder)
        data = {name: FIGURES[name][0](run) for name in names}
    except BadInput as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        _, draw, file = FIGURES[name]
        figure = draw(*data[name])
        figure.tight_layout()
        figure.savefig(out / file, dpi=DPI)
        plt.close(figure)
        print(out / file)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
