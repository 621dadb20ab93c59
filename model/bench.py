"""Model bench: block runs, fitted parameters, the model under the sequencer, and the channel at five currents."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import linearity  # noqa: E402
from readings import MeasurementError, deck_params, frames, held_readings, need, read_table  # noqa: E402

BLOCK_DECKS = {
    "ota": "benches/ota.sp",
    "capacitors": "benches/model_capacitors.sp",
    "buffer": "benches/buffer_dc.sp",
    "slot": "benches/model_slot.sp",
    "noise": "benches/noise.sp",
    "overrange": "benches/overrange_dc.sp",
}
CHANNEL_DECK = "benches/steps.sp"
CHANNEL_FRAMES = 3
CHANNEL_STOP = 116e-6
MODEL_SOURCES = ("rtl/sequencer.sv", "model/channel_model.sv", "model/model_tb.sv")
FRAME = 32e-6
SLOT = 8e-6
SWEEP_STEP = 8e-9
SWEEP_TOP = 800e-9


class BenchError(Exception):
    pass


def inline(path, seen=()):
    """Lines of a project file with its project includes inlined and $ROOT filled in."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not os.path.exists(path):
        raise BenchError(f"include {os.path.relpath(path, ROOT)} not found")
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, flags=re.I)
            if match and not os.path.isabs(match.group(1)):
                lines.extend(inline(os.path.join(ROOT, match.group(1)), seen + (path,)))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def compose(deck, header, netlist, target):
    """The deck with the corner's header and netlist in place of models and cells."""
    lines = inline(os.path.join(ROOT, deck))
    if not lines:
        raise BenchError(f"{deck} is empty")
    with open(target, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n")


def ngspice(deck, workdir):
    """Runs a deck and returns what it printed; notes on stderr are kept apart, so they never split a line."""
    base = os.path.splitext(deck)[0]
    with open(base + ".log", "w") as log, open(base + ".err", "w") as err:
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=log, stderr=err)
    with open(base + ".log") as handle:
        text = handle.read()
    with open(base + ".err") as handle:
        notes = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {base}.log")
    for line in (text + "\n" + notes).splitlines():
        if re.match(r"^\s*(error|fatal)", line, flags=re.I) or "simulation(s) aborted" in line:
            raise BenchError(f"{deck}: {line.strip()}")
    return text


def lane_steps(params):
    """Times and currents of the channel deck's lane steps, at the middle of each 10 ns ramp."""
    t0, frame, over = need(params, "t0", "frame", "iover")
    currents = need(params, "ilane0", "ilane1", "ilane2", "ilane3")
    steps = [(t0 + frame - 4e-6 + lane * SLOT + 5e-9, lane, current) for lane, current in enumerate(currents)]
    return steps + [(t0 + 2 * frame - 4e-6 + 5e-9, 0, over)]


def schedule(t0, currents_by_frame):
    """Stimulus events that give lane k of frame f its current, after a dark frame 0."""
    events = []
    for frame, currents in enumerate(currents_by_frame, start=1):
        for lane, current in enumerate(currents):
            events.append((t0 + frame * FRAME - 4e-6 + lane * SLOT, lane, current))
    return events


def compile_model(vvp):
    subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, source) for source in MODEL_SOURCES],
                   check=True)


def write_stimulus(path, events):
    with open(path, "w") as handle:
        for when, lane, current in sorted(events):
            handle.write(f"{when:.9e} i{lane} {current:.9e}\n")


