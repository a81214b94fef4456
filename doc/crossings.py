# ---------------------------------------------------------------------------
# crossings.py : datasheet section from the crossings sign-off run
# ---------------------------------------------------------------------------
"""Writes doc/crossings.rst from a finished signoff run of the crossings.

Usage: python3 doc/crossings.py CONFIG OUTPUT "COMMAND" COMMIT, from the
project's root, after 'signoff run' of CONFIG at COMMIT has left
build/signoff/NAME/.
"""

import csv
import hashlib
import json
import sys
import textwrap
import tomllib
from pathlib import Path

PASSIVES = {None: "typical", "low": "low", "high": "high"}


class RunMissing(Exception):
    """The run left no report, so signoff could not run."""


def read_run(config_path):
    config = tomllib.loads(Path(config_path).read_text())
    name = config.get("name", Path(config_path).stem)
    folder = Path("build/signoff") / name
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise RunMissing(f"{report_path} is missing: signoff did not finish a run of {config_path}")
    report = json.loads(report_path.read_text())
    if "spec" not in report.get("checks", {}):
        raise RunMissing(f"{report_path} holds no spec check (verdict {report.get('verdict')})")

    # The commit is named from before the run, so a deck or cell edited since must stop here.
    for path, digest in report.get("inputs", {}).items():
        if not Path(path).is_file() or hashlib.sha256(Path(path).read_bytes()).hexdigest() != digest:
            raise RunMissing(f"{path} has changed since the run in {folder}")

    # A run that gave no value leaves no line in values.csv.
    values = {}
    values_path = folder / "spec" / "values.csv"
    if values_path.is_file():
        with values_path.open() as handle:
            for line in csv.DictReader(handle):
                corner = line["where"].split()[0]
                values.setdefault((line["row"], corner), []).append(float(line["value"]))
    return config, report, values, folder


def outside(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def cell_text(row, found):
    if not found:
        return "**missing**"
    misses = [value for value in found if outside(row, value)]
    if misses:
        return "**" + ", ".join(f"{value:.3g}" for value in misses) + " miss**"
    return ", ".join(f"{value:.3g}" for value in found)


def simple_table(header, rows):
    widths = [max(len(str(line[i])) for line in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows]
    return lines + [rule]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 79) + [""]


def extracted_blocks(config, folder):
    """The blocks that the run took from an extraction, and the others."""
    extracted = sorted(path.name.removesuffix(".spice") for path in (folder / "netlists").glob("*.spice")
                       if not path.name.endswith(".schematic.spice"))
    return extracted, [cell for cell in config["library"]["cells"] if cell not in extracted]


def extracted_source(config, folder):
    extracted, others = extracted_blocks(config, folder)
    if extracted:
        return (f"The figures come from the extracted {' and '.join(extracted)} and from the"
                f" schematic of the other blocks ({', '.join(others)}).")
    return f"The figures come from the schematic of every block ({', '.join(others)})."


def row_table(config, report, values):
    """Each row's figures at every corner with its status, and a line for each row that did not pass."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    table, misses = [], []
    for row in config["spec"]:
        found = [values.get((row["name"], corner["name"]), []) for corner in config["corner"]]
        item = items.get(row["name"], {"status": "not run", "text": "the report holds no item for this row"})
        table.append([row["name"], limit_text(row), row.get("unit", "")]
                     + [cell_text(row, values_found) for values_found in found] + [item["status"]])
        if item["status"] != "pass":
            misses.append(f"- {row['name']}: {item['text']}")
    return table, misses


def verdict_text(report, misses, where):
    if misses:
        return paragraph(f"The run ended SIGNOFF {report['verdict']}. Each row that did not pass is listed",
                         "below with the run's own line for it.") + misses
    return paragraph(f"The run ended SIGNOFF {report['verdict']}, and every row held at every {where}.")


def condition_text(at):
    units = {"temp": " C", "vdd": " V"}
    return " and ".join("/".join(f"{value:g}{units.get(key, '')}" for value in values) for key, values in at.items())


def write(config_path, output, command, commit):
    config, report, values, folder = read_run(config_path)
    corners = config["corner"]
    rows = config["spec"]
    source = extracted_source(config, folder)

    # corner table
    corner_rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                    PASSIVES[corner.get("res")], PASSIVES[corner.get("cap")]] for corner in corners]

    figure_rows, misses = row_table(config, report, values)
    fixed = [f"{row['name']} at {condition_text(row['at'])}" for row in rows if "at" in row]

    text = [
        f".. Generated by doc/crossings.py from build/signoff/{report['name']}/ after 'make crossings'.",
        ".. Do not edit by hand; run 'make crossings' again.",
        "",
        "================",
        "Corner crossings",
        "================",
        "",
        "1. Crossing corners",
        "===================",
        "",
        *paragraph("Each block's shortest bench is run once at the crossings of process, supply,",
                   "temperature and passives that the specification's ranges allow and that the",
                   "five sign-off corners leave out. The corners are given in the table below."),
        *simple_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"], corner_rows),
        "",
        "2. Figures",
        "==========",
        "",
        *paragraph("The table below gives every figure of those benches at every crossing corner,",
                   f"from ``{command}`` (``make crossings``) at commit {commit}.", source,
                   "Limits are the specification's. A figure that misses its limit is in bold and",
                   "marked miss, and a run that gave no figure is marked missing. The last",
                   "column is the row's status in the run.",
                   *([f"Rows with a fixed condition are run at it at every corner ({'; '.join(fixed)})."] if fixed else [])),
        *simple_table(["Row", "Limit", "Unit"] + [corner["name"] for corner in corners] + ["Status"], figure_rows),
        "",
        "3. Verdict",
        "==========",
        "",
    ]
    text += verdict_text(report, misses, "crossing corner")
    Path(output).write_text("\n".join(text).rstrip() + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__.strip())
    try:
        write(*sys.argv[1:])
    except RunMissing as error:
        sys.exit(f"crossings.py: {error}")
