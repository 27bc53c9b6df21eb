"""Known-answer cases of the lock-point table"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("lock_points", Path(__file__).parents[1] / "benches" / "lock_points.py")
lock_points = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lock_points)


def points():
    """A distinct point for every case, so that a swapped case shows."""
    return {case: 0.3 + 0.01 * number for number, case in enumerate(lock_points.cases())}


def test_table_reads_back(tmp_path):
    table = tmp_path / "lock_points.inc"
    table.write_text(lock_points.table(points(), 0.0))
    read = lock_points.read_table(table)
    for case, value in points().items():
        assert read[case] == pytest.approx(value, abs=1e-4), case


def test_offset_moves_every_point(tmp_path):
    table = tmp_path / "lock_points.inc"
    table.write_text(lock_points.table(points(), -0.0039))
    read = lock_points.read_table(table)
    for case, value in points().items():
        assert read[case] == pytest.approx(value - 0.0039, abs=1e-4), case


def test_loop_run_gives_its_mean(tmp_path):
    case = ("typical", 1.2, 50e-6)
    folder = tmp_path / "spec" / "loop" / "typical_iload_5e-05"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("eta_pct = 58\nvctr_mean_v = 0.5891\n")
    assert lock_points.from_loop(case, tmp_path) == pytest.approx(0.5891)
    assert lock_points.from_loop(("typical", 1.08, 50e-6), tmp_path) is None


def test_run_without_figure_gives_none(tmp_path):
    folder = tmp_path / "spec" / "loop" / "slow_cold_iload_5e-05_vdd_1.08"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("measure: no lock found\nvctr_mean_v = nan\n")
    assert lock_points.from_loop(("slow_cold", 1.08, 50e-6), tmp_path) is None


def test_unlocked_walk_heads_for_the_target(tmp_path):
    folder = tmp_path / "spec" / "loop" / "slow_cold_iload_8e-05"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("loop: chunk 20 at 8.65691 us vout 1.88704 V vctr 0.3041 V 0 reversals\n")
    # VOUT falls 2 mV for each mV of VCTR and meets 1.75 * 1.08 = 1.89 V at 0.300 V
    time = np.linspace(0, 10e-6, 20001)
    vctr = 0.310 - 0.008 * time / 10e-6
    vout = 1.89 - 2.0 * (vctr - 0.300)
    clock = np.where(np.mod(time * 1e6, 1.0) < 0.5, 1.08, 0.0)
    columns = {"time": time, "vin": np.full_like(time, 1.08), "ein": time, "vout": vout, "eout": time,
               "clk_a": clock, "clk_b": clock, "pull_up": 0 * time, "pull_down": 0 * time,
               "step0": 0 * time, "step1": 0 * time, "step2": 0 * time, "vctr": vctr}
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "loop.dat", rows, header=" ".join(names), comments="")
    assert lock_points.walked_to(("slow_cold", 1.08, 80e-6), tmp_path) == pytest.approx(0.300, abs=3e-4)


def test_run_without_waveforms_gives_none(tmp_path):
    folder = tmp_path / "spec" / "loop" / "typical_iload_2e-05"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("loop: chunk 40 at 83.1 us vout 2.1 V vctr 0.70 V 1 reversals\n")
    assert lock_points.walked_to(("typical", 1.2, 20e-6), tmp_path) is None
