import numpy as np
import pytest

import linearity
from readings import MeasurementError

CURRENTS = [0, 60e-9, 120e-9, 200e-9, 280e-9, 340e-9, 380e-9, 410e-9, 440e-9, 460e-9, 480e-9, 500e-9]


def straight(current, gain=2e6, dark=0.4):
    return dark + gain * current


def test_straight_line_is_linear():
    held = [straight(i) for i in CURRENTS]
    assert linearity.inl_pct(CURRENTS, held) == pytest.approx(0.0, abs=1e-9)
    # every point lies on the line, so the swing reaches the top point
    assert linearity.swing(CURRENTS, held) == pytest.approx(1.0, abs=1e-9)


def test_bow_gives_known_inl():
    # a parabola of 8 mV peak across 0 to 400 nA: best-fit residual is half the bow
    held = [straight(i) + 8e-3 * (1 - ((i - 200e-9) / 200e-9) ** 2) for i in CURRENTS]
    inside = [(i, h) for i, h in zip(CURRENTS, held) if 0.4 <= h <= 1.2]
    x, y = np.array(inside).T
    fit = np.polyval(np.polyfit(x, y, 1), x)
    expected = 100 * np.max(np.abs(y - fit)) / 0.8
    assert linearity.inl_pct(CURRENTS, held) == pytest.approx(expected)
    assert 0.3 < expected < 1.0


def test_clipping_sets_the_swing():
    # the output clips at 1.25 V: swing ends between 1.2 V and the clip
    held = [min(straight(i), 1.25) for i in CURRENTS]
    result = linearity.swing(CURRENTS, held)
    assert 0.8 <= result <= 0.85
    unclipped = [straight(i) for i in CURRENTS]
    assert linearity.swing(CURRENTS, unclipped) > result


def test_points_out_of_order_give_the_same_answer():
    held = [min(straight(i), 1.25) for i in CURRENTS]
    order = list(reversed(range(len(CURRENTS))))
    assert linearity.swing([CURRENTS[i] for i in order], [held[i] for i in order]) == \
        pytest.approx(linearity.swing(CURRENTS, held))


def test_offset_dark_point_gives_no_swing():
    held = [straight(i) for i in CURRENTS]
    held[0] += 10e-3
    assert linearity.swing(CURRENTS, held) == 0.0


def test_too_few_points_fail():
    with pytest.raises(MeasurementError):
        linearity.inl_pct([0, 1e-9], [0.4, 0.41])


def test_no_dark_point_fails():
    currents = [i + 10e-9 for i in CURRENTS]
    with pytest.raises(MeasurementError):
        linearity.swing(currents, [straight(i) for i in currents])
