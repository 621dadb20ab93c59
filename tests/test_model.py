import os
import subprocess

import numpy as np
import pytest

import bench
import fit
from readings import MeasurementError, Reading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FLAT_GAIN = [[0.2, 66.0], [1.6, 66.0]]


def core_log(noise=1.4, gain_db=66.0, pedestal=0.55e-3, reset_open=0.8e-9, select_open=1.5e-9):
    """Core bench lines for a summing node of noise gain noise behind a flat OTA gain."""
    gain = 10 ** (gain_db / 20)
    measured = noise / (1 + noise / gain)
    return "\n".join([
        "reset_level         =  4.003831e-01",
        "reset_v = 0.400383",
        "start_v = 0.400635",
        f"select_pedestal_v = {pedestal}",
        f"reset_open_s = {reset_open}",
        f"select_open_s = {select_open}",
        f"noise_gain = {measured:.9f}",
    ])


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
    assert fit.figure("low_start           =  3.998591e-01\n", "low_start") == pytest.approx(0.3998591)
    with pytest.raises(fit.FitError):
        fit.figure("held = 3\n", "held_uv")


@pytest.mark.parametrize("text", ["", "nan", "inf", "1.5 V", "high", "1e999"])
def test_figure_rejects_a_last_value_that_is_no_number(text):
    with pytest.raises(fit.FitError):
        fit.figure(f"start_v = 0.4\nstart_v = {text}\n", "start_v")


def test_capacitors_in_range():
    assert fit.capacitors("cint_f = 3.5e-12\nctest_f = 3.5e-13\n") == (3.5e-12, 3.5e-13)
    with pytest.raises(fit.FitError):
        fit.capacitors("cint_f = 3.5e-13\nctest_f = 3.5e-12\n")


def test_core_gives_levels_edges_and_summing_node_capacitance():
    result = fit.core(core_log(noise=1.4, pedestal=-0.55e-3), 3.5e-12, FLAT_GAIN)
    assert result["csum"] == pytest.approx(1.4e-12, rel=1e-4)
    assert result["v_reset"] == pytest.approx(0.400383)
    assert result["v_start"] == pytest.approx(0.400635)
    assert result["select_pedestal"] == pytest.approx(-0.55e-3)
    assert result["reset_open_delay"] == pytest.approx(0.8e-9)
    assert result["select_open_delay"] == pytest.approx(1.5e-9)


def test_core_capacitance_follows_the_noise_gain_and_the_otas_gain():
    assert fit.core(core_log(noise=1.8), 3.5e-12, FLAT_GAIN)["csum"] == pytest.approx(2.8e-12, rel=1e-4)
    low_gain = [[0.2, 40.0], [1.6, 40.0]]
    assert fit.core(core_log(noise=1.4, gain_db=40.0), 3.5e-12, low_gain)["csum"] == pytest.approx(1.4e-12, rel=1e-4)


@pytest.mark.parametrize("name", ["reset_v", "start_v", "select_pedestal_v", "reset_open_s", "select_open_s",
                                  "noise_gain"])
def test_core_needs_every_figure(name):
    log = "\n".join(line for line in core_log().splitlines() if not line.startswith(name))
    with pytest.raises(fit.FitError, match=name):
        fit.core(log, 3.5e-12, FLAT_GAIN)
    garbled = "\n".join(f"{name} = " if line.startswith(name) else line for line in core_log().splitlines())
    with pytest.raises(fit.FitError, match=name):
        fit.core(garbled, 3.5e-12, FLAT_GAIN)


def test_core_rejects_edges_and_gains_out_of_range():
    with pytest.raises(fit.FitError):
        fit.core(core_log(reset_open=-1e-9), 3.5e-12, FLAT_GAIN)
    with pytest.raises(fit.FitError):
        fit.core(core_log(select_open=2e-6), 3.5e-12, FLAT_GAIN)
    with pytest.raises(fit.FitError):
        fit.core(core_log(noise=0.5), 3.5e-12, FLAT_GAIN)


