import os
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")

# integrator ports as the loop bench ties them
PORT_NETS = {
    "vss": "0", "in0": "in0", "in1": "in1", "in2": "in2", "in3": "in3",
    "vref": "vref", "vpark": "vpark", "tbot": "tbot", "out": "out",
    "sel0": "sel_gate", "sel1": "0", "sel2": "0", "sel3": "0",
    "ret": "ret_gate", "ibias": "ib_ota", "vdd": "vdd", "trip": "trip",
}

# the over-range latch is held cleared in the loop bench
INSTANCE_NETS = {"xover": {"ret": "vdd"}}


def subcircuit(path, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    with open(path) as deck:
        for raw in deck:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt" and words[1] == name:
                inside = True
                continue
            if inside and words[0].lower() == ".ends":
                return lines
            if inside:
                if line.startswith("+") and not lines:
                    continue
                if line.startswith("+"):
                    lines[-1] += " " + line[1:].strip()
                else:
                    lines.append(line)
    raise ValueError(f"no subcircuit {name} in {path}")


def as_bench_line(line, ota_out="ota_out"):
    words = line.split()
    ports = {**PORT_NETS, **INSTANCE_NETS.get(words[0].lower(), {})}
    nets = [ports.get(word, word) if "=" not in word else word for word in words[1:]]
    if words[0].lower() == "xota":
        nets[4] = ota_out
    return " ".join([words[0]] + nets)


def differences(integrator_lines, copy):
    """Names of integrator elements that the loop bench lacks or repeats otherwise."""
    missing = []
    for line in integrator_lines:
        name = line.split()[0]
        if name not in copy or copy[name].split() != as_bench_line(line).split():
            missing.append(name)
    return missing


def loop_copy():
    return {line.split()[0]: line for line in subcircuit(os.path.join(ROOT, "benches", "ctia_loop.sp"), "ctia_open")}


def test_loop_bench_repeats_every_integrator_element():
    integrator = subcircuit(os.path.join(ROOT, "spice", "integrator.spice"), "integrator")
    assert len(integrator) >= 8
    assert differences(integrator, loop_copy()) == []


def test_loop_bench_has_the_drawn_wire_loads():
    # the drawn core and channel join the blocks with routes that the bench copy stands in for
    copy = loop_copy()
    for name in ("csum_wire", "cout_wire", "cwire_tbot", "cwire_out_int", "cwire_bus", "cwire_out"):
        assert name in copy, f"{name} is missing from the loop bench"
        assert copy[name].split()[-1].endswith("f")


def test_a_changed_or_added_element_is_found():
    copy = loop_copy()
    integrator = ["csum_wire sum vss 60f", "cout_wire out vss 9f", "xclamp vdd vss sum out clamp"]
    assert differences(integrator, copy) == ["csum_wire", "xclamp"]


def test_the_over_range_latch_is_held_cleared():
    line = as_bench_line("xover vdd vss out sum vref ret ibias run trip overrange")
    assert line.split()[6] == "vdd"
    assert as_bench_line("xreset vdd vss sum out ret reset_switch").split()[5] == "ret_gate"


def test_the_ota_output_is_broken():
    line = as_bench_line("xota vdd vss vref sum out ibias ota")
    assert line.split()[5] == "ota_out"


def test_missing_subcircuit_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(ValueError):
        subcircuit(str(deck), "integrator")
