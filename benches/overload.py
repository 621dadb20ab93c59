"""Dark lanes beside one lane at ten times full scale, and that lane's own recovery."""

import sys

from readings import frames, held_readings, main


def measure(data, params, vdd):
    grouped = frames(held_readings(data, vdd), 3, partial=True)
    dark, loaded, after = grouped[0], grouped[1], grouped[2]
    changes = [loaded[lane].value - dark[lane].value for lane in (1, 2, 3)]
    changes.append(after[0].value - dark[0].value)
    worst = max(changes, key=abs)
    return {
        "overload_residue_mv": 1e3 * abs(worst),
        "overload_signed_mv": 1e3 * worst,
        "overload_held_v": loaded[0].value,
    }


if __name__ == "__main__":
    sys.exit(main(measure))