def hold_log(supply=1.8, top=1.8):
    levels = np.arange(0.4, top + 0.05, 0.1)
    lines = [f"supply_v = {supply}"]
    lines += [f"hold_point {level:.6f} {1e-3 * (level - 0.8):.6e}" for level in levels]
    return "\n".join(lines)


def test_hold_table_stops_below_the_supply():
    rows = fit.hold(hold_log(supply=1.62))
    assert rows[0] == [pytest.approx(0.4), pytest.approx(-0.4e-3)]
    assert rows[-1][0] == pytest.approx(1.4)
    assert fit.pedestal_at(rows, 1.2) == pytest.approx(0.4e-3)
    assert fit.pedestal_at(rows, 0.65) == pytest.approx(-0.15e-3)
    assert len(fit.hold(hold_log(supply=1.98))) == 15


def test_hold_needs_the_supply_and_the_linear_range():
    log = hold_log()
    with pytest.raises(fit.FitError):
        fit.hold("\n".join(line for line in log.splitlines() if not line.startswith("supply_v")))
    with pytest.raises(fit.FitError):
        fit.hold(hold_log(top=1.0))
    with pytest.raises(fit.FitError):
        fit.hold(log + "\nhold_point 1.9 low")


DROOP_LOG = """\
low_start           =  4.000000e-01
low_end             =  4.000640e-01
high_start          =  1.200000e+00
high_end            =  1.199968e+00
"""


def test_droop_rate_and_slope_keep_their_signs():
    result = fit.droop(DROOP_LOG)
    assert result["droop"] == pytest.approx(2.0, rel=1e-6)
    assert result["droop_slope"] == pytest.approx(-3.75, rel=1e-6)


@pytest.mark.parametrize("name", ["low_start", "low_end", "high_start", "high_end"])
def test_droop_needs_every_level(name):
    with pytest.raises(fit.FitError, match=name):
        fit.droop("\n".join(line for line in DROOP_LOG.splitlines() if not line.startswith(name)))


def test_buffer_fit_recovers_offset_gain_and_step():
    levels = np.arange(0.3, 1.44, 0.02)
    offset = -2e-3 + 0.01 * (levels - 0.4) + 1.5e-3 * fit.logistic(levels, 0.7, 0.03)
    log = "\n".join(f"buffer_point {level:.3f} {1e3 * value:.6f}" for level, value in zip(levels, offset))
    result = fit.buffer(log)
    assert result["buffer_offset"] == pytest.approx(-2e-3, abs=2e-5)
    assert result["buffer_gain"] == pytest.approx(1.01, abs=1e-4)
    assert result["buffer_step"] == pytest.approx(1.5e-3, abs=2e-5)
    assert result["buffer_handover"] == pytest.approx(0.7, abs=0.006)


def test_buffer_settling_is_the_mean_of_both_steps():
    log = "buffer_tau_rise_s = 3.8e-07\nbuffer_tau_fall_s = 3.0e-07\n"
    assert fit.buffer_settling(log) == {"buffer_tau": pytest.approx(3.4e-7)}
    with pytest.raises(fit.FitError):
        fit.buffer_settling("buffer_tau_rise_s = 3.8e-07\n")
    with pytest.raises(fit.FitError):
        fit.buffer_settling("buffer_tau_rise_s = 3.8e-07\nbuffer_tau_fall_s = -3.0e-07\n")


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


def block_logs():
    levels = np.arange(0.3, 1.44, 0.02)
    return {
        "ota": "\n".join(f"ota_point {level:.2f} 66.0" for level in (0.2, 0.6, 1.0, 1.4, 1.6)),
        "capacitors": "cint_f = 3.5e-12\nctest_f = 3.5e-13\n",
        "core": core_log(),
        "hold": hold_log(),
        "droop": DROOP_LOG,
        "buffer": "\n".join(f"buffer_point {level:.3f} 0.0" for level in levels),
        "buffer_step": "buffer_tau_rise_s = 3.8e-07\nbuffer_tau_fall_s = 3.0e-07\n",
        "overrange": OVERRANGE_LOG,
    }


