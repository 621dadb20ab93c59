import os
import subprocess

import numpy as np
import pytest

import bench
import fit
from readings import MeasurementError, Reading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def slot_log(window_extra=10e-9, pedestal=-0.3e-3, slope=1e-3, trip=1.5, droop=2.0):
    """One-slot lines of an ideal integrator with a flat 70 dB OTA."""
    cint, csum = 3.5e-12, 1.4e-12
    table = [[0.2, 70.0], [1.6, 70.0]]
    lines = []
    for current in (0.0, 200e-9, 400e-9, 2e-6):
        start = 0.4005
        deselect = fit.integrate(start, current * fit.TINT, cint, csum, table)
        end = fit.integrate(deselect, current * window_extra, cint, csum, table) + 0.4e-3
        peak = trip if current > 400e-9 else end
        if current > 400e-9:
            end = trip
        held = end + pedestal + slope * (end - 0.4)
        values = [current, 0.4003, start, deselect, end, peak, held, held + droop * fit.DROOP_SECONDS]
        lines.append("slot_point " + " ".join(f"{value:.9e}" for value in values))
    lines.append("buffer_tau = 4.0e-07")
    return "\n".join(lines), cint, csum, table


def test_points_reads_rows_and_rejects_bad_lines():
    log = "noise\nota_point 0.4 63.5\nota_point 0.8 65.0\n"
    assert fit.points(log, "ota_point", 2) == [[0.4, 63.5], [0.8, 65.0]]
    with pytest.raises(fit.FitError):
        fit.points(log + "ota_point 1.2 sixty\n", "ota_point", 2)
    with pytest.raises(fit.FitError):
        fit.points(log + "ota_point 1.2\n", "ota_point", 2)
    with pytest.raises(fit.FitError):
        fit.points(log, "buffer_point", 2)


def test_figure_takes_the_last_value_and_needs_one():
    assert fit.figure("held_uv = 150\nheld_uv = 144.5\n", "held_uv") == 144.5
    with pytest.raises(fit.FitError):
        fit.figure("held = 3\n", "held_uv")


def test_capacitors_in_range():
    assert fit.capacitors("cint_f = 3.5e-12\nctest_f = 3.5e-13\n") == (3.5e-12, 3.5e-13)
    with pytest.raises(fit.FitError):
        fit.capacitors("cint_f = 3.5e-13\nctest_f = 3.5e-12\n")


def test_buffer_fit_recovers_offset_gain_and_step():
    levels = np.arange(0.3, 1.44, 0.02)
    offset = -2e-3 + 0.01 * (levels - 0.4) + 1.5e-3 * fit.logistic(levels, 0.7, 0.03)
    log = "\n".join(f"buffer_point {level:.3f} {1e3 * value:.6f}" for level, value in zip(levels, offset))
    result = fit.buffer(log)
    assert result["buffer_offset"] == pytest.approx(-2e-3, abs=2e-5)
    assert result["buffer_gain"] == pytest.approx(1.01, abs=1e-4)
    assert result["buffer_step"] == pytest.approx(1.5e-3, abs=2e-5)
    assert result["buffer_handover"] == pytest.approx(0.7, abs=0.006)


def test_slot_fit_recovers_window_and_pedestals():
    log, cint, csum, table = slot_log()
    result = fit.slot(log, cint, csum, table)
    assert result["window_extra"] == pytest.approx(10e-9, abs=0.3e-9)
    assert result["select_pedestal"] == pytest.approx(0.4e-3, abs=1e-6)
    assert result["hold_pedestal"] == pytest.approx(-0.3e-3, abs=2e-6)
    assert result["hold_pedestal_slope"] == pytest.approx(1e-3, abs=1e-5)
    assert "v_clamp" not in result
    assert result["droop"] == pytest.approx(2.0, rel=1e-3)
    assert result["buffer_tau"] == 4e-7


def test_slot_fit_sign_of_window():
    log, cint, csum, table = slot_log(window_extra=-20e-9)
    assert fit.slot(log, cint, csum, table)["window_extra"] == pytest.approx(-20e-9, abs=0.3e-9)


def test_slot_fit_needs_dark_and_full_runs():
    log, cint, csum, table = slot_log()
    without_full = "\n".join(line for line in log.splitlines() if not line.startswith("slot_point 4.0"))
    with pytest.raises(fit.FitError):
        fit.slot(without_full, cint, csum, table)
    without_dark = "\n".join(line for line in log.splitlines() if not line.startswith("slot_point 0.0"))
    with pytest.raises(fit.FitError):
        fit.slot(without_dark, cint, csum, table)


