"""Datasheet plots from a finished signoff run of the channel."""

import argparse
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import linearity  # noqa: E402
import overrange  # noqa: E402
import testmode  # noqa: E402
from readings import MeasurementError, deck_params, frames, held_readings, need, read_table  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CORE = ("ota", "cap_array", "reset_switch", "overrange", "lane_switch")
COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

INL_LIMIT_PCT = 0.5
NOISE_LIMIT_UV = 200.0
NOISE_LEVELS = ("0v4", "0v8", "1v2")
NOISE_TERMS = ("reset_frozen_uv", "hold_uv", "buffer_uv", "ktc_reset_uv", "ktc_diode_uv")
NOISE_TOTAL = "held_uv"
NOISE_NAMES = {
    "reset_frozen_uv": "reset state,\nat release",
    "hold_uv": "sample state,\non the hold",
    "buffer_uv": "buffer in the\nread state",
    "ktc_reset_uv": "kT/C of the\nreset switch",
    "ktc_diode_uv": "kT/C of the\nphotodiode",
    "held_uv": "total\n(root sum square)",
}

# post.log and run.log print six significant digits
AGREEMENT = 1e-4

WIDTH = 7.0
HEIGHT = 3.5
DPI = 100


def run_name(run):
    """Name of a finished signoff run, from the report that it writes last."""
    path = os.path.join(run, "report.json")
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file, the run has not finished")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("name"), str) or not report.get("verdict"):
        raise MeasurementError(f"{path}: no run name or verdict")
    return report["name"]


def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder}: no such folder")
    return folder


