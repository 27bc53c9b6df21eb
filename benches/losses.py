# Loss breakdown of the power train

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = ("sg13_", "cap_cmim", "cparasitic")
LEAF_CELLS = ("lower_stage", "upper_stage", "phase_inverter")

# Supply paths from vin, by the net that a device's vin terminal feeds
PATHS = [
    ("driver", r"bot\d"),
    ("ring_inverter", r"(clk|ring\d)"),
    ("keeper", r"sync_in\d"),
    ("phase_keeper", r"xphase\d_ramp"),
    ("latch_charge", r"xlower\d_a"),
    ("sense", r"xlower\d_latb"),
    ("nor", r"xlower\d_nor1|ndrv\d"),
    ("nand", r"pdrv\d"),
    ("phase_ramp", r"xphase\d_a"),
    ("phase_sense", r"xphase\d_snap"),
    ("phase_buffer", r"xphase\d_snapb"),
    ("phase_inverter", r"xphase\d_drive"),
    ("top_switch", r"top\d"),
    ("clamp", r"xupper\d_gnb?"),
]

# Switching nets, by kind, for the wiring figures
NODE_KINDS = [
    ("ring", r"(clk|ring\d)"),
    ("bot", r"bot\d"),
    ("ndrv", r"ndrv\d"),
    ("pdrv", r"pdrv\d"),
    ("drive", r"xphase\d_drive"),
    ("ramp", r"xphase\d_ramp"),
    ("lat", r"sync_in\d"),
    ("latb", r"xlower\d_latb"),
    ("top", r"top\d"),
    ("gn", r"xupper\d_gn"),
    ("gnb", r"xupper\d_gnb"),
    ("gp", r"xupper\d_gp"),
    ("gpb", r"xupper\d_gpb"),
    ("sync_out", r"sync_out\d"),
]

SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower()[:1], 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """{name: (ports, element lines)} from every .subckt in the text, xschem's **.subckt included."""
    cells = {}
    current = None
    for line in joined_lines(text):
        line = re.sub(r"^\*\*\.(subckt|ends)", r".\1", line.strip())
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            cells[current][1].append(words)
    return cells


def split_element(words):
    """Name, nets, model and parameters of one element line."""
    name = words[0]
    rest = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    if name[0].upper() == "C":
        return name, rest[:2], "C", [rest[2]] + parameters
    return name, rest[:-1], rest[-1], parameters


def flatten(cells, top, prefix="", mapping=None):
    """Elements of cell top with every project subcircuit expanded; inner nets become path_net."""
    ports, lines = cells[top]
    mapping = mapping or {port: port for port in ports}
    elements = []
    for words in lines:
        name, nets, model, parameters = split_element(words)
        nets = [mapping.get(net, f"{prefix}{net}" if prefix else net) for net in nets]
        if model in cells and not model.startswith(KIT_MODELS):
            inner_ports = cells[model][0]
            inner_prefix = f"{prefix}{name.lower()}_"
            elements += flatten(cells, model, inner_prefix, dict(zip(inner_ports, nets)))
        else:
            elements.append((name if not prefix else f"{name[0]}{prefix}{name}", nets, model, parameters))
    return elements


def estimated_half():
    """The schematic half with its estimated wire loads, as the leaf netlists and spice/ hold it."""
    text = ""
    for cell in LEAF_CELLS:
        text += (ROOT / "build" / "netlists" / f"{cell}.spice").read_text() + "\n"
    return text + (ROOT / "spice" / "doubler_half.spice").read_text()


def path_of(nets, model):
    """The supply path of an element on vin, or None."""
    if "vin" not in nets:
        return None
    if model == "C" or model.startswith(("cap_cmim", "cparasitic")):
        return "vin_capacitance"
    drain, gate, source = nets[0], nets[1], nets[2]
    if drain != "vin" and source != "vin":
        return "wells"
    other = source if drain == "vin" else drain
    if gate == "vss" and re.fullmatch(r"sync_in\d", other):
        return "floor"
    for path, pattern in PATHS:
        if re.fullmatch(pattern, other):
            return path
    return "other"


def wiring(elements):
    """Wiring capacitance per node kind, averaged over the stages, in fF."""
    totals = {}
    for name, nets, model, parameters in elements:
        if model == "C":
            value = number(parameters[0])
        elif model == "cparasitic":
            value = number(next(word.split("=")[1] for word in parameters if word.lower().startswith("c=")))
        else:
            continue
        for net in nets[:2]:
            totals[net] = totals.get(net, 0.0) + value
    figures = {}
    for kind, pattern in NODE_KINDS:
        values = [value for net, value in totals.items() if re.fullmatch(pattern, net)]
        figures[kind] = 1e15 * sum(values) / 5 if values else 0.0
    return figures


