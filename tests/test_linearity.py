import numpy as np
import pytest

import linearity
from readings import MeasurementError
from synthetic import linearity_run, write_deck, write_table

CINT = 3.5e-12
TINT = 7e-6
GAIN = TINT / CINT

# 0 to 400 nA in 50 nA steps fill the fitted range at 3.5 pF, four more lie beyond it
CURRENTS = [step * 50e-9 for step in range(9)] + [450e-9, 500e-9, 550e-9, 600e-9]

# The deck's rises at 1.62 V: eleven in the fitted range, nine from 1.23 to 1.47 V.
RISES = [0, 0.02, 0.05, 0.08, 0.2, 0.35, 0.5, 0.65, 0.7, 0.75, 0.8] + [0.8 + 0.03 * step for step in range(1, 10)]


def straight(current, dark=0.4):
    return dark + GAIN * current


def knee(current, bend, start=405e-9):
    """Straight up to start, then a slope changed by bend (V/A)."""
    return straight(current) + bend * max(0.0, current - start)


# nonlinearity

def test_straight_line_has_no_nonlinearity():
    held = [straight(current) for current in CURRENTS]
    assert linearity.inl_pct(CURRENTS, held, CINT, TINT) == pytest.approx(0.0, abs=1e-9)


# The bumps below sum to zero and have no first moment over 0 to 400 nA, so the best-fit
# line is the straight one and the worst bump, 7 mV, is the nonlinearity.
BUMPS = [3e-3, -1e-3, -7e-3, 5e-3, 0.0]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("reverse", [False, True])
def test_bumps_give_known_nonlinearity(sign, reverse):
    currents = [step * 100e-9 for step in range(5)]
    bumps = BUMPS[::-1] if reverse else BUMPS
    held = [straight(current) + sign * bump for current, bump in zip(currents, bumps)]
    assert linearity.inl_pct(currents, held, CINT, TINT) == pytest.approx(100 * 7e-3 / 0.8)
    slope, offset, _, _ = linearity.fit_line(currents, held, CINT, TINT)
    assert slope == pytest.approx(GAIN)
    assert offset == pytest.approx(0.4)


def test_worst_point_may_come_first_or_last():
    currents = [step * 100e-9 for step in range(5)]
    held = [straight(current) + bump for current, bump in zip(currents, BUMPS)]
    order = [2, 0, 4, 1, 3]
    assert linearity.inl_pct([currents[i] for i in order], [held[i] for i in order], CINT, TINT) == \
        pytest.approx(linearity.inl_pct(currents, held, CINT, TINT))


def test_fit_takes_points_by_current_and_cint():
    # held values far outside 0.4 to 1.2 V still enter the fit when their current places them inside
    held = [straight(current) for current in CURRENTS]
    held[0] -= 0.5e-3
    held[8] += 60e-3
    _, _, x, _ = linearity.fit_line(CURRENTS, held, CINT, TINT)
    assert sorted(x) == pytest.approx(CURRENTS[:9])
    # a larger Cint places more of the sweep inside the range
    _, _, x, _ = linearity.fit_line(CURRENTS, held, 1.3 * CINT, TINT)
    assert len(x) == 11


def test_point_placed_at_full_scale_stays_in_the_fit():
    currents = [0, 200e-9, 400e-9 * (1 + 1e-4), 420e-9]
    _, _, x, _ = linearity.fit_line(currents, [straight(i) for i in currents], CINT, TINT)
    assert len(x) == 3


# swing

@pytest.mark.parametrize("bend, expected", [(-0.05e6, 0.966), (0.05e6, 0.974)])
def test_swing_edge_is_interpolated(bend, expected):
    # The deviation grows by 2.5 mV for each 50 nA beyond 405 nA and reaches 4 mV at 485 nA,
    # where the held output is 0.4 + 0.97 V less or more 4 mV.
    held = [knee(current, bend) for current in CURRENTS]
    result = linearity.swing(CURRENTS, held, CINT, TINT)
    assert not result.lower_bound
    assert result.volts == pytest.approx(expected, abs=1e-9)
    assert result.edge_v == pytest.approx(0.4 + expected, abs=1e-9)


