# ==============================================================================
# logic_netlist.py  pixel logic mapped by Yosys, written as SPICE
# ==============================================================================

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from catchpulse import post

PROJECT = Path(__file__).resolve().parent.parent
RTL = PROJECT / "rtl" / "pixel_logic.sv"
OUTPUT = PROJECT / "build" / "pixel_logic"
TOP = "pixel_logic"

LIBRARY = "sky130_fd_sc_hd"
LIBERTY_CORNER = "tt_025C_1v80"
TIE_CELL = f"{LIBRARY}__conb_1"
BUFFER_CELL = f"{LIBRARY}__buf_1"
DONT_USE = ("*probe*", "*lpflow*")

# subcircuit ports in order, with the direction of each logic port
PORTS = {
    "hit": "input", "clk": "input", "en": "output", "shutter": "input",
    "rd_clk": "input", "cfg_load": "input", "rst_n": "input",
    "chain_in": "input", "chain_out": "output",
    "trim0": "output", "trim1": "output", "trim2": "output", "trim3": "output",
    "tp_en": "output", "mask": "output",
}
SUPPLY_PORTS = ("vddd", "vssd")
SUPPLY_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------


def kit_files():
    """The kit's typical Liberty, cell SPICE and Verilog models, each of which must exist."""
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    base = Path(root) / "sky130A" / "libs.ref" / LIBRARY
    files = {
        "liberty": base / "lib" / f"{LIBRARY}__{LIBERTY_CORNER}.lib",
        "spice": base / "spice" / f"{LIBRARY}.spice",
        "primitives": base / "verilog" / "primitives.v",
        "models": base / "verilog" / f"{LIBRARY}.v",
    }
    for path in files.values():
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no such file")
    return files


def spice_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the file")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def read_cell_pins(path):
    """Pins of each .subckt in a SPICE file, in their order."""
    pins = {}
    for line in spice_lines(Path(path).read_text()):
        tokens = line.split()
        if tokens[0].lower() != ".subckt":
            continue
        if len(tokens) < 3:
            raise ValueError(f"{path}: a .subckt line without pins: {line.strip()}")
        pins[tokens[1]] = [token for token in tokens[2:] if "=" not in token]
    if not pins:
        raise ValueError(f"{path}: no .subckt")
    return pins


CELL = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_$]+)"?\s*\)\s*\{', re.M)
AREA = re.compile(r'^\s*area\s*:\s*"?([-+0-9.eE]+)"?\s*;', re.M)
FLIP_FLOP = re.compile(r'^\s*ff\s*\(', re.M)


def read_liberty_cells(path):
    """Area in um2 and whether it holds a flip-flop, for each cell of a Liberty file."""
    text = Path(path).read_text()
    starts = list(CELL.finditer(text))
    if not starts:
        raise ValueError(f"{path}: no cell")
    cells = {}
    for index, start in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        block = text[start.end():end]
        area = AREA.search(block)
        if area is None:
            raise ValueError(f"{path}: cell {start.group(1)} has no area")
        value = float(area.group(1))
        if not value > 0:
            raise ValueError(f"{path}: cell {start.group(1)} has area {value}")
        cells[start.group(1)] = {"area": value, "flip_flop": FLIP_FLOP.search(block) is not None}
    return cells


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------


def yosys_script(rtl, liberty, json_path, verilog_path):
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {rtl}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        # purge first, so that an output port is not a buffered alias of an inner net
        "opt_clean -purge",
        # hit comes from the discriminator's last inverter with a rise of 6 to
        # 10 ns, beyond the library's 1.5 ns largest input slew, and clocks the
        # seen and event flip-flops, so one buffer squares it for every load,
        # as the flow's port buffering will
        f"iopadmap -bits -inpad {BUFFER_CELL} X:A w:hit",
        f"hilomap -singleton -hicell {TIE_CELL} HI -locell {TIE_CELL} LO",
        f"insbuf -buf {BUFFER_CELL} A X",
        "opt_clean -purge",
        "check -assert",
        f"write_json {json_path}",
        f"write_verilog -noattr {verilog_path}",
        "",
    ])


def synthesize(rtl, folder, liberty):
    """Run Yosys on the RTL into folder; the mapped JSON and Verilog netlists."""
    if shutil.which("yosys") is None:
        raise FileNotFoundError("yosys is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    json_path = folder / f"{TOP}.json"
    verilog_path = folder / f"{TOP}.v"
    script = folder / f"{TOP}.ys"
    log = folder / "yosys.log"
    for path in (json_path, verilog_path):
        path.unlink(missing_ok=True)
    script.write_text(yosys_script(Path(rtl).resolve(), liberty, json_path, verilog_path))
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.strip().splitlines()[-15:])
        raise RuntimeError(f"yosys failed on {rtl} (log {log}):\n{tail}")
    for path in (json_path, verilog_path):
        if not path.is_file():
            raise RuntimeError(f"yosys wrote no {path}")
    return json_path, verilog_path


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


