# Model bench

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import losses  # noqa: E402
from ostinato import measure, model  # noqa: E402

RATIO = 1.75
HOLD_RATIO = 1.65
LOOP_LOAD = 50e-6
TRAIN_PERIODS = 3.4
TRAIN_EDGES = 3
TRAIN_ATTEMPTS = 2
PUMP_CODES = 6
PUMP_SLOT = 4e-6
SENSING_DECISIONS = 49
SENSING_PERIOD = 0.6e-6
SENSING_SPAN = 24e-3


class SimulationError(Exception):
    """An ngspice run failed, stopped early or wrote no data."""


def say(text):
    print(f"model: {text}", flush=True)


def deck(title, body, header, netlist):
    return f"* {title}\n.include {header}\n.include {netlist}\n\n{body.strip()}\n.end\n"


def check_log(name, result, log):
    problems = [line for line in log.splitlines()
                if re.search(r"timestep too small|aborted|fatal|no such vector|cannot open|unknown subckt|error on line|"
                            r"interrupted due to error|unable to find|no simulations run", line, re.I)]
    if result.returncode != 0 or problems:
        detail = problems[0].strip() if problems else f"exit status {result.returncode}"
        raise SimulationError(f"{name}.sp: {detail}")


def ngspice_log(folder, name, text):
    """Run one deck in folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    say(f"running {name}.sp")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(name, result, log)
    return log


def ngspice(folder, name, text, data):
    """Run one deck in folder and return the columns of its wrdata file."""
    (folder / data).unlink(missing_ok=True)
    log = ngspice_log(folder, name, text)
    if not (folder / data).is_file():
        raise SimulationError(f"{name}.sp wrote no {data}")
    names, columns = losses.read_columns(folder / data)
    return {key: np.array(values) for key, values in zip(names, columns)}, log


def printed(log, name):
    """The value ngspice printed as 'name = value'."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise SimulationError(f"no value of {name} in the log")
    return float(match.group(1))


def mean_between(time, signal, start, stop):
    return measure.window_mean(time, signal, start, stop)


# Netlist

def capacitor_sizes(elements):
    """Flying and decap cap_cmim sizes of one half, as (w, l) lists."""
    flying, decap = [], []
    for name, nets, model_name, parameters in elements:
        if model_name != "cap_cmim":
            continue
        size = {word.split("=")[0].lower(): word.split("=")[1] for word in parameters}
        pair = (size["w"], size["l"])
        if re.fullmatch(r"top\d", nets[0]) and re.fullmatch(r"bot\d", nets[1]):
            flying.append(pair)
        elif sorted(nets) == ["vout", "vss"]:
            decap.append(pair)
    if len(flying) != 5 or not decap:
        raise SimulationError(f"the half holds {len(flying)} flying capacitors and {len(decap)} decaps, not 5 and some")
    return flying, decap


def capacitance_deck(sizes):
    lines = []
    for index, (width, length) in enumerate(sizes):
        lines += [f"vc{index} n{index} 0 dc 0 ac 1", f"xc{index} n{index} 0 cap_cmim w={width} l={length}"]
    lines += [".control", "ac lin 1 1e6 1e6"]
    lines += [f"let c{index} = -imag(i(vc{index})) / (2 * pi * 1e6)" for index in range(len(sizes))]
    lines += ["print " + " ".join(f"c{index}" for index in range(len(sizes))), ".endc"]
    return "\n".join(lines)


# Power train at fixed VOUT and VCTR

