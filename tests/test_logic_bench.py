# ==============================================================================
# test_logic_bench.py  pixel logic testbench runner and its summary
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from catchpulse import logic_bench
from wrdata import run_main

CASES = Path(__file__).resolve().parent / "cases"
CAT = shutil.which("cat")

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def parse(name):
    path = CASES / name
    return logic_bench.parse_summary(path.read_text(), path)


def fake_tools(folder, log, compile_code=0, run_code=0):
    """An iverilog that writes its image and a vvp that prints a case log."""
    folder.mkdir()
    (folder / "iverilog").write_text(
        "#!/bin/sh\n"
        'while [ $# -gt 0 ]; do [ "$1" = "-o" ] && : > "$2"; shift; done\n'
        f"exit {compile_code}\n")
    (folder / "vvp").write_text(f"#!/bin/sh\n{CAT} {log}\nexit {run_code}\n")
    for tool in ("iverilog", "vvp"):
        (folder / tool).chmod(0o755)
    return str(folder)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------


def test_passing_summary():
    assert parse("logic_bench_pass.log") == {"failures": 0, "checks": 3612}


def test_failing_summary_and_its_lines():
    text = (CASES / "logic_bench_failed.log").read_text()
    assert logic_bench.parse_summary(text, "case") == {"failures": 2, "checks": 3612}
    lines = logic_bench.failure_lines(text)
    assert len(lines) == 2 and "pixel 1 shows configuration 010011" in lines[1]


@pytest.mark.parametrize("name, message", [
    ("logic_bench_garbled.log", "not a count"),
    ("logic_bench_truncated.log", "no failures or checks"),
    ("logic_bench_twice.log", "given twice"),
    ("logic_bench_run_on.log", "not a count"),
])
def test_broken_summary_fails(name, message):
    with pytest.raises(logic_bench.SimulationError, match=message):
        parse(name)


@pytest.mark.parametrize("text, message", [
    ("failures = 0\nchecks = 0\n", "no check"),
    ("failures = 5\nchecks = 4\n", "5 failures in 4 checks"),
    ("checks = 4\n", "no failures"),
    ("failures: 0\nchecks = 4\n", "garbled"),
])
def test_impossible_summary_fails(text, message):
    with pytest.raises(logic_bench.SimulationError, match=message):
        logic_bench.parse_summary(text, "case")


# ------------------------------------------------------------------------------
# Simulator runs
# ------------------------------------------------------------------------------


def test_simulate_reads_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tools(tmp_path / "bin", CASES / "logic_bench_failed.log"))
    summary, lines = logic_bench.simulate(["design.sv"], tmp_path, "rtl")
    assert summary == {"failures": 2, "checks": 3612}
    assert len(lines) == 2


@pytest.mark.parametrize("compile_code, run_code, message", [
    (1, 0, "iverilog failed"),
    (0, 3, "vvp exited with 3"),
])
def test_failed_tool_fails(tmp_path, monkeypatch, compile_code, run_code, message):
    monkeypatch.setenv("PATH", fake_tools(tmp_path / "bin", CASES / "logic_bench_pass.log",
                                          compile_code, run_code))
    with pytest.raises(logic_bench.SimulationError, match=message):
        logic_bench.simulate(["design.sv"], tmp_path, "rtl")


def test_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tools(tmp_path / "bin", CASES / "logic_bench_garbled.log"))
    with pytest.raises(logic_bench.SimulationError, match="not a count"):
        logic_bench.simulate(["design.sv"], tmp_path, "rtl")


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, error = run_main(logic_bench.main, [], capsys)
    assert code != 0 and figures == {}
    assert "iverilog is not on the PATH" in error


# ------------------------------------------------------------------------------
# The testbench itself
# ------------------------------------------------------------------------------


def test_bench_on_rtl_and_cells(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, error = run_main(logic_bench.main, [], capsys)
    assert code == 0, error
    assert figures["failures"] == 0
    assert figures["rtl_checks"] == figures["gate_checks"] > 1000
    assert figures["checks"] == figures["rtl_checks"] + figures["gate_checks"]
    assert figures["flip_flops"] == 26
    assert (tmp_path / "gate" / "pixel_logic.v").is_file()
