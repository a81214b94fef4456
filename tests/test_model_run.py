# ---------------------------------------------------------------------------
# test_model_run.py : model bench against a stand-in ngspice
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from okelo_pulse import model_run
from okelo_pulse.waves import BadInput

BLOCKS = """\
cf_sensitive_ff = 8.500000e+01
cf_bright_ff = 1.360000e+03
tau_sensitive_ns = 1.000000e+03
tau_bright_ns = 1.600000e+04
ratio_sensitive = 1.000000e+00
ratio_bright = 1.000000e+00
"""
# 0.9177/(16 x 85 fF) and 0.9910/(16 x 1360 fF), the kept shares of a 22 ns
# burst through 1 us and 16 us shunts
GAINS = """\
sensitive_mv_per_fc        =  6.748000e-01
bright_uv_per_fc           =  4.554000e+01
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """Run folder with header and netlist files and a stand-in ngspice on PATH."""
    run = tmp_path / "run"
    tools = tmp_path / "bin"
    run.mkdir()
    tools.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("PATH", str(tools), prepend=":")
    return run, tools


def fake_ngspice(tools, logs, status=0):
    """ngspice that prints the text given for the deck it is called on."""
    for deck, text in logs.items():
        (tools / f"{deck}.log").write_text(text)
    script = tools / "ngspice"
    script.write_text(f'#!/bin/sh\ncat "$(dirname "$0")/$2.log"\nexit {status}\n')
    script.chmod(0o755)


def write_burst(path, time, anode, slow):
    rows = "".join(f"{t:.6e} {a:.6e} {s:.6e}\n" for t, a, s in zip(time, anode, slow))
    path.write_text("time i(vfs) i(v.xbs.vprobe)\n" + rows)


def burst_file(folder, range_name, cells, idle):
    time = np.arange(0, 1101e-9, 1e-9)
    anode = np.where(time >= 100e-9, cells * 330e-15 / 22e-9 * np.exp(-(time - 100e-9) / 22e-9), 0)
    write_burst(folder / f"burst_{range_name}.txt", time, anode, idle + anode / 16)


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


# units by range
def test_figures_come_out_in_each_range_unit(corner, capsys):
    run, tools = corner
    fake_ngspice(tools, {"model_blocks.sp": BLOCKS, "gain.sp": GAINS})
    burst_file(run, "sensitive", 2, 3e-6)
    burst_file(run, "bright", 32, 40e-6)
    model_run.main([])
    figures = printed(capsys.readouterr().out)

    assert figures["transistor_sensitive_mv_per_fc"] == pytest.approx(0.6748)
    assert figures["transistor_bright_uv_per_fc"] == pytest.approx(45.54)
    assert figures["model_sensitive_mv_per_fc"] == pytest.approx(0.6748, rel=2e-3)
    assert figures["model_bright_uv_per_fc"] == pytest.approx(45.54, rel=2e-3)
    assert figures["gain_error_sensitive_pct"] < 0.2
    assert figures["gain_error_bright_pct"] < 0.2
    assert figures["anode_loss_sensitive_pct"] == pytest.approx(0, abs=0.05)
    assert figures["ballistic_sensitive_pct"] == pytest.approx(8.2, abs=0.1)
    assert figures["ballistic_bright_pct"] == pytest.approx(0.9, abs=0.1)
    assert figures["cf_bright_ff"] == 1360
    assert (run / "parameters.txt").read_text().startswith("cf_sensitive_ff = 85\n")


def test_units_scale_volts_per_coulomb():
    sensitive, bright = model_run.UNITS["sensitive"], model_run.UNITS["bright"]
    assert sensitive[0] == "mv_per_fc"
    assert bright[0] == "uv_per_fc"
    assert 0.76e12 * sensitive[1] == pytest.approx(0.76, rel=1e-6)
    assert 47e9 * bright[1] == pytest.approx(47, rel=1e-6)


# idle subtraction
def test_slow_copy_loses_its_idle_current(tmp_path):
    # 2 uA idle, then a 1 uA copy pulse from 150 to 200 ns
    time = np.arange(0, 301e-9, 5e-9)
    anode = np.where((time >= 150e-9) & (time < 200e-9), 16e-6, 0.0)
    slow = 2e-6 + anode / 16
    write_burst(tmp_path / "burst_bright.txt", time, anode, slow)
    kept_time, kept_anode, kept_slow = model_run.burst(tmp_path, "bright")

    assert kept_time[0] == pytest.approx(95e-9)
    assert len(kept_time) == 42
    assert kept_anode == pytest.approx(anode[19:])
    assert kept_slow == pytest.approx(anode[19:] / 16, abs=1e-12)
    assert kept_slow[12] == pytest.approx(1e-6)


def test_missing_burst_file_fails(tmp_path):
    with pytest.raises(BadInput):
        model_run.burst(tmp_path, "sensitive")


# ngspice run
def test_deck_keeps_its_title_ahead_of_the_corner(corner, tmp_path):
    run, tools = corner
    fake_ngspice(tools, {"tiny.sp": "Circuit: tiny\nwidth = 2.5e-06\nnote = none\n"})
    (tmp_path / "tiny.sp").write_text("* tiny\n.include cells.spice\nr1 a 0 1k\n.end\n")
    figures = model_run.simulate(tmp_path / "tiny.sp", run)

    assert figures == {"width": 2.5e-6}
    lines = (run / "tiny.sp").read_text().splitlines()
    assert lines[:4] == [
        "* tiny",
        f".include {tmp_path / 'header.spice'}",
        f".include {tmp_path / 'netlist.spice'}",
        f".include {(tmp_path / 'cells.spice').resolve()}",
    ]


def test_error_line_in_the_log_fails(corner, tmp_path):
    run, tools = corner
    fake_ngspice(tools, {"tiny.sp": "width = 2.5e-06\nError: unknown subckt: xcore\n"})
    (tmp_path / "tiny.sp").write_text("* tiny\n.end\n")
    with pytest.raises(BadInput, match="status 0"):
        model_run.simulate(tmp_path / "tiny.sp", run)


def test_non_zero_status_fails(corner, tmp_path):
    run, tools = corner
    fake_ngspice(tools, {"tiny.sp": "width = 2.5e-06\n"}, status=3)
    (tmp_path / "tiny.sp").write_text("* tiny\n.end\n")
    with pytest.raises(BadInput, match="status 3"):
        model_run.simulate(tmp_path / "tiny.sp", run)


# missing inputs
def test_missing_header_fails(corner, tmp_path, monkeypatch):
    run, tools = corner
    fake_ngspice(tools, {"tiny.sp": "width = 2.5e-06\n"})
    (tmp_path / "tiny.sp").write_text("* tiny\n.end\n")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(BadInput, match="SIGNOFF_HEADER"):
        model_run.simulate(tmp_path / "tiny.sp", run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(BadInput, match="SIGNOFF_HEADER"):
        model_run.simulate(tmp_path / "tiny.sp", run)


def test_missing_figure_fails(corner):
    run, tools = corner
    fake_ngspice(tools, {"model_blocks.sp": BLOCKS, "gain.sp": GAINS.splitlines()[0] + "\n"})
    burst_file(run, "sensitive", 2, 3e-6)
    burst_file(run, "bright", 32, 40e-6)
    with pytest.raises(BadInput, match="bright_uv_per_fc"):
        model_run.main([])
    with pytest.raises(BadInput, match="gain.sp"):
        model_run.figure({"bright_uv_per_fc": 45.54}, "sensitive_mv_per_fc", "gain.sp")


def test_missing_parameter_fails(corner):
    run, tools = corner
    blocks = "".join(line + "\n" for line in BLOCKS.splitlines() if not line.startswith("ratio_bright"))
    fake_ngspice(tools, {"model_blocks.sp": blocks, "gain.sp": GAINS})
    with pytest.raises(BadInput, match="ratio_bright"):
        model_run.main([])