def train_deck(elements, paths, header, vdd, vctr, vhold, tstop):
    text, meters = losses.deck(elements, paths, header, vdd, vctr, LOOP_LOAD, tstop, "klu", "0.5n")
    load = ("xcload vload 0 cap_cmim w=258e-6 l=258e-6\nvbench bench 0 3.3\niref bench nref {iload}\n"
            "xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2\nxmsink vload nref 0 0 sg13_hv_nmos w=10u l=2u ng=2")
    hold = ("* VOUT held by a source through a kit resistor, VCTR through the pump's hold impedance\n"
            f".param vhold={vhold:.6f} vcontrol={vctr:.6f}\n"
            "vhold hold 0 {vhold}\nxrhold hold vload 0 rsil w=2e-6 l=4e-6\n"
            "vcontrol control 0 {vcontrol}\nxrcontrol control xdut.vctr 0 rhigh w=0.5e-6 l=4e-6")
    state = f".include {ROOT}/build/states/antiphase.inc"
    settled = (ROOT / "build" / "states" / "antiphase.inc").read_text().replace("v(vout)={1.75*vdd}", "v(vout)={vhold}")
    start = f".ic v(vload)={{1.75*vdd}} v(xdut.vctr)={vctr}"
    for old, new in ((load, hold), (state, settled), (start, ".ic v(xdut.vctr)={vcontrol}")):
        if old not in text:
            raise SimulationError("the loss deck has changed its load, state or start lines")
        text = text.replace(old, new)
    return text, meters


def train_point(folder, name, elements, paths, header, vdd, vctr, vhold, f_guess):
    """Frequency, currents and supply-path powers of the two halves over whole ring periods."""
    tstop = TRAIN_PERIODS / f_guess
    for attempt in range(TRAIN_ATTEMPTS):
        text, meters = train_deck(elements, paths, header, vdd, vctr, vhold, tstop)
        say(f"{name}: VCTR {vctr:.3f} V, VOUT held at {vhold:.3f} V, {tstop * 1e6:.2f} us")
        waves, log = ngspice(folder, name, text.replace("losses.dat", f"{name}.dat"), f"{name}.dat")
        time = waves["time"]
        edges = losses.rising(list(time), list(waves["v(xdut.clk_a)"]), vdd / 2)
        if len(edges) >= TRAIN_EDGES:
            break
        rate = max(len(edges) - 1, 0.5) / time[-1]
        tstop = TRAIN_PERIODS / rate
    else:
        raise SimulationError(f"{name}: {len(edges)} rising edges of clk_a in {time[-1] * 1e6:.2f} us")

    start, stop = edges[0], edges[-1]
    periods = len(edges) - 1

    def average(column, supply=None):
        signal = waves[column] if supply is None else waves[column] * waves[supply]
        return mean_between(time, signal, start, stop)

    point = {
        "vctr": average("v(xdut.vctr)"),
        "f": periods / (stop - start),
        "vin": average("v(vin)"),
        "vout": average("v(vout)"),
        "i_out": average("i(vmeter_out)"),
        "i_ladder": average("i(v.xdut.vladder)"),
        "i_detector": average("i(v.xdut.vdetector_out)"),
        "p_in": average("i(vmeter_in)", "v(vin)"),
        "p_pump": average("i(v.xdut.vpump)", "v(vin)"),
        "p_detector_vin": average("i(v.xdut.vdetector)", "v(vin)"),
        "periods": periods,
        "paths": {path: sum(average(f"i(v.xdut.{half}.vpath_{path})", "v(vin)") for half in ("xa", "xb"))
                  for path in paths},
    }
    say(f"{name}: {point['f'] * 1e-6:.3f} MHz, VOUT {point['vout']:.4f} V, {point['i_out'] * 1e6:.2f} uA out, "
        f"{point['p_in'] * 1e6:.2f} uW in over {periods} periods")
    return point


# vctr_pump alone

