# Model test parameters

import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
VIN = 1.2
C_FLY = 60e-12
R_FSL = 3e3
C_REVERSE = 200e-15
Q_REVERSE = 20e-15
R_LADDER = 2.1e6
I_DETECTOR = 40e-9


def pump(vout, f):
    r_out = math.hypot(1 / (C_FLY * f), R_FSL)
    return (2 * VIN - vout) / r_out - f * (C_REVERSE * (vout - VIN) + Q_REVERSE)


def point(vctr, f, vout, e_device=2e-12, p_crowbar=5e-6):
    gross = pump(vout, f)
    i_ladder = vout / R_LADDER
    return {"vctr": vctr, "f": f, "vin": VIN, "vout": vout, "i_out": gross - i_ladder - I_DETECTOR,
            "i_ladder": i_ladder, "i_detector": I_DETECTOR,
            "p_in": 2 * VIN * gross + f * e_device + p_crowbar}


def parameters():
    ring = [(0.0, 16e6), (0.3, 9e6), (0.45, 5.5e6), (0.6, 3.2e6), (0.75, 1.5e6)]
    train = [point(v, f, 1.75 * VIN) for v, f in ring]
    train += [point(0.6, 3.2e6, 1.65 * VIN), point(0.6, 3.2e6, 1.85 * VIN)]
    return {
        "corner": "typical", "vin": VIN, "temp": 27, "source": "synthetic",
        "c_fly": C_FLY, "c_decap": 40e-12, "c_wire_ff": {},
        "train": train,
        "pump_unit_up": [1e-3] * 6, "pump_unit_down": [1e-3] * 6,
        "comparator_offset": 0.0, "comparator_noise": 0.0, "comparator_energy": 0.0,
        "detector_trip": 1.64, "detector_bias": I_DETECTOR, "logic_power_w": 0.0,
    }


def write(name, value):
    text = json.dumps(value, indent=1)
    (HERE / name).write_text('{"generated_by": "python3 tests/cases/model_cases.py",\n' + text[1:].lstrip() + "\n")
    print(f"model_cases: wrote {name}")


def main():
    good = parameters()
    write("model_params.json", good)

    # Drop a key, and spoil a value with NaN
    missing = dict(good)
    del missing["pump_unit_down"]
    write("model_missing_key.json", missing)
    spoiled = json.loads(json.dumps(good))
    spoiled["train"][2]["f"] = float("nan")
    write("model_nan.json", spoiled)


if __name__ == "__main__":
    main()
