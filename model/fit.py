"""Pump fit and wake-up measurement for the real-number model of Hoswake."""

import math
from collections import namedtuple

import numpy as np

HELD_LEVELS = (0.5, 0.8, 0.99)
WINDOW = 1e-6
SETTLED_SHARE = 0.03
PGOOD_THRESHOLD = 0.5

PARAMETERS = (
    "F_OSC_LO", "F_OSC_HI",
    "ISAT_LO", "ISAT_HI",
    "VOC_LO", "VOC_HI",
    "ROUT_LO", "ROUT_HI",
    "IQ_LO", "IQ_HI",
    "V_TRIP_LO", "V_TRIP_HI",
    "V_HYST_LO", "V_HYST_HI",
    "DELAY_RISE_LO", "DELAY_RISE_HI",
    "DELAY_FALL_LO", "DELAY_FALL_HI",
    "T_START_LO", "T_START_HI",
    "T_HOLD_LO", "T_HOLD_HI",
    "T_SOFT_LO", "T_SOFT_HI",
    "V_LOCKOUT",
    "C_OUT",
)

PumpFit = namedtuple("PumpFit", "isat voc rout")


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{what} is not finite: {value!r}")
    return number


# pump

def pump_fit(held, voc, near):
    """Saturation current, open-circuit voltage and knee resistance of the pump.

    held maps held output levels (V) to currents into the output (A), voc is
    the unloaded output (V) and near is (V, A) of the hold where the knee is
    fixed. The saturated current is the mean of the holds at 0.5 and 0.8 V,
    because the transfer switches lose some drive as the output rises.
    """
    currents = {}
    for level in HELD_LEVELS:
        found = [key for key in held if abs(_number(key, "held level") - level) < 1e-6]
        if not found:
            raise ValueError(f"no current held at {level} V")
        current = _number(held[found[0]], f"current at {level} V")
        if current <= 0:
            raise ValueError(f"current at {level} V is {current:g} A, not positive")
        currents[level] = current

    voc = _number(voc, "voc")
    try:
        near_v, near_i = near
    except (TypeError, ValueError):
        raise ValueError(f"near point is not (volts, amperes): {near!r}") from None
    near_v = _number(near_v, "near level")
    near_i = _number(near_i, "near current")
    if near_i <= 0:
        raise ValueError(f"near current is {near_i:g} A, not positive")
    if near_v >= voc:
        raise ValueError(f"near level {near_v:g} V is not below voc {voc:g} V")

    isat = 0.5 * (currents[HELD_LEVELS[0]] + currents[HELD_LEVELS[1]])
    return PumpFit(isat, voc, (voc - near_v) / near_i)


def pump_current(v, fit):
    return max(0.0, min(fit.isat, (fit.voc - v) / fit.rout))


# wake-up

def wake_time(t, vout, pgood, t_enable, step=None):
    """Wake-up in seconds from t_enable, or None when the record ends unsettled.

    The record is resampled to a uniform step (by default its mean spacing).
    A moment is settled when the mean of vout over the 1 us before it is
    within 3 % of the last such mean and pgood is above 0.5 (volts or logic
    level). The wake-up ends with the last unsettled moment.
    """
    t, vout, pgood = _columns(time=t, vout=vout, pgood=pgood)
    t_enable = _number(t_enable, "t_enable")

    span = t[-1] - t[0]
    if step is None:
        step = span / (t.size - 1)
    step = _number(step, "step")
    if step <= 0:
        raise ValueError(f"step {step:g} s is not positive")

    # uniform resampling
    count = int(math.floor(span / step + 1e-9)) + 1
    grid = t[0] + step * np.arange(count)
    level = np.interp(grid, t, vout)
    high = np.interp(grid, t, pgood) > PGOOD_THRESHOLD

    # trailing running mean
    window = int(math.floor(WINDOW / step + 0.5))
    if window < 1 or count <= window:
        raise ValueError(f"record of {span:g} s is shorter than the {WINDOW:g} s window")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (level[1:] + level[:-1]) * step)))
    running = (area[window:] - area[:-window]) / (window * step)
    moment = grid[window:]
    final = running[-1]

    settled = (np.abs(running - final) <= SETTLED_SHARE * final) & high[window:]
    if not settled[-1]:
        return None
    unsettled = np.flatnonzero(~settled)
    # before the first full window the mean is undefined, which counts as unsettled
    end = moment[unsettled[-1]] + step if unsettled.size else moment[0]
    return float(end - t_enable)


def peak(t, v, start, stop):
    """Highest v from start to stop (s), the window's ends interpolated."""
    t, v = _columns(time=t, value=v)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the record, "
                         f"{t[0]:g} to {t[-1]:g} s")
    inside = v[(t > start) & (t < stop)]
    return float(max(np.interp([start, stop], t, v).max(), inside.max(initial=-np.inf)))


def _columns(**columns):
    # time first, then the columns sampled at those times
    arrays = {}
    for name, column in columns.items():
        try:
            arrays[name] = np.asarray(column, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not numeric in the record") from None
    t, *rest = arrays.values()
    if t.ndim != 1 or any(column.shape != t.shape for column in rest):
        raise ValueError("record columns differ in length: "
                         + ", ".join(str(column.size) for column in arrays.values()))
    if t.size < 2:
        raise ValueError("record holds fewer than two samples")
    for name, column in arrays.items():
        if not np.all(np.isfinite(column)):
            raise ValueError(f"{name} is not finite in the record")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase through the record")
    return list(arrays.values())


def read_wake(path):
    """Time, VOUT and PGOOD (EN in an enable record) columns of a model record, as arrays."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 3")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value is not finite")
        if rows and values[0] <= rows[-1][0]:
            raise ValueError(f"{path}:{number}: time does not increase")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two samples")

    table = np.array(rows)
    return table[:, 0], table[:, 1], table[:, 2]


# agreement

def error_pct(model, circuit):
    model = _number(model, "model value")
    circuit = _number(circuit, "circuit value")
    if circuit <= 0:
        raise ValueError(f"circuit value {circuit:g} is not positive")
    return 100.0 * abs(model - circuit) / circuit


def worst(values):
    numbers = [_number(value, "error") for value in values]
    if not numbers:
        raise ValueError("no values to pick the worst of")
    return max(numbers)


# parameters of the model

def params_include(values):
    """Text of hoswake_params.svh, defining HOSWAKE_PARAMS from every parameter."""
    unknown = sorted(set(values) - set(PARAMETERS))
    if unknown:
        raise ValueError(f"unknown model parameter(s): {', '.join(unknown)}")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"missing model parameter(s): {', '.join(missing)}")
    lines = []
    for name in PARAMETERS:
        override = f".{name}({_number(values[name], name):.12g})"
        if name.endswith("_HI") and lines:
            lines[-1] += ", " + override
        else:
            lines.append(override)
    return "`define HOSWAKE_PARAMS \\\n    " + ", \\\n    ".join(lines) + "\n"