def test_slot_fit_leaves_the_overload_run_out_of_the_pedestals():
    log, cint, csum, table = slot_log()
    without_overload = "\n".join(line for line in log.splitlines() if not line.startswith("slot_point 2.0"))
    assert fit.slot(without_overload, cint, csum, table) == pytest.approx(fit.slot(log, cint, csum, table))
    low, high = slot_log(trip=1.3)[0], slot_log(trip=1.7)[0]
    assert fit.slot(low, cint, csum, table) == pytest.approx(fit.slot(high, cint, csum, table))


OVERRANGE_LOG = """\
Circuit: nevctia over-range comparator
trip_v = 1.584000e+00
trip_delay_s = 2.350000e-08
"""


def test_overrange_reads_level_and_delay():
    assert fit.overrange(OVERRANGE_LOG) == {"trip_v": 1.584, "trip_delay": 23.5e-9}
    swapped = "trip_delay_s = 1.1e-08\ntrip_v = 1.43\n"
    assert fit.overrange(swapped) == {"trip_v": 1.43, "trip_delay": 11e-9}


@pytest.mark.parametrize("name", ["trip_v", "trip_delay_s"])
def test_overrange_needs_both_figures(name):
    text = "\n".join(line for line in OVERRANGE_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(fit.FitError, match=name):
        fit.overrange(text)


@pytest.mark.parametrize("value", ["nan", "inf", "1e999", "-1e999", "", "1.5 V", "high"])
@pytest.mark.parametrize("name", ["trip_v", "trip_delay_s"])
def test_overrange_rejects_values_that_are_not_finite_numbers(name, value):
    text = "\n".join(f"{name} = {value}" if line.startswith(name) else line for line in OVERRANGE_LOG.splitlines())
    with pytest.raises(fit.FitError, match=name):
        fit.overrange(text)


def test_overrange_rejects_a_negative_delay():
    with pytest.raises(fit.FitError):
        fit.overrange(OVERRANGE_LOG.replace("2.350000e-08", "-2.350000e-08"))


def test_parameters_carry_the_trip_figures():
    ota = "\n".join(f"ota_point {level:.2f} 70.0" for level in (0.2, 0.6, 1.0, 1.4, 1.6))
    capacitors = "cint_f = 3.5e-12\nctest_f = 3.5e-13\n"
    levels = np.arange(0.3, 1.44, 0.02)
    buffer = "\n".join(f"buffer_point {level:.3f} 0.0" for level in levels)
    values, _ = fit.parameters(ota, capacitors, slot_log()[0], buffer, OVERRANGE_LOG)
    assert values["trip_v"] == 1.584 and values["trip_delay"] == 23.5e-9
    assert "v_clamp" not in values
    with pytest.raises(fit.FitError):
        fit.parameters(ota, capacitors, slot_log()[0], buffer, "trip_v = 1.584\n")


def readings(values, lanes=(0, 1, 2, 3)):
    return [Reading(lane, False, 0.0, 1.0, value) for lane, value in zip(lanes, values)]


def test_agreement_is_the_worst_difference_either_way():
    model = readings([0.4, 0.6, 0.8, 1.0])
    channel = readings([0.401, 0.597, 0.8, 1.002])
    assert bench.agreement(model, channel) == pytest.approx(3e-3)
    assert bench.agreement(channel, model) == pytest.approx(3e-3)
    channel = readings([0.4, 0.6, 0.805, 1.0])
    assert bench.agreement(model, channel) == pytest.approx(5e-3)


def test_agreement_rejects_unmatched_readings():
    with pytest.raises(MeasurementError):
        bench.agreement(readings([0.4, 0.6]), readings([0.4, 0.6, 0.8]))
    with pytest.raises(MeasurementError):
        bench.agreement(readings([0.4, 0.6], lanes=(0, 1)), readings([0.4, 0.6], lanes=(1, 0)))


def test_dynamic_range():
    assert bench.dynamic_range_db(0.8, 80e-6) == pytest.approx(80.0)
    assert bench.dynamic_range_db(1.0, 200e-6) == pytest.approx(73.98, abs=0.01)
    with pytest.raises(MeasurementError):
        bench.dynamic_range_db(0.8, 0.0)


def test_sweep_events_start_dark_on_lane_zero():
    currents, events = bench.sweep_events(11.5e-6)
    assert currents[0] == 0.0 and currents[-1] == pytest.approx(bench.SWEEP_TOP)
    assert events[0] == (pytest.approx(39.5e-6), 0, 0.0)
    assert events[5][1] == 1 and events[5][0] == pytest.approx(39.5e-6 + 32e-6 + 8e-6)


def test_lane_steps_follow_the_deck():
    params = {"t0": 11.5e-6, "frame": 32e-6, "ilane0": 1e-7, "ilane1": 2e-7, "ilane2": 3e-7, "ilane3": 4e-7,
              "iover": 8e-7}
    steps = bench.lane_steps(params)
    assert steps[3] == (pytest.approx(63.505e-6), 3, 4e-7)
    assert steps[4] == (pytest.approx(71.505e-6), 0, 8e-7)
    del params["ilane2"]
    with pytest.raises(MeasurementError):
        bench.lane_steps(params)
    params["ilane2"] = 3e-7
    del params["iover"]
    with pytest.raises(MeasurementError):
        bench.lane_steps(params)


def run_model(tmp_path, params, events, stop):
    vvp = tmp_path / "model.vvp"
    sources = [os.path.join(ROOT, name) for name in bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + sources, check=True)
    params_path = tmp_path / "model.params"
    params_path.write_text("".join(f"{name} {value}\n" for name, value in params))
    stimulus = tmp_path / "stimulus"
    bench.write_stimulus(stimulus, events)
    return bench.run_model(str(tmp_path), str(vvp), str(params_path), str(stimulus), "model", stop, 10.25e-6)


def test_model_integrates_lane_current_onto_its_own_hold(tmp_path):
    params = [("cint", 3.5e-12), ("csum", 0.0), ("v_reset", 0.4), ("v_start", 0.4),
              ("gain_v", 0.0), ("gain_db", 200.0), ("gain_v", 2.0), ("gain_db", 200.0)]
    events = [(39.5e-6, 1, 200e-9), (47.5e-6, 2, 400e-9)]
    _, readings_path = run_model(tmp_path, params, events, 84e-6)
    rows = [line.split() for line in open(readings_path)]
    held = {(round(float(row[0]) * 1e6), int(row[2])): float(row[4]) for row in rows}
    lit = {lane: value for (start, lane), value in held.items() if start > 50}
    assert lit[0] == pytest.approx(0.4, abs=1e-4)
    assert lit[1] == pytest.approx(0.8, abs=1e-3)
    assert lit[2] == pytest.approx(1.2, abs=1e-3)
    assert lit[3] == pytest.approx(0.4, abs=1e-4)


def test_model_rejects_a_garbled_parameter_file(tmp_path):
    with pytest.raises(bench.BenchError):
        run_model(tmp_path, [("cint", "three")], [(39.5e-6, 0, 1e-7)], 20e-6)


IDEAL = [("cint", 3.5e-12), ("csum", 0.0), ("v_reset", 0.4), ("v_start", 0.4),
         ("gain_v", 0.0), ("gain_db", 200.0), ("gain_v", 2.0), ("gain_db", 200.0)]


def lit_readings(tmp_path, params, events):
    _, readings_path = run_model(tmp_path, params, events, 84e-6)
    rows = [line.split() for line in open(readings_path)]
    return {int(row[2]): float(row[4]) for row in rows if float(row[0]) > 50e-6}


def test_model_parks_a_lane_after_the_trip_delay(tmp_path):
    params = IDEAL + [("select_pedestal", 1e-3), ("trip_v", 1.3), ("trip_delay", 50e-9)]
    events = [(39.5e-6, 1, 200e-9), (47.5e-6, 2, 4e-6), (55.5e-6, 3, 800e-9)]
    lit = lit_readings(tmp_path, params, events)
    assert lit[1] == pytest.approx(0.801, abs=1e-4)
    assert lit[2] == pytest.approx(1.3 + 4e-6 * 50e-9 / 3.5e-12 + 1e-3, abs=1e-4)
    assert lit[3] == pytest.approx(1.3 + 800e-9 * 50e-9 / 3.5e-12 + 1e-3, abs=1e-4)


def test_model_has_no_clamp_left(tmp_path):
    lit = lit_readings(tmp_path, IDEAL + [("trip_v", 9.0)], [(47.5e-6, 2, 4e-6)])
    assert lit[2] == pytest.approx(8.4, abs=1e-3)
    with pytest.raises(bench.BenchError):
        run_model(tmp_path, IDEAL + [("v_clamp", 1.5)], [(39.5e-6, 0, 1e-7)], 20e-6)