def read_design(path):
    """The top module of a Yosys JSON file, and the port directions of every module in it."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or TOP not in modules:
        raise ValueError(f"{path}: no module {TOP}")
    top = modules[TOP]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(top.get(key), dict):
            raise ValueError(f"{path}: module {TOP} has no {key}")
    directions = {name: {port: body.get("direction") for port, body in module.get("ports", {}).items()}
                  for name, module in modules.items()}
    return top, directions


def port_bits(top):
    """Net number of each subcircuit port, trim split into trim0 to trim3."""
    bits = {}
    for name, port in top["ports"].items():
        offset = port.get("offset", 0)
        width = len(port["bits"])
        if port.get("upto", 0):
            raise ValueError(f"port {name} is declared [low:high]")
        for index, bit in enumerate(port["bits"]):
            spice_name = name if width == 1 else f"{name}{offset + index}"
            if spice_name not in PORTS:
                raise ValueError(f"port {spice_name} is not a port of {TOP}")
            if port["direction"] != PORTS[spice_name]:
                raise ValueError(f"port {spice_name} is an {port['direction']}, expected an {PORTS[spice_name]}")
            if not isinstance(bit, int):
                raise ValueError(f"port {spice_name} is tied to the constant {bit}")
            bits[spice_name] = bit
    missing = [name for name in PORTS if name not in bits]
    if missing:
        raise ValueError(f"ports missing from the netlist: {', '.join(missing)}")
    shared = [bit for bit, uses in Counter(bits.values()).items() if uses > 1]
    if shared:
        raise ValueError(f"two ports share net {shared[0]}, which needs a buffer")
    return bits


def net_names(top, ports):
    """A SPICE name for every net number: the port's, else the RTL's, else n<number>."""
    names = {bit: name for name, bit in ports.items()}
    taken = {name.lower() for name in names.values()} | set(SUPPLY_PORTS)
    netnames = sorted(top["netnames"].items(), key=lambda item: (item[1].get("hide_name", 1), len(item[0]), item[0]))
    for name, net in netnames:
        if net.get("hide_name", 1):
            continue
        width = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            label = name if width == 1 else f"{name}_{net.get('offset', 0) + index}"
            label = re.sub(r"[^A-Za-z0-9_]", "_", label).strip("_")
            if not label or label.lower() in taken:
                continue
            names[bit] = label
            taken.add(label.lower())
    return names


def instance_nets(name, cell, pins, directions, names):
    kind = cell["type"]
    connections = cell.get("connections", {})
    unknown = sorted(set(connections) - set(pins))
    if unknown:
        raise ValueError(f"cell {name} ({kind}) connects {', '.join(unknown)}, which its subcircuit lacks")
    nets = []
    for pin in pins:
        if pin in SUPPLY_PINS:
            nets.append(SUPPLY_PINS[pin])
            continue
        if pin not in connections:
            direction = cell.get("port_directions", {}).get(pin) or directions.get(kind, {}).get(pin)
            if direction != "output":
                raise ValueError(f"cell {name} ({kind}) leaves its input {pin} open")
            nets.append(None)
            continue
        bits = connections[pin]
        if len(bits) != 1:
            raise ValueError(f"cell {name} ({kind}) pin {pin} has {len(bits)} bits")
        if not isinstance(bits[0], int):
            raise ValueError(f"cell {name} ({kind}) pin {pin} is tied to the constant {bits[0]}")
        nets.append(names.get(bits[0], f"n{bits[0]}"))
    return nets


def spice_netlist(top, directions, cell_pins, liberty_cells, source):
    """The subcircuit's text and its cell count, flip-flop count and Liberty area."""
    ports = port_bits(top)
    names = net_names(top, ports)
    body, kinds = [], Counter()
    for index, (name, cell) in enumerate(top["cells"].items(), start=1):
        kind = cell.get("type", "")
        if kind not in cell_pins:
            raise ValueError(f"cell {name} is a {kind or 'cell of no type'}, which is not in the kit's SPICE")
        if kind not in liberty_cells:
            raise ValueError(f"cell {name} is a {kind}, which is not in the Liberty file")
        nets = instance_nets(name, cell, cell_pins[kind], directions, names)
        nets = [net if net is not None else f"open{index}_{pin}" for net, pin in zip(nets, cell_pins[kind])]
        body.append(f"x{index} {' '.join(nets)} {kind}")
        kinds[kind] += 1
    if not body:
        raise ValueError(f"module {TOP} has no cell")

    summary = {
        "cells": sum(kinds.values()),
        "flip_flops": sum(count for kind, count in kinds.items() if liberty_cells[kind]["flip_flop"]),
        "area_um2": round(sum(count * liberty_cells[kind]["area"] for kind, count in kinds.items()), 4),
    }
    header = [
        f"* {TOP}.sp  generated by catchpulse/logic_netlist.py from {source}, "
        f"mapped by Yosys onto {LIBRARY} with the {LIBERTY_CORNER} Liberty",
        f"* {summary['cells']} cells, {summary['flip_flops']} flip-flops, {summary['area_um2']:.2f} um2",
        "",
        f".subckt {TOP} {' '.join([*PORTS, *SUPPLY_PORTS])}",
    ]
    text = "\n".join(header + body + [f".ends {TOP}", ""])
    return text, summary, kinds


def source_name(rtl):
    rtl = Path(rtl).resolve()
    return str(rtl.relative_to(PROJECT)) if rtl.is_relative_to(PROJECT) else str(rtl)


def write_spice(json_path, spice_path, kit, source="rtl/pixel_logic.sv"):
    top, directions = read_design(json_path)
    text, summary, kinds = spice_netlist(top, directions, read_cell_pins(kit["spice"]),
                                         read_liberty_cells(kit["liberty"]), source)
    Path(spice_path).write_text(text)
    return summary, kinds


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m catchpulse.logic_netlist")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        kit = kit_files()
        json_path, _ = synthesize(arguments.rtl, arguments.out, kit["liberty"])
        summary, kinds = write_spice(json_path, arguments.out / f"{TOP}.sp", kit, source_name(arguments.rtl))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1
    for kind, count in sorted(kinds.items()):
        print(f"{count:4d}  {kind}", file=sys.stderr)
    post.show(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
