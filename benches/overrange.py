"""Readings of lanes above full scale, each against that of the next smaller current."""

import math
import re
import sys

from readings import MeasurementError, frames, held_readings, main

FULL_SCALE = 400e-9
POINT = re.compile(r"ipoint(\d+)$")

# frame 0 only sets up the read bus, and the points start at lane 0 of frame 1
FIRST_FRAME = 1


def point_currents(params):
    """Lane currents of the deck's ipoint0 to ipointN, in deck order."""
    numbered = {}
    for name, value in params.items():
        match = POINT.match(name)
        if match:
            numbered[int(match.group(1))] = value
    if not numbered:
        raise MeasurementError("deck lacks .param ipoint0 and on")
    if sorted(numbered) != list(range(len(numbered))):
        raise MeasurementError(f"deck numbers its points {sorted(numbered)}")
    currents = [numbered[number] for number in range(len(numbered))]
    if not all(math.isfinite(current) and current > 0 for current in currents):
        raise MeasurementError(f"lane currents {currents} must be positive")
    if len(set(currents)) != len(currents):
        raise MeasurementError("repeated lane currents")
    return currents


def point_readings(data, vdd, count):
    grouped = frames(held_readings(data, vdd), FIRST_FRAME + math.ceil(count / 4), partial=True)
    found = [reading for group in grouped[FIRST_FRAME:] for reading in group]
    if len(found) < count:
        raise MeasurementError(f"{len(found)} readings for {count} points")
    return [reading.value for reading in found[:count]]


def is_current(current, target):
    return math.isclose(current, target, rel_tol=1e-6)


def figures(currents, held):
    """Worst fall between neighbouring currents and the margin of the top points over full scale."""
    points = sorted(zip(currents, held))
    full = [value for current, value in points if is_current(current, FULL_SCALE)]
    if not full:
        raise MeasurementError(f"no point at full scale ({FULL_SCALE:.3g} A)")
    high = [value for current, value in points
            if current >= 2 * FULL_SCALE or is_current(current, 2 * FULL_SCALE)]
    if not high:
        raise MeasurementError(f"no point at or above twice full scale ({2 * FULL_SCALE:.3g} A)")
    values = [value for _, value in points]
    fall = max(lower - upper for lower, upper in zip(values, values[1:]))
    result = {
        "fall_mv": 1e3 * fall,
        "margin_v": min(high) - full[0],
        "full_scale_v": full[0],
        "top_v": values[-1],
    }
    for current, value in points:
        result[f"held_{current * 1e9:g}na_v".replace(".", "p")] = value
    return result


def measure(data, params, vdd):
    currents = point_currents(params)
    return figures(currents, point_readings(data, vdd, len(currents)))


if __name__ == "__main__":
    sys.exit(main(measure))
