"""Model bench: block runs, model parameters, the model under the sequencer, and the transistor channel."""

import concurrent.futures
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
    "core": "benches/model_core.sp",
    "hold": "benches/model_hold.sp",
    "droop": "benches/droop.sp",
    "buffer": "benches/buffer_dc.sp",
    "buffer_step": "benches/model_buffer.sp",
    "overrange": "benches/overrange_dc.sp",
    "noise": "benches/noise.sp",
}
CHANNEL_DECK = "benches/model_channel.sp"
# the channel run takes as long as the block runs together, so it starts with them
PARALLEL_RUNS = 4
CHANNEL_STOP = 148e-6
MODEL_SOURCES = ("rtl/sequencer.sv", "model/channel_model.sv", "model/model_tb.sv")
FRAME = 32e-6
SLOT = 8e-6
SWEEP_STEP = 8e-9
SWEEP_TOP = 800e-9


class BenchError(Exception):
    pass


def local_name(path, workdir):
    """A lower-case name in workdir for path, linked there unless it is there already.

    ngspice lowercases every path in a deck, so a composed deck names its files
    relative to the run folder.
    """
    source = os.path.abspath(path)
    if not os.path.exists(source):
        raise BenchError(f"{os.path.relpath(source, ROOT)} not found")
    name = os.path.basename(source).lower()
    target = os.path.join(workdir, name)
    if os.path.exists(target):
        if os.path.samefile(target, source):
            return name
        raise BenchError(f"{name} in the run folder is not {source}")
    os.symlink(source, target)
    return name


def inline(path, workdir, seen=()):
    """Lines of a project file with its project includes inlined and $ROOT files linked into workdir."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not os.path.exists(path):
        raise BenchError(f"include {os.path.relpath(path, ROOT)} not found")
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, flags=re.I)
            if match:
                name = match.group(1).strip("\"'")
                if name.startswith("$ROOT/"):
                    name = name[len("$ROOT/"):]
                if os.path.isabs(name):
                    raise BenchError(f"{os.path.relpath(path, ROOT)} includes {name} by an absolute path")
                lines.extend(inline(os.path.join(ROOT, name), workdir, seen + (path,)))
                continue
            lines.append(re.sub(r"\$ROOT/([^\s\"'\]]+)",
                                lambda found: local_name(os.path.join(ROOT, found.group(1)), workdir), line))
    return lines


def compose(deck, header, netlist, target):
    """The deck with the corner's header and netlist in place of models and cells, every path local."""
    workdir = os.path.dirname(os.path.abspath(target))
    lines = inline(os.path.join(ROOT, deck), workdir)
    if not lines:
        raise BenchError(f"{deck} is empty")
    includes = [f".include {local_name(header, workdir)}", f".include {local_name(netlist, workdir)}"]
    with open(target, "w") as handle:
        handle.write("\n".join([lines[0]] + includes + lines[1:]) + "\n")


def ngspice(deck, workdir):
    """Runs a deck and returns what it printed; notes on stderr are kept apart, so they never split a line."""
    base = os.path.splitext(deck)[0]
    with open(base + ".log", "w") as log, open(base + ".err", "w") as err:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=workdir, stdout=log, stderr=err)
    with open(base + ".log") as handle:
        text = handle.read()
    with open(base + ".err") as handle:
        notes = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {base}.log")
    for line in (text + "\n" + notes).splitlines():
        if re.match(r"^\s*(error|fatal)", line, flags=re.I) or "simulation(s) aborted" in line:
            raise BenchError(f"{deck}: {line.strip()}")
        if "mismatched XSPICE/co-simulator" in line:
            raise BenchError(f"{deck}: the sequencer did not load: {line.strip()}")
    return text


def agreement_frames(params):
    """Lane currents and test flag of every frame of the channel deck, the dark frame first."""
    currents = need(params, "ilane0", "ilane1", "ilane2", "ilane3")
    (over,) = need(params, "iover")
    return [
        ([0.0] * 4, False),
        ([0.0, currents[1], 0.0, 0.0], True),
        (list(currents), False),
        ([over] + list(currents[1:]), False),
    ]


