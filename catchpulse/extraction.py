# ==============================================================================
# extraction.py  extraction budget of the drawn core
# ==============================================================================

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

IN_OUT_BUDGET_FF   = 0.3
IN_OTHER_BUDGET_FF = 5.0
OUT_BUDGET_FF      = 10.0
TAIL_BUDGET_FF     = 3.0

DEFAULT_NETLIST = "build/extracted/core.spice"
DEFAULT_CELL    = "core"
DEFAULT_INPUT   = "in"
DEFAULT_OUTPUT  = "out"
DEFAULT_TAIL    = "xfeedback_tail"

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class ExtractionError(Exception):
    """An extracted netlist that cannot be read, or a figure that cannot be computed."""


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass
class Netlist:
    cell: str
    ports: list[str]
    nets: set[str] = field(default_factory=set)
    capacitors: list[Capacitor] = field(default_factory=list)
    devices: list[tuple[str, str, list[str]]] = field(default_factory=list)


def spice_number(text: str) -> float:
    """Value of a SPICE number such as 0.12f, 1.2e-16 or 3meg."""
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    mantissa, scale = match.groups()
    return float(mantissa) * (SCALES[scale.lower()] if scale else 1.0)


def is_number(text: str) -> bool:
    return NUMBER.fullmatch(text) is not None