def test_swing_does_not_depend_on_the_order_of_points():
    held = [knee(current, -0.05e6) for current in CURRENTS]
    order = list(reversed(range(len(CURRENTS))))
    shuffled = linearity.swing([CURRENTS[i] for i in order], [held[i] for i in order], CINT, TINT)
    assert shuffled.volts == pytest.approx(linearity.swing(CURRENTS, held, CINT, TINT).volts)


def test_swing_stops_at_the_first_point_outside():
    # a point at 500 nA is back on the line, but the span already ended before it
    held = [knee(current, -0.05e6) for current in CURRENTS]
    held[CURRENTS.index(500e-9)] = straight(500e-9)
    held[CURRENTS.index(450e-9)] = straight(450e-9) - 10e-3
    result = linearity.swing(CURRENTS, held, CINT, TINT)
    fraction = 4 / 10
    edge = straight(400e-9) + fraction * (held[CURRENTS.index(450e-9)] - straight(400e-9))
    assert result.volts == pytest.approx(edge - 0.4, abs=1e-9)


def test_swing_keeps_a_point_inside_above_a_falling_edge():
    # the first point outside is clamped below the last one inside
    held = [straight(current) for current in CURRENTS]
    held[CURRENTS.index(500e-9)] = straight(400e-9) - 50e-3
    held[CURRENTS.index(550e-9)] = held[CURRENTS.index(600e-9)] = straight(400e-9) - 50e-3
    result = linearity.swing(CURRENTS, held, CINT, TINT)
    assert result.volts == pytest.approx(GAIN * 450e-9)
    # the deviation falls from 0 to -250 mV, so the edge lies 4/250 of the way down
    assert result.edge_v == pytest.approx(straight(450e-9) + 4 / 250 * (straight(400e-9) - 50e-3 - straight(450e-9)))


def test_no_point_outside_gives_a_lower_bound():
    held = [straight(current) for current in CURRENTS]
    result = linearity.swing(CURRENTS, held, CINT, TINT)
    assert result.lower_bound
    assert result.volts == pytest.approx(GAIN * 600e-9)


def test_offset_dark_point_gives_no_swing():
    held = [straight(current) for current in CURRENTS]
    held[0] += 10e-3
    result = linearity.swing(CURRENTS, held, CINT, TINT)
    assert result.volts == 0.0
    assert not result.lower_bound


@pytest.mark.parametrize("currents, held, message", [
    ([0, 1e-9], [0.4, 0.41], "at least 3"),
    ([10e-9, 100e-9, 200e-9, 300e-9], [0.42, 0.6, 0.8, 1.0], "dark point"),
    ([0, 100e-9, 100e-9, 200e-9], [0.4, 0.6, 0.6, 0.8], "repeated"),
    ([0, 100e-9, 200e-9], [0.4, 0.6], "currents for"),
    ([0, 100e-9, 200e-9], [0.4, float("nan"), 0.8], "non-finite"),
    ([0, -100e-9, 200e-9], [0.4, 0.2, 0.8], "negative"),
])
def test_bad_points_fail(currents, held, message):
    for function in (linearity.inl_pct, linearity.swing):
        with pytest.raises(MeasurementError, match=message):
            function(currents, held, CINT, TINT)


def test_missing_cint_fails():
    held = [straight(current) for current in CURRENTS]
    with pytest.raises(MeasurementError):
        linearity.inl_pct(CURRENTS, held, 0.0, TINT)


# whole run

def sweep_run(cint=3.3e-12, clip=1.40, gain=1.0):
    currents = [rise * cint / TINT for rise in RISES]
    levels = [min(0.4 + gain * rise, clip) for rise in RISES]
    return linearity_run(levels, currents, cint, vdd=1.62, step=20e-9), currents


