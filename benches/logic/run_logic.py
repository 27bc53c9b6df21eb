#!/usr/bin/env python3
"""Logic bench of doubler_ctrl: the Verilator bench and the Icarus reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "doubler_ctrl.sv"
BENCH = ROOT / "benches" / "logic"
FAILURES = re.compile(r"^failures = (\d+)$")


class BenchError(Exception):
    pass


def step_rule_parameters(rtl):
    """Read RUN_FIRST and RUN_NEXT from the RTL, so the model runs the same rule."""
    text = rtl.read_text()
    values = {}
    for name in ("RUN_FIRST", "RUN_NEXT"):
        found = re.findall(rf"^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{rtl} must set {name} exactly once as a localparam int")
        values[name] = int(found[0])
    return values


def run(command, log, label, cwd=None):
    """Run one tool, copy its progress lines to stdout and return its output."""
    print(f"{label}: {' '.join(str(part) for part in command)}", flush=True)
    try:
        process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{label}: cannot start {command[0]}: {error}") from error
    lines = []
    with open(log, "w") as log_file:
        for line in process.stdout:
            log_file.write(line)
            lines.append(line.rstrip("\n"))
            if not FAILURES.match(lines[-1]) and line.startswith(("logic bench:", "reset test:")):
                print(line, end="", flush=True)
    status = process.wait()
    if status != 0:
        tail = "\n".join(lines[-20:])
        raise BenchError(f"{label}: {command[0]} exited with status {status} (see {log})\n{tail}")
    return lines


def failure_count(lines, label):
    counts = [int(match.group(1)) for match in map(FAILURES.match, lines) if match]
    if len(counts) != 1 or not lines or not FAILURES.match(lines[-1]):
        raise BenchError(f"{label}: the run did not end with one line 'failures = N'")
    return counts[0]


def verilator_bench(out, parameters, jobs):
    for tool in ("verilator", "make", "g++"):
        if shutil.which(tool) is None:
            raise BenchError(f"verilator bench: {tool} is not on PATH")
    build = out / "verilator"
    if build.exists():
        shutil.rmtree(build)
    defines = [f"-D{name}={value}" for name, value in parameters.items()]
    command = ["verilator", "-Wall", "--cc", "--exe", "--build", "-j", str(jobs),
               "--top-module", "doubler_ctrl", "-Mdir", str(build), "-o", "control_bench",
               "-CFLAGS", " ".join(["-O1", "-std=c++17", f"-I{BENCH}", *defines]),
               str(RTL), str(BENCH / "control_bench.cpp")]
    run(command, out / "verilator_build.log", "verilator bench")
    lines = run([str(build / "control_bench"), "--seed", "20261223", "--decisions", "100000"],
                out / "verilator_bench.log", "verilator bench")
    return failure_count(lines, "verilator bench")


def icarus_reset_test(out):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"icarus reset test: {tool} is not on PATH")
    image = out / "reset_test.vvp"
    if image.exists():
        image.unlink()
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", "doubler_ctrl_reset_test",
         str(RTL), str(BENCH / "reset_test.sv")], out / "icarus_build.log", "icarus reset test")
    lines = run(["vvp", "-n", str(image), "+seed=20261223", "+resets=400"],
                out / "icarus_reset_test.log", "icarus reset test")
    return failure_count(lines, "icarus reset test")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")),
                        help="folder for the build products and logs")
    parser.add_argument("--jobs", type=int, default=2, help="parallel compile jobs for Verilator")
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        parameters = step_rule_parameters(RTL)
        print(f"logic: RUN_FIRST {parameters['RUN_FIRST']}, RUN_NEXT {parameters['RUN_NEXT']}, "
              f"products in {out}", flush=True)
        bench_failures = verilator_bench(out, parameters, args.jobs)
        print(f"logic: verilator bench finished with {bench_failures} failures", flush=True)
        reset_failures = icarus_reset_test(out)
        print(f"logic: icarus reset test finished with {reset_failures} failures", flush=True)
    except BenchError as error:
        print(f"logic: ERROR {error}", file=sys.stderr, flush=True)
        return 1

    print(f"failures = {bench_failures + reset_failures}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
