"""Plot of the steps run: held output and its readings."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from readings import MeasurementError, held_readings, read_table  # noqa: E402


def plot(table_path, image_path, vdd):
    data = read_table(table_path)
    readings = held_readings(data, vdd)
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(1e6 * data["time"], data["out"], linewidth=0.8, label="OUT")
    for reading in readings:
        axis.plot([1e6 * reading.start, 1e6 * reading.end], [reading.value] * 2, linewidth=2.5,
                  color="tab:red")
        axis.annotate(f"lane {reading.lane}\n{reading.value:.3f} V", (1e6 * reading.end, reading.value),
                      textcoords="offset points", xytext=(-30, 6), fontsize=7)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("held output (V)")
    axis.set_ylim(0.2, 1.4)
    axis.grid(alpha=0.3)
    axis.set_title("steps bench at typical, core extracted, other blocks schematic: dark frame, then 100 to 400 nA", fontsize=9)
    figure.tight_layout()
    figure.savefig(image_path)
    for reading in readings:
        print(f"lane {reading.lane} held = {reading.value:.4f} V at {1e6 * reading.end:.2f} us")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_steps.py TABLE IMAGE", file=sys.stderr)
        sys.exit(2)
    try:
        plot(sys.argv[1], sys.argv[2], float(os.environ.get("VDD", "1.8")))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