def pump_deck(vdd, vctr_start, t_ring):
    up, down, bits = [], [], [[], [], []]
    for code in range(PUMP_CODES):
        slot = code * PUMP_SLOT
        for edges, at in ((up, slot + 1e-6), (down, slot + 3e-6)):
            edges += [(at, 0), (at + 10e-9, vdd), (at + t_ring, vdd), (at + t_ring + 10e-9, 0)]
        for bit in range(3):
            level = vdd if code >> bit & 1 else 0
            bits[bit] += [(slot + 0.2e-6, None), (slot + 0.21e-6, level)]

    def pwl(points):
        text, level = "0 0", 0
        for at, value in points:
            value = level if value is None else value
            text += f" {at:.4e} {value}"
            level = value
        return f"pwl({text})"

    lines = [
        f".param tring={t_ring:.4e} vctr_start={vctr_start:.5f}",
        "vbattery battery 0 {vdd}", "rbattery battery vin 0.5",
        f"vup up_src 0 {pwl(up)}", f"vdown down_src 0 {pwl(down)}",
        "rup up_src up_in 2k", "rdown down_src down_in 2k",
    ]
    for bit in range(3):
        lines += [f"vstep{bit} s{bit}_src 0 {pwl(bits[bit])}", f"rstep{bit} s{bit}_src s{bit}_in 2k"]
    lines += [
        "* Kit buffers between the sources and the pump, as the logic drives it",
        "xb_up pull_up up_in vin 0 sg13g2_buf_1", "xb_down pull_down down_in vin 0 sg13g2_buf_1",
        "xb_s0 step0 s0_in vin 0 sg13g2_buf_1", "xb_s1 step1 s1_in vin 0 sg13g2_buf_1",
        "xb_s2 step2 s2_in vin 0 sg13g2_buf_1",
        "xpump pull_up pull_down step0 step1 step2 vctr vin 0 vctr_pump",
        ".ic v(vctr)={vctr_start}", ".options klu",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(vctr) v(vin)",
        f"tran 1n {PUMP_CODES * PUMP_SLOT + 0.5e-6:.4e}", "wrdata pump.dat v(vctr) v(vin)", "rusage time", ".endc",
    ]
    return "\n".join(lines)


def pump_units(waves):
    """VCTR step per unit, up and down, at every code, in volts."""
    time, vctr = waves["time"], waves["v(vctr)"]

    def level(at):
        return mean_between(time, vctr, at - 50e-9, at + 50e-9)

    up, down = [], []
    for code in range(PUMP_CODES):
        slot = code * PUMP_SLOT
        before, between, after = level(slot + 0.9e-6), level(slot + 2.9e-6), level(slot + 4.9e-6)
        up.append((between - before) / 2 ** code)
        down.append((between - after) / 2 ** code)
    return up, down


# Comparator, level shifters and collapse detector

def sensing_deck(vdd):
    start = 1e-6
    return "\n".join([
        f".param span={SENSING_SPAN} period={SENSING_PERIOD} width=130n start={start} decisions={SENSING_DECISIONS}",
        "vbattery battery 0 {vdd}", "rbattery battery vin 0.5",
        "* VOUT ramped so that VDIV - VIN rises span/decisions a decision",
        "vout_source source 0 pwl(0 {1.75*(vdd-span/2)} {start} {1.75*(vdd-span/2)}",
        "+ {start+decisions*period} {1.75*(vdd+span/2)})",
        "rout_source source vout 1",
        "xload vout 0 cap_cmim w=258e-6 l=258e-6",
        "vclock clock_ideal 0 pulse(0 {vdd} {start+period/2} 1n 1n {width} {period})",
        "xclock_buffer clock clock_ideal vin 0 sg13g2_buf_1",
        "* Metered supplies of the comparator and level shifters",
        "vmeter_cmp vout vout_cmp 0", "vmeter_up vout vout_up 0", "vmeter_up_vin vin vin_up 0",
        "vmeter_down vin vin_down 0",
        "xladder vout vdiv 0 ladder",
        "xup clock clock_hv vin_up vout_up 0 level_up",
        "xcmp clock_hv vdiv vin cmp_p cmp_n vout_cmp 0 comparator",
        "xdown cmp_p cmp_n dec_p dec_n vin_down 0 level_down",
        "xload_p load_p dec_p vin 0 sg13g2_buf_1", "xload_n load_n dec_n vin 0 sg13g2_buf_1",
        ".options klu",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(vin) v(vdiv) v(vout) v(dec_p) v(dec_n) i(vmeter_cmp) i(vmeter_up) i(vmeter_up_vin) i(vmeter_down)",
        f"tran 1n {start + SENSING_DECISIONS * SENSING_PERIOD + 1e-6:.4e}",
        "wrdata sensing.dat v(vin) v(vdiv) v(vout) v(dec_p) v(dec_n) i(vmeter_cmp) i(vmeter_up) i(vmeter_up_vin)"
        " i(vmeter_down)",
        "rusage time", ".endc",
    ])


