import pytest

import steps
from readings import MeasurementError
from synthetic import channel_run, write_deck, write_table

PARAMS = {"ilane0": "100n", "ilane1": "200n", "ilane2": "300n", "ilane3": "400n",
          "tint": "7u", "cint": "3.5p"}


def run(tmp_path, levels, params=PARAMS, capsys=None):
    write_table(str(tmp_path / "channel.txt"), channel_run(levels))
    write_deck(str(tmp_path / "run.sp"), params)
    return steps.main(steps.measure, ["--dir", str(tmp_path), "--vdd", "1.8"])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_ideal_channel_has_no_gain_error(tmp_path, capsys):
    assert run(tmp_path, [0.4] * 4 + [0.6, 0.8, 1.0, 1.2]) == 0
    result = figures(capsys.readouterr().out)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["idd_ua"] == pytest.approx(100.0, rel=1e-3)


def test_half_gain_reads_minus_fifty_percent(tmp_path, capsys):
    assert run(tmp_path, [0.4] * 4 + [0.5, 0.6, 0.7, 0.8]) == 0
    assert figures(capsys.readouterr().out)["gain_error_pct"] == pytest.approx(-50.0, abs=0.01)


def test_worst_lane_in_both_orders(tmp_path, capsys):
    # lane 0 two percent high and lane 3 one percent low, then the other way round
    assert run(tmp_path, [0.4] * 4 + [0.604, 0.8, 1.0, 1.192]) == 0
    assert figures(capsys.readouterr().out)["gain_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert run(tmp_path, [0.4] * 4 + [0.602, 0.8, 1.0, 1.184]) == 0
    assert figures(capsys.readouterr().out)["gain_error_pct"] == pytest.approx(-2.0, abs=0.01)


def test_falling_output_gives_negative_error(tmp_path, capsys):
    assert run(tmp_path, [0.4] * 4 + [0.2, 0.0, -0.2, -0.4]) == 0
    assert figures(capsys.readouterr().out)["gain_error_pct"] == pytest.approx(-200.0, abs=0.01)


def test_missing_param_fails(tmp_path):
    params = dict(PARAMS)
    del params["ilane2"]
    assert run(tmp_path, [0.4] * 8, params) == 1


def test_missing_data_fails(tmp_path):
    write_deck(str(tmp_path / "run.sp"), PARAMS)
    assert steps.main(steps.measure, ["--dir", str(tmp_path), "--vdd", "1.8"]) == 1


def test_one_frame_is_not_enough(tmp_path):
    assert run(tmp_path, [0.4] * 4) == 1
