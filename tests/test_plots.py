import importlib.util
import json
import os

import numpy as np
import pytest

import linearity
import overrange
import testmode
from readings import COLUMNS, MeasurementError, deck_params, read_table
from synthetic import channel_run, linearity_run, write_table

spec = importlib.util.spec_from_file_location(
    "plots", os.path.join(os.path.dirname(__file__), "..", "doc", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CURRENTS = [0, 60e-9, 120e-9, 200e-9, 280e-9, 340e-9, 380e-9, 410e-9, 440e-9, 460e-9, 480e-9, 500e-9]
SWEEP = [0, 10e-9, 25e-9, 40e-9, 100e-9, 175e-9, 250e-9, 325e-9, 350e-9, 375e-9, 400e-9,
         415e-9, 430e-9, 445e-9, 460e-9, 475e-9, 490e-9, 505e-9, 520e-9, 535e-9]
CINT = 3.5e-12
TINT = 7e-6
CORNERS = {"tt": ("tt", 1.8, 27), "slow": ("ss", 1.62, -40), "fast": ("ff", 1.98, 95)}
NOISE_LOG = """Note: Compatibility modes selected: hs a
No. of Data Rows : 121
reset_frozen_uv = 20
ktc_reset_uv = 0
ktc_diode_uv = 0
hold_0v4_uv = 0
hold_0v8_uv = 40
hold_1v2_uv = 0
buffer_0v4_uv = 15
buffer_0v8_uv = 5
buffer_1v2_uv = 21
total_0v4_uv = 25
total_0v8_uv = 45
total_1v2_uv = 29
held_uv = 45
Note: Simulation executed from .control section
"""
CELLS = """* The cells of bench noise
* ota, extracted by Magic
.subckt ota vdd vss inp inn out ibias
.ends
* cap_array, extracted by Magic
.subckt cap_array sum out tbot
.ends
* reset_switch, extracted by Magic
.subckt reset_switch vdd vss sum out ret
.ends
* lane_switch, extracted by Magic
.subckt lane_switch vdd vss in sum vpark sel run
.ends
* overrange, extracted by Magic
.subckt overrange vdd vss out sum vref ret ibias run trip
.ends
* buffer
.subckt buffer_amp vdd vss inp inn out ibias
.ends
.subckt buffer vdd vss inp out ibias
.ends
"""


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


# log figures

def test_figures_are_read_among_other_lines(tmp_path):
    path = write(tmp_path / "run.log", NOISE_LOG)
    assert plots.log_figures(path, ["hold_0v8_uv", "reset_frozen_uv"]) == [40.0, 20.0]


def test_missing_figure_fails(tmp_path):
    path = write(tmp_path / "run.log", NOISE_LOG.replace("held_uv = 45\n", ""))
    with pytest.raises(MeasurementError, match="held_uv"):
        plots.log_figures(path, ["held_uv"])


@pytest.mark.parametrize("line", ["held_uv = 5o", "held_uv =", "held_uv = nan", "held_uv = 50 uV"])
def test_garbled_figure_fails(tmp_path, line):
    path = write(tmp_path / "run.log", NOISE_LOG.replace("held_uv = 45", line))
    with pytest.raises(MeasurementError):
        plots.log_figures(path, ["held_uv"])


def test_figure_given_twice_with_two_values_fails(tmp_path):
    path = write(tmp_path / "run.log", NOISE_LOG + "held_uv = 60\n")
    with pytest.raises(MeasurementError):
        plots.log_figures(path, ["held_uv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plots.log_figures(str(tmp_path / "run.log"), ["held_uv"])


# noise terms

def test_noise_terms_are_those_of_the_worst_level(tmp_path):
    terms, level = plots.noise_terms(write(tmp_path / "run.log", NOISE_LOG))
    assert level == "0v8"
    assert (terms["hold_uv"], terms["buffer_uv"], terms["held_uv"]) == (40.0, 5.0, 45.0)
    assert list(terms) == list(plots.NOISE_TERMS) + ["held_uv"]


def test_worst_level_is_found_in_either_place(tmp_path):
    swapped = (NOISE_LOG.replace("hold_0v8_uv = 40", "hold_0v8_uv = 0").replace("buffer_0v8_uv = 5", "buffer_0v8_uv = 21")
               .replace("total_0v8_uv = 45", "total_0v8_uv = 29").replace("hold_1v2_uv = 0", "hold_1v2_uv = 40")
               .replace("buffer_1v2_uv = 21", "buffer_1v2_uv = 5").replace("total_1v2_uv = 29", "total_1v2_uv = 45"))
    terms, level = plots.noise_terms(write(tmp_path / "run.log", swapped))
    assert level == "1v2"
    assert (terms["hold_uv"], terms["buffer_uv"]) == (40.0, 5.0)


@pytest.mark.parametrize("old, new", [
    ("held_uv = 45", "held_uv = 70"),
    ("held_uv = 45", "held_uv = 29"),
    ("total_0v4_uv = 25", "total_0v4_uv = 50"),
    ("hold_1v2_uv = 0", "hold_1v2_uv = -1"),
])
def test_noise_total_that_does_not_add_up_fails(tmp_path, old, new):
    path = write(tmp_path / "run.log", NOISE_LOG.replace(old, new))
    with pytest.raises(MeasurementError):
        plots.noise_terms(path)


# nonlinearity

def test_residuals_have_the_sign_and_size_of_a_bump():
    held = [0.4 + 2e6 * current for current in CURRENTS]
    held[4] += 4e-3
    slope, inside, residual = plots.fit_residuals(CURRENTS, held, CINT, TINT)
    assert slope == pytest.approx(2e6, rel=2e-3)
    assert np.all(inside <= 400e-9)
    bump = list(inside).index(280e-9)
    assert residual[bump] > 0.4
    assert np.argmax(np.abs(residual)) == bump
    assert np.max(np.abs(residual)) == pytest.approx(linearity.inl_pct(CURRENTS, held, CINT, TINT))


def test_residuals_do_not_depend_on_the_order_of_points():
    held = [0.4 + 2e6 * current + 1e-3 * np.sin(1e7 * current) for current in CURRENTS]
    forward = plots.fit_residuals(CURRENTS, held, CINT, TINT)
    backward = plots.fit_residuals(CURRENTS[::-1], held[::-1], CINT, TINT)
    for first, second in zip(forward, backward):
        assert np.allclose(first, second)
    assert np.all(np.diff(forward[1]) > 0)


# run labels

def test_corner_from_the_deck_title(tmp_path):
    slow = write(tmp_path / "slow.sp", "* run at ss, 1.62 V, -40 C, res high, cap high\n.end\n")
    typical = write(tmp_path / "tt.sp", "* run at tt, 1.8 V, 27 C\n.end\n")
    assert plots.condition(slow, "slow") == "slow (ss, 1.62 V, -40 C)"
    assert plots.condition(typical, "tt") == "tt (1.8 V, 27 C)"


def test_deck_without_a_corner_title_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plots.condition(write(tmp_path / "run.sp", "nevctia linearity\n.end\n"), "tt")


def test_netlist_source_from_the_cells_file(tmp_path):
    core = write(tmp_path / "core.spice", CELLS)
    assert plots.netlist_source(core) == "core extracted, other blocks schematic"
    schematic = write(tmp_path / "schematic.spice", CELLS.replace(", extracted by Magic", ""))
    assert plots.netlist_source(schematic) == "schematic"
    partial = write(tmp_path / "partial.spice", CELLS.replace("* ota, extracted by Magic", "* ota"))
    assert plots.netlist_source(partial) == "cap_array, lane_switch, overrange, reset_switch extracted, other blocks schematic"


def test_cells_file_without_blocks_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plots.netlist_source(write(tmp_path / "cells.spice", "* The cells of bench noise\n"))


# whole run

def bench(run, name, corner, levels, params, tests=None, post=None, currents=None, cint=CINT):
    process, vdd, temperature = CORNERS[corner]
    folder = run / "spec" / name / corner
    folder.mkdir(parents=True)
    if currents:
        columns = linearity_run(levels, currents, cint, vdd=vdd, step=20e-9)
    else:
        columns = channel_run(levels, vdd=vdd, step=20e-9, tests=tests)
    write_table(folder / "channel.txt", columns)
    text = " ".join(f"{key}={value}" for key, value in params.items())
    write(folder / "run.sp", f"* run at {process}, {vdd} V, {temperature} C\n.param vdd={vdd}\n.param {text}\n.end\n")
    write(folder / "cells.spice", CELLS)
    if post:
        data = read_table(str(folder / "channel.txt"), post.TABLE_COLUMNS if currents else COLUMNS)
        figures = post.measure(data, deck_params(str(folder / "run.sp")), vdd)
        write(folder / "post.log", "".join(f"{key} = {value:.6g}\n" for key, value in figures.items()))
    return folder


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "channel"
    folder.mkdir()
    write(folder / "report.json", json.dumps({"name": "channel", "verdict": "OPEN"}))
    gains = {"tt": 2.0e6, "slow": 1.75e6, "fast": 2.25e6}
    for corner, gain in gains.items():
        currents = [current * 2.0e6 / gain for current in SWEEP]
        levels = [min(0.4 + gain * current, 1.3) for current in currents]
        bench(folder, "linearity", corner, levels, {"tint": TINT}, post=linearity, currents=currents,
              cint=TINT / gain)
    points = [0.36e-6, 0.40e-6, 0.44e-6, 0.48e-6, 0.52e-6, 0.60e-6, 0.80e-6, 1.0e-6, 1.6e-6, 2.4e-6,
              3.2e-6, 4.0e-6]
    deck = {f"ipoint{index}": current for index, current in enumerate(points)}
    for corner, gain in gains.items():
        # held output rises by gain*I and stops near 1.45 V, a little higher for a brighter lane
        levels = [min(0.4 + gain * current, 1.45 + 2e3 * current) for current in [points[0]] * 4 + points]
        bench(folder, "overrange", corner, levels, deck, post=overrange)
    bench(folder, "testmode", "tt", [0.4] * 4 + [0.5] * 4, {"cint": 3.5e-12, "vtest_v": 1.0},
          tests=[False] * 4 + [True] * 4, post=testmode)
    noise = bench(folder, "noise", "tt", [0.4] * 4, {"cpd": 1e-12})
    write(noise / "run.log", NOISE_LOG)
    return folder


def test_whole_run_draws_four_small_images(run, tmp_path, capsys):
    doc = tmp_path / "doc"
    assert plots.main([str(run), str(doc)]) == 0
    for name in ("transfer", "overrange", "testmode", "noise"):
        size = os.path.getsize(doc / f"{name}.png")
        assert 5_000 < size < 100_000
    printed = capsys.readouterr().out
    assert "slope 2.0000 mV/nA" in printed
    assert "slope 1.7500 mV/nA" in printed
    # full scale reads 1.2 V at tt and twice full scale stops at 1.4516 V
    assert "overrange tt: margin 0.2516 V" in printed
    assert "steps 100.00, 100.00, 100.00, 100.00 mV against 100.0 mV" in printed


@pytest.mark.parametrize("damage, message", [
    ("channel", "channel.txt: no such file"),
    ("post", "inl_pct = 0.25"),
    ("column", "missing columns valid"),
    ("report", "report.json: no such file"),
    ("noise", "no ktc_diode_uv"),
    ("overrange", "fall_mv = -5, but the run gives"),
])
def test_damaged_run_draws_nothing(run, tmp_path, damage, message, capsys):
    slow = run / "spec" / "linearity" / "slow"
    if damage == "channel":
        os.remove(slow / "channel.txt")
    elif damage == "post":
        write(slow / "post.log", "inl_pct = 0.25\n")
    elif damage == "column":
        with open(slow / "channel.txt") as handle:
            lines = handle.readlines()
        lines[0] = lines[0].replace("valid", "vld")
        write(slow / "channel.txt", "".join(lines))
    elif damage == "report":
        os.remove(run / "report.json")
    elif damage == "overrange":
        post = run / "spec" / "overrange" / "fast" / "post.log"
        with open(post) as handle:
            text = handle.read()
        write(post, "".join(line if not line.startswith("fall_mv") else "fall_mv = -5\n"
                            for line in text.splitlines(keepends=True)))
    elif damage == "noise":
        write(run / "spec" / "noise" / "tt" / "run.log", NOISE_LOG.replace("ktc_diode_uv = 0\n", ""))
    doc = tmp_path / "doc"
    assert plots.main([str(run), str(doc)]) == 1
    assert message in capsys.readouterr().err
    assert not doc.exists() or not os.listdir(doc)
