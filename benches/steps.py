"""Four rising lane currents in one frame after a dark frame: gain error and supply current."""

import sys

from readings import frames, held_readings, main, mean_current, need, worst_signed

FRAME_SECONDS = 32e-6


def measure(data, params, vdd):
    currents = need(params, "ilane0", "ilane1", "ilane2", "ilane3")
    tint, cint = need(params, "tint", "cint")
    dark, lit = frames(held_readings(data, vdd), 2)

    figures = {}
    errors = []
    for lane in range(4):
        rise = lit[lane].value - dark[lane].value
        ideal = currents[lane] * tint / cint
        error = 100.0 * (rise / ideal - 1.0)
        errors.append(error)
        figures[f"held{lane}_v"] = lit[lane].value
        figures[f"rise{lane}_v"] = rise
    figures["dark_v"] = dark[0].value
    figures["gain_error_pct"] = worst_signed(errors)

    # one whole frame of supply current, from lane 0's read of the dark frame
    start = dark[0].start
    figures["idd_ua"] = 1e6 * mean_current(data, start, start + FRAME_SECONDS)
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