def lane_steps(params):
    """Stimulus events of the channel deck: VTEST, every change of a lane's current at the middle of its
    10 ns ramp, and the test-mode request."""
    t0, frame = need(params, "t0", "frame")
    vtest, test_start, test_stop = need(params, "vtest_v", "test_start", "test_stop")
    events = [(0.0, "vtest", vtest)]
    plan = agreement_frames(params)
    for number in range(1, len(plan)):
        for lane in range(4):
            if plan[number][0][lane] != plan[number - 1][0][lane]:
                events.append((t0 + number * frame - 4e-6 + lane * SLOT + 5e-9, lane, plan[number][0][lane]))
    events += [(test_start + 0.5e-9, "test_mode", 1.0), (test_stop + 0.5e-9, "test_mode", 0.0)]
    return sorted(events, key=lambda event: event[0])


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
    """One 'time name value' line an event; a lane number as name stands for its current."""
    with open(path, "w") as handle:
        for when, name, value in sorted(events, key=lambda event: event[0]):
            if isinstance(name, int):
                name = f"i{name}"
            handle.write(f"{when:.9e} {name} {value:.9e}\n")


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


def differences(model_readings, channel_readings):
    """Model less transistors for readings of the same lane and order, in V."""
    if len(model_readings) != len(channel_readings):
        raise MeasurementError(f"model gave {len(model_readings)} readings, transistors {len(channel_readings)}")
    if not model_readings:
        raise MeasurementError("no readings to compare")
    result = []
    for model, channel in zip(model_readings, channel_readings):
        if (model.lane, model.test) != (channel.lane, channel.test):
            raise MeasurementError(f"reading tags differ: model lane {model.lane} test {model.test}, "
                                   f"transistors lane {channel.lane} test {channel.test}")
        result.append(model.value - channel.value)
    return result


def agreement(model_readings, channel_readings):
    """Worst held-output difference over readings of the same lane and order, in V."""
    return max(abs(difference) for difference in differences(model_readings, channel_readings))


def check_plan(plan, grouped, source):
    """Every frame's readings carry the test flag that the plan gives it."""
    for number, ((_, test), group) in enumerate(zip(plan, grouped)):
        flags = [reading.test for reading in group]
        if flags != [test] * 4:
            raise MeasurementError(f"{source} frame {number} has test flags {flags}, {test} expected")


def point_lines(plan, modelled, channel):
    lines = []
    for number, ((currents, test), group_model, group_channel) in enumerate(zip(plan, modelled, channel)):
        pairs = zip(group_model, group_channel, differences(group_model, group_channel))
        for lane, (model, transistor, difference) in enumerate(pairs):
            mode = ", test" if test else ""
            lines.append(f"# frame {number} lane {lane} {1e9 * currents[lane]:.0f} nA{mode}: "
                         f"model {model.value:.5f} V, transistors {transistor.value:.5f} V, "
                         f"difference {1e3 * difference:+.3f} mV")
    return lines


def sweep_events(t0):
    """Lane currents from dark to beyond full scale, one reading each, lane 0 first."""
    count = int(round(SWEEP_TOP / SWEEP_STEP)) + 1
    currents = [index * SWEEP_STEP for index in range(count)]
    return currents, schedule(t0, [currents[start:start + 4] for start in range(0, count, 4)])


def dynamic_range_db(swing, noise):
    if not (swing > 0 and noise > 0):
        raise MeasurementError(f"no dynamic range from swing {swing} V and noise {noise} V")
    return 20 * math.log10(swing / noise)


