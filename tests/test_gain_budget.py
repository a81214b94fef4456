# ---------------------------------------------------------------------------
# test_gain_budget.py : the gain budget's restated top level
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(path, name):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(words)
        if inside and words[0] == ".ends":
            return lines
    raise AssertionError(f"{path.name} holds no subcircuit {name}")


def without_probe(lines):
    probes = [words for words in lines if words[0] == "vslow"]
    assert probes == [["vslow", "SUM", "SLOW", "0"]]
    return [["SUM" if word == "SLOW" else word for word in words] for words in lines if words[0] != "vslow"]


def test_restated_top_level_matches_the_cell():
    bench = subcircuit(ROOT / "benches" / "gain_budget.sp", "okelo_pulse")
    cell = subcircuit(ROOT / "cells" / "okelo_pulse.spice", "okelo_pulse")
    assert without_probe(bench) == cell


def test_swapped_probe_or_missing_top_level_fails(tmp_path):
    text = (ROOT / "benches" / "gain_budget.sp").read_text()
    (tmp_path / "swapped.sp").write_text(text.replace("vslow SUM SLOW 0", "vslow SLOW SUM 0"))
    with pytest.raises(AssertionError):
        without_probe(subcircuit(tmp_path / "swapped.sp", "okelo_pulse"))
    (tmp_path / "renamed.sp").write_text(text.replace(".subckt okelo_pulse", ".subckt okelo_pulse_probed"))
    with pytest.raises(AssertionError):
        subcircuit(tmp_path / "renamed.sp", "okelo_pulse")
