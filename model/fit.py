"""Parameters of the real-number model from the block runs' logs."""

import math
import re

import numpy as np

DARK = 0.4
TINT = 7e-6
PHOTODIODE = 1e-12
SUM_WIRE = 18e-15
FIT_CURRENT = 400e-9
SLOT_COLUMNS = ("current", "reset_v", "start_v", "deselect_v", "end_v", "peak_v", "held_start_v", "held_end_v")
DROOP_SECONDS = 11e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


def points(log, tag, width):
    """Rows of numbers echoed as 'tag n1 n2 ...'."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise FitError(f"{tag}: {len(fields) - 1} fields, {width} expected: {line.strip()}")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError:
            raise FitError(f"{tag}: unparsed line: {line.strip()}") from None
    if not rows:
        raise FitError(f"no {tag} lines")
    if not np.all(np.isfinite(rows)):
        raise FitError(f"{tag}: non-finite values")
    return rows


def figure(log, name):
    """The last 'name = value' that a run printed."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, flags=re.M)
    if not found:
        raise FitError(f"no figure {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite")
    return value


def ota_gain(log):
    table = sorted(points(log, "ota_point", 2))
    if len(table) < 5:
        raise FitError(f"{len(table)} OTA gain points, at least 5 needed")
    levels = [row[0] for row in table]
    if len(set(levels)) != len(levels):
        raise FitError("repeated OTA output levels")
    return table


def gain_at(table, level):
    levels, gains = zip(*table)
    return 10 ** (float(np.interp(level, levels, gains)) / 20)


def capacitors(log):
    cint, ctest = figure(log, "cint_f"), figure(log, "ctest_f")
    if not (1e-12 < cint < 10e-12 and 0.1e-12 < ctest < 1e-12):
        raise FitError(f"capacitances out of range: Cint {cint:.3e} F, Ctest {ctest:.3e} F")
    return cint, ctest


def logistic(level, handover, width):
    return 1.0 / (1.0 + np.exp(-(level - handover) / width))


def buffer(log):
    """Offset, gain and hand-over step of the buffer from its transfer table (offset in mV)."""
    table = np.array(sorted(points(log, "buffer_point", 2)))
    if len(table) < 10:
        raise FitError(f"{len(table)} buffer points, at least 10 needed")
    level, offset = table[:, 0], table[:, 1] * 1e-3
    best = None
    for handover in np.arange(0.5, 0.95, 0.005):
        for width in (0.01, 0.02, 0.03, 0.04, 0.06, 0.08):
            basis = np.column_stack([np.ones_like(level), level - DARK, logistic(level, handover, width)])
            solution, *_ = np.linalg.lstsq(basis, offset, rcond=None)
            residual = float(np.max(np.abs(basis @ solution - offset)))
            if best is None or residual < best[0]:
                best = (residual, handover, width, solution)
    residual, handover, width, (offset0, slope, step) = best
    return {
        "buffer_offset": float(offset0),
        "buffer_gain": float(1.0 + slope),
        "buffer_handover": float(handover),
        "buffer_width": float(width),
        "buffer_step": float(step),
        "buffer_fit_residual": residual,
    }


def integrate(start, charge, cint, csum, gain_table, steps=2000):
    """Output after a charge reaches the summing node, with the finite-gain loss."""
    level = start
    for _ in range(steps):
        loss = 1.0 + (1.0 + csum / cint) / gain_at(gain_table, level)
        level += charge / steps / (cint * loss)
    return level


def slot(log, cint, csum, gain_table):
    """Integrator and hold parameters from the one-slot runs."""
    rows = {row[0]: dict(zip(SLOT_COLUMNS, row)) for row in points(log, "slot_point", len(SLOT_COLUMNS))}
    needed = [0.0, FIT_CURRENT]
    missing = [current for current in needed if not any(abs(current - key) < 1e-12 for key in rows)]
    if missing:
        raise FitError(f"one-slot runs lack {missing} A")
    dark = rows[min(rows, key=lambda key: abs(key))]
    full = rows[min(rows, key=lambda key: abs(key - FIT_CURRENT))]

    # the window is what makes the full-scale run's rise, less the pedestal seen in the dark
    select_pedestal = dark["end_v"] - dark["deselect_v"]
    rise = full["end_v"] - dark["end_v"]
    ideal = integrate(dark["start_v"], FIT_CURRENT * TINT, cint, csum, gain_table) - dark["start_v"]
    slope = FIT_CURRENT / (cint * (1.0 + (1.0 + csum / cint) / gain_at(gain_table, full["end_v"])))
    window_extra = (rise - ideal) / slope

    # pedestal against level, and droop while read, within full scale
    lit = [row for key, row in sorted(rows.items()) if key < FIT_CURRENT + 1e-12]
    levels = np.array([row["end_v"] for row in lit])
    pedestals = np.array([row["held_start_v"] - row["end_v"] for row in lit])
    if len(lit) >= 2:
        pedestal_slope, pedestal_dark = np.polyfit(levels - DARK, pedestals, 1)
    else:
        pedestal_slope, pedestal_dark = 0.0, pedestals[0]
    droop = float(np.mean([(row["held_end_v"] - row["held_start_v"]) / DROOP_SECONDS for row in lit]))

    return {
        "v_reset": dark["reset_v"],
        "v_start": dark["start_v"],
        "window_extra": float(window_extra),
        "select_pedestal": float(select_pedestal),
        "hold_pedestal": float(pedestal_dark),
        "hold_pedestal_slope": float(pedestal_slope),
        "droop": droop,
        "buffer_tau": figure(log, "buffer_tau"),
    }


def overrange(log):
    """Trip level of the over-range comparator and the delay from crossing to the lane's switch opening."""
    trip_v, trip_delay = figure(log, "trip_v"), figure(log, "trip_delay_s")
    if trip_delay < 0:
        raise FitError(f"negative trip delay {trip_delay:.3e} s")
    return {"trip_v": trip_v, "trip_delay": trip_delay}


def parameters(ota_log, capacitor_log, slot_log, buffer_log, overrange_log):
    gain_table = ota_gain(ota_log)
    cint, ctest = capacitors(capacitor_log)
    csum = PHOTODIODE + ctest + SUM_WIRE
    values = {"cint": cint, "ctest": ctest, "csum": csum}
    values.update(slot(slot_log, cint, csum, gain_table))
    values.update(buffer(buffer_log))
    values.update(overrange(overrange_log))
    return values, gain_table


def write(path, values, gain_table):
    with open(path, "w") as handle:
        for name, value in values.items():
            if name.endswith("_residual"):
                continue
            handle.write(f"{name} {value:.9e}\n")
        for level, gain in gain_table:
            handle.write(f"gain_v {level:.6f}\ngain_db {gain:.6f}\n")
