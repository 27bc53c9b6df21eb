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
OPENING_REVERSALS = 2
MEASURED_CYCLES = 1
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


def lock_window(clock_edges, pulses):
    """Start and stop of the measurement window: the ring edges after the pulses of the second reversal at
    single-unit steps and of the reversal that closes MEASURED_CYCLES whole limit cycles after it."""
    turns = [after for before, after in zip(pulses, pulses[1:])
             if before[2] == 0 and after[2] == 0 and before[1] != after[1]]
    closing = OPENING_REVERSALS + 2 * MEASURED_CYCLES
    if len(turns) < closing:
        raise NoLock(f"{len(turns)} reversals at single-unit steps; the window needs {closing}")
    first = int(np.searchsorted(clock_edges, turns[OPENING_REVERSALS - 1][0]))
    last = int(np.searchsorted(clock_edges, turns[closing - 1][0]))
    if last >= len(clock_edges):
        raise NoLock("the run ends before the ring edge that closes the window")
    return float(clock_edges[first]), float(clock_edges[last]), last - first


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


def loop_figures(waves, logic_power_w):
    """The closed-loop figures of one run."""
    time, vin = waves["time"], waves["vin"]
    level = float(np.median(vin)) / 2
    edges_a = crossings(time, waves["clk_a"], level)
    edges_b = crossings(time, waves["clk_b"], level)
    steps = [waves["step0"], waves["step1"], waves["step2"]]
    pulses = decisions(time, waves["pull_up"], waves["pull_down"], steps, level)
    start, stop, periods = lock_window(edges_a, pulses)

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
    """The value of .param logic_power_w in the logic's estimate file."""
    for line in Path(path).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if words[:3] == [".param", "logic_power_w", "="] and len(words) >= 4:
            return float(words[3])
    raise MeasureError(f"{path}: no .param logic_power_w")


LOOP_COLUMNS = ["time", "vin", "ein", "vout", "eout", "clk_a", "clk_b", "pull_up", "pull_down", "step0", "step1", "step2", "vctr"]
IDLE_COLUMNS = ["time", "vin", "qin", "vout", "clk_a"]
PHASE_COLUMNS = ["time", "vin", "vout", "clk_a", "clk_b"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "idle", "phase"])
    parser.add_argument("data", help="wrdata file of the run")
    parser.add_argument("--logic", default="spice/logic_power.spice", help="file holding .param logic_power_w")
    parser.add_argument("--periods", type=int, default=5, help="idle and phase: whole ring periods to average")
    args = parser.parse_args(argv)

    print(f"measure: reading {args.data}", file=sys.stderr)
    try:
        power = logic_estimate(args.logic)
        if args.bench == "loop":
            figures = loop_figures(read_waveforms(args.data, LOOP_COLUMNS), power)
        elif args.bench == "phase":
            figures = phase_figures(read_waveforms(args.data, PHASE_COLUMNS), args.periods)
        else:
            figures = idle_figures(read_waveforms(args.data, IDLE_COLUMNS), power, args.periods)
    except NoLock as error:
        # Print no number for any figure, so that every row of this run is missed.
        print(f"measure: no lock found: {error}", file=sys.stderr)
        for name in ("eta_pct", "vout_error_pct", "ripple_mv", "reversals", "phase_error_deg", "f_ring_mhz"):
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
