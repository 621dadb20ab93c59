import numpy as np
import pytest

import overrange
from readings import MeasurementError, main
from synthetic import channel_run, write_deck, write_table

CURRENTS = ["0.36u", "0.40u", "0.44u", "0.48u", "0.52u", "0.60u",
            "0.80u", "1.0u", "1.6u", "2.4u", "3.2u", "4.0u"]
PARAMS = {f"ipoint{number}": float(text[:-1]) * 1e-6 for number, text in enumerate(CURRENTS)}

# held output of each point, rising by at least 10 mV a step
RISING = [1.12, 1.20, 1.28, 1.36, 1.40, 1.41, 1.42, 1.43, 1.44, 1.45, 1.46, 1.47]
WARM = [1.12] * 4


def run(levels, **options):
    return channel_run(WARM + list(levels), **options)


def planted(changes):
    levels = list(RISING)
    for number, value in changes.items():
        levels[number] = value
    return levels


def test_rising_sweep():
    result = overrange.measure(run(RISING), PARAMS, 1.8)
    assert result["fall_mv"] == pytest.approx(-10.0, abs=0.01)
    assert result["margin_v"] == pytest.approx(0.22, abs=1e-5)
    assert result["full_scale_v"] == pytest.approx(1.20, abs=1e-5)
    assert result["top_v"] == pytest.approx(1.47, abs=1e-5)
    assert result["held_4000na_v"] == pytest.approx(1.47, abs=1e-5)


def test_fall_at_a_known_place():
    # 0.60 uA reads 5 mV below 0.52 uA
    result = overrange.measure(run(planted({5: 1.395})), PARAMS, 1.8)
    assert result["fall_mv"] == pytest.approx(5.0, abs=0.01)


def test_worst_fall_in_both_orders():
    low_first = planted({5: 1.395, 11: 1.458})
    high_first = planted({5: 1.398, 11: 1.455})
    for levels in (low_first, high_first):
        assert overrange.measure(run(levels), PARAMS, 1.8)["fall_mv"] == pytest.approx(5.0, abs=0.01)


def test_fall_found_in_deck_order_of_any_kind():
    # points listed out of current order are still compared with the next smaller current
    params = dict(PARAMS, ipoint4=PARAMS["ipoint5"], ipoint5=PARAMS["ipoint4"])
    levels = planted({4: 1.395, 5: 1.40})
    assert overrange.measure(run(levels), params, 1.8)["fall_mv"] == pytest.approx(5.0, abs=0.01)


def test_margin_from_twice_full_scale_up():
    # 0.60 uA is lower still but below twice full scale, and 0.80 uA is the lowest from there up
    levels = planted({5: 1.30, 6: 1.33})
    assert overrange.measure(run(levels), PARAMS, 1.8)["margin_v"] == pytest.approx(0.13, abs=1e-5)


def test_margin_below_full_scale_is_negative():
    levels = planted({9: 1.15})
    assert overrange.measure(run(levels), PARAMS, 1.8)["margin_v"] == pytest.approx(-0.05, abs=1e-5)


def test_whole_run_from_files(tmp_path, capsys):
    write_table(str(tmp_path / "channel.txt"), run(planted({5: 1.395})))
    write_deck(str(tmp_path / "run.sp"), {f"ipoint{number}": text for number, text in enumerate(CURRENTS)})
    assert main(overrange.measure, ["--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert "fall_mv = 5" in capsys.readouterr().out


def test_missing_table_fails(tmp_path):
    write_deck(str(tmp_path / "run.sp"), PARAMS)
    assert main(overrange.measure, ["--dir", str(tmp_path), "--vdd", "1.8"]) == 1


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "channel.txt"
    write_table(str(path), run(RISING))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    write_deck(str(tmp_path / "run.sp"), PARAMS)
    assert main(overrange.measure, ["--dir", str(tmp_path), "--vdd", "1.8"]) == 1


@pytest.mark.parametrize("params", [
    {},
    {name: value for name, value in PARAMS.items() if name != "ipoint3"},
    dict(PARAMS, ipoint1=0.39e-6),
    {name: value for name, value in PARAMS.items() if value < 0.8e-6},
    dict(PARAMS, ipoint2=PARAMS["ipoint3"]),
    dict(PARAMS, ipoint0=0.0),
], ids=["none", "gap", "no_full_scale", "none_at_twice", "repeated", "dark"])
def test_bad_params_fail(params):
    with pytest.raises(MeasurementError):
        overrange.measure(run(RISING), params, 1.8)


def test_missing_frame_fails():
    with pytest.raises(MeasurementError):
        overrange.measure(run(RISING[:8]), PARAMS, 1.8)


def test_lane_out_of_order_fails():
    data = run(RISING)
    data["lane1"] = np.zeros_like(data["lane1"])
    with pytest.raises(MeasurementError):
        overrange.measure(data, PARAMS, 1.8)
