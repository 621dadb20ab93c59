import pytest

import overload
import readout
import testmode
from readings import MeasurementError, held_readings
from synthetic import channel_run

DARK = [0.4] * 4


def frames_of(*frames):
    return [level for frame in frames for level in frame]


def test_residue_of_lane_one():
    levels = frames_of(DARK, [1.2, 0.4007, 0.4, 0.4], [1.2, 0.3998, 1.2, 1.2], [1.2])
    result = readout.measure(channel_run(levels), {}, 1.8)
    assert result["residue_mv"] == pytest.approx(0.7, abs=1e-3)
    assert result["residue_signed_mv"] == pytest.approx(0.7, abs=1e-3)
    assert result["residue_others_full_mv"] == pytest.approx(-0.2, abs=1e-3)


def test_residue_picks_the_larger_in_both_orders():
    first = frames_of(DARK, [1.2, 0.4003, 0.4, 0.4], [1.2, 0.3990, 1.2, 1.2], [1.2])
    second = frames_of(DARK, [1.2, 0.3990, 0.4, 0.4], [1.2, 0.4003, 1.2, 1.2], [1.2])
    for levels in (first, second):
        assert readout.measure(channel_run(levels), {}, 1.8)["residue_mv"] == pytest.approx(1.0, abs=1e-3)


def test_history_of_a_full_scale_lane():
    levels = frames_of(DARK, [1.2, 0.4, 0.4, 0.4], [1.2, 0.4, 1.2, 1.2], [1.2015])
    assert readout.measure(channel_run(levels), {}, 1.8)["history_mv"] == pytest.approx(1.5, abs=1e-3)


def test_settle_of_the_slowest_read():
    levels = frames_of(DARK, [1.2, 0.4, 0.4, 0.4], [1.2, 0.4, 1.2, 1.2], [1.2])
    fast = readout.measure(channel_run(levels, settle_tau=100e-9, step=5e-9), {}, 1.8)["settle_us"]
    slow = readout.measure(channel_run(levels, settle_tau=300e-9, step=5e-9), {}, 1.8)["settle_us"]
    assert slow == pytest.approx(3 * fast, rel=0.05)


def test_missing_frame_fails():
    with pytest.raises(MeasurementError):
        readout.measure(channel_run(frames_of(DARK, DARK)), {}, 1.8)


def test_overload_worst_in_both_orders():
    first = frames_of(DARK, [1.7, 0.4002, 0.4, 0.3995], [0.4001])
    second = frames_of(DARK, [1.7, 0.3995, 0.4, 0.4002], [0.4001])
    for levels in (first, second):
        result = overload.measure(channel_run(levels), {}, 1.8)
        assert result["overload_residue_mv"] == pytest.approx(0.5, abs=1e-3)
        assert result["overload_signed_mv"] == pytest.approx(-0.5, abs=1e-3)


def test_overload_recovery_of_the_loaded_lane():
    levels = frames_of(DARK, [1.7, 0.4, 0.4, 0.4], [0.4030])
    assert overload.measure(channel_run(levels), {}, 1.8)["overload_residue_mv"] == pytest.approx(3.0, abs=1e-3)


def test_testmode_exact_step():
    levels = frames_of(DARK, [0.5] * 4)
    data = channel_run(levels, tests=[0] * 4 + [1] * 4)
    result = testmode.measure(data, {"vtest_v": 1.0}, 1.8)
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_testmode_worst_lane_and_sign_in_both_orders():
    flags = [0] * 4 + [1] * 4
    high_first = channel_run(frames_of(DARK, [0.501, 0.5, 0.5, 0.4995]), tests=flags)
    low_first = channel_run(frames_of(DARK, [0.4985, 0.5, 0.5, 0.5005]), tests=flags)
    assert testmode.measure(high_first, {"vtest_v": 1.0}, 1.8)["error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert testmode.measure(low_first, {"vtest_v": 1.0}, 1.8)["error_pct"] == pytest.approx(-1.5, abs=1e-3)


def test_testmode_factor_two():
    data = channel_run(frames_of(DARK, [0.6] * 4), tests=[0] * 4 + [1] * 4)
    assert testmode.measure(data, {"vtest_v": 1.0}, 1.8)["error_pct"] == pytest.approx(100.0, abs=1e-3)


def test_testmode_needs_test_flags():
    data = channel_run(frames_of(DARK, [0.5] * 4))
    with pytest.raises(MeasurementError):
        testmode.measure(data, {"vtest_v": 1.0}, 1.8)


def test_testmode_needs_the_step_voltage():
    data = channel_run(frames_of(DARK, [0.5] * 4), tests=[0] * 4 + [1] * 4)
    with pytest.raises(MeasurementError):
        testmode.measure(data, {}, 1.8)