def log_figures(path, names):
    """Values of the 'name = value' lines of a log for each of names."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    wanted = set(names)
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=(.*)$", line, re.I)
            if not match or match.group(1) not in wanted:
                continue
            name = match.group(1)
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {name} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {name} is {value}")
            if name in found and found[name] != value:
                raise MeasurementError(f"{path}:{number}: {name} given twice, {found[name]} and {value}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return [found[name] for name in names]


def agree(path, name, logged, computed):
    if not math.isclose(logged, computed, rel_tol=AGREEMENT, abs_tol=1e-9):
        raise MeasurementError(f"{path}: {name} = {logged:.6g}, but the run gives {computed:.6g}")


def condition(deck, corner):
    """Corner of a deck as run, from its title: 'slow (ss, 1.62 V, -40 C)'."""
    if not os.path.exists(deck):
        raise MeasurementError(f"{deck}: no such file")
    with open(deck) as handle:
        title = handle.readline()
    match = re.match(r"^\*\s*run at (\w+), ([-+0-9.]+) V, ([-+0-9.]+) C\b", title, re.I)
    if not match:
        raise MeasurementError(f"{deck}: title names no corner")
    process, voltage, temperature = match.groups()
    if process == corner:
        return f"{corner} ({voltage} V, {temperature} C)"
    return f"{corner} ({process}, {voltage} V, {temperature} C)"


def netlist_source(cells):
    """How the blocks of a run were simulated, from the block headings of the cells file it included."""
    if not os.path.exists(cells):
        raise MeasurementError(f"{cells}: no such file")
    with open(cells) as handle:
        lines = handle.read().splitlines()
    subcircuits = {line.split()[1] for line in lines if re.match(r"^\.subckt\s+\S", line, re.I)}
    extracted = []
    schematic = []
    for line in lines:
        match = re.match(r"^\*\s+(\w+)(, extracted by \w+)?\s*$", line)
        if match and match.group(1) in subcircuits:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise MeasurementError(f"{cells}: names no block")
    if not extracted:
        return "schematic"
    if not schematic:
        return "all blocks extracted"
    if sorted(extracted) == sorted(CORE):
        return "core extracted, other blocks schematic"
    return f"{', '.join(sorted(extracted))} extracted, other blocks schematic"


def same_source(folders):
    sources = {netlist_source(os.path.join(folder, "cells.spice")) for folder in folders}
    if len(sources) != 1:
        raise MeasurementError(f"runs differ in their netlists: {'; '.join(sorted(sources))}")
    return sources.pop()


def fit_residuals(currents, held, cint, tint):
    """Slope of the fitted line and, for each point inside the fitted range in order of current, its
    distance from the line in % of full scale."""
    slope, offset, x, y = linearity.fit_line(currents, held, cint, tint)
    order = np.argsort(x)
    return slope, x[order], 100.0 * (y[order] - (slope * x[order] + offset)) / linearity.FULL_SCALE


def load_transfer(run):
    corners = {}
    for corner in CORNERS:
        folder = bench_folder(run, "linearity", corner)
        deck = os.path.join(folder, "run.sp")
        (vdd,) = need(deck_params(deck), "vdd")
        points = linearity.load(folder, vdd)
        currents, held = points.currents, points.held
        inl = linearity.inl_pct(currents, held, points.cint, points.tint)
        post = os.path.join(folder, "post.log")
        (logged,) = log_figures(post, ["inl_pct"])
        agree(post, "inl_pct", logged, inl)
        slope, inside, residual = fit_residuals(currents, held, points.cint, points.tint)
        order = np.argsort(currents)
        corners[corner] = {
            "condition": condition(deck, corner),
            "currents": np.array(currents)[order],
            "held": np.array(held)[order],
            "inside": inside,
            "residual": residual,
            "inl": inl,
            "slope": slope,
        }
    source = same_source([bench_folder(run, "linearity", corner) for corner in CORNERS])
    return corners, source


def load_testmode(run):
    folder = bench_folder(run, "testmode", "tt")
    deck = os.path.join(folder, "run.sp")
    params = deck_params(deck)
    vdd, vstep, cint = need(params, "vdd", "vtest_v", "cint")
    data = read_table(os.path.join(folder, "channel.txt"))
    readings = held_readings(data, vdd)
    dark, test = frames(readings, 2)
    figures = testmode.measure(data, params, vdd)
    post = os.path.join(folder, "post.log")
    (logged,) = log_figures(post, ["error_pct"])
    agree(post, "error_pct", logged, figures["error_pct"])
    return {
        "condition": condition(deck, "tt"),
        "source": same_source([folder]),
        "time": data["time"],
        "out": data["out"],
        "dark": dark,
        "test": test,
        "vstep": vstep,
        "cint": cint,
        "ctest": cint * testmode.UNITS_CTEST / testmode.UNITS_CINT,
        "ideal": vstep * testmode.UNITS_CTEST / testmode.UNITS_CINT,
        "steps": [figures[f"step{lane}_mv"] for lane in range(4)],
        "error": figures["error_pct"],
    }


def noise_terms(path):
    """Terms and total of the noise estimate at its worst level, checked to add up as a root sum of squares."""
    shared = ("reset_frozen_uv", "ktc_reset_uv", "ktc_diode_uv")
    by_level = [f"{kind}_{level}_uv" for level in NOISE_LEVELS for kind in ("hold", "buffer", "total")]
    values = dict(zip(list(shared) + by_level + [NOISE_TOTAL],
                      log_figures(path, list(shared) + by_level + [NOISE_TOTAL])))
    if any(value < 0 for value in values.values()):
        raise MeasurementError(f"{path}: a negative noise figure")
    worst = max(NOISE_LEVELS, key=lambda level: values[f"total_{level}_uv"])
    terms = {
        "reset_frozen_uv": values["reset_frozen_uv"],
        "hold_uv": values[f"hold_{worst}_uv"],
        "buffer_uv": values[f"buffer_{worst}_uv"],
        "ktc_reset_uv": values["ktc_reset_uv"],
        "ktc_diode_uv": values["ktc_diode_uv"],
    }
    for level in NOISE_LEVELS:
        level_terms = [values[f"hold_{level}_uv"], values[f"buffer_{level}_uv"]] + [values[name] for name in shared]
        agree(path, f"total_{level}_uv", values[f"total_{level}_uv"],
              math.sqrt(sum(value ** 2 for value in level_terms)))
    agree(path, NOISE_TOTAL, values[NOISE_TOTAL], values[f"total_{worst}_uv"])
    terms[NOISE_TOTAL] = values[NOISE_TOTAL]
    return terms, worst


def load_noise(run):
    folder = bench_folder(run, "noise", "tt")
    values = {
        "condition": condition(os.path.join(folder, "run.sp"), "tt"),
        "source": same_source([folder]),
    }
    values["terms"], values["level"] = noise_terms(os.path.join(folder, "run.log"))
    return values


def load_overrange(run):
    """Readings of the linearity and over-range benches at each corner, in order of current."""
    corners = {}
    for corner in CORNERS:
        folder = bench_folder(run, "overrange", corner)
        deck = os.path.join(folder, "run.sp")
        params = deck_params(deck)
        (vdd,) = need(params, "vdd")
        currents = overrange.point_currents(params)
        held = overrange.point_readings(read_table(os.path.join(folder, "channel.txt")), vdd, len(currents))
        computed = overrange.figures(currents, held)
        post = os.path.join(folder, "post.log")
        logged = log_figures(post, ["fall_mv", "margin_v"])
        for name, value in zip(("fall_mv", "margin_v"), logged):
            agree(post, name, value, computed[name])
        inner = bench_folder(run, "linearity", corner)
        (inner_vdd,) = need(deck_params(os.path.join(inner, "run.sp")), "vdd")
        points = linearity.load(inner, inner_vdd)
        below = [(current, value) for current, value in zip(points.currents, points.held)
                 if current < min(currents)]
        pairs = sorted(below + list(zip(currents, held)))
        corners[corner] = {
            "condition": condition(deck, corner),
            "currents": np.array([current for current, _ in pairs]),
            "held": np.array([value for _, value in pairs]),
            "fall_mv": computed["fall_mv"],
            "margin_v": computed["margin_v"],
            "full_scale_v": computed["full_scale_v"],
        }
    source = same_source([bench_folder(run, bench, corner) for bench in ("linearity", "overrange")
                          for corner in CORNERS])
    return corners, source


def draw_overrange(corners, source, name, path):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    for corner, values in corners.items():
        axes.plot(values["currents"] / overrange.FULL_SCALE, values["held"], marker="o", markersize=3,
                  linewidth=1, color=COLORS[corner],
                  label=f"{values['condition']}, margin {values['margin_v']:.3f} V, "
                        f"largest fall {values['fall_mv']:.2f} mV")
        axes.axhline(values["full_scale_v"] + 0.1, color=COLORS[corner], linewidth=0.8, linestyle=":")
    axes.axvline(2, color="0.5", linewidth=0.8, linestyle="--")
    axes.text(2.1, 0.45, "twice full scale", fontsize=7, color="0.35")
    axes.set_xlim(0, 10.5)
    axes.set_xlabel("lane current (multiples of 400 nA full scale)")
    axes.set_ylabel("held output (V)")
    axes.legend(fontsize=7, loc="lower right", frameon=False)
    axes.grid(alpha=0.3)
    axes.set_title(f"signoff run {name}, linearity and over-range benches at tt, slow and fast\n{source}"
                   "\ndotted: full-scale reading plus 0.1 V", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_transfer(corners, source, name, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH, 2 * HEIGHT), dpi=DPI, sharex=True)

    # held output
    upper.axhspan(linearity.LOW, linearity.HIGH, color="0.93", zorder=0)
    upper.text(5, linearity.HIGH - 0.03, f"fitted range {linearity.LOW} to {linearity.HIGH} V",
               fontsize=7, va="top", color="0.35")
    for corner, values in corners.items():
        upper.plot(1e9 * values["currents"], values["held"], marker="o", markersize=3.5, linewidth=1,
                   color=COLORS[corner], label=f"{values['condition']}, {1e-6 * values['slope']:.3f} mV/nA")
    upper.set_ylabel("held output (V)")
    upper.legend(fontsize=7, loc="lower right", frameon=False)
    upper.grid(alpha=0.3)
    upper.set_title(f"signoff run {name}, linearity bench at tt, slow and fast\n{source}", fontsize=9)

    # nonlinearity
    for sign in (1, -1):
        lower.axhline(sign * INL_LIMIT_PCT, color="tab:red", linewidth=1, linestyle="--")
    lower.text(5, INL_LIMIT_PCT - 0.03, f"limit \u00b1{INL_LIMIT_PCT} % FS", fontsize=7, va="top",
               color="tab:red")
    for corner, values in corners.items():
        lower.plot(1e9 * values["inside"], values["residual"], marker="o", markersize=3.5, linewidth=1,
                   color=COLORS[corner], label=f"{corner}, INL {values['inl']:.3f} % FS")
    lower.axhline(0, color="0.5", linewidth=0.6)
    lower.set_ylim(-1.2 * INL_LIMIT_PCT, 1.2 * INL_LIMIT_PCT)
    lower.set_xlabel("lane current (nA)")
    lower.set_ylabel("deviation from fit (% of 0.8 V)")
    lower.legend(fontsize=7, loc="upper right", bbox_to_anchor=(1.0, 0.88), frameon=False)
    lower.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_testmode(values, name, path):
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axis.plot(1e6 * values["time"], values["out"], linewidth=0.8, color="0.3", label="OUT")

    for reading in values["dark"]:
        middle = 0.5e6 * (reading.start + reading.end)
        axis.plot([1e6 * reading.start, 1e6 * reading.end], [reading.value] * 2, linewidth=2.5,
                  color="tab:blue")
        axis.annotate(f"lane {reading.lane}\n{reading.value:.3f} V", (middle, reading.value),
                      textcoords="offset points", xytext=(0, -8), ha="center", va="top", fontsize=7)

    # the expected level runs past each reading, so that it shows beside the bar it lies under
    for reading, dark, step in zip(values["test"], values["dark"], values["steps"]):
        middle = 0.5e6 * (reading.start + reading.end)
        axis.plot([1e6 * reading.start - 1, 1e6 * reading.end + 1], [dark.value + values["ideal"]] * 2,
                  linewidth=0.9, linestyle="--", color="k")
        axis.plot([1e6 * reading.start, 1e6 * reading.end], [reading.value] * 2, linewidth=2.5,
                  color="tab:red")
        axis.annotate(f"lane {reading.lane}\n{step:.2f} mV", (middle, reading.value),
                      textcoords="offset points", xytext=(0, 8), ha="center", va="bottom", fontsize=7)

    axis.plot([], [], linewidth=2.5, color="tab:blue", label="dark reading")
    axis.plot([], [], linewidth=2.5, color="tab:red", label="test-mode reading, step above dark")
    axis.plot([], [], linewidth=0.9, linestyle="--", color="k",
              label=f"dark + Ctest*VTEST/Cint = dark + {1e15 * values['ctest']:.0f} fF x {values['vstep']:g} V"
                    f" / {1e12 * values['cint']:g} pF = dark + {values['ideal']:.3f} V")
    axis.legend(fontsize=7, loc="upper left", frameon=False)
    axis.set_ylim(0.2, 0.95)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.grid(alpha=0.3)
    axis.set_title(f"signoff run {name}, testmode bench at {values['condition']}, {values['source']}\n"
                   f"dark frame, then test-mode frame: worst gain error {values['error']:+.2f} %", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_noise(values, name, path):
    terms = values["terms"]
    shown = list(NOISE_TERMS) + [NOISE_TOTAL]
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    colors = ["tab:blue"] * len(NOISE_TERMS) + ["tab:gray"]
    bars = axis.bar([NOISE_NAMES[term] for term in shown], [terms[term] for term in shown], color=colors,
                    width=0.6)
    for bar, term in zip(bars, shown):
        axis.annotate(f"{terms[term]:.1f}", (bar.get_x() + bar.get_width() / 2, bar.get_height()),
                      textcoords="offset points", xytext=(0, 3), ha="center", fontsize=8)
    axis.axhline(NOISE_LIMIT_UV, color="tab:red", linewidth=1, linestyle="--")
    axis.text(len(shown) - 0.5, NOISE_LIMIT_UV + 4, f"limit {NOISE_LIMIT_UV:g} uV rms", fontsize=7,
              ha="right", color="tab:red")
    axis.set_ylim(0, 1.2 * NOISE_LIMIT_UV)
    axis.set_ylabel("held-output noise (uV rms)")
    axis.tick_params(axis="x", labelsize=8)
    axis.grid(axis="y", alpha=0.3)
    axis.set_title(f"signoff run {name}, noise bench at {values['condition']}, {values['source']}\n"
                   f"worst level {values['level'].replace('v', '.')} V, estimate from .noise plus kT/C, "
                   "not a transient noise run", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff run of the channel")
    parser.add_argument("run", nargs="?", default="build/signoff/channel")
    parser.add_argument("doc", nargs="?", default="doc")
    args = parser.parse_args(argv)

    # every input is read and checked before any image is written
    try:
        name = run_name(args.run)
        transfer, source = load_transfer(args.run)
        over, over_source = load_overrange(args.run)
        test = load_testmode(args.run)
        noise = load_noise(args.run)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.doc, exist_ok=True)
    draw_transfer(transfer, source, name, os.path.join(args.doc, "transfer.png"))
    draw_overrange(over, over_source, name, os.path.join(args.doc, "overrange.png"))
    draw_testmode(test, name, os.path.join(args.doc, "testmode.png"))
    draw_noise(noise, name, os.path.join(args.doc, "noise.png"))

    for corner, values in transfer.items():
        held = ", ".join(f"{value:.4f}" for value in values["held"])
        print(f"linearity {corner}: inl {values['inl']:.4f} % FS, slope {1e-6 * values['slope']:.4f} mV/nA, "
              f"held {held} V")
    for corner, values in over.items():
        print(f"overrange {corner}: margin {values['margin_v']:.4f} V, largest fall {values['fall_mv']:.3f} mV")
    steps = ", ".join(f"{step:.2f}" for step in test["steps"])
    print(f"testmode tt: steps {steps} mV against {1e3 * test['ideal']:.1f} mV, worst {test['error']:+.3f} %")
    terms = ", ".join(f"{term} {value:.1f}" for term, value in noise["terms"].items())
    print(f"noise tt: {terms} uV rms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
