"""Known-answer cases of the loop and idle measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthetic  # noqa: E402

from ostinato import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def figures(**changes):
    return measure.loop_figures(synthetic.loop_run(**changes), logic_power_w=0.0)


# Efficiency and ratio

def test_ideal_doubler_efficiency():
    # 105 uW out of 120 uW in is the ideal 87.5%
    assert figures()["eta_pct"] == pytest.approx(87.5, abs=0.01)


def test_efficiency_catches_half_current():
    assert figures(iin=200e-6)["eta_pct"] == pytest.approx(43.75, abs=0.01)


def test_logic_estimate_scales_with_clock_and_supply():
    wave = synthetic.loop_run(frequency=7.5e6)
    result = measure.loop_figures(wave, logic_power_w=1e-6)
    assert result["plogic_uw"] == pytest.approx(2.0, rel=1e-3)
    assert result["eta_pct"] == pytest.approx(100 * 105 / 122, abs=0.01)


def test_vout_error_sign():
    assert figures(vout=2.1 * 1.02)["vout_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures(vout=2.1 * 0.97)["vout_error_pct"] == pytest.approx(-3.0, abs=0.01)


# Ripple, frequency and phase

def test_ripple_peak_to_peak():
    assert figures(ripple=0.020)["ripple_mv"] == pytest.approx(20.0, abs=0.2)


def test_ring_frequency():
    assert figures(frequency=4e6)["f_ring_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert figures(frequency=2e6)["f_ring_mhz"] == pytest.approx(2.0, rel=1e-3)


def test_phase_in_antiphase():
    assert figures(phase_deg=180)["phase_error_deg"] == pytest.approx(0.0, abs=2.0)


def test_phase_off_either_way():
    assert figures(phase_deg=216)["phase_error_deg"] == pytest.approx(36.0, abs=2.0)
    assert figures(phase_deg=144)["phase_error_deg"] == pytest.approx(36.0, abs=2.0)


def test_phase_in_phase_is_worst():
    assert figures(phase_deg=2)["phase_error_deg"] == pytest.approx(178.0, abs=2.0)


def test_interleave_at_antiphase():
    assert figures(phase_deg=180)["interleave_error_deg"] == pytest.approx(0.0, abs=2.0)


def test_interleave_coincident_events():
    # Half a stage off antiphase puts the pump events of the halves on top of each other
    assert figures(phase_deg=144)["interleave_error_deg"] == pytest.approx(36.0, abs=2.0)
    assert figures(phase_deg=216)["interleave_error_deg"] == pytest.approx(36.0, abs=2.0)


def test_interleave_off_either_way():
    assert figures(phase_deg=198)["interleave_error_deg"] == pytest.approx(18.0, abs=2.0)
    assert figures(phase_deg=162)["interleave_error_deg"] == pytest.approx(18.0, abs=2.0)


def test_phase_worst_either_order():
    edges_a = np.arange(10) * 1e-6
    late = np.array([0.5, 0.6, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.4]) * 1e-6 + edges_a
    early = late[::-1] - edges_a[::-1] + edges_a
    for edges_b in (late, early):
        errors = measure.phase_errors(edges_a, edges_b, 0, 10e-6)
        assert errors.max() == pytest.approx(36.0, abs=0.1)


# Lock and reversals

def test_reversals_counted_in_window():
    result = figures()
    # Two alternating pulses fall in the window from 37 to 47 ring periods, and each follows a reversal
    assert result["reversals"] == 2


def test_railed_loop_is_no_lock():
    with pytest.raises(measure.NoLock):
        figures(directions=[1] * 16)


def test_one_unit_reversal_is_no_lock():
    directions = [1] * 8 + [-1] * 8
    with pytest.raises(measure.NoLock):
        figures(codes=(0,) * 16, directions=directions)


def test_reversals_both_orders():
    assert measure.reversals([1, 1, -1, -1, 1]) == 2
    assert measure.reversals([-1, -1, 1, 1, -1]) == 2


def test_lock_opens_at_second_unit_reversal():
    result = figures()
    # Code 0 first appears in the sixth pulse, so the second reversal between code-0 pulses is the
    # eighth pulse, 36.2 periods in, and the window opens at edge 37
    assert result["lock_time_us"] == pytest.approx(37 / 4.0, abs=0.01)


def test_settled_start_opens_at_third_decision():
    result = figures(codes=(0,) * 12)
    # The third pulse starts 11.2 periods in
    assert result["lock_time_us"] == pytest.approx(12 / 4.0, abs=0.01)


def test_no_single_unit_step_is_no_lock():
    with pytest.raises(measure.NoLock):
        figures(codes=(5, 4, 3, 2, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1))


def test_too_few_decisions_is_no_lock():
    with pytest.raises(measure.NoLock):
        figures(codes=(5, 4, 3, 2, 1, 0, 0, 0))


def test_window_is_a_cycle_of_alternation():
    # Reversals at every decision make a limit cycle of two decisions
    assert figures()["decisions_measured"] == 2


def test_window_is_a_cycle_of_five():
    directions = [1, 1, 1, -1, -1] * 3 + [1]
    result = figures(codes=(0,) * 16, directions=directions)
    assert result["decisions_measured"] == 5
    # One whole limit cycle holds two reversals, whichever reversal opens the window
    assert result["reversals"] == 2
    # The second reversal is the sixth pulse, 26.2 periods in
    assert result["lock_time_us"] == pytest.approx(27 / 4.0, abs=0.01)


def test_three_reversals_is_no_lock():
    with pytest.raises(measure.NoLock):
        figures(codes=(0,) * 4)


# Idle current

def test_idle_current_with_logic():
    wave = synthetic.loop_run(frequency=3.75e6, iin=5e-6)
    result = measure.idle_figures(wave, logic_power_w=1.2e-6, periods_wanted=5)
    assert result["iin_ua"] == pytest.approx(6.0, abs=0.01)
    assert result["f_ring_khz"] == pytest.approx(3750, rel=1e-3)


def test_idle_refuses_negative_current():
    wave = synthetic.loop_run(frequency=3.75e6, iin=-1e-6)
    with pytest.raises(measure.MeasureError):
        measure.idle_figures(wave, logic_power_w=0, periods_wanted=5)


def test_idle_needs_whole_periods():
    wave = synthetic.loop_run(frequency=3.75e6, codes=(0,))
    with pytest.raises(measure.MeasureError):
        measure.idle_figures(wave, logic_power_w=0, periods_wanted=50)


# Files

def test_file_round_trip(tmp_path):
    path = tmp_path / "loop.dat"
    synthetic.write(path, synthetic.loop_run(samples_per_period=40))
    waves = measure.read_waveforms(path, measure.LOOP_COLUMNS)
    assert measure.loop_figures(waves, 0.0)["eta_pct"] == pytest.approx(87.5, abs=0.01)


def test_repeated_time_points_are_dropped(tmp_path):
    path = tmp_path / "repeat.dat"
    path.write_text("time vin\n0 1.0\n1e-9 1.1\n1e-9 1.2\n2e-9 1.3\n")
    waves = measure.read_waveforms(path, ["time", "vin"])
    assert list(waves["vin"]) == [1.0, 1.2, 1.3]


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "backwards.dat"
    path.write_text("time vin\n0 1.0\n2e-9 1.1\n1e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(path, ["time", "vin"])


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(CASES / "garbled.dat", measure.IDLE_COLUMNS)


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(CASES / "missing_column.dat", measure.IDLE_COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(tmp_path / "absent.dat", measure.IDLE_COLUMNS)


def test_command_fails_on_garbled_input(capsys):
    code = measure.main(["idle", str(CASES / "garbled.dat"), "--logic", str(CASES / "logic_power_case.spice")])
    assert code != 0
    assert "=" not in capsys.readouterr().out


def test_command_prints_nan_without_lock(tmp_path, capsys):
    path = tmp_path / "loop.dat"
    synthetic.write(path, synthetic.loop_run(codes=(5, 4, 3, 2, 1, 1, 1, 1, 1, 1), samples_per_period=40))
    assert measure.main(["loop", str(path), "--logic", str(CASES / "logic_power_case.spice")]) == 0
    assert "eta_pct = nan" in capsys.readouterr().out


def test_logic_estimate_read():
    assert measure.logic_estimate(CASES / "logic_power_case.spice") == pytest.approx(1.5e-6)


def test_logic_estimate_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.logic_estimate(CASES / "missing_column.dat")


# Phase from a wrong start

def drifting_run(final_deg, periods=30, step_deg=18.0, frequency=4e6, samples_per_period=2000):
    """Half B starts in phase and moves step_deg a period towards final_deg, then stays there."""
    period = 1.0 / frequency
    time = np.arange(0, (periods + 1) * period, period / samples_per_period)
    clk_a = synthetic.square(time, frequency, 0.0, 1.2)
    clk_b = np.zeros_like(time)
    for number in range(periods + 1):
        phase = min(final_deg, step_deg * number)
        rise = (number + phase / 360.0) * period
        clk_b[(time > rise) & (time < rise + period / 2)] = 1.2
    return {"time": time, "vin": np.full_like(time, 1.2), "vout": np.full_like(time, 2.1),
            "clk_a": clk_a, "clk_b": clk_b}


def test_phase_settles_to_antiphase():
    # B reaches 162 degrees, inside 18 degrees of antiphase, after 9 steps
    result = measure.phase_figures(drifting_run(180.0), periods_wanted=5)
    assert result["phase_error_deg"] == pytest.approx(0.0, abs=0.5)
    assert result["settle_periods"] == 9


def test_phase_that_never_settles():
    result = measure.phase_figures(drifting_run(72.0), periods_wanted=5)
    assert result["phase_error_deg"] == pytest.approx(108.0, abs=0.5)
    assert np.isnan(result["settle_periods"])


def test_phase_run_too_short():
    with pytest.raises(measure.MeasureError):
        measure.phase_figures(drifting_run(180.0, periods=4), periods_wanted=5)
