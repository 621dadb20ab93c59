import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import logic

CHANNEL_LOG = """\
12200.5 ns: out = 0.400000 V, expected 1.098583 V (cycle 19 since release)
test_slots = 189
normal_slots = 190
readings = 349
over_readings = 121
checks = 51456
failures = 3
tb/channel_tb.sv:271: $finish called at 2990000500 (1ps)
"""

RESET_LOG = """\
samples = 17240
unknown_outputs = 2
tb/reset_tb.sv:120: $finish called at 1071947500 (1ps)
"""


def test_figures_known_answer():
    assert logic.figures(CHANNEL_LOG, ("failures", "checks")) == {"failures": 3, "checks": 51456}
    assert logic.figures(CHANNEL_LOG, ("over_readings",)) == {"over_readings": 121}
    assert logic.figures(RESET_LOG, ("unknown_outputs",)) == {"unknown_outputs": 2}


def test_missing_line_fails():
    text = CHANNEL_LOG.replace("failures = 3\n", "")
    with pytest.raises(logic.LogicError, match="no failures"):
        logic.figures(text, ("failures", "checks"))


@pytest.mark.parametrize("line", ["failures = 3 of 4", "failures = -3", "failures =", "failures = 1e3"])
def test_garbled_line_fails(line):
    text = CHANNEL_LOG.replace("failures = 3", line)
    with pytest.raises(logic.LogicError, match="unparsed"):
        logic.figures(text, ("failures", "checks"))


def test_line_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.figures(CHANNEL_LOG + "checks = 10\n", ("failures", "checks"))


# stand-ins for iverilog and vvp
def fake_tools(folder, compile_status=0, run_status=0, channel=CHANNEL_LOG, reset=RESET_LOG):
    tools = folder / "bin"
    tools.mkdir()
    (folder / "channel.txt").write_text(channel)
    (folder / "reset.txt").write_text(reset)
    (tools / "iverilog").write_text(f"#!/bin/sh\nexit {compile_status}\n")
    (tools / "vvp").write_text(
        "#!/bin/sh\n"
        f'case "$2" in *channel_tb*) cat "{folder}/channel.txt" ;; *) cat "{folder}/reset.txt" ;; esac\n'
        f"exit {run_status}\n")
    for tool in ("iverilog", "vvp"):
        (tools / tool).chmod(0o755)
    return f"{tools}{os.pathsep}{os.environ['PATH']}"


def run_main(monkeypatch, tmp_path, path):
    monkeypatch.setenv("PATH", path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return logic.main()


def test_main_prints_four_figures(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, fake_tools(tmp_path)) == 0
    assert capsys.readouterr().out == "failures = 3\nchecks = 51456\nover_readings = 121\nunknown_outputs = 2\n"


def test_channel_log_without_over_range_readings_fails(monkeypatch, tmp_path, capsys):
    channel = CHANNEL_LOG.replace("over_readings = 121\n", "")
    assert run_main(monkeypatch, tmp_path, fake_tools(tmp_path, channel=channel)) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("status", [{"compile_status": 1}, {"run_status": 1}])
def test_failed_tool_prints_no_figure(monkeypatch, tmp_path, capsys, status):
    assert run_main(monkeypatch, tmp_path, fake_tools(tmp_path, **status)) == 1
    assert capsys.readouterr().out == ""


def test_figure_from_the_wrong_bench_fails(monkeypatch, tmp_path, capsys):
    channel = CHANNEL_LOG.replace("failures = 3\n", "")
    path = fake_tools(tmp_path, channel=channel, reset=RESET_LOG + "failures = 0\n")
    assert run_main(monkeypatch, tmp_path, path) == 1
    assert capsys.readouterr().out == ""


def test_benches_compile(tmp_path):
    for name, sources, _ in logic.BENCHES:
        subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / f"{name}.vvp"), *sources],
                       cwd=logic.ROOT, check=True)
