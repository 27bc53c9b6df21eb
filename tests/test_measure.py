"""Known-answer cases of the loop and idle measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthetic  # noqa: E402

from ostinato import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


WINDOW = (2, 7)


def figures(window=WINDOW, **changes):
    return measure.loop_figures(synthetic.loop_run(**changes), logic_power_w=0.0, window=window)


# Efficiency and ratio

def test_ideal_doubler_efficiency():
    # 105 uW out of 120 uW in is the ideal 87.5%
    assert figures()["eta_pct"] == pytest.approx(87.5, abs=0.01)


def test_efficiency_catches_half_current():
    assert figures(iin=200e-6)["eta_pct"] == pytest.approx(43.75, abs=0.01)


def test_logic_estimate_scales_with_clock_and_supply():
    wave = synthetic.loop_run(frequency=7.5e6)
    result = measure.loop_figures(wave, logic_power_w=1e-6, window=WINDOW)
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


# Window, lock and reversals

def test_reversals_counted_in_window():
    result = figures()
    # Seven alternating pulses fall in the window from 7 to 42 ring periods, and each follows a reversal
    assert result["reversals"] == 7
    assert result["longest_run"] == 1


def test_window_opens_after_settle_decisions():
    # The second pulse starts 6.2 periods in, so the window opens at edge 7
    assert figures()["lock_time_us"] == pytest.approx(7 / 4.0, abs=0.01)
    # With three settling decisions the third pulse, 11.2 periods in, opens it at edge 12
    assert figures(window=(3, 7))["lock_time_us"] == pytest.approx(12 / 4.0, abs=0.01)
    # With none it opens at the first rising ring edge, one period in, because the record starts high
    assert figures(window=(0, 7))["lock_time_us"] == pytest.approx(1 / 4.0, abs=0.01)
    assert figures(window=(0, 7))["decisions_measured"] == 7


def test_window_is_fixed_in_decisions():
    assert figures()["decisions_measured"] == 7
    assert figures(window=(2, 3))["decisions_measured"] == 3
    # 35 ring periods of 0.25 us
    assert figures()["f_ring_mhz"] == pytest.approx(4.0, rel=1e-3)


def test_railed_loop_has_no_reversal():
    result = figures(directions=[1] * 16)
    assert result["reversals"] == 0
    assert result["longest_run"] == 7


def test_one_reversal_in_window():
    directions = [1] * 8 + [-1] * 8
    result = figures(codes=(0,) * 16, directions=directions)
    # Pulses 3 to 9 fall in the window and the ninth reverses
    assert result["reversals"] == 1
    assert result["longest_run"] == 6


def test_largest_code_in_window():
    assert figures(codes=(0,) * 16)["step_code_max"] == 0
    # The default record still steps at codes 3, 2 and 1 inside its window
    assert figures()["step_code_max"] == 3


def test_window_without_pulses():
    # VOUT is measured over the window whatever the pulses inside it
    result = figures(codes=(0,) * 16, directions=[1] * 16, window=(0, 1), vout=2.2)
    assert result["vout_error_pct"] == pytest.approx(100 * (2.2 / 2.1 - 1), abs=1e-6)


def test_run_too_short_is_no_lock():
    with pytest.raises(measure.NoLock):
        figures(codes=(5, 4, 3, 2, 1, 0))
    with pytest.raises(measure.NoLock):
        figures(codes=(0,))


def test_window_of_a_cycle_of_five():
    directions = [1, 1, 1, -1, -1] * 3 + [1]
    result = figures(codes=(0,) * 16, directions=directions)
    # Pulses 3 to 9 are up, down, down, up, up, up, down
    assert result["reversals"] == 3
    assert result["longest_run"] == 3


def test_walk_off_after_fourth_reversal():
    # Four reversals, then every decision a pull_up at one unit
    directions = [1, -1, 1, -1, 1] + [1] * 11
    result = figures(codes=(0,) * 16, directions=directions, unit_v=1e-3)
    # The window holds pulses 3 to 9: the second, third and fourth reversals, then pull_ups only, so five
    # in a row, with VCTR's decision means spanning 0.16 to 4.16 units
    assert result["reversals"] == 3
    assert result["longest_run"] == 5
    assert result["vctr_span_mv"] == pytest.approx(4.0, abs=0.01)


def test_walk_off_after_second_reversal_misses_the_row():
    directions = [1, -1, 1] + [1] * 13
    result = figures(codes=(0,) * 16, directions=directions, unit_v=1e-3)
    assert result["reversals"] == 1
    assert result["longest_run"] == 7
    assert result["vctr_span_mv"] == pytest.approx(6.0, abs=0.01)


def test_vctr_span_of_a_limit_cycle():
    # Alternating single units: every decision mean sits 0.16 of a unit off a level that moves one unit
    result = figures(codes=(0,) * 16, unit_v=2e-3)
    assert result["vctr_span_mv"] == pytest.approx(2 * 0.68, abs=0.02)


def test_run_from_reset_opens_at_lock():
    wave = synthetic.loop_run()
    result = measure.loop_figures(wave, logic_power_w=0.0, window=WINDOW, from_reset=True)
    # Code 0 first appears in the sixth pulse, a reversal, so the second reversal at code 0 is the
    # seventh pulse, 31.2 periods in, and the window opens at edge 32
    assert result["lock_time_us"] == pytest.approx(32 / 4.0, abs=0.01)
    assert result["step_code_max"] == 0


def test_run_from_reset_without_lock():
    wave = synthetic.loop_run(codes=(5, 4, 3, 2, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1))
    with pytest.raises(measure.NoLock):
        measure.loop_figures(wave, logic_power_w=0.0, window=WINDOW, from_reset=True)


def test_window_file_read(tmp_path):
    path = tmp_path / "window.inc"
    path.write_text("* window\n.param settle_decisions=3 window_decisions=6\n")
    assert measure.window_length(path) == (3, 6)


def test_window_file_missing_value_fails(tmp_path):
    path = tmp_path / "window.inc"
    path.write_text(".param window_decisions=6\n")
    with pytest.raises(measure.MeasureError):
        measure.window_length(path)
    path.write_text(".param settle_decisions=2 window_decisions=six\n")
    with pytest.raises(measure.MeasureError):
        measure.window_length(path)
    path.write_text(".param settle_decisions=-1 window_decisions=5\n")
    with pytest.raises(measure.MeasureError):
        measure.window_length(path)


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
    assert measure.loop_figures(waves, 0.0, WINDOW)["eta_pct"] == pytest.approx(87.5, abs=0.01)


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
    synthetic.write(path, synthetic.loop_run(codes=(5, 4, 3, 2, 1), samples_per_period=40))
    assert measure.main(["loop", str(path), "--logic", str(CASES / "logic_power_case.spice"),
                         "--window", str(CASES / "loop_window_case.inc")]) == 0
    assert "eta_pct = nan" in capsys.readouterr().out


def test_logic_estimate_read():
    assert measure.logic_estimate(CASES / "logic_power_case.spice") == pytest.approx(1.5e-6)


def test_logic_estimate_referred_to_its_clock_and_supply():
    # Taken at twice the clock and half the supply: half the power at the reference clock, four times at
    # the reference supply
    assert measure.logic_estimate(CASES / "logic_power_scaled.spice") == pytest.approx(1.5e-6 * 0.5 * 4)


def test_logic_estimate_without_clock_fails():
    with pytest.raises(measure.MeasureError):
        measure.logic_estimate(CASES / "logic_power_no_clock.spice")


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


# VCTR's drift against a fixed comparator pattern

def drift_run(drift_mv=-0.3, up_mv=1.0, down_mv=-1.0, ripple_mv=10.0, hold_decisions=3, pulses=6):
    """Ring at 3 MHz; VCTR falls drift_mv a decision, carries the ring's ripple, and steps by up_mv and
    down_mv in the middle of each pulse. A pulse starts just after the third ring edge of each decision after
    the hold and lasts a period, up first."""
    frequency, vin = 3e6, 1.2
    period = 1 / frequency
    decisions = hold_decisions + pulses + 1
    time = np.linspace(0, decisions * 5 * period, decisions * 5 * 400 + 1)
    clk = synthetic.square(time, frequency, 0.1 * period, vin)
    vctr = 0.6 + drift_mv * 1e-3 * time / (5 * period) + ripple_mv / 2e3 * np.sin(2 * np.pi * frequency * time)
    pull_up = np.zeros_like(time)
    pull_down = np.zeros_like(time)
    for number in range(pulses):
        start = ((hold_decisions + number) * 5 + 2) * period + 0.15 * period
        inside = (time > start) & (time < start + period)
        after = time >= start + period / 2
        if number % 2 == 0:
            pull_up[inside] = vin
            vctr = vctr + up_mv * 1e-3 * after
        else:
            pull_down[inside] = vin
            vctr = vctr + down_mv * 1e-3 * after
    return {"time": time, "vin": np.full_like(time, vin), "clk_a": clk, "pull_up": pull_up,
            "pull_down": pull_down, "vctr": vctr}


def test_drift_and_unit():
    result = measure.drift_figures(drift_run())
    assert result["drift_mv"] == pytest.approx(-0.3, abs=0.02)
    assert result["unit_mv"] == pytest.approx(1.0, abs=0.05)
    assert result["unit_over_drift"] == pytest.approx(3.33, abs=0.3)


def test_drift_rising_and_unequal_steps():
    # Up steps of 1.2 mV and down steps of 0.8 mV on a rise of 0.1 mV a decision
    result = measure.drift_figures(drift_run(drift_mv=0.1, up_mv=1.2, down_mv=-0.8))
    assert result["drift_mv"] == pytest.approx(0.1, abs=0.02)
    assert result["up_step_mv"] == pytest.approx(1.2 + 0.04, abs=0.05)
    assert result["down_step_mv"] == pytest.approx(-0.8 + 0.04, abs=0.05)
    assert result["pair_drift_mv"] == pytest.approx(0.24, abs=0.05)


def test_drift_ripple_is_averaged_out():
    quiet = measure.drift_figures(drift_run(ripple_mv=0.0))
    rippled = measure.drift_figures(drift_run(ripple_mv=20.0))
    assert rippled["drift_mv"] == pytest.approx(quiet["drift_mv"], abs=0.02)
    assert rippled["ripple_mv"] == pytest.approx(20.0, abs=1.0)


def test_drift_without_pulses_fails():
    waves = drift_run()
    waves["pull_up"] = np.zeros_like(waves["time"])
    waves["pull_down"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        measure.drift_figures(waves)


def test_drift_without_a_quiet_start_fails():
    with pytest.raises(measure.MeasureError):
        measure.drift_figures(drift_run(hold_decisions=0))
