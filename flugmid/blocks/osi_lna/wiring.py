"""Wire resistance from each input pin to the source fingers of its input device, on the extracted netlist."""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from flugmid import FlugmidError, benches, ngspice, read_lines
from flugmid.blocks.osi_lna import PORTS
from flugmid.kit import ihp_sg13g2 as kit

CELL = "osi_lna"
PINS = ("INP", "INN")
LIMIT_OHM = 2.0


# The input pair carries milliamps. Below a microamp the pin is not carrying
# it, and the ratio of two tiny numbers would pass for a resistance.
MIN_CURRENT_A = 1e-6

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:meg|[fpnumkgt])?", re.I)
NODE = re.compile(r"[^\s=(),']+")
ASSIGNMENT = re.compile(r"[A-Za-z_]\w*=[^\s=]+")


@dataclass(frozen=True)
class Finger:
    instance: str
    node: str


@dataclass(frozen=True)
class Cell:
    path: Path
    ports: tuple
    fingers: dict    # pin: fingers with a diffusion terminal on the pin's net


@dataclass(frozen=True)
class Result:
    pin: str
    ohm: float
    finger: Finger
    fingers: int
    current_a: float

    @property
    def passed(self):
        return self.ohm <= LIMIT_OHM


def on_net(node, pin):
    node, pin = node.lower(), pin.lower()
    return node == pin or node.startswith(pin + "__")


def _statements(path):
    """(line number, text) of every statement, + lines joined and comments dropped."""
    path = Path(path)
    lines = read_lines(path, "no such netlist")
    statements = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise FlugmidError(f"{path}: line {number}: continuation without a statement")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + text[1:])
        else:
            statements.append((number, text))
    return statements


def _element(words, where):
    """Nodes and model of an X or M line, whose words after the model are all assignments."""
    split = len(words)
    while split > 1 and ASSIGNMENT.fullmatch(words[split - 1]):
        split -= 1
    if split < 3 or not all(NODE.fullmatch(word) for word in words[1:split]):
        raise FlugmidError(f"{where}: cannot read the instance {words[0]}")
    return words[1:split - 1], words[split - 1]


