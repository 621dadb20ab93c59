"""Integration nonlinearity and linear swing from a sweep of lane currents set from the measured Cint."""

import os
import sys
from dataclasses import dataclass

import numpy as np

from readings import (COLUMNS, MeasurementError, deck_params, frames, held_readings, need, read_table,
                      report, run_inputs)

LOW = 0.4
HIGH = 1.2
FULL_SCALE = 0.8
SWING_TOLERANCE = 4e-3

# a point placed at exactly 1.2 V stays in the fit despite rounding of its current and of Cint
FIT_MARGIN = 5e-3

FRAMES = 5
SLOT = 8e-6

# valid rises three clock cycles into the slot after the one that a reading closes
VALID_DELAY = 1.5e-6
LANE_CURRENTS = tuple(f"i(vpd{lane})" for lane in range(4))
PROBE_CURRENT = "i(vprobe_sum)"
PROBE_RAMP = "probe_out"
TABLE_COLUMNS = COLUMNS + LANE_CURRENTS + (PROBE_CURRENT, PROBE_RAMP)

# the probe current is read after the supply ramp, since uic starts it with a spike
PROBE_START = 2e-6

STEADY = 1e-3
STEADY_FLOOR = 10e-12
GAIN_AGREEMENT = 0.05


@dataclass
class Swing:
    volts: float
    edge_v: float
    lower_bound: bool


@dataclass
class Sweep:
    currents: list
    held: list
    cint: float
    tint: float


def nominal_rise(currents, cint, tint):
    """Held-output rise that each current gives at the measured Cint."""
    if not (cint > 0 and tint > 0):
        raise MeasurementError(f"no nominal rise from Cint {cint} F and tint {tint} s")
    return np.asarray(currents, dtype=float) * tint / cint


