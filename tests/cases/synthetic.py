"""Synthetic loop and idle waveforms with known figures"""

import numpy as np

COLUMNS = ["time", "vin", "ein", "vout", "eout", "qin", "clk_a", "clk_b", "pull_up", "pull_down", "step0", "step1", "step2", "vctr"]


def square(time, frequency, delay, level, duty=0.5):
    """A square wave with 1 ps edges, high for duty of each period after delay."""
    phase = np.mod((time - delay) * frequency, 1.0)
    return np.where((phase > 0) & (phase < duty), level, 0.0)


def loop_run(frequency=4e6, vin=1.2, vout=2.1, iin=100e-6, iout=50e-6, phase_deg=180.0, ripple=0.0,
             codes=(5, 4, 3, 2, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0), directions=None, samples_per_period=200,
             unit_v=0.0):
    """A locked run: one pulse a decision of five ring periods, with the given step codes and directions.
    VCTR steps by 2**code units of unit_v at the start of each pulse."""
    count = len(codes)
    directions = directions or [1 if number % 2 else -1 for number in range(count)]
    period = 1.0 / frequency
    stop = (count + 1) * 5 * period
    time = np.arange(0, stop, period / samples_per_period) + period / (2 * samples_per_period)
    wave = {name: np.zeros_like(time) for name in COLUMNS}
    wave["time"] = time
    wave["vin"] = np.full_like(time, vin)
    # Triangle ripple at the ring frequency, peak-to-peak as given
    wave["vout"] = vout + ripple * (np.abs(np.mod(time * frequency, 1.0) - 0.5) - 0.25) * 2
    wave["clk_a"] = square(time, frequency, 0.0, vin)
    wave["clk_b"] = square(time, frequency, phase_deg / 360.0 * period, vin)
    # Pulses one ring period long, starting 0.2 periods after the fifth edge of each decision
    for number, (code, direction) in enumerate(zip(codes, directions)):
        begin = (number * 5 + 1.2) * period
        inside = (time > begin) & (time < begin + 0.8 * period)
        wave["pull_up" if direction > 0 else "pull_down"][inside] = vin
        for bit in range(3):
            if code >> bit & 1:
                wave[f"step{bit}"][(time > begin - 0.1 * period) & (time < begin + 0.9 * period)] = vin
        wave["vctr"][time > begin] += direction * 2 ** code * unit_v
    wave["ein"] = running_integral(time, wave["vin"] * iin)
    wave["eout"] = running_integral(time, wave["vout"] * iout)
    wave["qin"] = running_integral(time, np.full_like(time, iin))
    return wave


def running_integral(time, signal):
    """Cumulative trapezoidal integral, as ngspice's integ() gives."""
    steps = (signal[1:] + signal[:-1]) * np.diff(time) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def write(path, wave, columns=COLUMNS):
    """Write the waveforms as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    rows = np.column_stack([wave[name] for name in columns])
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
