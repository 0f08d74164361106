import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import PlacedError
from ..intent import IntentError, _statements, parse_value

# pieces of a net in an extraction with wire resistance: the net's own node and NET__*
SEPARATOR = "__"
NODES = {"R": 2, "C": 2}
FIGURE = re.compile(r"^\s*(gain_db|ugf_mhz|pm_deg)\s*=\s*(\S+)\s*$", re.M)
FAILED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small", re.I | re.M)

# the op-amp's nets, and the device terminals between which each one's resistance is given
# a word names the drains and sources on the net of the devices gated by that net; port and gate are the net's own
# node and the gates on it
OPAMP_PATHS = {
    "a": ("inp", "pc"),
    "b": ("inn", "pc"),
    "c": ("nc", "gate"),
    "out": ("port", "nc,pc"),
    "inp": ("port", "gate"),
    "inn": ("port", "gate"),
    "pc": ("iref", "gate"),
    "nc": ("pb", "gate"),
    "pb": ("iref", "gate"),
    "tail": ("inp,inn", "iref"),
    "iref": ("port", "gate"),
    "xn_stack_x3": ("c", "nc"),
    "xn_stack_x4": ("c", "nc"),
    "vdd": ("port", "pb,pc"),
    "vss": ("port", "c,iref,nc"),
}
CORNERS = ("ff_cold", "tt", "ss_hot")
# degrees by which the unshorted copy may differ from signoff's own run of the same deck
AGREE = 0.005


class ShortError(PlacedError):
    """An extracted netlist, net or run that can't be used, with the file (and line) and the reason."""


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohms: float


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Netlist:
    path: Path
    lines: list
    separator: str = SEPARATOR
    resistors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    nodes: set = field(default_factory=set)
    # (line index, token indices) of every node field, for renaming
    places: list = field(default_factory=list)

    def pieces(self, net):
        wanted = net.lower()
        found = {node for node in self.nodes
                 if node.lower() == wanted or node.lower().startswith(wanted + self.separator)}
        if not found:
            raise ShortError(self.path, f"has no net {net} (no node {net} or {net}{self.separator}*)")
        return found

    def own_node(self, net):
        pieces = self.pieces(net)
        bare = [node for node in pieces if node.lower() == net.lower()]
        return bare[0] if bare else sorted(pieces)[0].split(self.separator)[0]

    def inside(self, net):
        pieces = self.pieces(net)
        return [resistor for resistor in self.resistors if resistor.a in pieces and resistor.b in pieces]


def element_nodes(words, where):
    """Token indices of the nodes of one element line."""
    letter = words[0][0].upper()
    if letter in NODES:
        if len(words) < NODES[letter] + 2:
            raise ShortError(where, f"{words[0]} has {len(words) - 1} of its 3 fields (two nodes and a value)")
        return list(range(1, NODES[letter] + 1))
    if letter in "XM":
        positional = [index for index, word in enumerate(words) if index and "=" not in word]
        if positional != list(range(1, len(positional) + 1)) or len(positional) < 2:
            raise ShortError(where, f"{words[0]} has no nodes and model before its parameters")
        return positional[:-1]
    raise ShortError(where, f"element {words[0]} is of no kind that is read here (R, C, X, M)")


def read(path, separator=SEPARATOR):
    """A flat netlist whose nets are in pieces named NET and NET followed by the separator (Magic's own flat.spice
    of an extraction with resistance uses a dot)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ShortError(path, f"can't be read ({error.strerror})") from None

    # continuation lines are joined to the line they continue, and errors name the first
    numbers, lines = zip(*_statements(text)) if text.strip() else ((), ())
    netlist = Netlist(path, list(lines), separator)
    for index, line in enumerate(netlist.lines):
        where = f"{path} line {numbers[index]}"
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        nodes = element_nodes(words, where)
        netlist.places.append((index, nodes))
        netlist.nodes.update(words[position] for position in nodes)
        letter = words[0][0].upper()
        if letter == "R":
            try:
                ohms = parse_value(words[3], where)
            except IntentError:
                raise ShortError(where, f"resistor {words[0]}: {words[3]!r} is not a number") from None
            if ohms < 0:
                raise ShortError(where, f"resistor {words[0]} is negative ({words[3]})")
            netlist.resistors.append(Resistor(words[0], words[1], words[2], ohms))
        elif len(nodes) == 4:
            netlist.devices.append(Device(words[0], *(words[position] for position in nodes)))
    if not netlist.places:
        raise ShortError(path, "holds no element lines")
    return netlist


def shorted(netlist, net):
    """The netlist's text with every piece of the net joined into one node, and the resistors and capacitors
    that end on it at both sides left out."""
    pieces, own = netlist.pieces(net), netlist.own_node(net)
    lines = list(netlist.lines)
    for index, positions in netlist.places:
        words = lines[index].split()
        ends = [words[position] for position in positions]
        if words[0][0].upper() in NODES and all(end in pieces for end in ends):
            lines[index] = None
            continue
        if any(end in pieces for end in ends):
            for position in positions:
                if words[position] in pieces:
                    words[position] = own
            lines[index] = " ".join(words)
    return "\n".join(line for line in lines if line is not None)


# resistance between terminals

def terminals(netlist, net, selector):
    """Nodes of the net named by a selector: port, gate, or nets whose devices' drains and sources are taken."""
    pieces, found = netlist.pieces(net), set()
    for word in selector.split(","):
        if word == "port":
            own = [node for node in pieces if node.lower() == net.lower()]
            if not own:
                raise ShortError(netlist.path, f"net {net} has no node of its own name")
            found.update(own)
        elif word == "gate":
            found.update(device.gate for device in netlist.devices if device.gate in pieces)
        else:
            gated = netlist.pieces(word)
            for device in netlist.devices:
                if device.gate in gated:
                    found.update(node for node in (device.drain, device.source) if node in pieces)
        if not found:
            raise ShortError(netlist.path, f"net {net} holds no terminal of {word}")
    return found


