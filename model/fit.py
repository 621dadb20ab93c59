"""Parameters of the real-number model from the block runs' logs."""

import math
import re

import numpy as np

DARK = 0.4
TINT = 7e-6
DROOP_SECONDS = 32e-6
HOLD_HEADROOM = 0.15

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# block bench of every parameter, for the echo
SOURCES = {
    "cint": "benches/model_capacitors.sp",
    "ctest": "benches/model_capacitors.sp",
    "csum": "benches/model_core.sp and benches/model_capacitors.sp",
    "v_reset": "benches/model_core.sp",
    "v_start": "benches/model_core.sp",
    "select_pedestal": "benches/model_core.sp",
    "reset_open_delay": "benches/model_core.sp",
    "select_open_delay": "benches/model_core.sp",
    "droop": "benches/droop.sp",
    "droop_slope": "benches/droop.sp",
    "buffer_offset": "benches/buffer_dc.sp",
    "buffer_gain": "benches/buffer_dc.sp",
    "buffer_handover": "benches/buffer_dc.sp",
    "buffer_width": "benches/buffer_dc.sp",
    "buffer_step": "benches/buffer_dc.sp",
    "buffer_tau": "benches/model_buffer.sp",
    "trip_v": "benches/overrange_dc.sp",
    "trip_delay": "benches/overrange_dc.sp",
    "gain": "benches/ota.sp",
    "hold_pedestal": "benches/model_hold.sp",
}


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
    found = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, flags=re.M)
    if not found:
        raise FitError(f"no figure {name}")
    text = found[-1].strip()
    if not re.fullmatch(NUMBER, text):
        raise FitError(f"{name} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite")
    return value


def table(log, tag, minimum):
    rows = sorted(points(log, tag, 2))
    if len(rows) < minimum:
        raise FitError(f"{len(rows)} {tag} lines, at least {minimum} needed")
    levels = [row[0] for row in rows]
    if len(set(levels)) != len(levels):
        raise FitError(f"{tag}: repeated levels")
    return rows


def ota_gain(log):
    return table(log, "ota_point", 5)


def gain_at(gain_table, level):
    levels, gains = zip(*gain_table)
    return 10 ** (float(np.interp(level, levels, gains)) / 20)


def capacitors(log):
    cint, ctest = figure(log, "cint_f"), figure(log, "ctest_f")
    if not (1e-12 < cint < 10e-12 and 0.1e-12 < ctest < 1e-12):
        raise FitError(f"capacitances out of range: Cint {cint:.3e} F, Ctest {ctest:.3e} F")
    return cint, ctest


def core(log, cint, gain_table):
    """Reset and select levels, switch edges and summing-node capacitance of the integrator core."""
    values = {
        "v_reset": figure(log, "reset_v"),
        "v_start": figure(log, "start_v"),
        "select_pedestal": figure(log, "select_pedestal_v"),
        "reset_open_delay": figure(log, "reset_open_s"),
        "select_open_delay": figure(log, "select_open_s"),
    }
    for name in ("reset_open_delay", "select_open_delay"):
        if not 0 <= values[name] < 50e-9:
            raise FitError(f"{name} of {values[name]:.3e} s is not a switch edge")

    # the step of vref sees the noise gain through the finite OTA gain at the reset level
    measured = figure(log, "noise_gain")
    noise_gain = measured / (1.0 - measured / gain_at(gain_table, values["v_start"]))
    if not 1.0 < noise_gain < 3.0:
        raise FitError(f"noise gain {measured} is not that of the integrator")
    values["csum"] = cint * (noise_gain - 1.0)
    return values


def hold(log):
    """Hold pedestal against the tracked level, up to HOLD_HEADROOM below the supply."""
    supply = figure(log, "supply_v")
    rows = [row for row in table(log, "hold_point", 2) if row[0] <= supply - HOLD_HEADROOM]
    if len(rows) < 5 or rows[0][0] > DARK + 0.05 or rows[-1][0] < 1.2:
        raise FitError(f"hold pedestals cover {len(rows)} levels, 0.4 to 1.2 V at least needed")
    return rows


def droop(log):
    """Droop rate at dark and its change with level, from the two held levels of the droop run."""
    low = (figure(log, "low_end") - figure(log, "low_start")) / DROOP_SECONDS
    high = (figure(log, "high_end") - figure(log, "high_start")) / DROOP_SECONDS
    span = figure(log, "high_start") - figure(log, "low_start")
    if span < 0.4:
        raise FitError(f"droop levels only {span:.3f} V apart")
    return {"droop": low, "droop_slope": (high - low) / span}


def logistic(level, handover, width):
    return 1.0 / (1.0 + np.exp(-(level - handover) / width))


def buffer(log):
    """Offset, gain and hand-over step of the buffer from its transfer table (offset in mV)."""
    rows = np.array(table(log, "buffer_point", 10))
    level, offset = rows[:, 0], rows[:, 1] * 1e-3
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


def buffer_settling(log):
    """Mean time constant of the rising and falling steps."""
    rise, fall = figure(log, "buffer_tau_rise_s"), figure(log, "buffer_tau_fall_s")
    if not (0 < rise < 5e-6 and 0 < fall < 5e-6):
        raise FitError(f"buffer time constants {rise:.3e} and {fall:.3e} s out of range")
    return {"buffer_tau": 0.5 * (rise + fall)}


def overrange(log):
    """Trip level of the over-range comparator and the delay from crossing to the lane's switch opening."""
    trip_v, trip_delay = figure(log, "trip_v"), figure(log, "trip_delay_s")
    if trip_delay < 0:
        raise FitError(f"negative trip delay {trip_delay:.3e} s")
    return {"trip_v": trip_v, "trip_delay": trip_delay}


def parameters(logs):
    """Model parameters, the OTA gain table and the hold pedestal table from the block logs by name."""
    needed = ("ota", "capacitors", "core", "hold", "droop", "buffer", "buffer_step", "overrange")
    missing = [name for name in needed if name not in logs]
    if missing:
        raise FitError(f"no block log for {', '.join(missing)}")
    gain_table = ota_gain(logs["ota"])
    cint, ctest = capacitors(logs["capacitors"])
    values = {"cint": cint, "ctest": ctest}
    values.update(core(logs["core"], cint, gain_table))
    values.update(droop(logs["droop"]))
    values.update(buffer(logs["buffer"]))
    values.update(buffer_settling(logs["buffer_step"]))
    values.update(overrange(logs["overrange"]))
    return values, gain_table, hold(logs["hold"])


def pedestal_at(pedestal_table, level):
    levels, pedestals = zip(*pedestal_table)
    return float(np.interp(level, levels, pedestals))


def write(path, values, gain_table, pedestal_table):
    with open(path, "w") as handle:
        for name, value in values.items():
            if name.endswith("_residual"):
                continue
            handle.write(f"{name} {value:.9e}\n")
        for level, gain in gain_table:
            handle.write(f"gain_v {level:.6f}\ngain_db {gain:.6f}\n")
        for level, pedestal in pedestal_table:
            handle.write(f"pedestal_v {level:.6f}\npedestal {pedestal:.9e}\n")
