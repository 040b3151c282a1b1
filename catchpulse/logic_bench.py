# ==============================================================================
# logic_bench.py  pixel logic testbench on the RTL and the mapped cells
# ==============================================================================

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from catchpulse import logic_netlist, post

PROJECT = logic_netlist.PROJECT
RTL = logic_netlist.RTL
BENCH = PROJECT / "benches" / "pixel_logic_tb.sv"
BENCH_TOP = "pixel_logic_tb"
DEFAULT_FOLDER = PROJECT / "build" / "logic_bench"

# the kit's cell models without timing, every flip-flop one unit (1 ns) slow
GATE_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")

SUMMARY = ("failures", "checks")
SUMMARY_LINE = re.compile(r"^\s*(failures|checks)\s*=\s*(.*?)\s*$")
FAILURES_SHOWN = 20


class SimulationError(Exception):
    """A simulator is missing, a compile or run failed, or the summary is missing or garbled."""


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------


def parse_summary(text, source):
    """failures and checks from the bench's own summary lines."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = SUMMARY_LINE.match(line)
        if match is None:
            if line.strip().startswith(SUMMARY):
                raise SimulationError(f"{source}: line {number} is a garbled summary: {line.strip()}")
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise SimulationError(f"{source}: {name} is {value!r}, not a count")
        if name in values:
            raise SimulationError(f"{source}: {name} is given twice")
        values[name] = int(value)
    missing = [name for name in SUMMARY if name not in values]
    if missing:
        raise SimulationError(f"{source}: no {' or '.join(missing)} in the summary")
    if values["checks"] == 0:
        raise SimulationError(f"{source}: the bench made no check")
    if values["failures"] > values["checks"]:
        raise SimulationError(f"{source}: {values['failures']} failures in {values['checks']} checks")
    return values


def failure_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith("FAIL")]


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not on the PATH")
    return path


def last_lines(path, count=15):
    return "\n".join(Path(path).read_text(errors="replace").strip().splitlines()[-count:])


def simulate(sources, folder, name, defines=()):
    """Compile and run the bench under Icarus; its summary and its failure lines."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder = Path(folder).resolve()
    image = folder / f"{name}.vvp"
    compile_log = folder / f"{name}_compile.log"
    run_log = folder / f"{name}.log"
    image.unlink(missing_ok=True)

    command = [iverilog, "-g2012", *[f"-D{define}" for define in defines],
               "-s", BENCH_TOP, "-o", str(image), *[str(source) for source in sources]]
    with open(compile_log, "w") as log:
        code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0 or not image.is_file():
        raise SimulationError(f"{name}: iverilog failed ({compile_log}):\n{last_lines(compile_log)}")

    with open(run_log, "w") as log:
        code = subprocess.run([vvp, "-n", str(image)], stdout=log, stderr=subprocess.STDOUT,
                              cwd=folder).returncode
    if code != 0:
        raise SimulationError(f"{name}: vvp exited with {code} ({run_log}):\n{last_lines(run_log)}")
    text = run_log.read_text(errors="replace")
    return parse_summary(text, run_log), failure_lines(text)


def run_folder():
    text = os.environ.get("SIGNOFF_DIR", "").strip()
    folder = Path(text) if text else DEFAULT_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(folder):
    kit = logic_netlist.kit_files()
    results = {"rtl": simulate([RTL, BENCH], folder, "rtl")}

    json_path, verilog_path = logic_netlist.synthesize(RTL, folder / "gate", kit["liberty"])
    top, directions = logic_netlist.read_design(json_path)
    _, cells, _ = logic_netlist.spice_netlist(top, directions, logic_netlist.read_cell_pins(kit["spice"]),
                                              logic_netlist.read_liberty_cells(kit["liberty"]),
                                              logic_netlist.source_name(RTL))
    results["gate"] = simulate([kit["primitives"], kit["models"], verilog_path, BENCH], folder, "gate",
                               GATE_DEFINES)

    figures = {}
    for level, (summary, _) in results.items():
        figures[f"{level}_failures"] = summary["failures"]
        figures[f"{level}_checks"] = summary["checks"]
    figures["failures"] = sum(summary["failures"] for summary, _ in results.values())
    figures["checks"] = sum(summary["checks"] for summary, _ in results.values())
    figures.update(cells)
    return figures, {level: lines for level, (_, lines) in results.items()}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None):
    try:
        figures, failures = run(run_folder())
    except (SimulationError, OSError, ValueError, RuntimeError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for level, lines in failures.items():
        for line in lines[:FAILURES_SHOWN]:
            print(f"{level}: {line}", file=sys.stderr)
        if len(lines) > FAILURES_SHOWN:
            print(f"{level}: {len(lines) - FAILURES_SHOWN} more failures", file=sys.stderr)
    post.show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