def grounded(netlist, net, first, second):
    """The net's resistor network seen from the terminals of first, tied together as the reference: the terminals of
    second, the impedance matrix of the nodes that reach the reference, and each node's place in it."""
    resistors = netlist.inside(net)
    start, end = terminals(netlist, net, first), terminals(netlist, net, second)
    if start & end:
        raise ShortError(netlist.path, f"net {net}: {first} and {second} share a terminal")

    others = sorted({node for resistor in resistors for node in (resistor.a, resistor.b)} - start | end)
    index = {node: 0 for node in start} | {node: place for place, node in enumerate(others, 1)}
    conductance = np.zeros((len(others) + 1, len(others) + 1))
    for resistor in resistors:
        a, b = index[resistor.a], index[resistor.b]
        if a != b:
            siemens = 1 / max(resistor.ohms, 1e-6)
            conductance[a, a] += siemens
            conductance[b, b] += siemens
            conductance[a, b] -= siemens
            conductance[b, a] -= siemens

    # only the nodes that reach the reference take part
    reached, frontier = {0}, [0]
    while frontier:
        for other in np.flatnonzero(conductance[frontier.pop()]):
            if int(other) not in reached:
                reached.add(int(other))
                frontier.append(int(other))
    missing = sorted(node for node in end if index[node] not in reached)
    if missing:
        raise ShortError(netlist.path, f"net {net}: no resistor path from {first} to {second} "
                                       f"({', '.join(missing[:3])} not reached)")
    kept = sorted(reached - {0})
    spot = {number: position for position, number in enumerate(kept)}
    place = {node: spot[number] for node, number in index.items() if number in spot}
    return sorted(end), np.linalg.inv(conductance[np.ix_(kept, kept)]), place


def resistance(netlist, net, first, second):
    """Ohms from the terminals of first, tied together, to those of second, tied together, and to the farthest
    terminal of second alone."""
    end, impedance, place = grounded(netlist, net, first, second)
    ends = [place[node] for node in end]
    farthest = max(impedance[spot, spot] for spot in ends)
    tied = np.ones(len(ends))
    return float(1 / (tied @ np.linalg.inv(impedance[np.ix_(ends, ends)]) @ tied)), float(farthest)


def shares(netlist, net, first, second):
    """Each resistor's part of the tied resistance from first to second: its loss with one ampere between them."""
    end, impedance, place = grounded(netlist, net, first, second)
    ends = [place[node] for node in end]
    currents = np.linalg.solve(impedance[np.ix_(ends, ends)], np.ones(len(ends)))
    currents /= currents.sum()
    potential = impedance[:, ends] @ currents

    def volts(node):
        return potential[place[node]] if node in place else 0.0

    parts = [(resistor, (volts(resistor.a) - volts(resistor.b)) ** 2 / max(resistor.ohms, 1e-6))
             for resistor in netlist.inside(net)]
    return sorted(parts, key=lambda part: -part[1])


@dataclass(frozen=True)
class Summary:
    net: str
    count: int
    largest: Resistor
    total: float
    between: tuple
    tied: float
    farthest: float


def summary(netlist, net, paths=OPAMP_PATHS):
    inside = netlist.inside(net)
    largest = max(inside, key=lambda resistor: resistor.ohms) if inside else None
    between = paths.get(net.lower())
    tied, farthest = resistance(netlist, net, *between) if between else (float("nan"), float("nan"))
    return Summary(net, len(inside), largest, sum(resistor.ohms for resistor in inside), between, tied, farthest)


# loop bench on each shorted copy