def test_parameters_come_from_every_block():
    values, gain_table, pedestal_table = fit.parameters(block_logs())
    assert values["trip_v"] == 1.584 and values["trip_delay"] == 23.5e-9
    assert values["csum"] == pytest.approx(1.4e-12, rel=1e-4)
    assert values["select_open_delay"] - values["reset_open_delay"] == pytest.approx(0.7e-9)
    assert values["droop"] == pytest.approx(2.0)
    assert "window_extra" not in values
    assert len(gain_table) == 5 and len(pedestal_table) == 13
    assert set(values) - {"buffer_fit_residual"} <= set(fit.SOURCES)


@pytest.mark.parametrize("name", list(block_logs()))
def test_parameters_need_every_block_log(name):
    logs = block_logs()
    del logs[name]
    with pytest.raises(fit.FitError, match=name):
        fit.parameters(logs)


def test_written_parameters_read_back(tmp_path):
    values, gain_table, pedestal_table = fit.parameters(block_logs())
    path = tmp_path / "model.params"
    fit.write(path, values, gain_table, pedestal_table)
    lines = [line.split() for line in path.read_text().splitlines()]
    assert ["pedestal_v", "0.400000"] in lines
    assert not any(name == "buffer_fit_residual" for name, _ in lines)
    assert sum(name == "pedestal" for name, _ in lines) == 13


def readings(values, lanes=(0, 1, 2, 3), test=False):
    return [Reading(lane, test, 0.0, 1.0, value) for lane, value in zip(lanes, values)]


@pytest.mark.parametrize("place", range(4))
def test_agreement_is_the_worst_difference_wherever_it_lies(place):
    model = [0.4, 0.6, 0.8, 1.0]
    channel = [0.4005, 0.5992, 0.8003, 1.0001]
    channel[place] = model[place] + (-4e-3 if place % 2 else 4e-3)
    assert bench.agreement(readings(model), readings(channel)) == pytest.approx(4e-3)
    assert bench.agreement(readings(channel), readings(model)) == pytest.approx(4e-3)
    signed = bench.differences(readings(model), readings(channel))
    assert signed[place] == pytest.approx(4e-3 if place % 2 else -4e-3)


def test_agreement_rejects_unmatched_readings():
    with pytest.raises(MeasurementError):
        bench.agreement(readings([0.4, 0.6]), readings([0.4, 0.6, 0.8]))
    with pytest.raises(MeasurementError):
        bench.agreement(readings([0.4, 0.6], lanes=(0, 1)), readings([0.4, 0.6], lanes=(1, 0)))
    with pytest.raises(MeasurementError):
        bench.agreement(readings([0.4], test=True), readings([0.4]))
    with pytest.raises(MeasurementError):
        bench.agreement([], [])


DECK = {"t0": 11.5e-6, "frame": 32e-6, "ilane0": 1e-7, "ilane1": 2e-7, "ilane2": 3e-7, "ilane3": 4e-7,
        "iover": 8e-7, "vtest_v": 1.0, "test_start": 39.5e-6, "test_stop": 71.5e-6}


def test_lane_steps_follow_the_deck():
    steps = bench.lane_steps(dict(DECK))
    assert steps[0] == (0.0, "vtest", 1.0)
    assert (pytest.approx(47.505e-6), 1, 2e-7) in steps
    assert (pytest.approx(71.505e-6), 0, 1e-7) in steps
    assert (pytest.approx(95.505e-6), 3, 4e-7) in steps
    assert (pytest.approx(103.505e-6), 0, 8e-7) in steps
    assert (pytest.approx(39.5005e-6), "test_mode", 1.0) in steps
    assert (pytest.approx(71.5005e-6), "test_mode", 0.0) in steps
    assert len(steps) == 8
    assert [when for when, _, _ in steps] == sorted(when for when, _, _ in steps)


@pytest.mark.parametrize("name", ["ilane2", "iover", "test_start", "vtest_v"])
def test_lane_steps_need_the_deck_parameters(name):
    params = dict(DECK)
    del params[name]
    with pytest.raises(MeasurementError):
        bench.lane_steps(params)