def run_model(workdir, vvp, params_path, stimulus_path, name, stop, release):
    table = os.path.join(workdir, f"{name}.txt")
    readings = os.path.join(workdir, f"{name}.readings")
    command = ["vvp", "-n", vvp, f"+model_params={params_path}", f"+stimulus={stimulus_path}",
               f"+table={table}", f"+readings={readings}", f"+stop_ns={stop * 1e9:.3f}",
               f"+release_ns={release * 1e9:.3f}"]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise BenchError(f"model run {name} failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    return table, readings


def agreement(model_readings, channel_readings):
    """Worst held-output difference over readings of the same lane and order, in V."""
    if len(model_readings) != len(channel_readings):
        raise MeasurementError(f"model gave {len(model_readings)} readings, transistors {len(channel_readings)}")
    worst = 0.0
    for model, channel in zip(model_readings, channel_readings):
        if (model.lane, model.test) != (channel.lane, channel.test):
            raise MeasurementError(f"reading tags differ: model lane {model.lane}, transistors lane {channel.lane}")
        worst = max(worst, abs(model.value - channel.value))
    return worst


def sweep_events(t0):
    """Lane currents from dark to beyond full scale, one reading each, lane 0 first."""
    count = int(round(SWEEP_TOP / SWEEP_STEP)) + 1
    currents = [index * SWEEP_STEP for index in range(count)]
    return currents, schedule(t0, [currents[start:start + 4] for start in range(0, count, 4)])


def dynamic_range_db(swing, noise):
    if not (swing > 0 and noise > 0):
        raise MeasurementError(f"no dynamic range from swing {swing} V and noise {noise} V")
    return 20 * math.log10(swing / noise)


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        # block runs
        logs = {}
        for name, deck in BLOCK_DECKS.items():
            target = os.path.join(workdir, f"block_{name}.sp")
            compose(deck, header, netlist, target)
            logs[name] = ngspice(target, workdir)
        values, gain_table = fit.parameters(logs["ota"], logs["capacitors"], logs["slot"], logs["buffer"],
                                            logs["overrange"])
        noise = fit.figure(logs["noise"], "held_uv") * 1e-6
        params_path = os.path.join(workdir, "model.params")
        fit.write(params_path, values, gain_table)

        # transistor channel, five currents and twice full scale
        channel_deck = os.path.join(workdir, "channel.sp")
        compose(CHANNEL_DECK, header, netlist, channel_deck)
        ngspice(channel_deck, workdir)
        channel = frames(held_readings(read_table(os.path.join(workdir, "channel.txt")), vdd), CHANNEL_FRAMES)

        # model under the sequencer, same stimulus
        deck = deck_params(os.path.join(ROOT, CHANNEL_DECK))
        release, t0 = need(deck, "t_release", "t0")
        vvp = os.path.join(workdir, "model.vvp")
        compile_model(vvp)
        stimulus = os.path.join(workdir, "channel.stimulus")
        write_stimulus(stimulus, lane_steps(deck))
        table, _ = run_model(workdir, vvp, params_path, stimulus, "model", CHANNEL_STOP, release)
        modelled = frames(held_readings(read_table(table), 1.0), CHANNEL_FRAMES)
        worst = agreement([r for group in modelled for r in group], [r for group in channel for r in group])

        # linear swing on the model, for the dynamic range
        currents, events = sweep_events(t0)
        sweep_stimulus = os.path.join(workdir, "sweep.stimulus")
        write_stimulus(sweep_stimulus, events)
        frame_count = len(currents) // 4 + 2
        table, _ = run_model(workdir, vvp, params_path, sweep_stimulus, "sweep",
                             t0 + (frame_count + 1) * FRAME + 4e-6, release)
        swept = frames(held_readings(read_table(table), 1.0), frame_count, partial=True)
        held = [reading.value for group in swept[1:] for reading in group][:len(currents)]
        if len(held) != len(currents):
            raise MeasurementError(f"sweep gave {len(held)} readings for {len(currents)} currents")
        swing = linearity.swing(currents, held, values["cint"], fit.TINT)
        dynamic_range = dynamic_range_db(swing.volts, noise)
    except (BenchError, fit.FitError, MeasurementError, subprocess.CalledProcessError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for group_model, group_channel in zip(modelled, channel):
        for model, transistor in zip(group_model, group_channel):
            print(f"# lane {model.lane}: model {model.value:.5f} V, transistors {transistor.value:.5f} V")
    print(f"agreement_mv = {1e3 * worst:.4f}")
    print(f"dynamic_range_db = {dynamic_range:.3f}")
    if swing.lower_bound:
        print("# no sweep point leaves the line by 4 mV, so swing_v is a lower bound at the top point")
    print(f"swing_v = {swing.volts:.4f}")
    print(f"noise_uv = {1e6 * noise:.2f}")
    print(f"cint_pf = {1e12 * values['cint']:.4f}")
    print(f"ctest_ff = {1e15 * values['ctest']:.2f}")
    print(f"window_extra_ns = {1e9 * values['window_extra']:.2f}")
    print(f"hold_pedestal_mv = {1e3 * values['hold_pedestal']:.3f}")
    print(f"buffer_offset_mv = {1e3 * values['buffer_offset']:.3f}")
    print(f"buffer_step_mv = {1e3 * values['buffer_step']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
