import math

import numpy as np

COMMON_MODE = 0.4
FULL_SCALE = 0.6
TOP_CODE = 7
WINDOW = (65, 320)
CODE_BITS = 3
SUPPLIES = ("vdd", "vrefp", "vrefn")
# a logic level read closer than this share of the supply to vdd/2 is not a bit
LOGIC_MARGIN = 0.2


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _trace(values, name, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a sequence of at least two values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} values against {length} time points")
    return array


def _time(values):
    time = _trace(values, "time")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    return time


# applied input

def applied_input(vin_fs):
    vin_fs = _number(vin_fs, "vin_fs")
    if abs(vin_fs) > 1:
        raise ValueError(f"vin_fs {vin_fs} is beyond full scale")
    half = vin_fs * FULL_SCALE / 2
    return COMMON_MODE + half, COMMON_MODE - half


def applied_differential(vin_fs):
    inp, inm = applied_input(vin_fs)
    return inp - inm


# edges and code stream

def crossings(time, values, level, edge):
    time = _time(time)
    values = _trace(values, "signal", time.size)
    level = _number(level, "level")
    above = values > level
    if edge == "rising":
        found = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "falling":
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    start, stop = values[found], values[found + 1]
    return time[found] + (level - start) / (stop - start) * (time[found + 1] - time[found])


def release_time(time, rst_n, vdd):
    edges = crossings(time, rst_n, _number(vdd, "vdd") / 2, "rising")
    if edges.size == 0:
        raise ValueError("rst_n never rises")
    return float(edges[0])


def code_stream(time, bits, clk, vdd):
    # The logic registers the code at the falling edge of clk, so the code of a
    # sample (rising edge k) is read at rising edge k + 1, in the middle of the
    # half clock pair in which it is held.
    time = _time(time)
    vdd = _number(vdd, "vdd")
    if len(bits) != CODE_BITS:
        raise ValueError(f"expected {CODE_BITS} code bits, least significant first, got {len(bits)}")
    traces = [_trace(bit, f"code[{k}]", time.size) for k, bit in enumerate(bits)]
    edges = crossings(time, _trace(clk, "clk", time.size), vdd / 2, "rising")
    if edges.size < 2:
        raise ValueError("clk has fewer than two rising edges")
    codes = np.zeros(edges.size - 1, dtype=int)
    for k, trace in enumerate(traces):
        level = np.interp(edges[1:], time, trace)
        unsure = np.abs(level - vdd / 2) < LOGIC_MARGIN * vdd
        if np.any(unsure):
            at = edges[1:][np.argmax(unsure)]
            raise ValueError(f"code[{k}] is no logic level at {at:.4g} s")
        codes += (level > vdd / 2).astype(int) << k
    return edges[:-1], codes


# mean code

def window_codes(clock_times, codes, release, window=WINDOW):
    clock_times = _time(clock_times)
    codes = np.asarray(codes)
    if codes.shape != clock_times.shape:
        raise ValueError(f"{codes.size} codes against {clock_times.size} clock times")
    if not np.issubdtype(codes.dtype, np.integer) or np.any(codes < 0) or np.any(codes > TOP_CODE):
        raise ValueError(f"codes must be whole numbers from 0 to {TOP_CODE}")
    release = _number(release, "release")
    first, last = window
    if not 1 <= first <= last:
        raise ValueError(f"window {window} is not a range of clocks from 1")
    after = codes[clock_times > release]
    if after.size < last:
        raise ValueError(f"only {after.size} clocks after rst_n rises, {last} needed")
    return after[first - 1:last]


def mean_code(clock_times, codes, release, window=WINDOW):
    return float(np.mean(window_codes(clock_times, codes, release, window)))


def code_spread(clock_times, codes, release, window=WINDOW):
    return float(np.std(window_codes(clock_times, codes, release, window)))


def spread_difference(spread, model_spread):
    # relative to the model's spread at the same corner, above or below it
    spread = _number(spread, "code spread")
    model_spread = _number(model_spread, "model spread")
    if spread < 0 or model_spread <= 0:
        raise ValueError(f"a code spread of {spread} against a model spread of {model_spread} can't be compared")
    return abs(spread - model_spread) / model_spread


def ideal_code(vin_fs):
    vin_fs = _number(vin_fs, "vin_fs")
    return TOP_CODE / 2 * (1 + vin_fs)


def code_error_pct(mean, vin_fs):
    return (_number(mean, "mean code") - ideal_code(vin_fs)) / TOP_CODE * 100


# supply current

def supply_current(time, currents, start, stop, names=SUPPLIES):
    time = _time(time)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    missing = [name for name in names if name not in currents]
    if missing:
        raise ValueError(f"no current for {', '.join(missing)}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    total = 0.0
    for name in names:
        current = np.interp(grid, time, _trace(currents[name], f"current of {name}", time.size))
        total += abs(np.trapezoid(current, grid) / (stop - start))
    return total


# simulator effort

# ngspice 45 counts the transient's own iterations and time twice when KLU is the solver, so the totals are read
EFFORT = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Total iterations",
    "seconds": "Total analysis time (seconds)",
}


def simulator_effort(log):
    # ngspice's `rusage everything` prints each figure as "Name = value"; a log
    # that lacks one was cut short or came from another command.
    found = {}
    for key, label in EFFORT.items():
        values = [line.split("=", 1)[1].split()[0] for line in log.splitlines()
                  if line.strip().startswith(label + " =")]
        if not values:
            raise ValueError(f"the log has no '{label}'")
        try:
            found[key] = float(values[-1])
        except ValueError:
            raise ValueError(f"'{label}' is not a number: {values[-1]!r}") from None
        if not math.isfinite(found[key]) or found[key] < 0:
            raise ValueError(f"'{label}' is {values[-1]}")
    if found["accepted"] == 0:
        raise ValueError("no time point was accepted")
    return found


def points_per_phase(time, first_edge, period, start, bin_width):
    # accepted time points a clock, by their place in the clock from the rising edge
    time = _time(time)
    first_edge = _number(first_edge, "first edge")
    period = _number(period, "period")
    start = _number(start, "start")
    bin_width = _number(bin_width, "bin width")
    if period <= 0 or not 0 < bin_width <= period:
        raise ValueError(f"bins of {bin_width:g} s do not divide a period of {period:g} s")
    after = time[time > start]
    if after.size < 2:
        raise ValueError(f"fewer than two time points after {start:g} s")
    clocks = (after[-1] - start) / period
    phase = (after - first_edge) % period
    edges = np.arange(0, period + bin_width / 2, bin_width)
    counts, _ = np.histogram(phase, bins=edges)
    return edges[:-1], counts / clocks