def test_plan_checks_the_test_flags():
    plan = bench.agreement_frames(DECK)
    assert [test for _, test in plan] == [False, True, False, False]
    assert plan[1][0] == [0.0, 2e-7, 0.0, 0.0] and plan[3][0] == [8e-7, 2e-7, 3e-7, 4e-7]
    groups = [readings([0.4] * 4, test=test) for _, test in plan]
    bench.check_plan(plan, groups, "model")
    groups[1] = readings([0.5] * 4)
    with pytest.raises(MeasurementError):
        bench.check_plan(plan, groups, "model")


def test_point_lines_name_lane_current_test_and_both_values():
    plan = bench.agreement_frames(DECK)
    model = [readings([0.4, 0.6, 0.8, 1.0], test=test) for _, test in plan]
    channel = [readings([0.4, 0.6, 0.8, 1.002], test=test) for _, test in plan]
    lines = bench.point_lines(plan, model, channel)
    assert len(lines) == 16
    assert lines[11] == "# frame 2 lane 3 400 nA: model 1.00000 V, transistors 1.00200 V, difference -2.000 mV"
    assert lines[5].startswith("# frame 1 lane 1 200 nA, test: model 0.60000 V")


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


def project(tmp_path, monkeypatch):
    """A project under a folder with capitals, with a deck that includes a file and names a built one."""
    root = tmp_path / "CaseTest" / "Project"
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "build").mkdir()
    (root / "spice" / "load.spice").write_text(".subckt load a\nrload a 0 1k\n.ends load\n")
    (root / "build" / "Logic.vvp").write_text("compiled")
    (root / "benches" / "deck.sp").write_text(
        "title line\n.include spice/load.spice\n"
        ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/Logic.vvp\"]\n"
        "xload a load\nvsource a 0 1\n.control\nop\necho \"level = $&v(a)\"\n.endc\n.end\n")
    monkeypatch.setattr(bench, "ROOT", str(root))
    run = root / "build" / "Run"
    run.mkdir()
    header = root / "build" / "Header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = run / "cells.spice"
    netlist.write_text("* no cells\n")
    return root, run, header, netlist


def test_compose_names_every_file_from_the_run_folder(tmp_path, monkeypatch):
    root, run, header, netlist = project(tmp_path, monkeypatch)
    bench.compose("benches/deck.sp", str(header), str(netlist), str(run / "deck.sp"))
    text = (run / "deck.sp").read_text()
    assert text.splitlines()[0] == "title line"
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert "rload a 0 1k" in text and "spice/load.spice" not in text
    assert 'sim_args=["logic.vvp"]' in text
    assert str(tmp_path) not in text and "$ROOT" not in text
    assert (run / "logic.vvp").read_text() == "compiled"
    assert (run / "header.spice").read_text() == ".param vdd=1.8\n"


def test_compose_fails_on_a_missing_file(tmp_path, monkeypatch):
    root, run, header, netlist = project(tmp_path, monkeypatch)
    (root / "build" / "Logic.vvp").unlink()
    with pytest.raises(bench.BenchError, match="Logic.vvp"):
        bench.compose("benches/deck.sp", str(header), str(netlist), str(run / "deck.sp"))
    with pytest.raises(bench.BenchError):
        bench.compose("benches/none.sp", str(header), str(netlist), str(run / "deck.sp"))


def test_composed_deck_runs_under_a_folder_with_capitals(tmp_path, monkeypatch):
    root, run, header, netlist = project(tmp_path, monkeypatch)
    deck = root / "benches" / "deck.sp"
    deck.write_text(deck.read_text().replace(".model logic", "* .model logic"))
    bench.compose("benches/deck.sp", str(header), str(netlist), str(run / "deck.sp"))
    log = bench.ngspice(str(run / "deck.sp"), str(run))
    assert fit.figure(log, "level") == pytest.approx(1.0)


def run_model(tmp_path, params, events, stop):
    vvp = tmp_path / "model.vvp"
    sources = [os.path.join(ROOT, name) for name in bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + sources, check=True)
    params_path = tmp_path / "model.params"
    params_path.write_text("".join(f"{name} {value}\n" for name, value in params))
    stimulus = tmp_path / "stimulus"
    bench.write_stimulus(stimulus, events)
    return bench.run_model(str(tmp_path), str(vvp), str(params_path), str(stimulus), "model", stop, 10.25e-6)


