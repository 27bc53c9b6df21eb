"""Known-answer cases of the thin-oxide stress measurement"""

import numpy as np
import pytest

from ostinato import stress

NETLIST = """* two levels of hierarchy
.subckt inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt pair a b vdd vss
x1 a mid vdd vss inverter
x2 mid b vdd vss inverter
xthick b a vss vss sg13_hv_nmos w=1u l=0.45u
.ends
"""
TOP = """* top
xdut in out vdd 0 pair
xtop out in 0 0 sg13_lv_nmos
+ w=1u l=0.13u
"""


def write_raw(path, time, voltages, count=None, points=None):
    """An ngspice binary rawfile of one transient plot."""
    names = ["time"] + [f"v({name})" for name in voltages]
    lines = ["Title: * test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {count or len(names)}", f"No. Points: {points or len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([time] + list(voltages.values())).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def devices():
    return stress.thin_oxide_devices(*stress.read_netlist([TOP, NETLIST]))


def test_flattened_names():
    found = {path: pins for path, _, pins in devices()}
    assert set(found) == {"xdut.x1.xp", "xdut.x1.xn", "xdut.x2.xp", "xdut.x2.xn", "xtop"}
    assert found["xdut.x2.xn"] == {"d": "out", "g": "xdut.mid", "s": "0", "b": "0"}
    assert found["xtop"] == {"d": "out", "g": "in", "s": "0", "b": "0"}


def test_worst_pair_and_time():
    time = np.linspace(0, 1e-6, 11)
    out = np.where(np.arange(11) == 7, 1.6, 1.2)
    voltages = {"in": np.full(11, 0.1), "out": out, "vdd": np.full(11, 1.2), "xdut.mid": np.zeros(11)}
    rows = {row["device"]: row for row in stress.worst_stress(devices(), time, voltages)}
    # Drain of xtop at 1.6 V against its grounded source and bulk, at the eighth sample
    assert rows["xtop"]["volts"] == pytest.approx(1.6)
    assert rows["xtop"]["time"] == pytest.approx(0.7e-6)
    assert rows["xdut.x1.xp"]["volts"] == pytest.approx(1.2)
    assert rows["xdut.x1.xn"]["volts"] == pytest.approx(0.1)


def test_worst_first_in_either_order():
    time = np.linspace(0, 1e-6, 5)
    for high, low in (("in", "out"), ("out", "in")):
        voltages = {high: np.full(5, 1.5), low: np.full(5, 0.2), "vdd": np.full(5, 1.2), "xdut.mid": np.zeros(5)}
        rows = stress.worst_stress(devices(), time, voltages)
        assert rows[0]["volts"] == pytest.approx(1.5)
        assert rows[-1]["volts"] <= rows[0]["volts"]


def test_rawfile_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 4)
    write_raw(tmp_path / "t.raw", time, {"in": np.array([0.0, 0.5, 1.0, 1.5]), "xdut.mid": np.ones(4)})
    read_time, voltages = stress.read_raw(tmp_path / "t.raw")
    assert read_time == pytest.approx(time)
    assert voltages["in"][3] == pytest.approx(1.5)
    assert set(voltages) == {"in", "xdut.mid"}


def test_missing_node_fails():
    time = np.linspace(0, 1e-6, 3)
    with pytest.raises(stress.StressError):
        stress.worst_stress(devices(), time, {"in": np.zeros(3), "out": np.zeros(3)})


def test_short_rawfile_fails(tmp_path):
    write_raw(tmp_path / "t.raw", np.linspace(0, 1, 3), {"in": np.zeros(3)}, points=30)
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "t.raw")


def test_text_file_is_no_rawfile(tmp_path):
    (tmp_path / "t.raw").write_text("time v(in)\n0 0\n")
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "t.raw")


def test_command_fails_without_rawfile(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(TOP)
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert stress.main([str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_command_counts_devices_over_rating(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(TOP)
    (tmp_path / "cells.spice").write_text(NETLIST)
    time = np.linspace(0, 1e-6, 3)
    write_raw(tmp_path / "stress.raw", time, {"in": np.zeros(3), "out": np.array([1.2, 1.5, 1.2]),
                                              "vdd": np.full(3, 1.2), "xdut.mid": np.zeros(3)})
    assert stress.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # xtop and the second inverter, whose output is out, see 1.5 V; the first inverter sees 1.2 V
    assert "stress_over_rating = 3" in out
    assert "stress_worst_v = 1.5000" in out
    assert "stress_devices = 5" in out
