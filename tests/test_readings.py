import math

import numpy as np
import pytest

import readings
from synthetic import SLOT, channel_run, write_table


def test_readings_follow_valid_windows():
    levels = [0.4, 0.6, 0.8, 1.0, 1.2, 0.5, 0.7, 0.9]
    data = channel_run(levels)
    found = readings.held_readings(data, 1.8)
    assert [reading.lane for reading in found] == [0, 1, 2, 3] * 2
    assert [reading.value for reading in found] == pytest.approx(levels, abs=1e-6)


def test_lane_bits_are_not_swapped():
    data = channel_run([0.4, 0.5, 0.6, 0.7])
    lanes = [reading.lane for reading in readings.held_readings(data, 1.8)]
    assert lanes == [0, 1, 2, 3]


def test_frames_rejects_a_misordered_frame():
    data = channel_run([0.4] * 4)
    found = readings.held_readings(data, 1.8)
    found[1], found[2] = found[2], found[1]
    with pytest.raises(readings.MeasurementError):
        readings.frames(found, 1)


def test_frames_needs_enough_readings():
    found = readings.held_readings(channel_run([0.4] * 4), 1.8)
    with pytest.raises(readings.MeasurementError):
        readings.frames(found, 2)


def test_settle_time_of_an_exponential():
    tau = 200e-9
    data = channel_run([1.2, 0.4, 0.4, 0.4], settle_tau=tau, step=2e-9)
    found = readings.held_readings(data, 1.8)
    # the 0.8 V fall from lane 0 to lane 1 settles to 0.5 mV in tau*ln(1600)
    settle = readings.worst_settle(data, found, 1.8)
    assert settle == pytest.approx(tau * math.log(0.8 / 0.5e-3), rel=0.02)


def test_settle_time_picks_the_slowest_read_in_both_orders():
    slow = channel_run([0.4, 1.2, 0.4, 1.2], settle_tau=300e-9, step=2e-9)
    fast = channel_run([0.4, 0.45, 0.4, 0.45], settle_tau=300e-9, step=2e-9)
    assert readings.worst_settle(slow, readings.held_readings(slow, 1.8), 1.8) > \
        readings.worst_settle(fast, readings.held_readings(fast, 1.8), 1.8)


def test_mean_current_sign_and_value():
    data = channel_run([0.4] * 4, current=150e-6)
    assert readings.mean_current(data, 12e-6, 12e-6 + 4 * SLOT) == pytest.approx(150e-6)


def test_worst_signed_keeps_sign_in_both_orders():
    assert readings.worst_signed([0.5, -2.0, 1.0]) == -2.0
    assert readings.worst_signed([-2.0, 0.5, 3.0]) == 3.0
    with pytest.raises(readings.MeasurementError):
        readings.worst_signed([])


def test_no_valid_window_fails():
    data = channel_run([0.4] * 4)
    data["valid"] = np.zeros_like(data["valid"])
    with pytest.raises(readings.MeasurementError):
        readings.held_readings(data, 1.8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(readings.MeasurementError):
        readings.read_table(str(tmp_path / "none.txt"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "channel.txt"
    write_table(str(path), channel_run([0.4] * 4))
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(readings.MeasurementError):
        readings.read_table(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "channel.txt"
    columns = channel_run([0.4] * 4)
    write_table(str(path), columns)
    text = path.read_text().replace("valid", "other", 1)
    path.write_text(text)
    with pytest.raises(readings.MeasurementError):
        readings.read_table(str(path))


def test_deck_params_scale_suffixes(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("title\n.param ilane0=100n tint=7u cint=3.5p\n.param vtest_v=1.0 big=2meg\n")
    params = readings.deck_params(str(path))
    assert params["ilane0"] == pytest.approx(100e-9)
    assert params["tint"] == pytest.approx(7e-6)
    assert params["cint"] == pytest.approx(3.5e-12)
    assert params["vtest_v"] == 1.0
    assert params["big"] == 2e6