IDEAL = [("cint", 3.5e-12), ("csum", 0.0), ("v_reset", 0.4), ("v_start", 0.4),
         ("gain_v", 0.0), ("gain_db", 200.0), ("gain_v", 2.0), ("gain_db", 200.0)]


def lit_readings(tmp_path, params, events):
    _, readings_path = run_model(tmp_path, params, events, 84e-6)
    rows = [line.split() for line in open(readings_path)]
    return {int(row[2]): float(row[4]) for row in rows if float(row[0]) > 50e-6}


def test_model_integrates_lane_current_onto_its_own_hold(tmp_path):
    lit = lit_readings(tmp_path, IDEAL, [(39.5e-6, 1, 200e-9), (47.5e-6, 2, 400e-9)])
    assert lit[0] == pytest.approx(0.4, abs=1e-4)
    assert lit[1] == pytest.approx(0.8, abs=1e-3)
    assert lit[2] == pytest.approx(1.2, abs=1e-3)
    assert lit[3] == pytest.approx(0.4, abs=1e-4)


@pytest.mark.parametrize("reset_open, select_open", [(0.0, 100e-9), (100e-9, 0.0)])
def test_model_window_follows_the_switch_edges(tmp_path, reset_open, select_open):
    params = IDEAL + [("reset_open_delay", reset_open), ("select_open_delay", select_open)]
    lit = lit_readings(tmp_path, params, [(47.5e-6, 2, 400e-9)])
    shift = 400e-9 * (select_open - reset_open) / 3.5e-12
    assert lit[2] == pytest.approx(1.2 + shift, abs=2e-4)
    assert lit[3] == pytest.approx(0.4, abs=1e-4)


def test_model_adds_the_pedestal_of_the_held_level(tmp_path):
    table = [("pedestal_v", 0.4), ("pedestal", 1e-3), ("pedestal_v", 1.2), ("pedestal", -3e-3)]
    lit = lit_readings(tmp_path, IDEAL + table, [(39.5e-6, 1, 200e-9), (47.5e-6, 2, 400e-9)])
    assert lit[0] == pytest.approx(0.401, abs=1e-4)
    assert lit[1] == pytest.approx(0.799, abs=2e-4)
    assert lit[2] == pytest.approx(1.197, abs=2e-4)


def test_model_droop_grows_with_the_held_level(tmp_path):
    flat = lit_readings(tmp_path, IDEAL, [(47.5e-6, 2, 400e-9)])
    tilted = lit_readings(tmp_path, IDEAL + [("droop", 0.0), ("droop_slope", 100.0)], [(47.5e-6, 2, 400e-9)])
    assert tilted[0] == pytest.approx(flat[0], abs=1e-6)
    # about 5.5 us from the sample to the end of the reading window at 80 V/s
    assert tilted[2] - flat[2] == pytest.approx(80.0 * 5.5e-6, rel=0.1)


def test_model_rejects_a_garbled_parameter_file(tmp_path):
    with pytest.raises(bench.BenchError):
        run_model(tmp_path, [("cint", "three")], [(39.5e-6, 0, 1e-7)], 20e-6)


def test_model_rejects_the_old_fitted_window(tmp_path):
    with pytest.raises(bench.BenchError):
        run_model(tmp_path, IDEAL + [("window_extra", 1e-9)], [(39.5e-6, 0, 1e-7)], 20e-6)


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


def test_model_takes_the_test_step_on_a_dark_lane(tmp_path):
    params = IDEAL + [("ctest", 0.35e-12)]
    events = [(0.0, "vtest", 1.0), (20.0e-6, "test_mode", 1.0)]
    _, readings_path = run_model(tmp_path, params, events, 84e-6)
    rows = [line.split() for line in open(readings_path)]
    test = [float(row[4]) for row in rows if row[3] == "1"]
    assert test and all(value == pytest.approx(0.5, abs=1e-4) for value in test)
    dark = [float(row[4]) for row in rows if row[3] == "0"]
    assert dark and all(value == pytest.approx(0.4, abs=1e-4) for value in dark)
