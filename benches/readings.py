"""Held-output readings of a whole-channel transient.

The channel decks write one wrdata table (wr_vecnames, wr_singlescale) with the
columns named in COLUMNS. A reading is one valid window of the sequencer: the
lane and test flag it announces, and the mean of OUT over the last part of the
window, where the output has settled.
"""

import math
import os
import re
from dataclasses import dataclass

import numpy as np

COLUMNS = ("time", "out", "valid", "lane0", "lane1", "test",
           "rd0", "rd1", "rd2", "rd3", "i(vsupply)")

# settle window at the end of each valid window
AVERAGE_SECONDS = 0.5e-6

SETTLE_TOLERANCE = 0.5e-3


class MeasurementError(Exception):
    pass


@dataclass
class Reading:
    lane: int
    test: bool
    start: float
    end: float
    value: float


def read_table(path, columns=COLUMNS):
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unparsed line") from None
            if len(values) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(values)} fields, header has {len(header)}")
            rows.append(values)
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: missing columns {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")
    time = table[:, header.index("time")]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in columns}


def deck_params(path):
    """Numeric .param values of a deck, with SPICE scale suffixes."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    params = {}
    pattern = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.e]+)(meg|[fpnumkg])?\s*$", re.I)
    with open(path) as handle:
        for line in handle:
            if not line.lower().startswith(".param"):
                continue
            for item in re.split(r"\s+(?=[a-z_][a-z0-9_]*\s*=)", line[6:].strip(), flags=re.I):
                match = pattern.match(item)
                if match:
                    number = float(match.group(2))
                    suffix = (match.group(3) or "").lower()
                    params[match.group(1).lower()] = number * scale.get(suffix, 1.0)
    return params


def need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasurementError(f"deck lacks .param {', '.join(missing)}")
    return [params[name] for name in names]


def edges(time, signal, threshold, rising=True):
    """Times where signal crosses threshold, interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    crossings = []
    for i in index:
        span = signal[i + 1] - signal[i]
        fraction = (threshold - signal[i]) / span if span else 0.0
        crossings.append(time[i] + fraction * (time[i + 1] - time[i]))
    return crossings


def level_at(time, signal, when, threshold):
    return bool(np.interp(when, time, signal) > threshold)


def held_readings(data, vdd):
    if not vdd > 0:
        raise MeasurementError("supply voltage unknown")
    threshold = vdd / 2
    time = data["time"]
    starts = edges(time, data["valid"], threshold, rising=True)
    ends = edges(time, data["valid"], threshold, rising=False)
    readings = []
    for start in starts:
        later = [end for end in ends if end > start]
        if not later:
            break
        end = later[0]
        if end - start < 2 * AVERAGE_SECONDS:
            raise MeasurementError(f"valid window at {start:.3e} s is only {end - start:.3e} s long")
        middle = 0.5 * (start + end)
        lane = (level_at(time, data["lane1"], middle, threshold) << 1) | level_at(time, data["lane0"], middle, threshold)
        test = level_at(time, data["test"], middle, threshold)
        window = (time >= end - AVERAGE_SECONDS) & (time <= end)
        if window.sum() < 2:
            raise MeasurementError(f"too few points in the window ending at {end:.3e} s")
        value = float(np.trapezoid(data["out"][window], time[window]) / (time[window][-1] - time[window][0]))
        readings.append(Reading(lane, test, start, end, value))
    if not readings:
        raise MeasurementError("no valid window in the run")
    return readings


def frames(readings, count, partial=False):
    """Group readings into four-lane frames, lane 0 first.

    At least count frames are needed. Only the first count are returned, unless
    partial is set, which keeps every frame, a partial last one too.
    """
    grouped = [readings[i:i + 4] for i in range(0, len(readings), 4)]
    if not partial:
        grouped = [group for group in grouped if len(group) == 4]
    for number, group in enumerate(grouped):
        lanes = [reading.lane for reading in group]
        if lanes != list(range(len(group))):
            raise MeasurementError(f"frame {number} reads lanes {lanes}")
    if len(grouped) < count:
        raise MeasurementError(f"{len(grouped)} frames, {count} needed")
    return grouped if partial else grouped[:count]


def read_starts(data, vdd):
    """(lane, time) of every rising read-select edge, in time order."""
    starts = []
    for lane in range(4):
        for when in edges(data["time"], data[f"rd{lane}"], vdd / 2, rising=True):
            starts.append((lane, when))
    return sorted(starts, key=lambda item: item[1])


def settle_time(time, out, start, end, final, tolerance=SETTLE_TOLERANCE):
    """Time after start from which out stays within tolerance of final until end."""
    window = (time >= start) & (time <= end)
    if window.sum() < 2:
        raise MeasurementError(f"no samples between {start:.3e} and {end:.3e} s")
    outside = np.nonzero(np.abs(out[window] - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    times = time[window]
    if last + 1 >= len(times):
        return math.inf
    return times[last + 1] - start


def worst_settle(data, readings, vdd):
    """Longest settling time over every read that a reading closes."""
    starts = read_starts(data, vdd)
    worst = None
    for reading in readings:
        opened = [when for lane, when in starts if lane == reading.lane and when < reading.start]
        if not opened:
            continue
        settle = settle_time(data["time"], data["out"], opened[-1], reading.end, reading.value)
        worst = settle if worst is None else max(worst, settle)
    if worst is None:
        raise MeasurementError("no read start precedes a reading")
    return worst


def mean_current(data, start, end):
    time = data["time"]
    window = (time >= start) & (time <= end)
    if window.sum() < 2:
        raise MeasurementError(f"no samples between {start:.3e} and {end:.3e} s")
    current = -data["i(vsupply)"][window]
    return float(np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0]))


def worst_signed(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasurementError("nothing to take the worst of")
    return max(values, key=abs)


def run_inputs(argv):
    """Run folder and supply voltage for a post script."""
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.dir:
        raise MeasurementError("no run folder (SIGNOFF_DIR or --dir)")
    if not args.vdd > 0:
        raise MeasurementError("no supply voltage (SIGNOFF_VDD or --vdd)")
    return args.dir, args.vdd


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure, argv=None):
    import sys
    try:
        folder, vdd = run_inputs(argv if argv is not None else sys.argv[1:])
        data = read_table(os.path.join(folder, "channel.txt"))
        params = deck_params(os.path.join(folder, "run.sp"))
        report(measure(data, params, vdd))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
