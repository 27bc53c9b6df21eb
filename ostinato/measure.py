"""Loop and idle figures from ngspice waveforms

Energy and charge come in as running integrals that ngspice takes on its own time points, so that the
short current spikes of the drivers are counted in full.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

RATIO = 1.75
DECISION_PERIODS = 5
STAGE_DEGREES = 72.0
ANTIPHASE_LIMIT_DEG = 18.0
LOGIC_REFERENCE_HZ = 3.75e6
LOGIC_REFERENCE_V = 1.2


class MeasureError(Exception):
    """The waveform file is missing, garbled or lacks a column."""


class NoLock(Exception):
    """The loop never settled into single-unit steps with enough run left to measure."""


def read_waveforms(path, columns):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").strip().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable sample ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a sample is not finite")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice repeats a time point at some breakpoints; keep the last sample of each
    keep = np.concatenate((steps > 0, [True]))
    if keep.sum() < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    return {name: table[keep, names.index(name)] for name in columns}


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses level upwards (or downwards), by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_mean(time, signal, start, stop):
    """Mean of a sampled signal between two times, by the trapezoidal rule."""
    if not stop > start:
        raise MeasureError("empty averaging window")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def window_rate(time, cumulative, start, stop):
    """Mean rate of a running integral (energy or charge) between two times."""
    if not stop > start:
        raise MeasureError("empty averaging window")
    return float((np.interp(stop, time, cumulative) - np.interp(start, time, cumulative)) / (stop - start))


def window_span(time, signal, start, stop):
    """Peak-to-peak of a sampled signal between two times."""
    inside = (time >= start) & (time <= stop)
    v = np.concatenate(([np.interp(start, time, signal), np.interp(stop, time, signal)], signal[inside]))
    return float(v.max() - v.min())


def decisions(time, pull_up, pull_down, step_bits, level):
    """Each pulse as (time, direction, step code): +1 for pull_up (VCTR up), -1 for pull_down."""
    found = []
    for signal, direction in ((pull_up, 1), (pull_down, -1)):
        starts = crossings(time, signal, level, rising=True)
        ends = crossings(time, signal, level, rising=False)
        for start in starts:
            after = ends[ends > start]
            middle = (start + after[0]) / 2 if after.size else start
            code = sum(int(np.interp(middle, time, bit) > level) << number for number, bit in enumerate(step_bits))
            found.append((float(start), direction, code))
    return sorted(found)


def reversals(directions):
    """Sign changes in a sequence of decisions."""
    return int(sum(1 for before, after in zip(directions, directions[1:]) if before != after))


def reversals_in_window(pulses, start, stop):
    """Reversals whose second pulse falls in the window, so that one at its opening edge counts too."""
    return int(sum(1 for before, after in zip(pulses, pulses[1:])
                   if start <= after[0] <= stop and before[1] != after[1]))


def lock_window(clock_edges, pulses, settle_decisions, window_decisions):
    """Start and stop of the measurement window, fixed before the run: from the ring edge after the pulse of
    decision settle_decisions, or from the first ring edge when that is 0, window_decisions decisions of
    DECISION_PERIODS ring periods each."""
    if len(pulses) < settle_decisions:
        raise NoLock(f"{len(pulses)} decisions; the window opens after decision {settle_decisions}")
    first = int(np.searchsorted(clock_edges, pulses[settle_decisions - 1][0])) if settle_decisions else 0
    last = first + window_decisions * DECISION_PERIODS
    if last >= len(clock_edges):
        raise NoLock(f"the run ends {last - len(clock_edges) + 1} ring periods before the window of "
                     f"{window_decisions} decisions closes")
    return float(clock_edges[first]), float(clock_edges[last]), last - first


def lock_by_reversals(pulses, reversals_wanted=2):
    """The pulse of the given reversal at single-unit steps, where a run from reset counts as locked."""
    turns = [after for before, after in zip(pulses, pulses[1:]) if after[2] == 0 and before[1] != after[1]]
    if len(turns) < reversals_wanted:
        raise NoLock(f"{len(turns)} reversals at single-unit steps; lock needs {reversals_wanted}")
    return turns[reversals_wanted - 1]


def longest_run(pulses, start, stop):
    """Most decisions in one direction in a row among the pulses inside the window."""
    inside = [direction for time, direction, _ in pulses if start <= time <= stop]
    longest = run = 0
    for number, direction in enumerate(inside):
        run = run + 1 if number and direction == inside[number - 1] else 1
        longest = max(longest, run)
    return longest


def decision_means(time, signal, clock_edges, start, decisions):
    """Mean of a signal over each decision of the window, so that ring-frequency ripple averages out."""
    first = int(np.searchsorted(clock_edges, start))
    bounds = clock_edges[first:first + decisions * DECISION_PERIODS + 1:DECISION_PERIODS]
    return np.array([window_mean(time, signal, begin, end) for begin, end in zip(bounds, bounds[1:])])


def period_means(time, signal, clock_edges):
    """Mean of a signal over each whole ring period between clock edges."""
    return np.array([window_mean(time, signal, begin, end) for begin, end in zip(clock_edges, clock_edges[1:])])


def drift_figures(waves, skip_periods=2):
    """VCTR's drift with no pulse and its net step across each pulse, in mV, from a run against a fixed
    comparator pattern. Means over whole ring periods take out the ring's ripple. The drift is the slope of
    the period means before the first pulse, skipping the first periods of the start, per decision of
    DECISION_PERIODS periods; a step is the mean of the period after the pulse minus that of the period before
    it, the pulse filling the period between."""
    time, vctr = waves["time"], waves["vctr"]
    level = float(np.median(waves["vin"])) / 2
    edges = crossings(time, waves["clk_a"], level)
    pulses = decisions(time, waves["pull_up"], waves["pull_down"], [], level)
    if len(edges) < skip_periods + 4:
        raise MeasureError(f"{len(edges)} ring edges, too few for a drift")
    if not pulses:
        raise MeasureError("no pulse in the run")
    means = period_means(time, vctr, edges) * 1e3
    first_pulse = int(np.searchsorted(edges, pulses[0][0])) - 1
    quiet = np.arange(skip_periods, first_pulse - 1)
    if quiet.size < 3:
        raise MeasureError(f"{quiet.size} whole periods before the first pulse, too few for a drift")
    slope = float(np.polyfit(quiet, means[quiet], 1)[0])
    steps = {1: [], -1: []}
    for start, direction, _ in pulses:
        period = int(np.searchsorted(edges, start)) - 1
        if 1 <= period < len(means) - 1:
            steps[direction].append(means[period + 1] - means[period - 1])
    if not steps[1] or not steps[-1]:
        raise MeasureError("the run holds no whole up and down pulse")
    up, down = float(np.mean(steps[1])), float(np.mean(steps[-1]))
    return {
        "drift_mv": slope * DECISION_PERIODS,
        "up_step_mv": up,
        "down_step_mv": down,
        "unit_mv": (up - down) / 2,
        "pair_drift_mv": (up + down) / 2,
        "unit_over_drift": abs((up - down) / 2) / max(abs(slope * DECISION_PERIODS), 1e-9),
        "ripple_mv": window_span(time, vctr, edges[skip_periods], edges[first_pulse - 1]) * 1e3,
    }


def window_length(path):
    """(settle_decisions, window_decisions) from the .param lines of the loop bench's window file."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if words[:1] != [".param"]:
            continue
        for index, word in enumerate(words):
            if word == "=" and 0 < index < len(words) - 1:
                values[words[index - 1]] = words[index + 1]
    try:
        settle, window = int(values["settle_decisions"]), int(values["window_decisions"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no whole settle_decisions and window_decisions") from None
    if settle < 0 or window < 1:
        raise MeasureError(f"{path}: settle_decisions must be at least 0 and window_decisions at least 1")
    return settle, window


def phases(edges_a, edges_b, start, stop):
    """Phase of half B's rising edge against half A's in degrees, one value a period of A inside the window."""
    found = []
    for this, following in zip(edges_a, edges_a[1:]):
        if this < start or following > stop:
            continue
        later = edges_b[(edges_b >= this) & (edges_b < following)]
        if later.size != 1:
            raise MeasureError(f"{later.size} edges of half B in one period of half A at {this:.4g} s")
        found.append(360.0 * (later[0] - this) / (following - this))
    if not found:
        raise MeasureError("no whole period of half A in the window")
    return np.array(found)


def phase_errors(edges_a, edges_b, start, stop):
    """Distance of half B's phase from 180 degrees."""
    return np.abs(phases(edges_a, edges_b, start, stop) - 180.0)


def interleave_errors(edges_a, edges_b, start, stop):
    """Distance of half B's phase modulo one stage (72 degrees) from 36 degrees, where the pump events interleave."""
    return np.abs(np.mod(phases(edges_a, edges_b, start, stop), STAGE_DEGREES) - STAGE_DEGREES / 2)


def logic_power(logic_power_w, frequency, vin):
    """The logic's estimate, scaled from its reference clock and supply by f and V squared."""
    return logic_power_w * (frequency / LOGIC_REFERENCE_HZ) * (vin / LOGIC_REFERENCE_V) ** 2


def loop_figures(waves, logic_power_w, window, from_reset=False):
    """The closed-loop figures of one run. A run from reset opens its window at its lock, the second reversal
    at single-unit steps, where a settled start opens it after a fixed number of decisions."""
    time, vin = waves["time"], waves["vin"]
    level = float(np.median(vin)) / 2
    edges_a = crossings(time, waves["clk_a"], level)
    edges_b = crossings(time, waves["clk_b"], level)
    steps = [waves["step0"], waves["step1"], waves["step2"]]
    pulses = decisions(time, waves["pull_up"], waves["pull_down"], steps, level)
    settle_decisions, window_decisions = window
    if from_reset:
        pulses_before = [pulse for pulse in pulses if pulse[0] <= lock_by_reversals(pulses)[0]]
        settle_decisions = len(pulses_before)
    start, stop, periods = lock_window(edges_a, pulses, settle_decisions, window_decisions)

    vin_mean = window_mean(time, vin, start, stop)
    vout_mean = window_mean(time, waves["vout"], start, stop)
    frequency = periods / (stop - start)
    power_in = window_rate(time, waves["ein"], start, stop)
    power_out = window_rate(time, waves["eout"], start, stop)
    power_logic = logic_power(logic_power_w, frequency, vin_mean)
    errors = phase_errors(edges_a, edges_b, start, stop)
    interleave = interleave_errors(edges_a, edges_b, start, stop)
    return {
        "eta_pct": 100.0 * power_out / (power_in + power_logic),
        "vout_error_pct": 100.0 * (vout_mean / (RATIO * vin_mean) - 1.0),
        "ripple_mv": 1e3 * window_span(time, waves["vout"], start, stop),
        "reversals": reversals_in_window(pulses, start, stop),
        "longest_run": longest_run(pulses, start, stop),
        "step_code_max": max((code for time, _, code in pulses if start <= time <= stop), default=math.nan),
        "vctr_span_mv": 1e3 * float(np.ptp(decision_means(time, waves["vctr"], edges_a, start, window_decisions))),
        "phase_error_deg": float(errors.mean()),
        "phase_error_max_deg": float(errors.max()),
        "interleave_error_deg": float(interleave.mean()),
        "f_ring_mhz": frequency / 1e6,
        "decisions_measured": periods // DECISION_PERIODS,
        "lock_time_us": start * 1e6,
        "vout_mean_v": vout_mean,
        "vctr_mean_v": window_mean(time, waves["vctr"], start, stop),
        "pin_uw": power_in * 1e6,
        "pout_uw": power_out * 1e6,
        "plogic_uw": power_logic * 1e6,
    }


def idle_figures(waves, logic_power_w, periods_wanted):
    """No-load input current over the last whole ring periods, with the logic's estimate as a current from VIN."""
    time, vin = waves["time"], waves["vin"]
    edges = crossings(time, waves["clk_a"], float(np.median(vin)) / 2)
    if len(edges) < periods_wanted + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole ring periods; {periods_wanted} are needed")
    start, stop = float(edges[-1 - periods_wanted]), float(edges[-1])
    frequency = periods_wanted / (stop - start)
    vin_mean = window_mean(time, vin, start, stop)
    current = window_rate(time, waves["qin"], start, stop)
    if current <= 0:
        raise MeasureError(f"mean input current {current:.4g} A is not positive, so the window is no settled idle state")
    return {
        "iin_ua": 1e6 * (current + logic_power(logic_power_w, frequency, vin_mean) / vin_mean),
        "iin_analog_ua": 1e6 * current,
        "f_ring_khz": frequency / 1e3,
        "vout_mean_v": window_mean(time, waves["vout"], start, stop),
    }


def phase_figures(waves, periods_wanted):
    """Phase of half B over a run from a wrong start: the error over the last whole periods of half A,
    and the ring periods after the first after which it stays within ANTIPHASE_LIMIT_DEG of antiphase."""
    time, vin = waves["time"], waves["vin"]
    level = float(np.median(vin)) / 2
    edges_a = crossings(time, waves["clk_a"], level)
    edges_b = crossings(time, waves["clk_b"], level)
    if len(edges_a) < periods_wanted + 2:
        raise MeasureError(f"only {max(len(edges_a) - 1, 0)} whole ring periods; more than {periods_wanted} are needed")
    errors = phase_errors(edges_a, edges_b, float(edges_a[0]), float(edges_a[-1]))
    outside = np.nonzero(errors > ANTIPHASE_LIMIT_DEG)[0]
    settled = int(outside[-1]) + 1 if outside.size else 0
    start, stop = float(edges_a[-1 - periods_wanted]), float(edges_a[-1])
    last = errors[-periods_wanted:]
    return {
        "phase_error_deg": float(last.mean()),
        "phase_error_max_deg": float(last.max()),
        "settle_periods": settled if settled < len(errors) else float("nan"),
        "periods_run": len(errors),
        "vout_mean_v": window_mean(time, waves["vout"], start, stop),
    }


def logic_estimate(path):
    """The logic's estimate from the .param lines logic_power_w, logic_power_hz and logic_power_v of its
    file, referred to LOGIC_REFERENCE_HZ and LOGIC_REFERENCE_V."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if words[:1] == [".param"] and len(words) >= 4 and words[2] == "=":
            values[words[1]] = words[3]
    try:
        power, frequency, supply = (float(values[name]) for name in ("logic_power_w", "logic_power_hz", "logic_power_v"))
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no logic_power_w, logic_power_hz and logic_power_v") from None
    if not (power >= 0 and frequency > 0 and supply > 0):
        raise MeasureError(f"{path}: the estimate must be positive at a positive clock and supply")
    return power * (LOGIC_REFERENCE_HZ / frequency) * (LOGIC_REFERENCE_V / supply) ** 2


LOOP_COLUMNS = ["time", "vin", "ein", "vout", "eout", "clk_a", "clk_b", "pull_up", "pull_down", "step0", "step1", "step2", "vctr"]
IDLE_COLUMNS = ["time", "vin", "qin", "vout", "clk_a"]
PHASE_COLUMNS = ["time", "vin", "vout", "clk_a", "clk_b"]
DRIFT_COLUMNS = ["time", "vin", "clk_a", "pull_up", "pull_down", "vctr"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "acquire", "idle", "phase", "drift"])
    parser.add_argument("data", help="wrdata file of the run")
    parser.add_argument("--logic", default="spice/logic_power.spice", help="file holding .param logic_power_w")
    parser.add_argument("--window", default="benches/loop_window.inc",
                        help="file holding .param settle_decisions and window_decisions")
    parser.add_argument("--periods", type=int, default=5, help="idle and phase: whole ring periods to average")
    args = parser.parse_args(argv)

    print(f"measure: reading {args.data}", file=sys.stderr)
    try:
        power = logic_estimate(args.logic)
        if args.bench in ("loop", "acquire"):
            figures = loop_figures(read_waveforms(args.data, LOOP_COLUMNS), power, window_length(args.window),
                                   from_reset=args.bench == "acquire")
        elif args.bench == "drift":
            figures = drift_figures(read_waveforms(args.data, DRIFT_COLUMNS))
        elif args.bench == "phase":
            figures = phase_figures(read_waveforms(args.data, PHASE_COLUMNS), args.periods)
        else:
            figures = idle_figures(read_waveforms(args.data, IDLE_COLUMNS), power, args.periods)
    except NoLock as error:
        # Print no number for any figure, so that every row of this run is missed.
        print(f"measure: no lock found: {error}", file=sys.stderr)
        for name in ("eta_pct", "vout_error_pct", "ripple_mv", "reversals", "phase_error_deg", "f_ring_mhz",
                     "longest_run", "vctr_span_mv"):
            print(f"{name} = nan")
        return 0
    except (MeasureError, OSError) as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if not math.isnan(value) else f"{name} = nan")
    return 0


if __name__ == "__main__":
    sys.exit(main())
