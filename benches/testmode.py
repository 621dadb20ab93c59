"""Test-mode gain: held step of each lane against Ctest*Vstep/Cint."""

import sys

from readings import MeasurementError, frames, held_readings, main, need, worst_signed

UNITS_CINT = 10
UNITS_CTEST = 1


def measure(data, params, vdd):
    (vstep,) = need(params, "vtest_v")
    dark, test = frames(held_readings(data, vdd), 2)
    if any(reading.test for reading in dark) or not all(reading.test for reading in test):
        raise MeasurementError("test flags do not match a dark frame and a test-mode frame")
    ideal = vstep * UNITS_CTEST / UNITS_CINT
    errors = [100.0 * ((test[lane].value - dark[lane].value) / ideal - 1.0) for lane in range(4)]
    figures = {f"step{lane}_mv": 1e3 * (test[lane].value - dark[lane].value) for lane in range(4)}
    figures["error_pct"] = worst_signed(errors)
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