def read_netlist(path):
    """Ports of the cell and, for each pin, the MOS fingers with a drain or source on a piece of its net."""
    statements = _statements(path)
    subcircuits = {words[1].lower() for _, text in statements
                   if len(words := text.split()) > 1 and words[0].lower() == ".subckt"}
    ports, inside, found = None, None, 0
    fingers = {pin: [] for pin in PINS}

    for position, (number, text) in enumerate(statements):
        words = text.split()
        keyword = words[0].lower()
        where = f"{path}: line {number}"

        if keyword == ".subckt":
            if inside is not None or len(words) < 2:
                raise FlugmidError(f"{where}: cannot read the .subckt line")
            inside = words[1]
            if inside.lower() == CELL:
                found += 1
                ports = tuple(words[2:])
            continue
        if keyword == ".ends":
            if inside is None or (len(words) > 1 and words[1].lower() != inside.lower()):
                raise FlugmidError(f"{where}: .ends without its .subckt")
            inside = None
            continue
        if keyword == ".end" and len(words) == 1 and inside is None and position == len(statements) - 1:
            continue
        if keyword.startswith("."):
            raise FlugmidError(f"{where}: cannot read {words[0]!r} here")
        if inside is None:
            raise FlugmidError(f"{where}: {words[0]} outside a subcircuit")

        letter = keyword[0]
        if letter in "rc":
            if len(words) != 4 or not all(NODE.fullmatch(node) for node in words[1:3]) \
                    or not NUMBER.fullmatch(words[3]):
                raise FlugmidError(f"{where}: cannot read the {'resistor' if letter == 'r' else 'capacitor'}")
        elif letter in "xm":
            nodes, model = _element(words, where)
            if inside.lower() != CELL:
                continue
            if model.lower() in subcircuits:
                raise FlugmidError(f"{where}: {words[0]} places subcircuit {model} of the same file, and only a"
                                   " flat netlist shows every finger")
            if model.lower() in kit.ANY_MOS_MODELS:
                if len(nodes) != 4:
                    raise FlugmidError(f"{where}: {words[0]} has {len(nodes)} nodes, not drain, gate, source"
                                       " and bulk")
                # Magic may write either diffusion first
                for node in (nodes[0], nodes[2]):
                    for pin in PINS:
                        if on_net(node, pin):
                            fingers[pin].append(Finger(words[0], node))
        else:
            raise FlugmidError(f"{where}: cannot read {words[0]!r}")

    if inside is not None:
        raise FlugmidError(f"{path}: .subckt {inside} has no .ends")
    if found == 0:
        raise FlugmidError(f"{path}: no subcircuit {CELL}")
    if found > 1:
        raise FlugmidError(f"{path}: subcircuit {CELL} defined {found} times")
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise FlugmidError(f"{path}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    for pin in PINS:
        if not fingers[pin]:
            raise FlugmidError(f"{path}: no MOS finger has a drain or source on {pin} or {pin}__...")
    return Cell(Path(path), ports, {pin: tuple(found_fingers) for pin, found_fingers in fingers.items()})


def _outside(port):
    return "0" if port.upper() == "VSS" else port.lower()


def probe(node):
    """The vector of a node of the cell, the pin itself outside the instance."""
    for port in PORTS:
        if node.lower() == port.lower():
            return f"v({_outside(port)})"
    return f"v(xdut.{node.lower()})"


def deck(netlist, cell, corner, temp, vdd, block_spec):
    """The deck and the names it prints: pin currents as current_PIN, finger voltages as probe_PIN_INDEX."""
    trims = sum(port.startswith("TRIM") for port in PORTS)
    if block_spec.cell != CELL or block_spec.trim_bits != trims:
        raise FlugmidError(f"{block_spec.path}: the wiring check needs cell {CELL} with {trims} trim bits,"
                           f" not {block_spec.cell} with {block_spec.trim_bits}")
    source = benches.source(block_spec)
    level = f"{vdd:g}"
    lines = [f"* {CELL} input wiring, operating point at {corner.name}",
             *ngspice.models(corner.mos, corner.res, corner.cap),
             f".temp {temp:g}",
             f".include {Path(netlist).resolve()}",
             "",
             source.supply(level),
             "",
             source.trim(level=level),
             "* each input held at ground through its own ammeter",
             *(f"v{pin.lower()} {pin.lower()} 0 0" for pin in PINS),
             "",
             source.dut([_outside(port) for port in cell.ports]),
             "",
             ".control",
             "op"]

    names = []
    for pin in PINS:
        lines.append(f"let current_{pin.lower()} = i(v{pin.lower()})")
        names.append(f"current_{pin.lower()}")
        for index, finger in enumerate(cell.fingers[pin]):
            lines.append(f"let probe_{pin.lower()}_{index} = {probe(finger.node)}")
            names.append(f"probe_{pin.lower()}_{index}")
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(names)


def evaluate(cell, figures):
    """The largest V/I of each pin's fingers; the pin current must be a finite current out of the pin."""
    results = []
    for pin in PINS:
        where = f"{cell.path}: {pin}"
        current = figures.get(f"current_{pin.lower()}")
        if current is None:
            raise FlugmidError(f"{where}: ngspice printed no pin current")
        if not math.isfinite(current) or current < MIN_CURRENT_A:
            raise FlugmidError(f"{where}: pin current {current!r} A is not a current of at least"
                               f" {MIN_CURRENT_A:g} A out of the pin")
        ratios = []
        for index, finger in enumerate(cell.fingers[pin]):
            voltage = figures.get(f"probe_{pin.lower()}_{index}")
            if voltage is None:
                raise FlugmidError(f"{where}: ngspice printed no voltage of {finger.instance} at {finger.node}")
            if not math.isfinite(voltage):
                raise FlugmidError(f"{where}: voltage of {finger.instance} at {finger.node} is {voltage!r}")
            ratios.append((voltage / current, finger))
        ohm, worst = max(ratios, key=lambda ratio: ratio[0])
        instances = {finger.instance for finger in cell.fingers[pin]}
        results.append(Result(pin, ohm, worst, len(instances), current))
    return results


def measure(netlist, corner, temp, vdd, load_ff, work, block_spec):
    """One result for each pin, in PINS order; ngspice runs in WORK/CORNER with block_spec's bench source and load_ff."""
    cell = read_netlist(netlist)
    text, names = deck(netlist, cell, corner, temp, vdd, replace(block_spec, load_ff=load_ff))
    try:
        figures = ngspice.run(text, Path(work) / corner.name, want=names)
    except ngspice.SimulationError as error:
        raise FlugmidError(f"{netlist}: {error}") from None
    return evaluate(cell, figures)


def lines(results):
    text = []
    for result in results:
        fingers = f"{result.fingers} finger{'s' if result.fingers != 1 else ''}"
        verdict = "pass" if result.passed else "FAIL"
        text.append(f"{result.pin}: {result.ohm:.3f} ohm at {result.finger.instance} ({result.finger.node}),"
                    f" the worst of {fingers}, pin current {result.current_a * 1e3:.3f} mA,"
                    f" limit {LIMIT_OHM:g} ohm: {verdict}")
    text += [f"{result.pin.lower()}_ohm = {result.ohm:.4g}" for result in results]
    return text
