# ---------------------------------------------------------------------------
# test_chain.py : burst judgement of the chain bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from okelo_pulse import chain
from okelo_pulse.waves import BadInput

VDD = 1.8
STEP = 0.1e-9
BURSTS = (100e-9, 1100e-9, 2100e-9)
CELL = 330e-15
TAU = 22e-9


def synthetic(cells=(1, 2, 4), gain=0.735e12, held_offset=0.0, extra_hit=None, baseline=0.46):
    time = np.arange(0, 3000e-9, STEP)
    current = np.zeros_like(time)
    qout = np.full_like(time, baseline)
    peak = np.full_like(time, baseline)
    hit = np.zeros_like(time)
    reset = np.zeros_like(time)
    for start, count in zip(BURSTS, cells):
        after = time >= start
        current[after] += count * CELL / TAU * np.exp(-(time[after] - start) / TAU)
        reset_on = (time >= start + 500e-9) & (time < start + 550e-9)
        reset[reset_on] = VDD
        inside = after & (time < start + 500e-9)
        charge = count * CELL * (1 - np.exp(-(time[inside] - start) / TAU))
        qout[inside] = baseline + gain * charge
        peak[inside] = np.maximum.accumulate(qout[inside]) + held_offset
        hit[(time >= start + 2e-9) & (time < start + 12e-9)] = VDD
        if extra_hit is not None:
            hit[(time >= start + extra_hit) & (time < start + extra_hit + 5e-9)] = VDD
    return time, current, qout, peak, hit, reset


def judge(*waves, nominal=chain.NOMINAL_GAIN["sensitive"]):
    return chain.judge_range(*waves, nominal, VDD)


def test_clean_bursts_all_pass():
    bursts = judge(*synthetic())
    assert [burst.passed for burst in bursts] == [True] * 3
    assert bursts[2].charge == pytest.approx(4 * CELL, rel=0.01)
    assert bursts[1].swing == pytest.approx(0.735e12 * 2 * CELL, rel=0.01)


def test_gain_off_by_a_factor_of_two_fails():
    assert not any(burst.passed for burst in judge(*synthetic(gain=2 * 0.735e12)))
    assert not any(burst.passed for burst in judge(*synthetic(gain=0.5 * 0.735e12)))


def test_held_peak_off_by_thirty_millivolts_fails_either_way():
    assert not any(burst.passed for burst in judge(*synthetic(held_offset=0.03)))
    assert not any(burst.passed for burst in judge(*synthetic(held_offset=-0.03)))
    assert all(burst.passed for burst in judge(*synthetic(held_offset=0.01)))


def test_second_hit_edge_fails_the_burst():
    bursts = judge(*synthetic(extra_hit=40e-9))
    assert [burst.hits for burst in bursts] == [2, 2, 2]
    assert not any(burst.passed for burst in bursts)


def test_swapped_qout_and_peak_or_negative_current_fail():
    time, current, qout, peak, hit, reset = synthetic(held_offset=0.05)
    assert not any(burst.passed for burst in judge(time, current, peak, qout, hit, reset))
    with pytest.raises(BadInput):
        judge(time, -current, qout, peak, hit, reset)


def test_missing_burst_or_file_fails(tmp_path):
    time, current, qout, peak, hit, reset = synthetic()
    current[time > 2000e-9] = 0
    with pytest.raises(BadInput):
        judge(time, current, qout, peak, hit, reset)
    with pytest.raises(BadInput):
        chain.judge_file(tmp_path / "chain_sensitive.txt", chain.NOMINAL_GAIN["sensitive"], VDD)
    (tmp_path / "chain_bright.txt").write_text("time i qout peak hit\n0 0 0 0 0\n1 0 0 0 0\n2 0 0 0 0\n")
    with pytest.raises(BadInput):
        chain.judge_file(tmp_path / "chain_bright.txt", chain.NOMINAL_GAIN["bright"], VDD)


def test_slow_tail_about_the_arrival_level_is_one_burst():
    time, current, qout, peak, hit, reset = synthetic()
    level = chain.ARRIVAL_SHARE * current.max()
    for start in BURSTS:
        tail = (time > start + 40e-9) & (time < start + 450e-9)
        wobble = level * (1 + 0.5 * np.sin(2 * np.pi * (time[tail] - start) / 60e-9))
        current[tail] = np.maximum(current[tail], wobble)
    starts = chain.burst_starts(time, current)
    assert len(starts) == 3
    assert starts == pytest.approx(BURSTS, abs=1e-9)



