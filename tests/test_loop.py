# ---------------------------------------------------------------------------
# test_loop.py : phase margin from double injection
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from conftest import CASES

from okelo_pulse import loop
from okelo_pulse.waves import BadInput


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def probe_vectors(amplifier, source_ohm, load_ohm):
    """v(x), v(y) of the voltage run and i(vinj) of the current run for an
    inverting amplifier driving a load through a source resistance."""
    v_inject = 1 / (amplifier + 1 + source_ohm / load_ohm)
    v_return = v_inject - 1
    node = 1 / (1 / load_ohm + (1 + amplifier) / source_ohm)
    return v_return, v_inject, -node / load_ohm


def analytic_margin(frequency, gain):
    magnitude = np.abs(gain)
    index = np.argmin(np.abs(np.log(magnitude)))
    return 180 + np.degrees(np.angle(gain[index]))


def shaped(frequency, magnitude, corners, phases):
    """Loop gain of the given magnitude, its phase linear in log frequency between corners."""
    phase = np.interp(np.log10(frequency), corners, phases)
    return magnitude * np.exp(1j * np.radians(phase))


def write_loop(path, frequency, v_return, v_inject, i_vinj):
    lines = [" frequency v(x) v(x) v(y) v(y) i(vinj) i(vinj)"]
    for row in zip(frequency, v_return, v_inject, i_vinj):
        lines.append(" ".join(f"{part:.10e}" for value in row for part in ((value.real, value.imag) if isinstance(value, complex) else (value,))))
    path.write_text("\n".join(lines) + "\n")


def test_loaded_loop_gives_the_loaded_gain():
    frequency = np.logspace(0, 9, 2000)
    amplifier = two_pole(frequency, 1000, 1e4, 1e6)
    v_return, v_inject, i_vinj = probe_vectors(amplifier, 1e3, 3e3)
    found = loop.loop_gain(v_return, v_inject, i_vinj)
    assert np.allclose(found, amplifier * 3e3 / 4e3, rtol=1e-9)


def test_margin_matches_analytic_value():
    frequency = np.logspace(0, 9, 4000)
    amplifier = two_pole(frequency, 1000, 1e4, 1e6)
    v_return, v_inject, i_vinj = probe_vectors(amplifier, 1e3, 1e3)
    margin = loop.phase_margin(frequency, loop.loop_gain(v_return, v_inject, i_vinj))
    expected = analytic_margin(frequency, amplifier / 2)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 20 < margin < 30


def test_margin_of_a_single_pole_loop_is_near_ninety():
    frequency = np.logspace(0, 9, 2000)
    gain = 100 / (1 + 1j * frequency / 1e3)
    assert loop.phase_margin(frequency, gain) == pytest.approx(90.6, abs=0.2)


def test_positive_feedback_is_refused():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(BadInput):
        loop.phase_margin(frequency, -two_pole(frequency, 100, 1e4, 1e6))


def test_loop_that_never_crosses_is_refused():
    frequency = np.logspace(0, 3, 200)
    with pytest.raises(BadInput):
        loop.phase_margin(frequency, two_pole(frequency, 1000, 1e6, 1e7))


def test_worst_file_is_taken_in_either_order(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 9, 2000)
    for name, second in (("fast.txt", 1e8), ("slow.txt", 1e6)):
        write_loop(tmp_path / name, frequency, *probe_vectors(two_pole(frequency, 1000, 1e4, second), 1e3, 1e3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop.main(["first=fast.txt,slow.txt", "second=slow.txt,fast.txt"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["first"]) == float(printed["second"])
    assert float(printed["first"]) == pytest.approx(loop.margin_of_file(tmp_path / "slow.txt"))
    assert loop.margin_of_file(tmp_path / "slow.txt") < loop.margin_of_file(tmp_path / "fast.txt")


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BadInput):
        loop.main(["pm_deg=absent.txt"])
    with pytest.raises(BadInput):
        loop.margin_of_file(CASES / "garbled_loop.txt")
    with pytest.raises(BadInput):
        loop.main(["pm_deg"])


def test_worst_of_two_crossings_is_taken_in_either_order():
    # |T| falls through 1 at 2 kHz and rises back through it at 200 kHz.
    # The phase is flat around each crossing, so each margin is 180 plus it.
    frequency = np.logspace(0, 7, 701)
    magnitude = np.maximum(2e3 / frequency, frequency / 2e5)
    corners = (0, 1, 2.5, 4, 5, 7)
    worse_first = shaped(frequency, magnitude, corners, (0, 0, -155, -155, -120, -120))
    worse_last = shaped(frequency, magnitude, corners, (0, 0, -120, -120, -155, -155))
    assert loop.phase_margin(frequency, worse_first) == pytest.approx(25.0, abs=0.01)
    assert loop.phase_margin(frequency, worse_last) == pytest.approx(25.0, abs=0.01)


def test_worst_file_is_taken_first_or_last(tmp_path, monkeypatch, capsys):
    # one crossing at 2 kHz each, margins of 70 and 20 degrees
    frequency = np.logspace(0, 7, 701)
    corners = (0, 1, 2.5, 7)
    for name, phase in (("calm.txt", -110), ("ringing.txt", -160)):
        gain = shaped(frequency, 2e3 / frequency, corners, (0, 0, phase, phase))
        write_loop(tmp_path / name, frequency, *probe_vectors(2 * gain, 1e3, 1e3))
    assert loop.margin_of_file(tmp_path / "calm.txt") == pytest.approx(70.0, abs=0.01)
    assert loop.margin_of_file(tmp_path / "ringing.txt") == pytest.approx(20.0, abs=0.01)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop.main(["worse_first=ringing.txt,calm.txt", "worse_last=calm.txt,ringing.txt"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["worse_first"]) == pytest.approx(20.0, abs=0.01)
    assert float(printed["worse_last"]) == pytest.approx(20.0, abs=0.01)
