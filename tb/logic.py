"""Sequencer benches in Icarus: the channel bench around the model and the reset bench."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# bench, sources, and the figures that its log must carry
BENCHES = (
    ("channel_tb", ("rtl/sequencer.sv", "model/channel_model.sv", "tb/channel_tb.sv"),
     ("failures", "checks", "over_readings")),
    ("reset_tb", ("rtl/sequencer.sv", "tb/reset_tb.sv"), ("unknown_outputs",)),
)

ORDER = ("failures", "checks", "over_readings", "unknown_outputs")


class LogicError(Exception):
    pass


def figures(text, names, source="log"):
    found = {}
    for line in text.splitlines():
        for name in names:
            if not re.match(rf"\s*{name}\s*=", line):
                continue
            match = re.fullmatch(rf"\s*{name} = (\d+)\s*", line)
            if not match:
                raise LogicError(f"{source}: unparsed line: {line.strip()}")
            if name in found:
                raise LogicError(f"{source}: {name} printed twice")
            found[name] = int(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{source}: no {', '.join(missing)} line")
    return found


def run(command, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return text


def run_benches(folder):
    os.makedirs(folder, exist_ok=True)
    results = {}
    for name, sources, names in BENCHES:
        image = os.path.join(folder, f"{name}.vvp")
        run(["iverilog", "-g2012", "-o", image, *sources], os.path.join(folder, f"{name}.build.log"))
        log_path = os.path.join(folder, f"{name}.log")
        text = run(["vvp", "-n", image], log_path)
        results.update(figures(text, names, log_path))

        # the benches print their first failures with the time
        for line in text.splitlines():
            if re.match(r"\d+(\.\d+)? ns: ", line):
                print(f"{name}: {line}", file=sys.stderr)
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        results = run_benches(os.path.abspath(folder))
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        print(f"{name} = {results[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
