"""Integration nonlinearity and linear swing from three frames of twelve lane currents."""

import sys

import numpy as np

from readings import MeasurementError, frames, held_readings, main, need

LOW = 0.4
HIGH = 1.2
FULL_SCALE = 0.8
SWING_TOLERANCE = 4e-3


def fit_line(currents, held):
    inside = [(current, value) for current, value in zip(currents, held) if LOW <= value <= HIGH]
    if len(inside) < 3:
        raise MeasurementError(f"{len(inside)} points inside {LOW} to {HIGH} V, at least 3 needed")
    x, y = np.array(inside).T
    slope, offset = np.polyfit(x, y, 1)
    return slope, offset, x, y


def inl_pct(currents, held):
    slope, offset, x, y = fit_line(currents, held)
    return 100.0 * float(np.max(np.abs(y - (slope * x + offset)))) / FULL_SCALE


def swing(currents, held):
    """Widest span above the dark level whose points lie within the tolerance of the fitted line.

    Where the first point outside lies beyond the last one inside, the span ends where
    the deviation, interpolated between the two, reaches the tolerance.
    """
    slope, offset, _, _ = fit_line(currents, held)
    order = np.argsort(currents)
    x = np.array(currents)[order]
    y = np.array(held)[order]
    if x[0] != 0:
        raise MeasurementError("the sweep needs a dark point")
    deviation = np.abs(y - (slope * x + offset))
    if deviation[0] > SWING_TOLERANCE:
        return 0.0
    top = y[0]
    for i in range(1, len(x)):
        if deviation[i] <= SWING_TOLERANCE:
            top = y[i]
            continue
        fraction = (SWING_TOLERANCE - deviation[i - 1]) / (deviation[i] - deviation[i - 1])
        top = y[i - 1] + fraction * (y[i] - y[i - 1])
        break
    return float(top - y[0])


def measure(data, params, vdd):
    currents = need(params, *[f"ipoint{n}" for n in range(12)])
    grouped = frames(held_readings(data, vdd), 3)
    held = [reading.value for group in grouped for reading in group]
    return {
        "inl_pct": inl_pct(currents, held),
        "swing_v": swing(currents, held),
        "dark_v": held[currents.index(0.0)] if 0.0 in currents else float("nan"),
        "top_v": max(held),
    }


if __name__ == "__main__":
    sys.exit(main(measure))
