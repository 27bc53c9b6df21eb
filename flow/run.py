#!/usr/bin/env python3
# doubler_ctrl flow

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
COMMITTED_POWER = ROOT / "spice" / "logic_power.spice"

DESIGN = "doubler_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

POWER_HZ = 3.75e6
POWER_V = 1.2
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")

# Two estimates agree when every parameter is within this fraction
AGREEMENT = 0.01


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


# Report readers

def slack_report(text):
    """Worst slack of each check and corner from final_timing.tcl's report."""
    sections = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("== "):
            if words[1:] in (["end"], ["electrical"], ["constraints"]):
                current = None
                sections[words[1]] = []
                continue
            if len(words) != 3 or words[1] not in CHECKS or words[2] not in CORNERS:
                raise FlowError(f"timing report: unknown section '{line}'")
            current = (words[1], words[2])
            if current in sections:
                raise FlowError(f"timing report: section '{line}' repeated")
            sections[current] = []
            continue
        if current is None or not words:
            continue
        if words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if line.strip() == "No paths found.":
            continue
        if len(words) < 2:
            raise FlowError(f"timing report: unread line '{line}' under {' '.join(current)}")
        sections[current].append(number(words[-1], f"timing report, {' '.join(current)}, group {' '.join(words[:-1])}"))
    if "end" not in sections:
        raise FlowError("timing report: cut short (no end marker)")
    slacks = {}
    for check in CHECKS:
        for corner in CORNERS:
            values = sections.get((check, corner))
            if values is None:
                raise FlowError(f"timing report: no {check} section at {corner}")
            if not values:
                raise FlowError(f"timing report: no {check} paths at {corner}")
            slacks[(check, corner)] = min(values)
    return slacks


def section(text, name, following):
    start = text.find(f"== {name}\n")
    end = text.find(f"== {following}\n", start + 1)
    if start < 0 or end < 0:
        raise FlowError(f"timing report: no {name} section")
    return text[start:end].splitlines()[1:]


def electrical_violations(text):
    """Slew, capacitance and fanout violations listed in the electrical section of the timing report."""
    return [line.strip() for line in section(text, "electrical", "end") if "VIOLATED" in line]


def constraint_warnings(text):
    """What check_setup found: unclocked registers, unconstrained endpoints, loops."""
    return [line.strip() for line in section(text, "constraints", "electrical") if line.strip()]


def worst_slacks(slacks):
    return {check: min(slacks[(check, corner)] for corner in CORNERS) for check in CHECKS}


def route_metric(text):
    """Detailed-routing violations that remain, from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: not JSON ({error})") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"route metrics: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics: {key} is {value!r}, not a count")
    return value


def route_drc_report(text):
    """Violations listed in the router's DRC report."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs:|bbox\s*=|comment:)", stripped):
            raise FlowError(f"route DRC report: unread line '{stripped}'")
    return count


def power_report(text):
    """Internal, switching, leakage and total power of each group, in watts."""
    groups = {}
    inside = False
    for line in text.splitlines():
        if line.startswith("== power"):
            inside = True
            continue
        if line.startswith("== end"):
            if not inside:
                raise FlowError("power report: end before the power section")
            inside = False
            break
        if not inside:
            continue
        words = line.split()
        if words and words[0] in POWER_GROUPS:
            if len(words) < 5:
                raise FlowError(f"power report: short row '{line.strip()}'")
            values = [number(word, f"power report, {words[0]}") for word in words[1:5]]
            groups[words[0]] = dict(zip(("internal", "switching", "leakage", "total"), values))
    if inside:
        raise FlowError("power report: cut short (no end marker)")
    missing = [group for group in POWER_GROUPS if group not in groups]
    if missing:
        raise FlowError(f"power report: no row for {', '.join(missing)}")
    total = groups["Total"]["total"]
    if total <= 0:
        raise FlowError(f"power report: total of {total:.4g} W")

    # Check the rows and columns against each other, to 0.1% of the total
    for group, row in groups.items():
        parts = row["internal"] + row["switching"] + row["leakage"]
        if min(row.values()) < 0 or abs(parts - row["total"]) > 1e-3 * total:
            raise FlowError(f"power report: the {group} row sums to {parts:.4g} W against {row['total']:.4g} W")
    for column in ("internal", "switching", "leakage", "total"):
        parts = sum(groups[group][column] for group in POWER_GROUPS if group != "Total")
        if abs(parts - groups["Total"][column]) > 1e-3 * total:
            raise FlowError(f"power report: the {column} column sums to {parts:.4g} W "
                            f"against {groups['Total'][column]:.4g} W")
    return groups