def lock_vctr(temperature, vdd):
    """The loop bench's starting VCTR at 50 uA, moved back by 3.9 mV to the idle lock point."""
    values = {}
    for line in (ROOT / "benches" / "lock_points.inc").read_text().splitlines():
        for name, value in re.findall(r"(\w+)=([-0-9.]+)", line):
            values[name] = float(value)
    corner = 0 if temperature < 0 else 2 if temperature > 50 else 1
    low, mid, high = (values[f"lock{corner}_vin_{end}"] for end in ("low", "mid", "high"))
    if vdd < 1.2:
        start = low + (mid - low) * (vdd - 1.08) / 0.12
    else:
        start = mid + (high - mid) * (vdd - 1.2) / 0.12
    return start + 0.0039


def deck(elements, paths, header, vdd, vctr, iload, tstop, solver, step):
    lines = ["* power train with its supply paths metered", f".include {header}", ""]

    # Write the half with one metered vin per path
    lines.append(".subckt doubler_half vin vout vctr vss clk sync_in0 sync_in1 sync_in2 sync_in3 sync_in4"
                 " sync_out0 sync_out1 sync_out2 sync_out3 sync_out4")
    for path in paths:
        lines.append(f"vpath_{path} vin vin_{path} 0")
    for name, nets, model, parameters in elements:
        path = path_of(nets, model)
        nets = [f"vin_{path}" if net == "vin" and path else net for net in nets]
        if model == "C":
            lines.append(" ".join([name, *nets, *parameters]))
        else:
            lines.append(" ".join([name, *nets, model, *parameters]))
    lines.append(".ends doubler_half")

    # Copy the idle blocks from their netlists, whose subcircuit lines xschem comments out
    for cell in ("ladder", "vctr_pump", "collapse_detector"):
        for line in (ROOT / "build" / "netlists" / f"{cell}.spice").read_text().splitlines():
            line = re.sub(r"^\*\*\.(subckt|ends)", r".\1", line)
            if line.strip().lower() != ".end" and not line.startswith("** sch_path"):
                lines.append(line)
    lines += [
        "",
        ".subckt train vin vout vss",
        "xa vin vout vctr vss clk_a latch_a0 latch_a1 latch_a2 latch_a3 latch_a4 latch_b0 latch_b1 latch_b2 latch_b3 latch_b4 doubler_half",
        "xb vin vout vctr vss clk_b latch_b0 latch_b1 latch_b2 latch_b3 latch_b4 latch_a0 latch_a1 latch_a2 latch_a3 latch_a4 doubler_half",
        "vladder vout vout_ladder 0",
        "xladder vout_ladder vdiv vss ladder",
        "vpump vin vin_pump 0",
        "xpump vss vss vss vss vss vctr vin_pump vss vctr_pump",
        "vdetector vin vin_detector 0",
        "vdetector_out vout vout_detector 0",
        "xcollapse vout_detector vctr vin_detector vss fire collapse_detector",
        ".ends train",
        "",
        f".param vdd={vdd} iload={iload}",
        "vsupply supply 0 {vdd}",
        "rsource supply vin_meter 0.5",
        "vmeter_in vin_meter vin 0",
        "xdut vin vout 0 train",
        "vmeter_out vout vload 0",
        "xcload vload 0 cap_cmim w=258e-6 l=258e-6",
        "vbench bench 0 3.3",
        "iref bench nref {iload}",
        "xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2",
        "xmsink vload nref 0 0 sg13_hv_nmos w=10u l=2u ng=2",
        f".include {ROOT}/build/states/antiphase.inc",
        f".ic v(vload)={{1.75*vdd}} v(xdut.vctr)={vctr}",
        f".options {solver}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    meters = ["i(vmeter_in)", "i(vmeter_out)", "i(v.xdut.vladder)", "i(v.xdut.vpump)", "i(v.xdut.vdetector)",
              "i(v.xdut.vdetector_out)"]
    for half in ("xa", "xb"):
        meters += [f"i(v.xdut.{half}.vpath_{path})" for path in paths]
    lines.append("save v(vin) v(vout) v(xdut.clk_a) v(xdut.clk_b) v(xdut.vctr) " + " ".join(meters))
    lines.append(f"tran {step} {tstop}")
    lines.append("wrdata losses.dat v(vin) v(vout) v(xdut.clk_a) v(xdut.clk_b) v(xdut.vctr) " + " ".join(meters))
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines), meters


def read_columns(path):
    rows = []
    names = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if names is None:
            names = words
            continue
        rows.append([float(word) for word in words])
    return names, list(zip(*rows))


