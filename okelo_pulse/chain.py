# ---------------------------------------------------------------------------
# chain.py : burst-by-burst judgement of the whole chain
# ---------------------------------------------------------------------------
"""Counts the SiPM bursts that the chain handled correctly.

The chain bench writes one wrdata file a range, with the columns time,
anode current, QOUT, PEAK, HIT and RST. A burst passes when it gives exactly
one HIT rising edge, its charge gain is within 15% of the specification's
centre, and PEAK just before the reset is within 20 mV of QOUT's maximum.
Other benches judge their own bursts by the same rules, under their own file
prefix and burst count, and may leave their first bursts unjudged (an
overload that is only there to be recovered from) or the time before a
given moment unread (an EN toggle, whose anode disturbance is no burst).
"""

import dataclasses
import os

import numpy as np

from .waves import BadInput, main_guard, read_table, report, run_folder

NOMINAL_GAIN = {"sensitive": 0.76e-3 / 1e-15, "bright": 47e-6 / 1e-15}
GAIN_TOLERANCE = 0.15
PEAK_TOLERANCE = 0.020
BURSTS_PER_RANGE = 3
ARRIVAL_CURRENT = 1e-6
ARRIVAL_SHARE = 0.05
QUIET_TIME = 100e-9
SMALLEST_BURST = 30e-15
BURST_WINDOW = 20e-9


@dataclasses.dataclass
class Burst:
    start: float
    charge: float
    swing: float
    held_error: float
    hits: int
    gain_error: float

    @property
    def passed(self):
        return self.hits == 1 and abs(self.gain_error) <= GAIN_TOLERANCE and abs(self.held_error) <= PEAK_TOLERANCE


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, linearly interpolated."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def burst_starts(time, current):
    """First arrival of each burst.

    A burst starts where the anode current rises through a twentieth of its
    largest value after staying below it for the quiet time, so that a slow
    tail wandering about a fixed level is not taken for a new burst. A rise
    that carries less than a tenth of a microcell in the next 20 ns is no
    light: the reset's clamp gives the anode a spike of a few microamperes
    for a fraction of a nanosecond, about a femtocoulomb.
    """
    level = max(ARRIVAL_CURRENT, ARRIVAL_SHARE * float(np.max(current)))
    rises = crossings(time, current, level)
    falls = crossings(time, current, level, rising=False)
    starts = []
    for moment in rises:
        if integral(time, current, moment, moment + BURST_WINDOW) < SMALLEST_BURST:
            continue
        before = falls[falls < moment]
        if not starts or (len(before) and moment - before[-1] > QUIET_TIME and before[-1] > starts[-1]):
            starts.append(moment)
    return starts


def value_at(time, signal, moment):
    return float(np.interp(moment, time, signal))


def integral(time, signal, begin, end):
    inside = (time >= begin) & (time <= end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, signal)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def judge_range(time, current, qout, peak, hit, reset, nominal, vdd, expected=BURSTS_PER_RANGE):
    starts = burst_starts(time, current)
    if len(starts) != expected:
        raise BadInput(f"found {len(starts)} bursts in the anode current, not {expected}")
    resets = crossings(time, reset, vdd / 2)
    hit_edges = crossings(time, hit, vdd / 2)
    bursts = []
    for number, start in enumerate(starts):
        following = [moment for moment in resets if moment > start]
        if not following:
            raise BadInput(f"no reset follows the burst at {start * 1e9:.0f} ns")
        reset_at = following[0]
        end = starts[number + 1] - 10e-9 if number + 1 < len(starts) else time[-1]
        window = (time >= start) & (time <= reset_at)
        baseline_window = (time >= start - 60e-9) & (time <= start - 10e-9)
        if not window.any() or not baseline_window.any():
            raise BadInput(f"the burst at {start * 1e9:.0f} ns has no samples around it")
        baseline = float(np.mean(qout[baseline_window]))
        swing = float(np.max(qout[window])) - baseline
        held = value_at(time, peak, reset_at - 5e-9)
        charge = integral(time, current, start - 10e-9, reset_at)
        if charge <= 0:
            raise BadInput(f"the burst at {start * 1e9:.0f} ns carries no positive charge")
        hits = int(np.sum((hit_edges > start - 10e-9) & (hit_edges < end)))
        bursts.append(Burst(start, charge, swing, held - (swing + baseline), hits, swing / charge / nominal - 1))
    return bursts


def judge_file(path, nominal, vdd, expected=BURSTS_PER_RANGE, start=0.0):
    table = read_table(path)
    columns = list(table.values())
    if len(columns) != 6:
        raise BadInput(f"{path} must hold time, anode current, QOUT, PEAK, HIT and RST")
    time, current, qout, peak, hit, reset = (np.real(column) for column in columns)
    kept = time >= start
    if np.count_nonzero(kept) < 2:
        raise BadInput(f"{path} holds nothing after {start * 1e9:.0f} ns")
    waves = (wave[kept] for wave in (time, current, qout, peak, hit, reset))
    return judge_range(*waves, nominal, vdd, expected)


def options(arguments):
    """prefix=NAME bursts=N judged=K start=NS: files NAME_RANGE.txt with N
    bursts each after NS nanoseconds, judged from the K-th."""
    settings = {"prefix": "chain", "bursts": str(BURSTS_PER_RANGE), "judged": "1", "start": "0"}
    for argument in arguments:
        key, _, value = argument.partition("=")
        if key not in settings or not value:
            raise BadInput(f"'{argument}' is not one of prefix=NAME, bursts=N, judged=K, start=NS")
        settings[key] = value
    try:
        bursts, judged = int(settings["bursts"]), int(settings["judged"])
        start = float(settings["start"]) * 1e-9
    except ValueError:
        raise BadInput("bursts and judged must be whole numbers and start a number") from None
    if not 1 <= judged <= bursts:
        raise BadInput(f"judged={judged} is outside 1 to {bursts}")
    if start < 0:
        raise BadInput("start must not be negative")
    return settings["prefix"], bursts, judged, start


def main(arguments):
    prefix, expected, judged, start = options(arguments)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    passed = 0
    for name, nominal in NOMINAL_GAIN.items():
        bursts = judge_file(run_folder() / f"{prefix}_{name}.txt", nominal, vdd, expected, start)
        for number, burst in enumerate(bursts, start=1):
            verdict = ("pass" if burst.passed else "FAIL") if number >= judged else "not judged"
            print(f"{name} burst at {burst.start * 1e9:.0f} ns: charge {burst.charge * 1e15:.1f} fC, "
                  f"swing {burst.swing * 1e3:.1f} mV, gain error {burst.gain_error * 100:+.1f} %, "
                  f"held error {burst.held_error * 1e3:+.1f} mV, {burst.hits} hit edges, {verdict}")
            passed += burst.passed and number >= judged
    report({"bursts_passed": passed})


if __name__ == "__main__":
    main_guard(main)