def power_split(groups):
    """Clock network (tree buffers and clock gates), flops and gates without leakage, and all leakage, in watts."""
    return {
        "clock tree and gates": groups["Clock"]["internal"] + groups["Clock"]["switching"],
        "flops": groups["Sequential"]["internal"] + groups["Sequential"]["switching"],
        "combinational": groups["Combinational"]["internal"] + groups["Combinational"]["switching"],
        "leakage": groups["Total"]["leakage"],
    }


def activity_annotation(text):
    """Pins annotated from the VCD, and the count left unannotated."""
    annotated = unannotated = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "vcd":
            annotated = int(number(words[1], "activity annotation, vcd"))
        elif len(words) == 2 and words[0] == "unannotated":
            unannotated = int(number(words[1], "activity annotation, unannotated"))
    if annotated is None or unannotated is None:
        raise FlowError("power log: no activity annotation counts")
    return annotated, unannotated


def design_area(text):
    """Cell area in um^2 and utilisation in percent from the final report."""
    found = re.findall(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.", text, re.MULTILINE)
    if not found:
        raise FlowError("final report: no design area")
    area, utilisation = found[-1]
    return number(area, "design area"), number(utilisation, "utilisation")


def cell_usage(text):
    """Instance counts by type from the last cell type report, fill cells apart."""
    start = text.rfind("Cell type report:")
    if start < 0:
        raise FlowError("final report: no cell type report")
    counts = {}
    for line in text[start:].splitlines()[1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+([0-9.]+)\s*$", line)
        if not match:
            break
        counts[match.group(1)] = (int(match.group(2)), number(match.group(3), "cell area"))
    if "Total" not in counts:
        raise FlowError("final report: cell type report has no total")
    return counts


def bench_log(text):
    """Window length in ns from the lock bench, which must have passed."""
    if "lock_activity: PASS" not in text:
        raise FlowError("lock bench: no PASS line")
    found = re.findall(r"^lock_activity_window_ns = (\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("lock bench: no window length")
    return number(found[0], "lock bench window")


def power_file(text):
    """The three parameters of a power estimate file."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == ".param" and words[2] == "=":
            values[words[1]] = number(words[3], words[1])
    for name in ("logic_power_w", "logic_power_hz", "logic_power_v"):
        if name not in values:
            raise FlowError(f"power file: no .param {name}")
    return values


# Steps

def log(message):
    print(f"flow: {message}", flush=True)


def run(command, log_path, env=None):
    start = time.time()
    with open(log_path, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {result.returncode} (see {log_path}):\n" + "\n".join(tail))
    return time.time() - start


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what}: {path} is missing")
    return path.read_text(errors="replace")


def flow_env(rtl):
    env = dict(os.environ)
    env["PDK"] = PLATFORM
    env["DOUBLER_RTL"] = str(rtl)
    env["DOUBLER_FLOW"] = str(FLOW)
    return env


def run_orfs(work, rtl, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an ORFS flow folder")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work / 'orfs'}",
               f"NUM_CORES={cores}", "finish"]
    log(f"ORFS finish on {rtl.name}, {cores} thread(s), log in {work / 'orfs.log'}")
    seconds = run(command, work / "orfs.log", env=flow_env(rtl))
    log(f"ORFS done in {seconds:.0f} s")
    return Path(flow_home)


def results_dir(work, kind):
    return work / "orfs" / kind / PLATFORM / DESIGN / "base"


def run_timing(work, platform_lib):
    results = results_dir(work, "results")
    env = dict(os.environ)
    env.update(FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW / "constraint.sdc"),
               FLOW_SLOW_LIB=str(platform_lib / SLOW_LIB), FLOW_FAST_LIB=str(platform_lib / FAST_LIB))
    log("OpenSTA on 6_final.odb at slow and fast")
    run(["openroad", "-no_init", "-exit", str(FLOW / "final_timing.tcl")], work / "timing.log", env=env)
    text = read(work / "timing.log", "timing report")
    return slack_report(text), constraint_warnings(text), electrical_violations(text)


def run_lock_bench(work, rtl, flow_home):
    results = results_dir(work, "results")
    netlist = read(results / "6_final.v", "routed netlist")
    renamed, count = re.subn(rf"^module {DESIGN} \(", f"module {DESIGN}_routed (", netlist, flags=re.MULTILINE)
    if count != 1:
        raise FlowError(f"routed netlist: no module {DESIGN}")
    (work / "routed.v").write_text(renamed)
    cells = flow_home / "platforms" / PLATFORM / "verilog" / "sg13g2_stdcell.v"
    log("lock bench: routed netlist against the RTL in Icarus, 3.75 MHz")
    # Define SYNTHESIS so that the RTL takes the kit's models of the cells it instantiates, as the netlist does
    run(["iverilog", "-g2012", "-DSYNTHESIS", "-o", str(work / "lock_activity.vvp"), str(FLOW / "lock_activity_tb.sv"),
         str(rtl), str(work / "routed.v"), str(cells)], work / "iverilog.log")
    run(["vvp", "-n", str(work / "lock_activity.vvp"), f"+vcd={work / 'lock_activity.vcd'}"], work / "lock_bench.log")
    text = read(work / "lock_bench.log", "lock bench log")
    for line in text.splitlines():
        if line.startswith("lock_activity:"):
            log(line[len("lock_activity: "):])
    return bench_log(text)


def run_power(work, platform_lib):
    results = results_dir(work, "results")
    env = dict(os.environ)
    env.update(FLOW_RESULTS=str(results), FLOW_TYPICAL_LIB=str(platform_lib / TYPICAL_LIB),
               FLOW_POWER_PERIOD_NS=f"{1e9 / POWER_HZ:.4f}", FLOW_VCD=str(work / "lock_activity.vcd"))
    log("OpenSTA power at typical, 3.75 MHz, with the lock bench's VCD")
    run(["openroad", "-no_init", "-exit", str(FLOW / "power.tcl")], work / "power.log", env=env)
    text = read(work / "power.log", "power report")
    annotated, unannotated = activity_annotation(text)
    if annotated == 0 or unannotated != 0:
        raise FlowError(f"power: {annotated} pins annotated from the VCD and {unannotated} left out")
    return power_report(text)


def power_text(groups, rtl_hash, command):
    split = power_split(groups)
    total = groups["Total"]["total"]
    lines = [
        f"* doubler_ctrl power estimate, generated by {command}",
        "* OpenSTA on the routed design (6_final.odb with its SPEF), typical Liberty sg13g2_stdcell_typ_1p20V_25C,",
        "* 3.75 MHz clock, activity from the VCD of the routed netlist in Icarus (flow/lock_activity_tb.sv),",
        "* 32 decisions of the single-unit limit cycle, two up and two down.",
        f"* RTL sha256 {rtl_hash}",
        f"* Clock tree and clock gates  {split['clock tree and gates']:.4e} W",
        f"* Flops                       {split['flops']:.4e} W",
        f"* Combinational               {split['combinational']:.4e} W",
        f"* Leakage                     {split['leakage']:.4e} W",
        f".param logic_power_w = {total:.4e}",
        f".param logic_power_hz = {POWER_HZ:.4e}",
        f".param logic_power_v = {POWER_V}",
    ]
    return "\n".join(lines) + "\n"


def agree(first, second):
    return all(abs(first[name] - second[name]) <= AGREEMENT * abs(second[name]) for name in second)


def compare_committed(this_run):
    """Say whether the committed estimate agrees with this run's."""
    try:
        committed = power_file(read(COMMITTED_POWER, "committed power estimate"))
    except FlowError as error:
        log(f"the estimate differs from spice/logic_power.spice, which cannot be read ({error}); "
            "run make flow to rewrite it")
        return False
    if agree(this_run, committed):
        log("the estimate agrees with spice/logic_power.spice within 1%")
        return True
    log(f"the estimate differs from spice/logic_power.spice ({this_run['logic_power_w']:.4g} W "
        f"against {committed['logic_power_w']:.4g} W); run make flow to rewrite it")
    return False


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route doubler_ctrl with ORFS, time it and estimate its power.")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "doubler_ctrl.sv"), help="SystemVerilog of doubler_ctrl")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR/flow, else build/flow/run)")
    parser.add_argument("--commit", action="store_true", help="write spice/logic_power.spice from this run")
    parser.add_argument("--cores", type=int, default=1, help="threads for ORFS")
    args = parser.parse_args(argv)

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if args.work:
        work = Path(args.work).resolve()
    elif signoff_dir:
        work = Path(signoff_dir).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow" / "run"
    power_out = Path(signoff_dir).resolve() / "logic_power.spice" if signoff_dir else work / "logic_power.spice"
    command = "make flow (python3 flow/run.py --commit)" if args.commit else "python3 flow/run.py"

    try:
        source = Path(args.rtl)
        if not source.is_file():
            raise FlowError(f"RTL {source} is missing")
        if work.exists():
            if any(work.iterdir()) and not (work / "doubler_ctrl.sv").is_file():
                raise FlowError(f"{work} holds files of no earlier flow run; choose an empty folder")
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # Snapshot the RTL
        rtl = work / "doubler_ctrl.sv"
        shutil.copyfile(source, rtl)
        rtl_hash = hashlib.sha256(rtl.read_bytes()).hexdigest()
        log(f"RTL {source} (sha256 {rtl_hash[:12]}), run folder {work}")

        # Route
        flow_home = run_orfs(work, rtl, args.cores)
        platform_lib = flow_home / "platforms" / PLATFORM / "lib"
        reports = results_dir(work, "reports")
        logs = results_dir(work, "logs")

        # Count routing violations
        violations = route_metric(read(logs / "5_2_route.json", "route metrics"))
        listed = route_drc_report(read(reports / "5_route_drc.rpt", "route DRC report"))
        if listed != violations:
            raise FlowError(f"route metrics give {violations} violations and the DRC report lists {listed}")
        log(f"detailed routing left {violations} violations")

        # Count cells
        final_log = read(logs / "6_report.log", "final report")
        area, utilisation = design_area(final_log)
        usage = cell_usage(final_log)
        fill = usage.get("Fill cell", (0, 0.0))[0]
        cells = usage["Total"][0] - fill
        log(f"{cells} cells and {fill} fill cells, {area:.0f} um^2 of cells at {utilisation:.0f}% utilisation")
        for kind, (count, kind_area) in usage.items():
            if kind not in ("Total", "Fill cell"):
                log(f"  {kind}: {count}, {kind_area:.1f} um^2")

        # Time the routed design
        slacks, warnings, electrical = run_timing(work, platform_lib)
        for (check, corner), value in sorted(slacks.items()):
            log(f"{check} slack at {corner}: {value:.4f} ns")
        if warnings:
            raise FlowError("check_setup leaves paths untimed:\n" + "\n".join(warnings))
        log("check_setup: every path is constrained")
        log(f"{len(electrical)} slew, capacitance or fanout violations at slow and fast")
        for line in electrical:
            log(f"  {line}")
        worst = worst_slacks(slacks)

        # Estimate power in lock
        window_ns = run_lock_bench(work, rtl, flow_home)
        log(f"VCD window of {window_ns / 1000:.1f} us")
        groups = run_power(work, platform_lib)
        split = power_split(groups)
        total = groups["Total"]["total"]
        log(f"logic power {total * 1e6:.3f} uW at 3.75 MHz and 1.2 V")
        for name, value in split.items():
            log(f"  {name}: {value * 1e6:.3f} uW")

        # Write the estimate
        text = power_text(groups, rtl_hash, command)
        power_out.write_text(text)
        log(f"wrote {power_out}")
        if args.commit:
            COMMITTED_POWER.write_text(text)
            log(f"wrote {COMMITTED_POWER}")
        elif not compare_committed(power_file(text)):
            # A stale estimate would pass into every loop and idle figure unnoticed
            raise FlowError("spice/logic_power.spice does not hold this run's estimate; run make flow")
    except FlowError as error:
        print(f"flow: FAIL: {error}", flush=True)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
