"""Residue, read history and settling of the held output.

Frames: all lanes dark; lane 0 at full scale; lanes 0, 2 and 3 at full scale;
then lane 0 at full scale once more, read after a full-scale lane 3.
"""

import sys

from readings import frames, held_readings, main, worst_settle


def measure(data, params, vdd):
    readings = held_readings(data, vdd)
    grouped = frames(readings, 4, partial=True)
    dark = grouped[0]

    def change(frame, lane):
        return 1e3 * (grouped[frame][lane].value - dark[lane].value)

    # lane 1 is dark and read after lane 0 at full scale
    residues = [change(1, 1), change(2, 1)]
    crosstalk = [change(1, 2), change(1, 3)]
    residue = max(residues, key=abs)

    # lane 0 at full scale, read after a dark lane 3 (frame 2) and after a bright one (frame 3)
    history = 1e3 * (grouped[3][0].value - grouped[2][0].value)

    return {
        "residue_mv": abs(residue),
        "residue_signed_mv": residue,
        "residue_others_full_mv": residues[1],
        "crosstalk_mv": abs(max(crosstalk, key=abs)),
        "history_mv": abs(history),
        "full_scale_v": grouped[1][0].value,
        "settle_us": 1e6 * worst_settle(data, readings, vdd),
    }


if __name__ == "__main__":
    sys.exit(main(measure))