def sensing_figures(waves, vdd):
    """Input offset from the trip of the decisions on a slow ramp, and the energy of a decision."""
    time = waves["time"]
    start = 1e-6
    difference = waves["v(vdiv)"] - waves["v(vin)"]
    last_low, first_high = None, None
    for k in range(SENSING_DECISIONS):
        edge = start + SENSING_PERIOD / 2 + k * SENSING_PERIOD
        held = float(np.interp(edge - 5e-9, time, difference))
        high = float(np.interp(edge + 120e-9, time, waves["v(dec_p)"])) > vdd / 2
        low = float(np.interp(edge + 120e-9, time, waves["v(dec_n)"])) > vdd / 2
        if high and first_high is None:
            first_high = held
        if low and not high and first_high is None:
            last_low = held
    if last_low is None or first_high is None:
        raise SimulationError("the comparator did not trip inside its ramp")
    window = (start, start + SENSING_DECISIONS * SENSING_PERIOD)
    power = (waves["v(vout)"] * (waves["i(vmeter_cmp)"] + waves["i(vmeter_up)"])
             + waves["v(vin)"] * (waves["i(vmeter_up_vin)"] + waves["i(vmeter_down)"]))
    energy = mean_between(time, power, *window) * SENSING_PERIOD
    return (last_low + first_high) / 2, energy


def noise_deck(bandwidth):
    return "\n".join([
        "* Comparator held in its integration phase, inputs at VIN, VOUT at target",
        "vbattery vin 0 {vdd}",
        "vout vout 0 {1.75*vdd}",
        "vclock clock 0 {1.75*vdd}",
        "vinp inp 0 dc {vdd} ac 1",
        "vinn inn 0 {vdd}",
        "xcmp clock inp inn outp outn vout 0 comparator",
        "* Start Newton at the balanced point, because the latch otherwise settles regenerated",
        ".nodeset v(xcmp.outa)={0.55*1.75*vdd} v(xcmp.outb)={0.55*1.75*vdd} v(xcmp.p)=0.25 v(xcmp.q)=0.25",
        ".control",
        "op",
        "let imbalance = abs(v(xcmp.outa) - v(xcmp.outb))",
        "print imbalance",
        f"noise v(xcmp.p, xcmp.q) vinp dec 20 1e3 {bandwidth:.4e}",
        "setplot noise2",
        "print inoise_total",
        ".endc",
    ])


def detector_deck():
    return "\n".join([
        "vbattery battery 0 {vdd}", "rbattery battery vin 0.5",
        "vout vout 0 {1.75*vdd}", "vmeter_out vout vout_cell 0",
        "vhold vctr 0 {0.5*vdd}",
        "xdut vout_cell vctr vin 0 fire collapse_detector",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "* Keep VIN in the constants plot, because dc makes a new current plot",
        "op", "setplot const", "let stop = 2 * op1.v(vin)",
        "dc vout 0 $&stop 2m",
        "wrdata detector.dat v(vin) v(fire) i(vmeter_out)",
        ".endc",
    ])


def detector_figures(waves):
    vout, fire, vin = waves["v-sweep"], waves["v(fire)"], waves["v(vin)"]
    half = vin / 2
    above = fire > half
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if not changes.size:
        raise SimulationError("the collapse detector never changed state in its sweep")
    index = changes[-1]
    share = (half[index] - fire[index]) / (fire[index + 1] - fire[index])
    trip = float(vout[index] + share * (vout[index + 1] - vout[index]))
    bias = float(np.interp(RATIO * float(np.median(vin)), vout, waves["i(vmeter_out)"]))
    return trip, bias


