# ---------------------------------------------------------------------------
# model.py : charge gain from block parameters
# ---------------------------------------------------------------------------
"""Python model of the front end's charge gain.

Each figure is one function of parameters that block runs give at the same
corner. A parameter file holds 'name = value' lines (see PARAMETERS).
"""

import math

import numpy as np

from okelo_pulse.waves import BadInput

# name                  unit     source
PARAMETERS = {
    "cf_sensitive_ff":   ("fF",   "model_blocks.sp, integrator alone, step of charge"),
    "cf_bright_ff":      ("fF",   "model_blocks.sp, integrator alone, step of charge"),
    "tau_sensitive_ns":  ("ns",   "model_blocks.sp, integrator's decay through the shunt"),
    "tau_bright_ns":     ("ns",   "model_blocks.sp, integrator's decay, shunt not tapped"),
    "ratio_sensitive":   ("",     "model_blocks.sp, mirror alone, 15 uA anode step, x16"),
    "ratio_bright":      ("",     "model_blocks.sp, mirror alone, 250 uA anode step, x16"),
}
COPY_SCALE = 16


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def check_parameters(values, where):
    """The model's parameters from 'values'; each must be there and positive."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BadInput(f"{where} lacks {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise BadInput(f"{where}: {name} = {values[name]} is not a positive number")
    return {name: values[name] for name in PARAMETERS}


def read_parameters(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise BadInput(f"parameter file {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BadInput(f"{path} line {number} is not 'name = number': {line!r}") from None
    return check_parameters(values, path)


# ---------------------------------------------------------------------------
# Charge gain
# ---------------------------------------------------------------------------

def anode_loss(time, anode, slow, ratio, until):
    """Share of the anode charge that the slow copy has not passed by 'until'.

    anode and slow are the currents of the mirror's block run, the slow copy
    less its idle current; ratio is 16 times the copy's small-signal ratio.
    """
    window = time <= until
    charge_anode = np.trapezoid(anode[window], time[window])
    charge_slow = np.trapezoid(slow[window], time[window])
    return 1 - COPY_SCALE * charge_slow / (ratio * charge_anode)


def ballistic(time, anode, tau):
    """Peak of the anode charge seen through the shunt's decay, over the charge.

    QOUT(t) Cf = integral of i(s) exp(-(t - s)/tau) ds, so a charge that
    arrives over 20 ns loses part of itself before the peak. Returns the
    share kept and the time of the peak.
    """
    step = np.diff(time)
    decay = np.exp(-step / tau)
    held = np.zeros_like(time)
    for index in range(1, len(time)):
        held[index] = held[index - 1] * decay[index - 1] + 0.5 * (anode[index] + anode[index - 1]) * step[index - 1]
    charge = np.trapezoid(anode, time)
    peak = int(np.argmax(held))
    return held[peak] / charge, time[peak]


def charge_gain(ratio, loss, kept, cf):
    """Charge gain at QOUT's peak, in V/C: the copy's share over Cf."""
    return ratio / COPY_SCALE * (1 - loss) * kept / cf


def gain_error_pct(model, transistors):
    return 100 * abs(model / transistors - 1)


# ---------------------------------------------------------------------------
# Model of one corner
# ---------------------------------------------------------------------------

def burst_gain(parameters, burst, range_name):
    """Model gain of the two-cell burst in one range, in V/C."""
    time, anode, slow = burst
    tau = parameters[f"tau_{range_name}_ns"] * 1e-9
    kept, peak_time = ballistic(time, anode, tau)
    ratio = parameters[f"ratio_{range_name}"]
    loss = anode_loss(time, anode, slow, ratio, peak_time)
    cf = parameters[f"cf_{range_name}_ff"] * 1e-15
    return charge_gain(ratio, loss, kept, cf), {"kept": kept, "loss": loss, "peak_ns": peak_time * 1e9}