def test_run_gives_currents_cint_and_figures():
    data, currents = sweep_run()
    points = linearity.sweep(data, {"tint": TINT}, 1.62)
    assert points.cint == pytest.approx(3.3e-12, rel=1e-6)
    assert points.currents == pytest.approx(currents, rel=1e-6, abs=1e-15)
    figures = linearity.measure(data, {"tint": TINT}, 1.62)
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-6)
    # 1.38 V is the last point inside, 1.41 V clips to 1.40 V, 10 mV below the line
    assert figures["swing_v"] == pytest.approx(0.988, abs=1e-6)
    assert figures["swing_lower_bound"] == 0
    assert figures["dark_v"] == pytest.approx(0.4, abs=1e-6)
    assert figures["cint_pf"] == pytest.approx(3.3, rel=1e-6)


def test_run_without_a_clip_reports_a_lower_bound():
    data, _ = sweep_run(clip=2.0)
    figures = linearity.measure(data, {"tint": TINT}, 1.62)
    assert figures["swing_lower_bound"] == 1
    assert figures["swing_v"] == pytest.approx(RISES[-1], abs=1e-6)


def test_gain_far_from_cint_fails():
    data, _ = sweep_run(gain=0.5)
    with pytest.raises(MeasurementError, match="misplaced"):
        linearity.measure(data, {"tint": TINT}, 1.62)


def test_lane_current_that_moves_during_its_slot_fails():
    data, _ = sweep_run()
    time = data["time"]
    data["i(vpd2)"] = np.where((time > 60e-6) & (time < 61e-6), 0.0, data["i(vpd2)"])
    with pytest.raises(MeasurementError, match="lane 2 current"):
        linearity.measure(data, {"tint": TINT}, 1.62)


def test_unsteady_probe_fails():
    data, _ = sweep_run()
    data["i(vprobe_sum)"] = data["i(vprobe_sum)"] * (1 + 0.01 * np.sin(data["time"] * 1e6))
    with pytest.raises(MeasurementError, match="probe current"):
        linearity.measure(data, {"tint": TINT}, 1.62)


def test_short_run_fails():
    currents = [rise * 3.3e-12 / TINT for rise in RISES[:16]]
    data = linearity_run([0.4 + rise for rise in RISES[:16]], currents, 3.3e-12, vdd=1.62, step=20e-9)
    with pytest.raises(MeasurementError, match="frames"):
        linearity.measure(data, {"tint": TINT}, 1.62)


def write_run(folder, data):
    write_table(str(folder / "channel.txt"), data)
    write_deck(str(folder / "run.sp"), {"tint": "7u"})
    return ["--dir", str(folder), "--vdd", "1.62"]


def test_main_prints_the_figures(tmp_path, capsys):
    data, _ = sweep_run()
    assert linearity.main(write_run(tmp_path, data)) == 0
    printed = capsys.readouterr().out
    assert "swing_v = 0.988" in printed
    assert "swing_lower_bound = 0" in printed
    assert printed.count("# point") == 20


@pytest.mark.parametrize("damage", ["channel", "deck", "column", "garbled", "tint"])
def test_damaged_run_fails(tmp_path, capsys, damage):
    data, _ = sweep_run()
    arguments = write_run(tmp_path, data)
    if damage == "channel":
        (tmp_path / "channel.txt").unlink()
    elif damage == "deck":
        (tmp_path / "run.sp").unlink()
    elif damage == "column":
        text = (tmp_path / "channel.txt").read_text()
        (tmp_path / "channel.txt").write_text(text.replace("i(vpd3)", "i(vpd9)", 1))
    elif damage == "garbled":
        lines = (tmp_path / "channel.txt").read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        (tmp_path / "channel.txt").write_text("\n".join(lines) + "\n")
    elif damage == "tint":
        write_deck(str(tmp_path / "run.sp"), {"vtest_v": "1.0"})
    assert linearity.main(arguments) == 1
    captured = capsys.readouterr()
    assert "error:" in captured.err
    assert "inl_pct" not in captured.out