# Closed loop, the loop deck as it stands

def expanded(path, dropped):
    """Text of a deck with its .include lines replaced by the files they name, less the cells signoff supplies."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (path.parent / words[1].replace("$ROOT", str(ROOT))).resolve()
            if target.name in dropped:
                continue
            lines += expanded(target, dropped).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def loop_deck(header, netlist, vdd):
    text = expanded(ROOT / "benches" / "loop.sp", {"doubler_half.spice"})
    lines = text.splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body,
                      f".param vdd={vdd} iload={LOOP_LOAD}", ".end", ""])


def start_loop(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.sp").write_text(loop_deck(header, netlist, vdd))
    (folder / "loop.dat").unlink(missing_ok=True)
    say("loop: running the closed-loop deck at 50 uA beside the block runs")
    log = open(folder / "loop.log", "w")
    return subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish_loop(folder, process, log):
    """The loop bench's own figures, by the measurement that its rows use."""
    process.wait()
    log.close()
    text = (folder / "loop.log").read_text()
    check_log("loop", process, text)
    for line in text.splitlines():
        if line.startswith("loop:"):
            say(line)
    result = subprocess.run([sys.executable, "-m", "ostinato.measure", "loop", str(folder / "loop.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "measure.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"the loop measurement failed: {result.stderr.strip().splitlines()[-1:]}")
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    if "eta_pct" not in figures:
        raise SimulationError("the loop measurement printed no eta_pct")
    return figures


# Bench

def measure_blocks(run_dir, header, netlist, corner, vdd, temperature):
    """Run every block deck and write the parameter file."""
    # Read the extracted half
    cells = losses.read_subcircuits(Path(netlist).read_text())
    elements = losses.flatten(cells, "doubler_half")
    paths = sorted({losses.path_of(nets, name) for _, nets, name, _ in elements} - {None})
    wires = losses.wiring(elements)
    flying, decap = capacitor_sizes(elements)
    say(f"{len(elements)} elements in the extracted half, {len(paths)} supply paths")

    # Measure the kit capacitors at the corner
    folder = run_dir / "blocks"
    sizes = sorted(set(flying) | set(decap))
    log = ngspice_log(folder, "capacitors", deck("cap_cmim values at the corner", capacitance_deck(sizes), header, netlist))
    values = {size: printed(log, f"c{index}") for index, size in enumerate(sizes)}
    c_fly = 2 * sum(values[size] for size in flying)
    c_decap = 2 * sum(values[size] for size in decap)
    say(f"flying capacitance {c_fly * 1e12:.2f} pF, decap {c_decap * 1e12:.2f} pF")

    # Sweep VCTR with VOUT on target, then move VOUT at the lock point
    lock = losses.lock_vctr(temperature, vdd)
    sweep = [0.0, lock - 0.20, lock, lock + 0.12]
    sweep = sorted({round(min(max(value, 0.0), vdd), 4) for value in sweep})
    points = []
    f_guess = 12e6
    for index, vctr in enumerate(sweep):
        point = train_point(folder, f"train{index}", elements, paths, header, vdd, vctr, RATIO * vdd, f_guess)
        points.append(point)
        # Guess the next frequency from the slope so far, a little low so that the run holds its edges
        if len(points) >= 2:
            slope = math.log(points[-1]["f"] / points[-2]["f"]) / (points[-1]["vctr"] - points[-2]["vctr"])
        else:
            slope = -3.5
        if index + 1 < len(sweep):
            f_guess = 0.85 * point["f"] * math.exp(min(slope, -2.0) * (sweep[index + 1] - point["vctr"]))
    at_lock = points[sweep.index(round(lock, 4))]
    points.append(train_point(folder, "hold", elements, paths, header, vdd, at_lock["vctr"], HOLD_RATIO * vdd,
                              0.9 * at_lock["f"]))

    # Step the pump at every code at the lock point
    waves, _ = ngspice(folder, "pump", deck("vctr_pump step per unit at every code",
                                            pump_deck(vdd, at_lock["vctr"], 1 / at_lock["f"]), header, netlist),
                       "pump.dat")
    unit_up, unit_down = pump_units(waves)
    say("pump units (mV), up " + " ".join(f"{value * 1e3:.3f}" for value in unit_up)
        + ", down " + " ".join(f"{value * 1e3:.3f}" for value in unit_down))

    # Trip the comparator on a slow ramp
    waves, _ = ngspice(folder, "sensing", deck("sensing chain offset and energy", sensing_deck(vdd), header, netlist),
                       "sensing.dat")
    offset, energy = sensing_figures(waves, vdd)
    say(f"comparator offset {offset * 1e3:.3f} mV at VDIV, {energy * 1e12:.3f} pJ a decision")

    # Estimate the comparator's noise from .noise
    # Integrate up to half the clock rate, because the comparator integrates for one ring period
    bandwidth = at_lock["f"] / 2
    log = ngspice_log(folder, "noise", deck("comparator input-pair noise", noise_deck(bandwidth), header, netlist))
    if printed(log, "imbalance") > 1e-3:
        raise SimulationError("the comparator's operating point for .noise is not balanced")
    noise = printed(log, "inoise_total")
    say(f"comparator noise {noise * 1e3:.4f} mV rms at VDIV (estimate from .noise)")

    # Sweep the collapse detector
    waves, _ = ngspice(folder, "detector", deck("collapse_detector trip", detector_deck(), header, netlist),
                       "detector.dat")
    trip, detector_bias = detector_figures(waves)
    say(f"collapse detector trips at VOUT {trip:.4f} V")

    parameters = {
        "corner": corner, "vin": vdd, "temp": temperature, "source": "extracted doubler_half",
        "c_fly": c_fly, "c_decap": c_decap,
        "c_wire_ff": wires,
        "train": points,
        "pump_unit_up": unit_up, "pump_unit_down": unit_down,
        "comparator_offset": offset, "comparator_noise": noise, "comparator_energy": energy,
        "detector_trip": trip, "detector_bias": detector_bias,
        "logic_power_w": measure.logic_estimate(ROOT / "spice" / "logic_power.spice"),
    }
    (run_dir / "params.json").write_text(json.dumps(parameters, indent=1) + "\n")
    say(f"parameters written to {run_dir / 'params.json'}")
    return parameters


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    with_loop = "--blocks-only" not in sys.argv[1:]

    # Start the closed loop first, because it is the longest run
    if with_loop:
        loop_process, loop_log = start_loop(run_dir / "loop", header, netlist, vdd)
    try:
        parameters = measure_blocks(run_dir, header, netlist, corner, vdd, temperature)
    except BaseException:
        if with_loop:
            loop_process.kill()
            loop_process.wait()
        raise

    # Compare the model with the transistors
    plant = model.Plant.from_parameters(parameters)
    eta_model = 100 * plant.efficiency(LOOP_LOAD)
    say(f"model at 50 uA: {plant.lock_frequency(LOOP_LOAD) * 1e-6:.3f} MHz, k {plant.k(plant.lock_frequency(LOOP_LOAD)):.3f}")
    if with_loop:
        figures = finish_loop(run_dir / "loop", loop_process, loop_log)
        eta_loop = figures["eta_pct"]
        if math.isnan(eta_loop):
            say("loop: no lock found, so the transistors give no efficiency")
        else:
            say(f"loop: {figures['f_ring_mhz']:.3f} MHz, VOUT error {figures['vout_error_pct']:.3f}%")
        print(f"eta_model_pct = {eta_model:.3f}")
        print(f"eta_loop_pct = {eta_loop:.3f}")
        print(f"eta_gap_pts = {eta_model - eta_loop:.3f}")
    else:
        print(f"eta_model_pct = {eta_model:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        say(f"error: {error}")
        sys.exit(2)
