import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import intent, render, sizing
from ..errors import PlacedError

XSCHEM_VERSION = "3.4.7"

# where each role is drawn, and the pin direction that xschem is given for it
SIDES = {"input": "left", "output": "right", "inout": "right", "supply": "top", "ground": "bottom"}
DIRECTIONS = {"input": "in", "output": "out"}

# in xschem units, on its 10 unit snap grid, with LETTER the width of a pin name's letter at text size 0.2
PITCH = 20
STUB = 20
MARGIN = 20
LETTER = 7
NARROWEST = 60

# xschem reads attribute values up to a quote or a brace, and ngspice ends an .include path at a space
UNSAFE = re.compile(r"[\s\"'{}\\]")


class SymbolError(PlacedError):
    """A symbol that can't be written, with the file or key at fault and the reason."""


@dataclass(frozen=True)
class Pin:
    name: str
    role: str
    side: str
    x: int
    y: int

    @property
    def direction(self):
        return DIRECTIONS.get(self.role, "inout")


@dataclass(frozen=True)
class Symbol:
    name: str
    netlist: Path
    pins: tuple
    half_width: int
    half_height: int


def subckt_ports(netlist, name, block):
    """Ports of the subcircuit as the rendered netlist's .subckt line gives them."""
    netlist = Path(netlist)
    parsed = intent.read_block(netlist) if block else intent.read_cell(netlist)
    if parsed.name != name:
        raise SymbolError(netlist, f"the netlist's subcircuit is {parsed.name}, not {name}")
    return parsed.ports


def roles_of(spec, ports, path, key):
    """Each port with its role, in .subckt order."""
    found = []
    for port in ports:
        role = spec.role(port)
        if role is None:
            raise sizing.SizingError(path, f"{key}.roles.{port}", f"port {port} has no role, and a symbol places "
                                     f"each port by its role ({', '.join(sizing.ROLES)})")
        if role not in SIDES:
            raise sizing.SizingError(path, f"{key}.roles.{port}",
                                     f"unknown role {role!r}; known are {', '.join(SIDES)}")
        found.append((port, role))
    return found


def _spread(count):
    return [PITCH * index - PITCH * (count - 1) // 2 for index in range(count)]


def _up(value, step=10):
    return -(-value // step) * step


def place(name, netlist, roles):
    """Inputs down the left side, outputs and then inouts down the right, supplies on top and grounds below, each
    side in port order."""
    sides = {side: [] for side in ("left", "right", "top", "bottom")}
    for role in SIDES:
        sides[SIDES[role]] += [(port, role) for port, own in roles if own == role]
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    columns = max(len(sides["top"]), len(sides["bottom"]), 1)
    longest = {side: max((len(port) for port, _ in sides[side]), default=0) for side in sides}
    half_height = PITCH * rows // 2 + MARGIN
    half_width = max(_up(PITCH * columns // 2 + MARGIN),
                     _up((LETTER * (longest["left"] + longest["right"]) + MARGIN) // 2 + MARGIN), NARROWEST)

    pins = {}
    for side, (x, y) in (("left", (-half_width - STUB, None)), ("right", (half_width + STUB, None)),
                         ("top", (None, -half_height - STUB)), ("bottom", (None, half_height + STUB))):
        for (port, role), offset in zip(sides[side], _spread(len(sides[side]))):
            pins[port] = Pin(port, role, side, offset if x is None else x, offset if y is None else y)
    ordered = tuple(pins[port] for port, _ in roles)
    return Symbol(name, Path(netlist).resolve(), ordered, half_width, half_height)


def symbol_text(symbol):
    path = str(symbol.netlist)
    if UNSAFE.search(path):
        raise SymbolError(symbol.netlist, "the path holds a space, quote, brace or backslash, which the symbol's "
                          "spice_sym_def can't carry")
    width, height = symbol.half_width, symbol.half_height

    # the symbol stands for the rendered subcircuit, so xschem includes that netlist and opens no schematic of it
    lines = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2}}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=X1"',
             f'spice_sym_def=".include {path}"', "}", "V {}", "S {}", "E {}"]

    # body
    corners = [(-width, -height), (width, -height), (width, height), (-width, height)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    # pins in .subckt order, each on a stub from the body's edge
    for pin in symbol.pins:
        edge = {"left": (-width, pin.y), "right": (width, pin.y), "top": (pin.x, -height),
                "bottom": (pin.x, height)}[pin.side]
        lines.append(f"L 4 {pin.x} {pin.y} {edge[0]} {edge[1]} {{}}")
        lines.append(f"B 5 {pin.x - 2.5} {pin.y - 2.5} {pin.x + 2.5} {pin.y + 2.5} "
                     f"{{name={pin.name} dir={pin.direction}}}")

    # pin names inside the body
    for pin in symbol.pins:
        x, y, flip, centred = {"left": (-width + 5, pin.y, 0, "vcenter=true"),
                               "right": (width - 5, pin.y, 1, "vcenter=true"),
                               "top": (pin.x, -height + 10, 0, "hcenter=true vcenter=true"),
                               "bottom": (pin.x, height - 10, 0, "hcenter=true vcenter=true")}[pin.side]
        lines.append(f"T {{{pin.name}}} {x} {y} 0 {flip} 0.2 0.2 {{{centred}}}")

    # instance and cell names outside the body
    lines.append(f"T {{@name}} {-width} {-height - 20} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-width} {height + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbols(sizing_path, names=None, spice="build/spice"):
    """The symbol text of every cell or block of the sizing file, or of the named ones."""
    data = sizing.load_any(sizing_path)
    block = isinstance(data, sizing.Blocks)
    known, kind = (data.blocks, "block") if block else (data.cells, "cell")
    names = list(known) if not names else list(names)
    texts = {}
    for name in names:
        if name not in known:
            raise sizing.SizingError(sizing_path, f"{kind}s.{name}", f"no such {kind}")
        netlist = Path(spice, f"{name}.spice")
        ports = subckt_ports(netlist, name, block)
        if tuple(ports) != tuple(known[name].ports):
            raise SymbolError(netlist, f"its .subckt line has the ports {' '.join(ports)}, and {kind}s.{name}.ports "
                              f"of {sizing_path} has {' '.join(known[name].ports)}, so the netlist is stale or "
                              "was rendered from another file")
        roles = roles_of(known[name], ports, sizing_path, f"{kind}s.{name}")
        texts[name] = symbol_text(place(name, netlist, roles))
    return texts


def write_symbols(sizing_path, folder, names=None, spice="build/spice"):
    """Writes the symbols only once every one of them is made, so a bad input leaves the folder as it was."""
    return render.write_files(folder, symbols(sizing_path, names, spice), ".sym")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pieplace.views symbol",
                                     description="write the xschem symbol of each cell or block of a sizing file")
    parser.add_argument("sizing", help="a sizing file of primitive cells, or a block file")
    parser.add_argument("folder", help="where CELL.sym is written")
    parser.add_argument("cells", nargs="*", help="only these cells or blocks")
    parser.add_argument("--spice", default="build/spice", help="folder of the rendered netlists")
    arguments = parser.parse_args(argv)
    try:
        written = write_symbols(arguments.sizing, arguments.folder, arguments.cells, arguments.spice)
    except (sizing.SizingError, PlacedError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0