def rising(time, signal, level):
    edges = []
    for index in range(1, len(time)):
        if signal[index - 1] < level <= signal[index]:
            share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def mean(time, signal, start, stop):
    total = 0.0
    for index in range(1, len(time)):
        low, high = max(time[index - 1], start), min(time[index], stop)
        if high > low:
            total += 0.5 * (signal[index - 1] + signal[index]) * (high - low)
    return total / (stop - start)


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    iload = float(os.environ.get("SIGNOFF_ILOAD", "50e-6"))
    source = "estimated" if float(os.environ.get("SIGNOFF_ESTIMATED") or 0) else "extracted"
    given = os.environ.get("SIGNOFF_VCTR", "")
    vctr = float(given) if given else lock_vctr(temperature, vdd)

    # Read the half that signoff supplies, and the estimated one when asked for
    supplied = read_subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    extracted = flatten(supplied, "doubler_half")
    elements = extracted
    if source == "estimated":
        elements = flatten(read_subcircuits(estimated_half()), "doubler_half")
    paths = sorted({path_of(nets, model) for name, nets, model, parameters in elements} - {None})
    print(f"losses: {len(elements)} elements of the {source} half, {len(paths)} supply paths, VCTR {vctr:.4f} V")

    # Simulate nine periods of the ring speed that carries the load at the fast switching limit
    # A run that stops with 'timestep too small', or whose operating point fails, is tried again
    # with the other solver and then a shorter step, because the failures move with both.
    f_low = iload / (0.9 * 60e-12 * 0.25 * vdd)
    edges = []
    end = 0.0
    for solver, step in (("klu", "0.5n"), ("sparse", "0.5n"), ("klu", "0.4n"), ("sparse", "0.4n")):
        text, meters = deck(elements, paths, os.environ["SIGNOFF_HEADER"], vdd, vctr, iload, 9 / f_low, solver, step)
        (run_dir / "losses.sp").write_text(text)
        (run_dir / "losses.dat").unlink(missing_ok=True)
        print(f"losses: running ngspice on losses.sp ({solver}, maximum step {step})")
        result = subprocess.run(["ngspice", "-b", "losses.sp"], cwd=run_dir, capture_output=True, text=True)
        (run_dir / f"ngspice_{solver}_{step}.log").write_text(result.stdout + result.stderr)
        if (run_dir / "losses.dat").exists():
            names, columns = read_columns(run_dir / "losses.dat")
            waves = dict(zip(names, columns))
            time = waves["time"]
            edges = rising(time, waves["v(xdut.clk_a)"], vdd / 2)
            end = time[-1]
        if len(edges) >= 7:
            break
        print(f"losses: the run ended at {end * 1e6:.3f} us with {len(edges)} rising edges of clk_a")
    if len(edges) < 7:
        sys.exit("losses: no run reached seven rising edges of clk_a (see the ngspice logs)")

    # Average every path over ring periods 3 to 7 of half A
    start, stop = edges[2], edges[6]
    frequency = 4 / (stop - start)
    vin_mean = mean(time, waves["v(vin)"], start, stop)
    vout_mean = mean(time, waves["v(vout)"], start, stop)

    def power(column, supply="v(vin)"):
        product = [v * i for v, i in zip(waves[supply], waves[column])]
        return 1e6 * mean(time, product, start, stop)

    figures = {
        "f_ring_mhz": frequency * 1e-6,
        "vout_v": vout_mean,
        "vctr_v": mean(time, waves["v(xdut.vctr)"], start, stop),
        "pin_uw": power("i(vmeter_in)"),
        "pout_uw": power("i(vmeter_out)", "v(vout)"),
        "p_ladder_uw": power("i(v.xdut.vladder)", "v(vout)"),
        "p_pump_uw": power("i(v.xdut.vpump)"),
        "p_detector_uw": power("i(v.xdut.vdetector)") + power("i(v.xdut.vdetector_out)", "v(vout)"),
    }
    for path in paths:
        figures[f"p_{path}_uw"] = sum(power(f"i(v.xdut.{half}.vpath_{path})") for half in ("xa", "xb"))
    figures["eta_pct"] = 100 * figures["pout_uw"] / figures["pin_uw"]

    # Wiring per node kind, and its CV^2f at full VIN swing over ten stages
    for kind, farads in wiring(extracted).items():
        figures[f"c_extracted_{kind}_ff"] = farads
    for kind, farads in wiring(elements).items():
        figures[f"c_{source}_{kind}_ff"] = farads
        figures[f"p_wire_{kind}_uw"] = 10 * farads * 1e-15 * vin_mean ** 2 * frequency * 1e6
    print(f"losses: window {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
