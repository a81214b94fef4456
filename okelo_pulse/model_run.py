# ---------------------------------------------------------------------------
# model_run.py : model bench, block runs against the front end's gain
# ---------------------------------------------------------------------------
"""Command of the model bench.

Runs benches/model_blocks.sp for the model's parameters and benches/gain.sp
for the transistors' gain, both on the corner's header and cell netlists
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and prints the model's gain error.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from okelo_pulse import model
from okelo_pulse.waves import BadInput, column, main_guard, read_table, report, run_folder

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.MULTILINE)
IDLE_END = 95e-9


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise BadInput(f"${name} does not name a file ({value!r})")
    return Path(value)


def simulate(deck, folder):
    """Run one bench deck on the corner's models and cells; its figures by name."""
    body = deck.read_text()
    body = INCLUDE.sub(lambda match: f".include {(deck.parent / match.group(1)).resolve()}", body)
    title, _, rest = body.partition("\n")
    text = "\n".join([
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        rest,
    ])
    path = folder / deck.name
    path.write_text(text)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise BadInput(f"ngspice failed on {deck.name} (status {status}, see {log})")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def figure(figures, name, deck):
    if name not in figures:
        raise BadInput(f"{deck} printed no {name}")
    return figures[name]


def burst(folder, range_name):
    """Anode current and the slow copy above its idle current, from the mirror's run."""
    path = folder / f"burst_{range_name}.txt"
    table = read_table(path)
    names = list(table)
    time = table[names[0]]
    anode = column(table, names[1], path)
    slow = column(table, names[2], path)
    slow = slow - np.mean(slow[time < IDLE_END])
    after = time >= IDLE_END
    return time[after], anode[after], slow[after]


# figure name and scale from V/C, each range
UNITS = {"sensitive": ("mv_per_fc", 1e-12), "bright": ("uv_per_fc", 1e-9)}


def main(arguments):
    folder = run_folder()
    blocks = simulate(ROOT / "benches/model_blocks.sp", folder)
    parameters = model.check_parameters(blocks, "model_blocks.sp")
    (folder / "parameters.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in parameters.items()))
    transistors = simulate(ROOT / "benches/gain.sp", folder)

    figures = dict(parameters)
    for range_name, (unit, scale) in UNITS.items():
        measured = figure(transistors, f"{range_name}_{unit}", "gain.sp") / scale
        gain, terms = model.burst_gain(parameters, burst(folder, range_name), range_name)
        figures[f"anode_loss_{range_name}_pct"] = 100 * terms["loss"]
        figures[f"ballistic_{range_name}_pct"] = 100 * (1 - terms["kept"])
        figures[f"gain_error_{range_name}_pct"] = model.gain_error_pct(gain, measured)
        figures[f"model_{range_name}_{unit}"] = gain * scale
        figures[f"transistor_{range_name}_{unit}"] = measured * scale
    report(figures)


if __name__ == "__main__":
    main_guard(main)
