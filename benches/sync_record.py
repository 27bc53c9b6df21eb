"""Synchronizer pull-in record"""

import argparse
import pathlib
import re
import sys

from run_record import figures

LIMIT_DEG = 18.0
PERIODS = 20
TRACE = re.compile(r"^sync: period (\d+) phase ([-+0-9.eE]+) deg")
STOP = re.compile(r"timestep too small.*?time = ([-+0-9.eE]+)", re.IGNORECASE)

# Hand analysis of the kicks: kick time in slots after the source ramp starts, phase moved by one
# DC block's five kicks a period, and drift from 3 fF of skew, all in degrees of half B's lag
KICK_SLOT = 0.46
KICK_DEG = 36.0
SKEW_DEG = 10.0
CASE = re.compile(r"^(?P<corner>\w+?)_skew_half_(?P<skew>[0-9.]+)_start_(?P<start>[0-9.]+)$")


def stop_time_us(log):
    """Where a run stopped with 'timestep too small', in us, or None."""
    if log.exists():
        match = STOP.search(log.read_text(errors="replace"))
        if match:
            return float(match.group(1)) * 1e6
    return None


def traces(log):
    """Phase of half B in each period of one run, in order."""
    phases = []
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            match = TRACE.match(line.strip())
            if match:
                phases.append(float(match.group(2)))
    return phases


def within(lag, low, high):
    """True if lag lies in the slot window (low, high], modulo five slots."""
    return any(low < lag + shift <= high for shift in (-5, 0, 5))


def kicks_on_b(lag):
    """Degrees a period by which half A's kicks move half B's lag (in slots)."""
    effect = 0.0
    if within(lag, KICK_SLOT + 1, KICK_SLOT + 2):
        effect += KICK_DEG
    if within(lag, KICK_SLOT, KICK_SLOT + 1):
        effect += KICK_DEG
    if within(lag, 4, 5):
        effect -= KICK_DEG
    if within(lag, 3, 4):
        effect -= KICK_DEG
    return effect


def kick_map(lag):
    """(A into B, B into A, both) in degrees a period at a lag of half B in slots."""
    into_b = kicks_on_b(lag)
    into_a = -kicks_on_b((5 - lag) % 5)
    return into_b, into_a, into_b + into_a


def plot(cases, folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # Hand analysis in fine steps, with the skew on each half
    lags = [step / 200 for step in range(1000)]
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    both = [kick_map(lag)[2] for lag in lags]
    degrees = [72 * lag for lag in lags]
    axes.plot(degrees, [value - SKEW_DEG for value in both], color="tab:blue", label="hand analysis, A slowed")
    axes.plot(degrees, [value + SKEW_DEG for value in both], color="tab:orange", label="hand analysis, B slowed")

    # Step from each period to the next in the record's runs
    for corner, skew, start, values, met in cases:
        run = folder / "spec" / "sync_settle" / f"{corner}_skew_half_{0.0 if skew == 'A' else 1.0}_start_{float(start)}"
        phases = traces(run / "run.log")
        steps = [((after - before + 180) % 360) - 180 for before, after in zip(phases, phases[1:])]
        axes.scatter(phases[:-1], steps, s=9, marker="o" if corner == "typical" else "x",
                     color="tab:blue" if skew == "A" else "tab:orange")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(0, 360)
    axes.set_xticks(range(0, 361, 36))
    axes.set_xlabel("phase of half B behind half A (deg)")
    axes.set_ylabel("phase moved per period (deg)")
    axes.set_title("Kicks against offset: lines by hand, o typical and x slow_cold runs", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"sync_record: plotted {output}", file=sys.stderr)


def rows(folder):
    cases = []
    for run in sorted(folder.glob("spec/sync_settle/*")):
        match = CASE.match(run.name)
        if not match:
            continue
        values = figures(run / "run.log")
        stopped = stop_time_us(run / "run.log")
        values["note"] = f"timestep too small at {stopped:.3g} us" if stopped is not None else ""
        corner = match.group("corner")
        skew = "A" if float(match.group("skew")) == 0 else "B"
        start = int(float(match.group("start")))
        error = values.get("phase_error_deg")
        settle = values.get("settle_periods")
        met = error is not None and settle is not None and error <= LIMIT_DEG and settle < PERIODS
        # A run that stopped before the last measured edge leaves stale measures behind, so it counts as a miss
        if stopped is not None and not (values.get("f_ring_mhz", 0) > 0 and stopped > (PERIODS + 1) / values["f_ring_mhz"]):
            met = False
        print(f"sync_record: {run.name}: error {error} deg, {'met' if met else 'missed'}", file=sys.stderr)
        cases.append((corner, skew, start, values, met))
    return sorted(cases, key=lambda case: (case[0] != "typical", case[0], case[1], case[2]))


def cell(values, name, digits=1):
    return f"{values[name]:.{digits}f}" if name in values else "none"


def table(cases):
    lines = ["| Corner | Skewed half | Start (deg) | First period (deg) | Final phase (deg) | Error (deg) "
             "| Interleave error (deg) | Last period outside 18 deg | Ring (MHz) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, skew, start, values, met in cases:
        lines.append(f"| {corner} | {skew} | {36 * start} | {cell(values, 'phase_start_deg')} "
                     f"| {cell(values, 'phase_final_deg')} | {cell(values, 'phase_error_deg')} "
                     f"| {cell(values, 'interleave_error_deg')} | {cell(values, 'settle_periods', 0)} "
                     f"| {cell(values, 'f_ring_mhz', 2)} | {'met' if met else 'MISSED'}"
                     f"{', ' + values['note'] if values['note'] else ''} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the --out folder of signoff sim")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--command", default="make sync-record")
    parser.add_argument("--commit", default="unknown", help="commit of the cells and benches that the runs used")
    parser.add_argument("--plot", type=pathlib.Path, help="also draw the kick map with the record's steps")
    args = parser.parse_args(argv)

    # Gather every case, and keep a case without figures as a miss
    cases = rows(args.folder)
    if not cases:
        print(f"sync_record: no sync_settle cases under {args.folder}", file=sys.stderr)
        return 1
    missed = [case for case in cases if not case[4]]

    # Write the table
    text = ["# Synchronizer pull-in", "",
            f"Made by `{args.command}` at commit {args.commit}, from the schematic of doubler_half with wire loads. "
            f"Each case runs `signoff sim benches/blocks.toml sync_settle` at one corner, start and skewed half.", "",
            f"{len(cases)} cases, {len(missed)} missed. A case is missed when half B lies more than {LIMIT_DEG:g} deg "
            f"from antiphase after {PERIODS} periods, or when its run gave no figure. A run that stopped with "
            f"'timestep too small' after the edge of half A that closes its last period keeps its figures, "
            f"and one that stopped earlier is a miss.", ""]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(text + table(cases)) + "\n")
    if args.plot:
        plot(cases, args.folder, args.plot)
    print(f"sync_record: {len(cases)} cases, {len(missed)} missed, written to {args.output}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
