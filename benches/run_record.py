"""Record table of signoff sim runs"""

import argparse
import math
import pathlib
import re
import sys

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan)\s*$")
STOPPED = re.compile(r"^\w+: the transient stopped (?:at ([-+0-9.eE]+) us|short of its chunk)", re.MULTILINE)
TIMESTEP = re.compile(r"timestep too small.*?time = ([-+0-9.eE]+)", re.IGNORECASE)
CPU = re.compile(r"^Total analysis time \(seconds\) = *([-+0-9.eE]+)", re.MULTILINE)
CHECK = re.compile(r"^(\w+)(<=|>=)([-+0-9.eE]+)$")
CHUNK = re.compile(r"^\w+: chunk \d+ at ([-+0-9.eE]+) us", re.MULTILINE)


def figures(*logs):
    """{name: value} of the 'name = number' lines of the logs, the last one of a name winning."""
    values = {}
    for log in logs:
        if log and log.exists():
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def stop_note(run_log):
    """Where the transient stopped short, from ngspice's message or the bench's own line, or an empty string."""
    if not run_log or not run_log.exists():
        return ""
    text = run_log.read_text(errors="replace")
    step = TIMESTEP.search(text)
    if step:
        return f"stopped with 'timestep too small' at {float(step.group(1)) * 1e6:.4g} us"
    match = STOPPED.search(text)
    if match:
        return f"stopped at {float(match.group(1)):.4g} us" if match.group(1) else "stopped short of its chunk"
    return ""


def cpu_seconds(run_log):
    if run_log and run_log.exists():
        found = CPU.findall(run_log.read_text(errors="replace"))
        if found:
            return float(found[-1])
    return None


def case_logs(folder, bench):
    """(run.log, post.log) of the one run under a signoff sim --out folder, or None for each."""
    runs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if not runs:
        return None, None
    post = runs[0].parent / "post.log"
    return runs[0], post if post.exists() else None


def lowest_after_start(data):
    """Lowest VOUT after it first reaches 90% of 1.75 VIN, from a wrdata file with vin and vout."""
    from ostinato.measure import MeasureError, read_waveforms

    try:
        waves = read_waveforms(data, ["time", "vin", "vout"])
    except MeasureError as error:
        print(f"run_record: {error}", file=sys.stderr)
        return None
    # The level is taken from the last VIN, as the bench does, because VIN ramps from 0
    reached = (waves["vout"] >= 0.9 * 1.75 * waves["vin"][-1]).nonzero()[0]
    return float(waves["vout"][reached[0]:].min()) if reached.size else None


def judge(values, checks):
    """The checks that fail, as text; a missing or nan figure fails its check."""
    failed = []
    for check in checks:
        name, operator, limit = CHECK.match(check).groups()
        value = values.get(name)
        if value is None or math.isnan(value):
            failed.append(f"no {name}" if value is None else f"{name} is nan")
        elif (operator == "<=" and value > float(limit)) or (operator == ">=" and value < float(limit)):
            failed.append(f"{name} {value:.4g} against {operator} {limit}")
    return failed


def format_value(value):
    if value is None:
        return "none"
    if math.isnan(value):
        return "nan"
    return f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("cases", nargs="+", help="LABEL=FOLDER:LOG, the --out folder and the output of signoff sim")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--text", action="append", default=[], help="a paragraph after the title")
    parser.add_argument("--figures", required=True, help="figure names, with commas between them")
    parser.add_argument("--lowest-after-start", metavar="DATA",
                        help="add vout_low_v, the lowest VOUT after 90%% of target, from this wrdata file of each run")
    parser.add_argument("--check", action="append", default=[], help="NAME<=LIMIT or NAME>=LIMIT")
    parser.add_argument("--check-for", action="append", default=[], help="LABEL:NAME<=LIMIT, a check of one case")
    args = parser.parse_args(argv)
    for check in args.check + [item.split(":", 1)[1] for item in args.check_for]:
        if not CHECK.match(check):
            parser.error(f"cannot read the check {check!r}")

    names = args.figures.split(",")
    lines = [f"# {args.title}", ""]
    for paragraph in args.text:
        lines += [paragraph, ""]
    lines.append("| Case | " + " | ".join(names) + " | CPU (s) | Result |")
    lines.append("|---" * (len(names) + 3) + "|")

    # One row a case, failures included
    failures = 0
    for case in args.cases:
        label, paths = case.split("=", 1)
        folder, log = paths.split(":", 1)
        run_log, post_log = case_logs(pathlib.Path(folder), args.bench)
        values = figures(run_log, post_log)
        if args.lowest_after_start and run_log:
            lowest = lowest_after_start(run_log.parent / args.lowest_after_start)
            if lowest is not None:
                values["vout_low_v"] = lowest
        stopped = stop_note(run_log)
        checks = args.check + [item.split(":", 1)[1] for item in args.check_for if item.split(":", 1)[0] == label]
        failed = judge(values, checks)
        if run_log is None and not pathlib.Path(log).exists():
            result = "failed: not run"
        elif run_log is None:
            result = f"failed: no run folder (see {log})"
        elif not any(name in values for name in names):
            result = "failed: the run gave no figures"
        elif failed:
            result = "failed: " + ", ".join(dict.fromkeys(failed))
        else:
            result = "met" if checks else "ran"
        # A run that stopped short is a failure whatever its figures, which cover only the part it ran
        if stopped:
            result = f"failed: {stopped}" if result in ("met", "ran") else f"{result}, {stopped}"
        elif run_log and pathlib.Path(log).exists() and "exit code -15" in pathlib.Path(log).read_text(errors="replace"):
            chunks = CHUNK.findall(run_log.read_text(errors="replace"))
            result += f", cut off before its end{f' after {float(chunks[-1]):.4g} us' if chunks else ''}"
        failures += result.startswith("failed")
        cells = " | ".join(format_value(values.get(name)) for name in names)
        lines.append(f"| {label} | {cells} | {format_value(cpu_seconds(run_log))} | {result} |")
        print(f"run_record: {label}: {result}", file=sys.stderr)

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(lines) + "\n")
    print(f"run_record: {len(args.cases)} cases, {failures} failed, written to {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