def parameter_lines(values, gain_table, pedestal_table):
    """One comment line a parameter, with the block bench that gave it."""
    units = {"cint": (1e12, "pF"), "ctest": (1e15, "fF"), "csum": (1e12, "pF"), "v_reset": (1, "V"),
             "v_start": (1, "V"), "select_pedestal": (1e3, "mV"), "reset_open_delay": (1e9, "ns"),
             "select_open_delay": (1e9, "ns"), "droop": (1, "V/s"), "droop_slope": (1, "V/s per V"),
             "buffer_offset": (1e3, "mV"), "buffer_gain": (1, ""), "buffer_handover": (1, "V"),
             "buffer_width": (1e3, "mV"), "buffer_step": (1e3, "mV"), "buffer_tau": (1e9, "ns"),
             "trip_v": (1, "V"), "trip_delay": (1e9, "ns")}
    lines = []
    for name, (scale, unit) in units.items():
        lines.append(f"# {name} {scale * values[name]:.6g} {unit}".rstrip() + f" from {fit.SOURCES[name]}")
    gains = ", ".join(f"{gain:.1f}" for level, gain in gain_table if 0.35 < level < 1.65 and round(level * 20) % 4 == 0)
    lines.append(f"# gain {gains} dB at 0.4 to 1.6 V in 0.2 V steps, {len(gain_table)} points from {fit.SOURCES['gain']}")
    pedestals = ", ".join(f"{1e3 * pedestal:.3f}" for _, pedestal in pedestal_table)
    lines.append(f"# hold_pedestal {pedestals} mV at {pedestal_table[0][0]:.1f} to {pedestal_table[-1][0]:.1f} V "
                 f"from {fit.SOURCES['hold_pedestal']}")
    return lines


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
        # block runs and the transistor channel, side by side
        targets = {}
        for name, deck in BLOCK_DECKS.items():
            targets[name] = os.path.join(workdir, f"block_{name}.sp")
            compose(deck, header, netlist, targets[name])
        channel_deck = os.path.join(workdir, "channel.sp")
        compose(CHANNEL_DECK, header, netlist, channel_deck)
        targets["channel"] = channel_deck
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            runs = {name: pool.submit(ngspice, target, workdir) for name, target in targets.items()}
            logs = {name: run.result() for name, run in runs.items()}
        values, gain_table, pedestal_table = fit.parameters(logs)
        noise = fit.figure(logs["noise"], "held_uv") * 1e-6
        params_path = os.path.join(workdir, "model.params")
        fit.write(params_path, values, gain_table, pedestal_table)

        # transistor channel readings
        deck = deck_params(os.path.join(ROOT, CHANNEL_DECK))
        plan = agreement_frames(deck)
        channel = frames(held_readings(read_table(os.path.join(workdir, "channel.txt")), vdd), len(plan))
        check_plan(plan, channel, "transistor")

        # model under the sequencer, same stimulus
        release, t0 = need(deck, "t_release", "t0")
        vvp = os.path.join(workdir, "model.vvp")
        compile_model(vvp)
        stimulus = os.path.join(workdir, "channel.stimulus")
        write_stimulus(stimulus, lane_steps(deck))
        table, _ = run_model(workdir, vvp, params_path, stimulus, "model", CHANNEL_STOP, release)
        modelled = frames(held_readings(read_table(table), 1.0), len(plan))
        check_plan(plan, modelled, "model")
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

    for line in parameter_lines(values, gain_table, pedestal_table) + point_lines(plan, modelled, channel):
        print(line)
    print(f"agreement_mv = {1e3 * worst:.4f}")
    print(f"dynamic_range_db = {dynamic_range:.3f}")
    if swing.lower_bound:
        print("# no sweep point leaves the line by 4 mV, so swing_v is a lower bound at the top point")
    print(f"swing_v = {swing.volts:.4f}")
    print(f"noise_uv = {1e6 * noise:.2f}")
    print(f"cint_pf = {1e12 * values['cint']:.4f}")
    print(f"ctest_ff = {1e15 * values['ctest']:.2f}")
    print(f"hold_pedestal_mv = {1e3 * fit.pedestal_at(pedestal_table, fit.DARK):.3f}")
    print(f"buffer_offset_mv = {1e3 * values['buffer_offset']:.3f}")
    print(f"buffer_step_mv = {1e3 * values['buffer_step']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
