"""Figures that ngspice's meas cannot make, read from the testbenches' wrdata files."""

import importlib.util
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        columns[name] = data[:, header.index(name)]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return columns


def constant(column, name):
    """A parameter carried as a constant column."""
    if np.ptp(column) > 1e-9 * max(1.0, abs(column[0])):
        raise MeasureError(f"{name} is not constant")
    return float(column[0])


# crossings

def crossing_time(t, y, level, edge, after=-math.inf):
    """First time after `after` at which y crosses level upwards (edge=+1) or downwards (-1)."""
    if edge not in (1, -1):
        raise ValueError("edge must be +1 or -1")
    above = (y - level) * edge > 0
    for index in range(1, len(t)):
        if t[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            y0, y1 = y[index - 1], y[index]
            fraction = (level - y0) / (y1 - y0)
            return t[index - 1] + fraction * (t[index] - t[index - 1])
    return None


def count_rises(t, y, level, start, stop):
    above = y > level
    rises = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    return int(np.sum((t[rises] >= start) & (t[rises] <= stop)))


# ramp benches

def period_means(t, columns, period, step=0.1e-9):
    """Running means over one input period, on a uniform grid, with the grid times at their centres."""
    grid = np.arange(t[0], t[-1], step)
    width = int(round(period / step))
    if len(grid) < 4 * width:
        raise MeasureError("the run is shorter than four input periods")
    kernel = np.ones(width) / width
    means = [np.convolve(np.interp(grid, t, column), kernel, mode="valid") for column in columns]
    centres = grid[: len(means[0])] + (width - 1) * step / 2
    return centres, means


def averager_lag(time, avg, x, stop):
    """Time constant of avg behind the rectifier's mean x, fitted as d(avg)/dt = (x - avg - offset) / tau.

    Only the part of the run before `stop` is used, where the averager settles from its level at
    rest and then follows the ramp, so the comparator's pull on avg near its decision stays out.
    """
    keep = time < stop
    if np.count_nonzero(keep) < 100:
        raise MeasureError("too little of the run before the crossing to fit the averager's lag")
    difference = (x - avg)[keep]
    if np.ptp(difference) < 0.2e-3:
        raise MeasureError("avg does not settle or follow x, so its lag cannot be fitted")
    rate = np.gradient(avg, time)[keep]
    slope, _ = np.polyfit(difference, rate, 1)
    if not 1e6 < slope < 1e8:
        raise MeasureError(f"fitted averager lag is out of range (1/tau = {slope:.3g} per second)")
    return float(1 / slope)


def decision_lag(avg_slope):
    """Comparator decision lag behind the static trip point when avg ramps at avg_slope (V/s).

    The flip is a slow passage through the fold of the hysteresis loop, so the lag grows as the
    ramp slows, as the slope to the power -1/3.
    """
    if avg_slope == 0:
        raise MeasureError("avg does not move at the crossing")
    return DECISION_LAG * (DECISION_SLOPE / abs(avg_slope)) ** (1 / 3)


def slope_before(t, y, when, first=200e-9, last=60e-9):
    """Straight-line slope of y over the stretch from `first` to `last` before `when`."""
    window = (t >= when - first) & (t <= when - last)
    if np.count_nonzero(window) < 10:
        raise MeasureError("too few points before the crossing")
    return float(np.polyfit(t[window], y[window], 1)[0])


def ramp_amplitude(t, amplitude, mean_time, avg, edge, tau, reference_slope):
    """Amplitude that a ramp of `reference_slope` (V/s) would read at the flag edge at `edge`.

    The static crossing lies one averager lag and one decision lag before the edge. The
    reference ramp's own decision lag, which grows with its slope, is then added back.
    """
    slope = slope_before(t, amplitude, edge)
    avg_slope = slope_before(mean_time, avg, edge)
    if slope == 0 or np.sign(slope) != np.sign(avg_slope):
        raise MeasureError("avg does not follow the amplitude ramp at the crossing")
    static = float(np.interp(edge - tau - decision_lag(avg_slope), t, amplitude))
    reference_avg_slope = avg_slope * reference_slope / abs(slope)
    return static + np.sign(slope) * reference_slope * decision_lag(reference_avg_slope)


def hysteresis_db(assert_amplitude, deassert_amplitude):
    if assert_amplitude is None or deassert_amplitude is None:
        return None
    if assert_amplitude <= 0 or deassert_amplitude <= 0:
        raise MeasureError("amplitudes must be positive")
    return 20 * math.log10(assert_amplitude / deassert_amplitude)


# rectifier

def dc_max_error(vd, x, vref):
    """Largest |x - vref - |vd|| over the sweep."""
    return float(np.max(np.abs(x - vref - np.abs(vd))))


def mean_ratio(t, x, vref, amplitude, start, stop):
    """Time average of x - vref over [start, stop], as a share of the ideal 2A/pi."""
    if amplitude <= 0:
        raise MeasureError("amplitude must be positive")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("too few points in the averaging window")
    tw = t[window]
    mean = np.trapezoid(x[window] - vref[window], tw) / (tw[-1] - tw[0])
    return float(mean / (2 * amplitude / math.pi))


def peak_ratio(t, vd, x, vref, start, stop):
    """Highest x - vref over [start, stop], as a share of the input's own peak |vd| there."""
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("too few points in the window")
    input_peak = np.max(np.abs(vd[window]))
    if input_peak <= 0:
        raise MeasureError("no input in the window")
    output_peak = np.max(x[window] - vref[window])
    if output_peak <= 0:
        raise MeasureError("x never rises above vref in the window")
    return float(output_peak / input_peak)


def handover_time(t, vd, x, vref, start, stop, tolerance=0.02, max_delay=2e-9):
    """Mean time, after each zero crossing of vd, before x again follows |vd|.

    x - vref is compared with |vd| delayed by the follower's own lag, and the median error is
    subtracted as the static offset. x follows again once the rest of the error stays within
    `tolerance` times the peak of |vd|, and only the first half of each half period is timed,
    so a gain error at the peaks does not count. The lag and the offset are both taken from
    the falling halves of |vd|, where the notch after a crossing does not reach.
    """
    t, vd, x, vref = (np.asarray(column, dtype=float) for column in (t, vd, x, vref))
    if not (len(t) == len(vd) == len(x) == len(vref)):
        raise MeasureError("waveforms of unequal length")
    if not all(np.all(np.isfinite(column)) for column in (t, vd, x, vref)):
        raise MeasureError("non-finite values in the waveforms")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    window = (t >= start) & (t <= stop)
    tw = t[window]
    if len(tw) < 10:
        raise MeasureError("too few points in the window")
    step = 10e-12
    grid = np.arange(tw[0], tw[-1], step)
    vd_grid = np.interp(grid, t, vd)
    out_grid = np.interp(grid, t, x - vref)
    magnitude = np.abs(vd_grid)
    peak = np.max(magnitude)
    if peak <= 0:
        raise MeasureError("no input in the window")
    falling = np.gradient(magnitude) < 0

    # lag that fits the falling halves best
    best_lag, best_spread = 0, math.inf
    for lag in range(int(max_delay / step) + 1):
        count = len(grid) - lag
        spread = np.var((out_grid[lag:] - magnitude[:count])[falling[:count]])
        if spread < best_spread:
            best_lag, best_spread = lag, spread
    count = len(grid) - best_lag
    error = out_grid[best_lag:] - magnitude[:count]
    offset = np.median(error[falling[:count]])
    bad = np.abs(error - offset) > tolerance * peak

    sign = np.sign(vd_grid[:count])
    zeros = np.flatnonzero(sign[1:] * sign[:-1] < 0) + 1
    if len(zeros) < 2:
        raise MeasureError("fewer than two zero crossings in the window")
    durations = []
    for first, following in zip(zeros[:-1], zeros[1:]):
        segment = bad[first : first + (following - first) // 2]
        late = np.flatnonzero(segment)
        durations.append(0.0 if len(late) == 0 else (late[-1] + 1) * step)
    return float(np.mean(durations)), best_lag * step


# handover charge

def handover_ratio(mean):
    """r = Q_h omega / (gm1 A) from a mean ratio, while the handover ends before the input's peak.

    x stays at vref until the phase phi at which 1 - cos(phi) = r, so the mean of a half period
    is (1 + cos(phi)) / 2 of the ideal, which is 1 - r/2.
    """
    return 2 * (1 - mean)


def fit_handover_slope(frequencies, means, cliff=0.5):
    """r per hertz, fitted through the origin to the points above the cliff (mean at least `cliff`)."""
    frequencies = np.asarray(frequencies, dtype=float)
    means = np.asarray(means, dtype=float)
    if frequencies.shape != means.shape or np.any(frequencies <= 0):
        raise MeasureError("frequencies must be positive, one for each mean")
    kept = means >= cliff
    if np.count_nonzero(kept) < 2:
        raise MeasureError("fewer than two points above the cliff")
    ratios = handover_ratio(means[kept])
    return float(np.sum(frequencies[kept] * ratios) / np.sum(frequencies[kept] ** 2))


# loop gain

def phase_margin(frequency, gain_real, gain_imag):
    """180 degrees plus the loop gain's phase where its magnitude first falls through one."""
    gain = gain_real + 1j * gain_imag
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    below = np.flatnonzero(magnitude <= 1)
    if len(below) == 0:
        raise MeasureError("loop gain never falls to one")
    index = below[0]
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = low / (low - high)
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    log_f = np.log(frequency[index - 1]) + fraction * (np.log(frequency[index]) - np.log(frequency[index - 1]))
    return 180 + crossing_phase, float(np.exp(log_f))


# per-testbench figures

FLAG_LEVEL = 0.5


def flag_level(data):
    """Threshold on the flag, half of the 1.2 V supply column."""
    return FLAG_LEVEL * constant(data["vddl"], "vddl")

# The ramp benches run at 50 MHz. Their figures refer to the slower ramps that the benches
# used to run, 0.15 (thresh) and 0.3 (hyst) of nominal a microsecond, so that they keep their
# values. The decision lag of 107 ns at 20 mV/us of avg was fitted at tt between those ramps and
# ramps of 0.25 to 2 of nominal a microsecond (codes 4 and 7, both edges).
INPUT_PERIOD = 20e-9
DECISION_LAG = 107e-9
DECISION_SLOPE = 20e3
REFERENCE_RATE = {"thresh": 0.15e6, "hyst": 0.3e6}
SETTLING_GUARD = 200e-9

# The rect bench's mean is taken over whole periods in its last 120 ns, or its last two periods
# below 16.7 MHz; x has settled 40 ns after the start, and the first 80 ns are left out.
RECT_WINDOW = 120e-9
RECT_MIN_PERIODS = 2


def bench_dc(folder):
    """A static sweep of vd; every point is an operating point, so all of them count."""
    data = read_table(os.path.join(folder, "dc.dat"), ["vd", "x", "vref"])
    vd, x, vref = data["vd"], data["x"], data["vref"]
    if len(vd) < 10:
        raise MeasureError("too few points in the sweep")
    error = dc_max_error(vd, x, vref)
    zero = np.argmin(np.abs(vd))
    offset = x[zero] - vref[zero] - abs(vd[zero])
    return {"max_err_mv": error * 1e3, "offset_mv": offset * 1e3}


def bench_rect(folder):
    data = read_table(os.path.join(folder, "rect.dat"), ["time", "vd", "x", "vref", "fin", "amplitude"])
    t = data["time"]
    fin = constant(data["fin"], "fin")
    amplitude = constant(data["amplitude"], "amplitude")
    periods = max(math.floor(RECT_WINDOW * fin + 1e-6), RECT_MIN_PERIODS)
    stop = t[-1]
    start = stop - periods / fin
    if start < t[0]:
        raise MeasureError(f"the run holds fewer than {periods} periods")
    ratio = mean_ratio(t, data["x"], data["vref"], amplitude, start, stop)
    peak = peak_ratio(t, data["vd"], data["x"], data["vref"], start, stop)
    handover, delay = handover_time(t, data["vd"], data["x"], data["vref"], start, stop)
    return {"mean_ratio": ratio, "peak_ratio": peak, "handover_ns": handover * 1e9, "delay_ns": delay * 1e9}


# At DC the sink carries both X stages and nothing else, so the two points must agree on it.
SINK_AGREEMENT = 0.02


def bench_share(folder):
    """Each conveyor's X-stage current over the sink's while it loses, at the ends of a vd sweep."""
    data = read_table(os.path.join(folder, "share.dat"), ["vd", "ia", "ib"])
    vd, ia, ib = data["vd"], data["ia"], data["ib"]
    if len(vd) < 2 or not (vd[0] < 0 < vd[-1]):
        raise MeasureError("the sweep must run from negative to positive vd")
    ia, ib = ia[[0, -1]], ib[[0, -1]]
    if np.any(ia <= 0) or np.any(ib <= 0):
        raise MeasureError("an X stage carries no current")
    sink_a_loses, sink_b_loses = ia[0] + ib[0], ia[1] + ib[1]
    if abs(sink_a_loses - sink_b_loses) > SINK_AGREEMENT * max(sink_a_loses, sink_b_loses):
        raise MeasureError(f"the X stages sum to {sink_a_loses * 1e6:.1f} and {sink_b_loses * 1e6:.1f} uA "
                           "at the two points, so one operating point is not a steady state")
    share_a = ia[0] / sink_a_loses
    share_b = ib[1] / sink_b_loses
    return {"share_a": share_a, "share_b": share_b, "share_min": min(share_a, share_b),
            "share_max": max(share_a, share_b), "shares_sum": share_a + share_b,
            "sink_ua": sink_b_loses * 1e6}


def designed_taps_mv():
    """Tap heights that cells/ladder.py designs, which also writes the string's netlist."""
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", "ladder.py")
    spec = importlib.util.spec_from_file_location("ladder", path)
    ladder = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ladder)
    return ladder.tap_heights_mv()


def bench_tap(folder, designed=None):
    """The tap's error from the height that the string was designed for, in percent."""
    data = read_table(os.path.join(folder, "tap.dat"), ["tap_mv", "code"])
    tap = constant(data["tap_mv"], "tap_mv")
    code = constant(data["code"], "code")
    designed = designed_taps_mv() if designed is None else designed
    if code != round(code) or not 0 <= code < len(designed):
        raise MeasureError(f"no designed tap for code {code:g}")
    target = designed[int(round(code))]
    return {"tap_err_pct": 100 * (tap - target) / target, "designed_mv": target}


def ramp_figures(folder, name):
    """Assert and deassert amplitudes, referred to the bench's reference ramp; None where missing."""
    data = read_table(os.path.join(folder, f"{name}.dat"), ["time", "amp", "flag", "vddl", "avg", "x", "nominal"])
    t, amplitude, flag = data["time"], data["amp"], data["flag"]
    level = flag_level(data)
    reference_slope = REFERENCE_RATE[name] * constant(data["nominal"], "nominal")
    rise = crossing_time(t, flag, level, +1)
    if rise is None:
        return None, None
    fall = crossing_time(t, flag, level, -1, after=rise)

    mean_time, (avg, x) = period_means(t, [data["avg"], data["x"]], INPUT_PERIOD)
    tau = averager_lag(mean_time, avg, x, rise - SETTLING_GUARD)
    edges = [rise] if fall is None else [rise, fall]
    amplitudes = [ramp_amplitude(t, amplitude, mean_time, avg, edge, tau, reference_slope) for edge in edges]
    return amplitudes[0], (amplitudes[1] if fall is not None else None)


def bench_thresh(folder):
    rise, _ = ramp_figures(folder, "thresh")
    return {} if rise is None else {"assert_mv": rise * 1e3}


def bench_hyst(folder):
    rise, fall = ramp_figures(folder, "hyst")
    figures = {}
    if rise is not None:
        figures["assert_mv"] = rise * 1e3
    if fall is not None:
        figures["deassert_mv"] = fall * 1e3
        figures["hyst_db"] = hysteresis_db(rise, fall)
    return figures


def staircase_edge(t, amplitude, flag, level, edge, start=0):
    """Flipped and last unflipped levels of a staircase from sample `start` at the flag's first `edge`.

    A level is a run of equal amplitude samples. The first level settles avg, so the flip must
    come after the second level, which is then held in full without one.
    """
    when = crossing_time(t, flag, level, edge, after=t[start])
    if when is None:
        return None
    levels = [start] + [index for index in range(start + 1, len(t)) if amplitude[index] != amplitude[index - 1]]
    if len(levels) < 2:
        raise MeasureError("the staircase has fewer than two levels")
    held = [index for index in levels if t[index] <= when]
    if len(held) < 3:
        raise MeasureError("the flag flips on the staircase's first or second level, so the staircase starts too near the trip")
    flipped, unflipped = amplitude[held[-1]], amplitude[held[-2]]
    if (flipped - unflipped) * edge <= 0:
        raise MeasureError("the staircase steps the wrong way for this edge")
    return flipped, unflipped


def bench_steady(folder):
    """Steady assert and deassert amplitudes from a rising and a falling staircase.

    The flipped level bounds the steady trip on its far side, and the level before it, held for a
    whole step without a flip, on its near side; hyst_low_db and hyst_high_db are the bounds that
    follow for the hysteresis.
    """
    names = ["time", "amp", "flag", "vddl", "nominal"]
    rise = read_table(os.path.join(folder, "steady_rise.dat"), names)
    fall = read_table(os.path.join(folder, "steady_fall.dat"), names)
    figures = {}
    asserted = staircase_edge(rise["time"], rise["amp"], rise["flag"], flag_level(rise), +1)
    if asserted is not None:
        figures["assert_mv"], figures["assert_low_mv"] = asserted[0] * 1e3, asserted[1] * 1e3

    # the falling staircase begins where the high level first gives way
    t, flag, level = fall["time"], fall["flag"], flag_level(fall)
    changes = np.flatnonzero(np.diff(fall["amp"]) != 0)
    if len(changes) == 0:
        raise MeasureError("the falling run has no staircase")
    start = changes[0] + 1
    first = crossing_time(t, flag, level, +1)
    if first is None or first > t[start] or flag[start] < level:
        raise MeasureError("the flag is not high when the falling staircase begins")
    released = staircase_edge(t, fall["amp"], flag, level, -1, start=start)
    if released is not None:
        figures["deassert_mv"], figures["deassert_high_mv"] = released[0] * 1e3, released[1] * 1e3
    if asserted is not None and released is not None:
        figures["hyst_high_db"] = hysteresis_db(asserted[0], released[0])
        figures["hyst_low_db"] = hysteresis_db(asserted[1], released[1])
    return figures


def bench_burst(folder):
    data = read_table(os.path.join(folder, "burst.dat"), ["time", "amp", "flag", "vddl"])
    t, flag = data["time"], data["flag"]
    level = flag_level(data)
    peak = np.max(data["amp"])
    start = crossing_time(t, data["amp"], peak / 2, +1)
    stop = crossing_time(t, data["amp"], peak / 2, -1, after=start)
    if start is None or stop is None:
        raise MeasureError("no burst in the stimulus")
    figures = {}
    rise = crossing_time(t, flag, level, +1, after=start)
    if rise is not None and rise < stop:
        figures["t_assert_ns"] = (rise - start) * 1e9
        fall = crossing_time(t, flag, level, -1, after=stop)
        if fall is not None:
            figures["t_deassert_ns"] = (fall - stop) * 1e9
    return figures


# wakeup_no_input and its power-up twin count flag rises up to this long after en
NO_INPUT_WINDOW = 3e-6


def bench_wake(folder):
    data = read_table(os.path.join(folder, "wake.dat"), ["time", "en", "flag", "vddl"])
    t, enable, flag = data["time"], data["en"], data["flag"]
    level = flag_level(data)
    first = crossing_time(t, enable, level, +1)
    if first is None:
        raise MeasureError("enable never rises")
    off = crossing_time(t, enable, level, -1, after=first)
    second = crossing_time(t, enable, level, +1, after=off) if off is not None else None
    if second is None:
        raise MeasureError("enable does not rise a second time")
    figures = {}
    valid = crossing_time(t, flag, level, +1, after=first)
    if valid is not None and valid < off:
        figures["t_valid_ns"] = (valid - first) * 1e9
    if t[-1] < second + NO_INPUT_WINDOW:
        raise MeasureError("the no-input phase is shorter than 3 us")
    figures["false_asserts"] = count_rises(t, flag, level, second, second + NO_INPUT_WINDOW)
    return figures


def bench_powerup(folder):
    """First wake after the supplies rise from 0 V.

    With an input, t_valid is the first rise of the flag after en. With none, every rise from the
    start of the run to 3 us after en counts as a false assert, those during the supply ramp too.
    The flag's level is half of vddl once it has settled, which it must have before en.
    """
    data = read_table(os.path.join(folder, "powerup.dat"), ["time", "en", "flag", "vddl", "amp"])
    t, enable, flag, vddl = data["time"], data["en"], data["flag"], data["vddl"]
    level = FLAG_LEVEL * float(vddl[-1])
    if level <= 0:
        raise MeasureError("vddl never rises")
    rise = crossing_time(t, enable, level, +1)
    if rise is None:
        raise MeasureError("enable never rises")
    if np.ptp(vddl[t >= rise - 100e-9]) > 1e-3 * vddl[-1]:
        raise MeasureError("vddl has not settled before enable")
    if float(np.max(data["amp"])) > 0:
        if t[-1] < rise + 1e-6:
            raise MeasureError("the run ends less than 1 us after enable")
        if np.interp(rise, t, flag) > level:
            return {}
        valid = crossing_time(t, flag, level, +1, after=rise)
        return {} if valid is None else {"t_valid_ns": (valid - rise) * 1e9}
    if t[-1] < rise + NO_INPUT_WINDOW:
        raise MeasureError("the run ends less than 3 us after enable")
    count = count_rises(t, flag, level, t[0], rise + NO_INPUT_WINDOW)
    if flag[0] > level:
        count += 1
    return {"false_asserts": count}


def middlebrook(tv, ti):
    """The loop gain from Middlebrook's voltage-injection and current-injection ratios.

    Tv is the loop gain with a voltage injected in series at the break, Ti with a current
    injected into it; each reads high by the loading of one side on the other, and
    T = (Tv Ti - 1) / (Tv + Ti + 2) takes both loadings out.
    """
    return (tv * ti - 1) / (tv + ti + 2)


PM_JOINT = ("jpos", "jneg")
PM_HOLDER = ("hpos", "hneg")


def bench_pm(folder):
    """Phase margin of the loop through x, the worst of its breaks.

    jpos and jneg break x where it feeds both sense pins, at +vdpk and -vdpk; hpos and hneg
    break the sense pin of the conveyor that holds x at that polarity, the other one closed.
    At vdpk = 0 both conveyors hold x, a break at one sense pin leaves the other loop holding x
    with a loop gain near one, and only the joint breaks are read.
    """
    figures = {}
    tables = {}
    for name in PM_JOINT + PM_HOLDER:
        tables[name] = read_table(os.path.join(folder, f"pm_{name}.dat"),
                                  ["frequency", "tv_re", "tv_im", "ti_re", "ti_im", "vd_pk"])
    levels = {constant(table["vd_pk"], "vd_pk") for table in tables.values()}
    if len(levels) != 1:
        raise MeasureError(f"the breaks were not all run at one vdpk: {sorted(levels)}")
    vdpk = levels.pop()
    breaks = PM_JOINT if vdpk == 0 else PM_JOINT + PM_HOLDER
    for name in breaks:
        data = tables[name]
        loop = middlebrook(data["tv_re"] + 1j * data["tv_im"], data["ti_re"] + 1j * data["ti_im"])
        margin, unity = phase_margin(data["frequency"], loop.real, loop.imag)
        figures[f"pm_{name}_deg"] = margin
        figures[f"ugf_{name}_mhz"] = unity / 1e6
    figures["pm_deg"] = min(figures[f"pm_{name}_deg"] for name in breaks)
    return figures


def bench_release(folder):
    """Release margin at code 0: the comparator's falling trip on avg less avg at rest.

    avg decays from above the tap with no input. The trip is read as avg at the moment the flag
    falls, which lies below the static trip by the comparator's decision lag, so the margin
    errs low. The level at rest is the mean of the last 30 ns, which must have settled to
    within 0.15 mV over the last 60 ns. A flag that never falls gives no figure.
    """
    data = read_table(os.path.join(folder, "release.dat"), ["time", "flag", "vddl", "avg"])
    t, flag, avg = data["time"], data["flag"], data["avg"]
    level = flag_level(data)
    if flag[0] < level:
        raise MeasureError("the flag is not set at the start")
    fall = crossing_time(t, flag, level, -1)
    if fall is None:
        return {}
    tail = t >= t[-1] - 30e-9
    settle = t >= t[-1] - 60e-9
    if np.count_nonzero(tail) < 10:
        raise MeasureError("too few points at the end of the run")
    if np.ptp(avg[settle]) > 0.15e-3:
        raise MeasureError("avg has not settled at the end of the run")
    rest = float(np.mean(avg[tail]))
    trip = float(np.interp(fall, t, avg))
    return {"margin_mv": (trip - rest) * 1e3, "trip_mv": trip * 1e3, "rest_mv": rest * 1e3}


BENCHES = {
    "dc": bench_dc,
    "rect": bench_rect,
    "thresh": bench_thresh,
    "hyst": bench_hyst,
    "steady": bench_steady,
    "burst": bench_burst,
    "wake": bench_wake,
    "powerup": bench_powerup,
    "pm": bench_pm,
    "release": bench_release,
    "tap": bench_tap,
    "share": bench_share,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m ocadet.measure {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