def _points(currents, held):
    x = np.asarray(currents, dtype=float)
    y = np.asarray(held, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError(f"{x.size} currents for {y.size} held values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("non-finite current or held value")
    if np.any(x < 0):
        raise MeasurementError("negative lane current")
    if len(np.unique(x)) != len(x):
        raise MeasurementError("repeated lane currents")
    return x, y


def fit_line(currents, held, cint, tint):
    """Best-fit line through the points that Cint places from the dark level to full scale."""
    x, y = _points(currents, held)
    inside = nominal_rise(x, cint, tint) <= FULL_SCALE * (1 + FIT_MARGIN)
    if not np.any(x == 0):
        raise MeasurementError("the sweep needs a dark point")
    if inside.sum() < 3:
        raise MeasurementError(f"{inside.sum()} points inside {LOW} to {HIGH} V, at least 3 needed")
    slope, offset = np.polyfit(x[inside], y[inside], 1)
    return slope, offset, x[inside], y[inside]


def inl_pct(currents, held, cint, tint):
    slope, offset, x, y = fit_line(currents, held, cint, tint)
    return 100.0 * float(np.max(np.abs(y - (slope * x + offset)))) / FULL_SCALE


def swing(currents, held, cint, tint):
    """Span from the dark level to where the held output leaves the fitted line by the tolerance.

    The edge is interpolated on the signed deviation between the last point inside and the
    first point outside. With no point outside, the span to the top point is returned as a
    lower bound.
    """
    slope, offset, _, _ = fit_line(currents, held, cint, tint)
    x, y = _points(currents, held)
    order = np.argsort(x)
    x, y = x[order], y[order]
    deviation = y - (slope * x + offset)
    outside = np.nonzero(np.abs(deviation) > SWING_TOLERANCE)[0]
    if len(outside) == 0:
        return Swing(float(y[-1] - y[0]), float(y[-1]), True)
    first = outside[0]
    if first == 0:
        return Swing(0.0, float(y[0]), False)
    last = first - 1
    target = np.copysign(SWING_TOLERANCE, deviation[first])
    fraction = (target - deviation[last]) / (deviation[first] - deviation[last])
    edge = y[last] + fraction * (y[first] - y[last])

    # past the top of the range the held output can fall while the deviation grows, so the span is
    # also held to the highest point inside
    top = max(edge, float(np.max(y[:first])))
    return Swing(float(top - y[0]), float(edge), False)


def probe_capacitance(data):
    """Cint of the spare array, from its summing-node current under the output-plate ramp."""
    time = data["time"]
    window = time >= PROBE_START
    if window.sum() < 10:
        raise MeasurementError("no probe samples after the supply ramp")
    slope = np.polyfit(time[window], data[PROBE_RAMP][window], 1)[0]
    current = data[PROBE_CURRENT][window]
    if not slope > 0:
        raise MeasurementError(f"probe ramp slope {slope:.3e} V/s")
    mean = float(np.mean(current))
    if np.ptp(current) > STEADY * abs(mean):
        raise MeasurementError(f"probe current moves by {np.ptp(current):.3e} A around {mean:.3e} A")
    cint = mean / slope
    if not 1e-12 < cint < 10e-12:
        raise MeasurementError(f"probe Cint {cint:.3e} F out of range")
    return cint


def lane_currents(data, readings):
    """Mean photocurrent of each reading's lane over the slot that the reading closes."""
    time = data["time"]
    currents = []
    for reading in readings:
        end = reading.start - VALID_DELAY
        window = (time >= end - SLOT) & (time <= end)
        if window.sum() < 2:
            raise MeasurementError(f"no lane current samples before the reading at {reading.start:.3e} s")
        current = data[LANE_CURRENTS[reading.lane]][window]
        mean = float(np.mean(current))
        if np.ptp(current) > STEADY * abs(mean) + STEADY_FLOOR:
            raise MeasurementError(f"lane {reading.lane} current changes during the slot before "
                                   f"the reading at {reading.start:.3e} s")
        currents.append(mean if abs(mean) > STEADY_FLOOR else 0.0)
    return currents


def sweep(data, params, vdd):
    (tint,) = need(params, "tint")
    cint = probe_capacitance(data)
    readings = [reading for group in frames(held_readings(data, vdd), FRAMES) for reading in group]
    return Sweep(lane_currents(data, readings), [reading.value for reading in readings], cint, tint)


def measure(data, params, vdd):
    return figures(sweep(data, params, vdd))


def figures(points):
    slope, _, _, _ = fit_line(points.currents, points.held, points.cint, points.tint)
    gain = slope * points.cint / points.tint
    if abs(gain - 1) > GAIN_AGREEMENT:
        raise MeasurementError(f"held rise is {gain:.3f} times I*tint/Cint, so the points are misplaced")
    result = swing(points.currents, points.held, points.cint, points.tint)
    return {
        "inl_pct": inl_pct(points.currents, points.held, points.cint, points.tint),
        "swing_v": result.volts,
        "swing_lower_bound": float(result.lower_bound),
        "edge_v": result.edge_v,
        "dark_v": points.held[points.currents.index(0.0)],
        "top_v": max(points.held),
        "cint_pf": 1e12 * points.cint,
        "gain": gain,
    }


def point_table(points):
    slope, offset, _, _ = fit_line(points.currents, points.held, points.cint, points.tint)
    rises = nominal_rise(points.currents, points.cint, points.tint)
    lines = []
    for number in np.argsort(points.currents):
        current, held = points.currents[number], points.held[number]
        deviation = held - (slope * current + offset)
        lines.append(f"# point {number}: {1e9 * current:8.3f} nA, nominal {LOW + rises[number]:.4f} V, "
                     f"held {held:.5f} V, {1e3 * deviation:+8.3f} mV from the line")
    return lines


def load(folder, vdd):
    data = read_table(os.path.join(folder, "channel.txt"), TABLE_COLUMNS)
    return sweep(data, deck_params(os.path.join(folder, "run.sp")), vdd)


def main(argv=None):
    try:
        folder, vdd = run_inputs(argv if argv is not None else sys.argv[1:])
        points = load(folder, vdd)
        results = figures(points)
        lines = point_table(points)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if results["swing_lower_bound"]:
        print("# no point leaves the line by 4 mV, so swing_v is a lower bound at the top point")
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
