"""Synthetic channel runs with a known answer, written as the decks write them."""

import numpy as np

from readings import COLUMNS

CYCLE = 0.5e-6
SLOT = 16 * CYCLE
FRAME = 4 * SLOT


def channel_run(levels, vdd=1.8, read_cycle=15, start=11e-6, step=10e-9, tests=None,
                settle_tau=100e-9, current=100e-6):
    """levels: held value of each reading, lane 0 of frame 0 first.

    The read of reading n starts at read_cycle of its slot, the output settles
    exponentially to the level, and valid is high in cycles 3 to read_cycle - 1
    of the next slot.
    """
    count = len(levels)
    stop = start + (count + 2) * SLOT
    time = np.arange(0.0, stop, step)
    columns = {name: np.zeros_like(time) for name in COLUMNS}
    columns["time"] = time
    columns["i(vsupply)"] = -current * np.ones_like(time)
    out = np.full_like(time, 0.4)
    previous = 0.4
    for number, level in enumerate(levels):
        lane = number % 4
        slot_start = start + number * SLOT
        read = slot_start + read_cycle * CYCLE
        following = slot_start + SLOT
        rd = (time >= read) & (time < read + SLOT)
        columns[f"rd{lane}"][rd] = vdd
        after = time >= read
        settled = level + (previous - level) * np.exp(-(time[after] - read) / settle_tau)
        out[after] = settled
        previous = level
        valid = (time >= following + 3 * CYCLE) & (time < following + read_cycle * CYCLE)
        columns["valid"][valid] = vdd
        columns["lane0"][valid] = vdd * (lane & 1)
        columns["lane1"][valid] = vdd * (lane >> 1)
        if tests and tests[number]:
            columns["test"][valid] = vdd
    columns["out"] = out
    return columns


def linearity_run(levels, currents, cint, probe_slope=1e4, **options):
    """A channel run with the lane and probe currents of the linearity deck.

    Reading n holds levels[n] and its lane carries currents[n] from the middle of the slot
    before its own until the middle of the slot before its next one.
    """
    columns = channel_run(levels, **options)
    time = columns["time"]
    start = options.get("start", 11e-6)
    for lane in range(4):
        columns[f"i(vpd{lane})"] = np.zeros_like(time)
    for number, current in enumerate(currents):
        slot_start = start + number * SLOT
        carried = (time >= slot_start - SLOT / 2) & (time < slot_start + FRAME - SLOT / 2)
        columns[f"i(vpd{number % 4})"][carried] = current
    columns["i(vprobe_sum)"] = cint * probe_slope * np.ones_like(time)
    columns["probe_out"] = 0.4 + probe_slope * time
    return columns


def write_table(path, columns):
    names = list(COLUMNS) + [name for name in columns if name not in COLUMNS]
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def write_deck(path, params):
    with open(path, "w") as handle:
        handle.write("synthetic deck\n")
        handle.write(".param " + " ".join(f"{name}={value}" for name, value in params.items()) + "\n")
        handle.write(".end\n")