def logical_lines(text: str):
    """(line number, text) of each card, with '+' continuations joined."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise ExtractionError(f"line {number}: continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:])
            continue
        cards.append((number, stripped))
    return cards


def element_nodes(tokens: list[str]) -> tuple[list[str], str | None, list[str]]:
    """Nodes, model and remaining positional tokens of an element card."""
    parameters = [index for index, token in enumerate(tokens) if "=" in token]
    end = parameters[0] if parameters else len(tokens)
    positional = tokens[1:end]
    if any("=" not in token for token in tokens[end:]):
        raise ValueError("a node or value follows the parameters")
    kind = tokens[0][0].lower()
    if kind == "x":
        if len(positional) < 2:
            raise ValueError("a subcircuit instance needs nodes and a name")
        return positional[:-1], positional[-1], []
    if kind == "m":
        if len(positional) != 5:
            raise ValueError("a MOS card needs four nodes and a model")
        return positional[:4], positional[4], []
    if kind in "crd":
        if len(positional) != 3:
            raise ValueError(f"a {kind.upper()} card needs two nodes and a value or model")
        last = positional[2]
        if is_number(last):
            return positional[:2], None, [last]

        # A value such as 3fF would otherwise pass for a model name and drop out of the sums.
        if not last[0].isalpha():
            raise ValueError(f"{last!r} is not a SPICE number")
        return positional[:2], last, []
    raise ValueError(f"element {tokens[0]!r} is not a capacitor, resistor, diode, MOS or subcircuit")


def parse_netlist(text: str, cell: str) -> Netlist:
    """Capacitors, devices and nets of the subcircuit cell in a flat netlist."""
    netlist = None
    inside = None
    for number, card in logical_lines(text):
        tokens = card.split()
        keyword = tokens[0].lower()

        # subcircuit frames
        if keyword == ".subckt":
            if inside is not None:
                raise ExtractionError(f"line {number}: .subckt inside .subckt {inside}")
            if len(tokens) < 2:
                raise ExtractionError(f"line {number}: .subckt without a name")
            inside = tokens[1].lower()
            if inside == cell.lower():
                if netlist is not None:
                    raise ExtractionError(f"line {number}: second .subckt {tokens[1]}")
                ports = [token.lower() for token in tokens[2:]]
                netlist = Netlist(cell=tokens[1], ports=ports, nets=set(ports))
            continue
        if keyword == ".ends":
            if inside is None:
                raise ExtractionError(f"line {number}: .ends without .subckt")
            inside = None
            continue
        if keyword == ".end":
            break
        if keyword.startswith("."):
            raise ExtractionError(f"line {number}: unparsed card {card[:60]!r}")

        # elements
        try:
            nodes, model, values = element_nodes(tokens)
            farads = spice_number(values[0]) if values else None
        except ValueError as error:
            raise ExtractionError(f"line {number}: unparsed line {card[:60]!r} ({error})") from None
        if inside is None or inside != cell.lower():
            continue
        nodes = [node.lower() for node in nodes]
        netlist.nets.update(nodes)
        if keyword[0] == "c" and model is None:
            if nodes[0] == nodes[1]:
                raise ExtractionError(f"line {number}: {tokens[0]} joins {nodes[0]} to itself")
            if farads < 0:
                raise ExtractionError(f"line {number}: {tokens[0]} is negative")
            netlist.capacitors.append(Capacitor(tokens[0], nodes[0], nodes[1], farads))
        else:
            netlist.devices.append((tokens[0], model, nodes))

    if inside is not None:
        raise ExtractionError(f".subckt {inside} has no .ends")
    if netlist is None:
        raise ExtractionError(f"no .subckt {cell} in the netlist")
    if not netlist.capacitors:
        raise ExtractionError(f".subckt {cell} holds no extracted capacitor")
    return netlist


def read_netlist(path, cell: str = DEFAULT_CELL) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: extracted netlist missing (run signoff extract on the core first)")
    try:
        return parse_netlist(path.read_text(), cell)
    except ExtractionError as error:
        raise ExtractionError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Budget figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    label: str
    femtofarads: float
    budget_ff: float

    @property
    def within(self) -> bool:
        return self.femtofarads <= self.budget_ff


def wiring_ff(netlist: Netlist, net: str, other=None, excluded=()) -> float:
    """Extracted capacitance from net to other (or to every net but the excluded), in fF."""
    total = 0.0
    for capacitor in netlist.capacitors:
        ends = (capacitor.first, capacitor.second)
        if net not in ends:
            continue
        far = capacitor.second if capacitor.first == net else capacitor.first
        if other is not None and far != other:
            continue
        if far in excluded:
            continue
        total += capacitor.farads
    return total * 1e15


def budget(netlist: Netlist, input_net=DEFAULT_INPUT, output_net=DEFAULT_OUTPUT,
           tail_net=DEFAULT_TAIL) -> list[Figure]:
    """The four extraction figures of the core against their budgets."""
    names = {"input": input_net.lower(), "output": output_net.lower(), "tail": tail_net.lower()}
    for role, net in names.items():
        if net not in netlist.nets:
            raise ExtractionError(f"{role} net {net} is not in .subckt {netlist.cell}")
        if wiring_ff(netlist, net) == 0.0:
            raise ExtractionError(f"{role} net {net} has no extracted capacitance")
    input_net, output_net, tail_net = names["input"], names["output"], names["tail"]

    # The MIM device is a device card, so only wiring between its plates counts here.
    return [
        Figure(f"{input_net} to {output_net}, outside the MIM",
               wiring_ff(netlist, input_net, other=output_net), IN_OUT_BUDGET_FF),
        Figure(f"{input_net} to nets other than {output_net}",
               wiring_ff(netlist, input_net, excluded=(output_net,)), IN_OTHER_BUDGET_FF),
        Figure(f"{output_net}, every net",
               wiring_ff(netlist, output_net), OUT_BUDGET_FF),
        Figure(f"{tail_net}, every net",
               wiring_ff(netlist, tail_net), TAIL_BUDGET_FF),
    ]


def mim_devices(netlist: Netlist, input_net=DEFAULT_INPUT, output_net=DEFAULT_OUTPUT) -> int:
    plates = {input_net.lower(), output_net.lower()}
    return sum(1 for _, model, nodes in netlist.devices
               if model and model.lower() == MIM_MODEL and set(nodes[:2]) == plates)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report_lines(path, figures: list[Figure], mims: int) -> list[str]:
    width = max(len(figure.label) for figure in figures)
    lines = [
        f"extraction budget of {path}",
        f"MIM devices between the plates: {mims}",
        f"{'figure':<{width}}  {'extracted':>10}  {'budget':>8}  result",
    ]
    for figure in figures:
        result = "within" if figure.within else "OVER"
        lines.append(f"{figure.label:<{width}}  {figure.femtofarads:>7.3f} fF  "
                     f"{figure.budget_ff:>5.1f} fF  {result}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m catchpulse.extraction",
                                     description="Extraction budget of the drawn core.")
    parser.add_argument("netlist", nargs="?", default=DEFAULT_NETLIST)
    parser.add_argument("--cell", default=DEFAULT_CELL)
    parser.add_argument("--input", default=DEFAULT_INPUT)
    parser.add_argument("--output", default=DEFAULT_OUTPUT)
    parser.add_argument("--tail", default=DEFAULT_TAIL)
    arguments = parser.parse_args(argv)

    try:
        netlist = read_netlist(arguments.netlist, arguments.cell)
        figures = budget(netlist, arguments.input, arguments.output, arguments.tail)
    except ExtractionError as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 2

    mims = mim_devices(netlist, arguments.input, arguments.output)
    print("\n".join(report_lines(arguments.netlist, figures, mims)))
    over = [figure.label for figure in figures if not figure.within]
    if over:
        print(f"extraction: over budget: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