def test_reset_spike_is_no_burst_but_one_cell_is():
    time, current, qout, peak, hit, reset = synthetic()
    height = 0.08 * current.max()
    for spike in (600e-9, 1650e-9, 2650e-9):
        current[(time >= spike) & (time < spike + 0.4e-9)] += height
    assert chain.burst_starts(time, current) == pytest.approx(BURSTS, abs=1e-9)
    after = time >= 2800e-9
    current[after] += CELL / TAU * np.exp(-(time[after] - 2800e-9) / TAU)
    starts = chain.burst_starts(time, current)
    assert len(starts) == 4 and starts[-1] == pytest.approx(2800e-9, abs=1e-9)

def write_range(folder, name, waves):
    header = "time i(vam) v(qout) v(peak) v(hit) v(rst)\n"
    rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in np.column_stack(waves))
    (folder / f"{name}.txt").write_text(header + rows + "\n")


def test_unjudged_overload_is_left_out_of_the_count(tmp_path, monkeypatch, capsys):
    for name, nominal in chain.NOMINAL_GAIN.items():
        good = synthetic(gain=nominal)
        overload = list(synthetic(gain=0.3 * nominal))
        later = overload[0] > 1000e-9
        overload[2][later] = good[2][later]
        overload[3][later] = good[3][later]
        write_range(tmp_path, f"overload_{name}", overload)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    chain.main(["prefix=overload", "judged=2"])
    output = capsys.readouterr().out
    assert "bursts_passed = 4" in output
    assert output.count("not judged") == 2
    chain.main(["prefix=overload", "judged=1"])
    assert "bursts_passed = 4" in capsys.readouterr().out
    with pytest.raises(BadInput):
        chain.main(["prefix=overload", "bursts=2"])


def test_start_leaves_an_earlier_disturbance_unread(tmp_path, monkeypatch, capsys):
    for name, nominal in chain.NOMINAL_GAIN.items():
        waves = list(synthetic(gain=nominal))
        glitch = (waves[0] > 20e-9) & (waves[0] < 30e-9)
        waves[1][glitch] = 30e-6
        write_range(tmp_path, f"wake_{name}", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    chain.main(["prefix=wake"])
    assert "bursts_passed = 4" in capsys.readouterr().out
    chain.main(["prefix=wake", "start=50"])
    assert "bursts_passed = 6" in capsys.readouterr().out
    chain.main(["prefix=wake", "start=1000", "bursts=2"])
    assert "bursts_passed = 4" in capsys.readouterr().out
    with pytest.raises(BadInput):
        chain.main(["prefix=wake", "start=5000"])


def test_garbled_options_fail():
    for arguments in (["judged=0"], ["judged=4"], ["bursts=three"], ["prefix"], ["colour=red"], ["start=-5"], ["start=soon"]):
        with pytest.raises(BadInput):
            chain.options(arguments)


def test_drooping_qout_is_judged_by_the_held_peak():
    # QOUT ramps to its top in 100 ns and decays through the 1 us shunt
    # until the reset at 499.95 ns, losing 1 - exp(-0.39495) = 32.6 % by
    # 5 ns before it. PEAK holds the top plus 5 mV.
    time, current, qout, peak, hit, reset = synthetic()
    tops = []
    for start, count in zip(BURSTS, (1, 2, 4)):
        top = count * CELL * chain.NOMINAL_GAIN["sensitive"]
        inside = (time >= start) & (time < start + 500e-9)
        elapsed = time[inside] - start
        ramp = np.minimum(1, elapsed / 100e-9)
        decay = np.exp(-np.maximum(0, elapsed - 100e-9) / 1e-6)
        qout[inside] = 0.46 + top * ramp * decay
        peak[inside] = np.maximum.accumulate(qout[inside]) + 0.005
        tops.append(top)
    bursts = judge(time, current, qout, peak, hit, reset)

    # swing of 250.8, 501.6 and 1003.2 mV
    assert [burst.swing for burst in bursts] == pytest.approx(tops, rel=1e-3)
    assert [burst.gain_error for burst in bursts] == pytest.approx([0, 0, 0], abs=0.005)
    assert [burst.held_error for burst in bursts] == pytest.approx([0.005] * 3, abs=1e-4)
    assert [burst.passed for burst in bursts] == [True] * 3

    # QOUT itself has drooped by 81.8 mV in the first burst
    before_reset = BURSTS[0] + 494.95e-9
    assert chain.value_at(time, qout, before_reset) - 0.46 == pytest.approx(0.6737 * tops[0], rel=1e-3)
