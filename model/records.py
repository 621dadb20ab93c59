"""Records too long for CI, on the real-number model with one corner's fitted parameters."""

import argparse
import os
import random
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402
import linearity  # noqa: E402
from fit import TINT  # noqa: E402
from readings import MeasurementError, deck_params, need  # noqa: E402

SEED = 20261223


def read_readings(path):
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 5:
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, 5 expected")
            try:
                rows.append((float(fields[0]), int(fields[2]), int(fields[3]), float(fields[4])))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unparsed line") from None
    if not rows:
        raise MeasurementError(f"{path}: no readings")
    return rows


def simulate(workdir, vvp, params, currents_by_frame, name):
    release, t0 = need(deck_params(os.path.join(ROOT, bench.CHANNEL_DECK)), "t_release", "t0")
    stimulus = os.path.join(workdir, f"{name}.stimulus")
    bench.write_stimulus(stimulus, bench.schedule(t0, currents_by_frame))
    stop = t0 + (len(currents_by_frame) + 2) * bench.FRAME
    _, readings_path = bench.run_model(workdir, vvp, params, stimulus, name, stop, release)
    rows = read_readings(readings_path)
    expected = [(lane, current) for currents in [[0.0] * 4] + list(currents_by_frame)
                for lane, current in enumerate(currents)]
    if len(rows) < len(expected):
        raise MeasurementError(f"{name}: {len(rows)} readings for {len(expected)} lane slots")
    return rows[:len(expected)], expected


def model_cint(params):
    with open(params) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0] == "cint":
                return float(fields[1])
    raise MeasurementError(f"{params}: no cint")


def linearity_record(workdir, vvp, params, cint):
    currents = [index * 5e-9 for index in range(161)]
    held_by_lane = []
    for lane in range(4):
        frames = [[0.0] * 4 for _ in currents]
        for frame, current in enumerate(currents):
            frames[frame][lane] = current
        rows, _ = simulate(workdir, vvp, params, frames, f"linearity{lane}")
        held_by_lane.append([rows[4 * (frame + 1) + lane][3] for frame in range(len(currents))])
    results = []
    for lane, held in enumerate(held_by_lane):
        results.append((lane, linearity.inl_pct(currents, held, cint, TINT),
                        linearity.swing(currents, held, cint, TINT).volts))
    return results, currents, held_by_lane


def random_record(workdir, vvp, params, frame_count, line):
    generator = random.Random(SEED)
    frames = [[generator.uniform(0.0, 400e-9) for _ in range(4)] for _ in range(frame_count)]
    rows, expected = simulate(workdir, vvp, params, frames, "random")
    slope, offset = line
    worst = 0.0
    wrong_tags = 0
    for (start, lane, test, value), (want_lane, current) in zip(rows, expected):
        if lane != want_lane or test != 0:
            wrong_tags += 1
        worst = max(worst, abs(value - (slope * current + offset)))
    return len(rows), wrong_tags, worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="model.params written by the model bench")
    parser.add_argument("workdir")
    parser.add_argument("--frames", type=int, default=300)
    arguments = parser.parse_args()

    arguments.workdir = os.path.abspath(arguments.workdir)
    arguments.params = os.path.abspath(arguments.params)
    os.makedirs(arguments.workdir, exist_ok=True)
    if not os.path.exists(arguments.params):
        print(f"error: {arguments.params}: no such file", file=sys.stderr)
        return 1
    vvp = os.path.join(arguments.workdir, "model.vvp")
    try:
        bench.compile_model(vvp)
        cint = model_cint(arguments.params)
        results, currents, held_by_lane = linearity_record(arguments.workdir, vvp, arguments.params, cint)
        slope, offset, _, _ = linearity.fit_line(currents, held_by_lane[0], cint, TINT)
        readings, wrong_tags, worst = random_record(arguments.workdir, vvp, arguments.params,
                                                    arguments.frames, (slope, offset))
    except (bench.BenchError, MeasurementError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for lane, inl, swing in results:
        print(f"linearity lane {lane}: inl {inl:.4f} % FS, swing {swing:.4f} V over {len(currents)} currents")
    print(f"random: {readings} readings, {wrong_tags} wrong tags, "
          f"worst distance from the line {1e3 * worst:.3f} mV (slope {slope * 1e-6:.4f} V/uA)")
    return 0 if wrong_tags == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
