import re
from collections import namedtuple

PREFIX = "sky130_fd_pr__"

# terminal count of each kind of kit device, in netlist order
TERMINALS = {"nfet": 4, "pfet": 4, "cap_mim": 2, "res": 3}
NEEDS = {"nfet": ("w", "l"), "pfet": ("w", "l"), "cap_mim": ("w", "l"), "res": ("w", "l")}

Device = namedtuple("Device", "name type w l nets")

# kit resistors drawn at one width, which the model name carries (0p35 is 0.35 um)
FIXED_WIDTH = re.compile(r"res_x?high_po_(\d+)p(\d+)$")


class NetlistError(Exception):
    pass


def statements(text):
    """(line number, text) of every statement, continuation lines joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.lower().splitlines(), 1):
        line = re.sub(r"(^|\s)[;$].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with no statement before it")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return [(number, line) for number, line in joined]


def parse_device(line):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = [token for token in tokens if "=" not in token]
    if positional != tokens[:len(positional)]:
        raise NetlistError("parameter before a net or the model")
    if not tokens[0].startswith("x") or len(positional) < 3:
        raise NetlistError("not an instance of a kit device")
    name, nets, model = positional[0], tuple(positional[1:-1]), positional[-1]
    if not model.startswith(PREFIX):
        raise NetlistError(f"{name}: model {model} is not a kit device")
    short = model[len(PREFIX):]
    kind = next((kind for kind in TERMINALS if short.startswith(kind)), None)
    if kind is None:
        raise NetlistError(f"{name}: no terminal list for {model}")
    if len(nets) != TERMINALS[kind]:
        raise NetlistError(f"{name}: {len(nets)} nets, {model} has {TERMINALS[kind]}")

    parameters = {}
    for token in tokens[len(positional):]:
        key, value = token.split("=", 1)
        try:
            parameters[key] = float(value)
        except ValueError:
            raise NetlistError(f"{name}: {key}={value} is not a number") from None
    # copies made with m= share one mismatch draw, and ngspice can drop m= on a subcircuit
    if "m" in parameters:
        raise NetlistError(f"{name}: m= is not allowed, repeat the instance instead")
    fixed = FIXED_WIDTH.match(short)
    if fixed:
        width = float(f"{fixed.group(1)}.{fixed.group(2)}")
        if abs(parameters.setdefault("w", width) - width) > 1e-9:
            raise NetlistError(f"{name}: w={parameters['w']:g}, {model} is {width:g} um wide")
    missing = [key for key in NEEDS[kind] if key not in parameters]
    if missing:
        raise NetlistError(f"{name}: no {' or '.join(missing)}")
    return Device(name, short, parameters.get("w"), parameters["l"], nets)


def read_subcircuit(text, cell, source="netlist"):
    """Devices of subcircuit cell in text, by instance name in netlist order."""
    devices = None
    for number, line in statements(text):
        where = f"{source} line {number}"
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            if devices is not None:
                raise NetlistError(f"{where}: .subckt inside {cell}")
            if words[1] == cell:
                devices = {}
        elif devices is None:
            continue
        elif words[0] == ".ends":
            return devices
        else:
            try:
                device = parse_device(line)
            except NetlistError as error:
                raise NetlistError(f"{where}: {error}: {line}") from None
            if device.name in devices:
                raise NetlistError(f"{where}: {device.name} appears twice in {cell}")
            devices[device.name] = device
    if devices is None:
        raise NetlistError(f"{source}: no subcircuit {cell}")
    raise NetlistError(f"{source}: subcircuit {cell} has no .ends")


def read_cell(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    return read_subcircuit(text, cell, path)


def placed(devices, order, cell, extra=None):
    """The netlist devices and layout-only extras in placement order, every device exactly once."""
    extra = extra or {}
    both = sorted(set(devices) & set(extra))
    if both:
        raise NetlistError(f"{cell}: layout-only {', '.join(both)} also in the netlist")
    repeated = sorted({name for name in order if order.count(name) > 1})
    unknown = [name for name in order if name not in devices and name not in extra]
    unplaced = [name for name in devices if name not in order]
    problems = []
    if repeated:
        problems.append(f"placed twice: {', '.join(repeated)}")
    if unknown:
        problems.append(f"placed but not in the netlist: {', '.join(unknown)}")
    if unplaced:
        problems.append(f"in the netlist but not placed: {', '.join(unplaced)}")
    if problems:
        raise NetlistError(f"{cell}: " + "; ".join(problems))
    return [devices[name] if name in devices else extra[name] for name in order]