def figures(log):
    """gain_db, ugf_mhz and pm_deg of an ngspice log of the loop bench."""
    text = Path(log).read_text(errors="replace")
    failed = FAILED.search(text)
    if failed:
        raise ShortError(log, f"ngspice failed ({failed.group(0).strip()})")
    found = dict(FIGURE.findall(text))
    missing = [name for name in ("gain_db", "ugf_mhz", "pm_deg") if name not in found]
    if missing:
        raise ShortError(log, f"prints no {', '.join(missing)}")
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError as error:
        raise ShortError(log, f"a figure is not a number ({error})") from None


def simulate(folder, startup):
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(Path(startup).resolve()), "OMP_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise ShortError(folder / "run.log", f"ngspice exited with {done.returncode}")
    return figures(folder / "run.log")


def prepare(run, corner, net, out):
    """A copy of signoff's loop run at one corner, with the net shorted (none keeps the netlist)."""
    source = run / "spec" / "loop" / corner
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise ShortError(source / name, "not found; run signoff sim CONFIG loop -D parasitics=rc --out FOLDER")
    folder = out / corner / net
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    netlist = read(source / "cells.spice")
    text = "\n".join(netlist.lines) if net == "none" else shorted(netlist, net)
    (folder / "cells.spice").write_text(text)
    return folder


def signoff_margin(run, corner):
    """The phase margin that signoff sim printed for the corner in the run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ShortError(path, f"can't be read ({error.strerror})") from None
    for number, line in enumerate(lines, 1):
        cells = line.split(",")
        if cells[:2] == ["phase_margin", corner]:
            try:
                return float(cells[2])
            except (IndexError, ValueError):
                raise ShortError(f"{path} line {number}", f"phase_margin at {corner} is not a number") from None
    raise ShortError(path, f"has no phase_margin row at {corner}")


def unshorted(results, run, corners, within=AGREE):
    """Each corner's own run of the unshorted netlist must give signoff's phase margin, within the given degrees,
    or the copies are not the netlist that signoff simulated."""
    for corner in corners:
        ours, theirs = results[corner, "none"]["pm_deg"], signoff_margin(run, corner)
        if abs(ours - theirs) > within:
            raise ShortError(Path(run) / "spec" / "values.csv",
                             f"phase margin at {corner} is {theirs} deg, but the unshorted copy gives {ours} deg")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pieplace.analysis.shorted",
                                     description="phase margin of the loop bench with each net's resistors shorted")
    parser.add_argument("run", type=Path, help="the --out folder of signoff sim CONFIG loop -D parasitics=rc")
    parser.add_argument("out", type=Path, help="folder for the shorted copies and their logs")
    parser.add_argument("--nets", nargs="+", default=list(OPAMP_PATHS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("-j", dest="jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)

    startup = arguments.run / "spice"
    try:
        if not (startup / ".spiceinit").is_file():
            raise ShortError(startup / ".spiceinit", "not found, and ngspice needs signoff's start-up file")
        cases = [(corner, net) for corner in arguments.corners for net in ["none", *arguments.nets]]
        folders = [prepare(arguments.run, corner, net, arguments.out) for corner, net in cases]
        with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            results = dict(zip(cases, pool.map(lambda folder: simulate(folder, startup), folders)))
        unshorted(results, arguments.run, arguments.corners)
        netlist = read(arguments.run / "spec" / "loop" / arguments.corners[0] / "cells.spice")
        summaries = {net: summary(netlist, net) for net in arguments.nets}
    except ShortError as error:
        print(f"shorted: {error}", file=sys.stderr)
        return 1

    header = ["net", "resistors", "largest (ohm)", "from", "to", "tied (ohm)", "farthest (ohm)"]
    header += [f"pm {corner} (deg)" for corner in arguments.corners]
    lines = [",".join(header)]
    lines.append(",".join(["none", "", "", "", "", "", ""] +
                          [f"{results[corner, 'none']['pm_deg']:.3f}" for corner in arguments.corners]))
    for net in arguments.nets:
        found = summaries[net]
        largest = f"{found.largest.ohms:.4g} {found.largest.name}" if found.largest else ""
        start, end = found.between or ("", "")
        cells = [net, str(found.count), largest, start.replace(",", " "), end.replace(",", " "),
                 f"{found.tied:.4g}", f"{found.farthest:.4g}"]
        cells += [f"{results[corner, net]['pm_deg'] - results[corner, 'none']['pm_deg']:+.3f}"
                  for corner in arguments.corners]
        lines.append(",".join(cells))
    table = "\n".join(lines) + "\n"
    (arguments.out / "shorted.csv").write_text(table)

    raw = ["corner,net,gain_db,ugf_mhz,pm_deg"]
    raw += [f"{corner},{net},{values['gain_db']:.6g},{values['ugf_mhz']:.6g},{values['pm_deg']:.6g}"
            for (corner, net), values in results.items()]
    (arguments.out / "figures.csv").write_text("\n".join(raw) + "\n")
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
