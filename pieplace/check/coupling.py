import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import PlacedError
from ..intent import IntentError, _statements, parse_value
from . import Outcome

LIMIT = 0.02
RAILS = ("VDD", "VSS")


class CouplingError(PlacedError):
    """A netlist or argument that the coupling check can't use, with its place and the reason."""


@dataclass
class Netlist:
    """The nets that elements name, and the capacitance between every two nets, in lower case."""

    name: str
    nets: set = field(default_factory=set)
    capacitance: dict = field(default_factory=dict)

    def between(self, first, second):
        return self.capacitance.get(frozenset((first, second)), 0.0)


# netlist

def element_nets(words):
    """The nets of one element line: two for a two-terminal element, else every node before the model."""
    nodes = [word for word in words[1:] if "=" not in word]
    if words[0][0].lower() in "crl":
        return nodes[:2]
    return nodes[:-1]


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CouplingError(path, f"can't be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise CouplingError(path, "is not a text file") from None

    netlist = Netlist(path.stem)
    scope, scopes = None, []
    for number, line in _statements(text):
        place = f"{path} line {number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword.startswith("*"):
            continue
        if keyword == ".subckt":
            if len(words) < 2:
                raise CouplingError(place, ".subckt without a name")
            scope = words[1]
            continue
        if keyword == ".ends":
            scope = None
            continue
        if keyword in (".include", ".inc", ".lib"):
            raise CouplingError(place, f"{words[0]} brings in elements from another file, which the check does not read")
        if keyword.startswith("."):
            continue

        if scope not in scopes:
            scopes.append(scope)
        nets = [net.lower() for net in element_nets(words)]
        netlist.nets.update(nets)
        if keyword.startswith("c"):
            add_capacitor(netlist, words, place)

    # nets of two subcircuits are different nets, so only a flat netlist of one scope is summed
    if len(scopes) > 1:
        names = ", ".join(name or "the top level" for name in scopes)
        raise CouplingError(path, f"holds elements in {len(scopes)} scopes ({names}), not one flat subcircuit")
    if not scopes:
        raise CouplingError(path, "holds no elements")
    netlist.name = scopes[0] or path.stem
    return netlist


def add_capacitor(netlist, words, place):
    if len(words) != 4:
        raise CouplingError(place, f"capacitor {words[0]} is not 'NAME NET NET VALUE' "
                                   f"({len(words) - 1} fields after its name)")
    name, first, second, text = words
    try:
        value = parse_value(text, place)
    except IntentError:
        raise CouplingError(place, f"value {text!r} of capacitor {name} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise CouplingError(place, f"value {text!r} of capacitor {name} is not a finite capacitance of 0 or more")
    key = frozenset((first.lower(), second.lower()))
    netlist.capacitance[key] = netlist.capacitance.get(key, 0.0) + value


# arguments

def read_pair(text, rails):
    first, colon, second = text.partition(":")
    if not colon or not first or not second or ":" in second:
        raise CouplingError(f"pair {text!r}", "is not FIRST:SECOND")
    if first.lower() == second.lower():
        raise CouplingError(f"pair {text!r}", "names one net twice")
    for net in (first, second):
        if net.lower() in {rail.lower() for rail in rails}:
            raise CouplingError(f"pair {text!r}", f"{net} is a rail")
    return first, second


def require_nets(netlist, path, pairs, rails):
    for rail in rails:
        if rail.lower() not in netlist.nets:
            raise CouplingError(path, f"no element names the rail {rail}")
    for first, second in pairs:
        for net in (first, second):
            if net.lower() not in netlist.nets:
                raise CouplingError(path, f"no element names the net {net} of pair {first}:{second}")


# judgement

def judge(netlist, first, second, rail):
    outcome = Outcome(netlist.name, f"coupling to {rail}", group=f"{first}:{second}")
    figures = [netlist.between(net.lower(), rail.lower()) for net in (first, second)]
    femto = [f"{net} {figure * 1e15:.3f} fF" for net, figure in zip((first, second), figures)]
    lighter, heavier = sorted(figures)

    if heavier == 0:
        # both without a capacitor to the rail is a pass, said so on the line
        outcome.note = f"{', '.join(femto)}, no capacitor to {rail} on either net"
    elif lighter == 0:
        bare = first if figures[0] == 0 else second
        outcome.failures.append(f"{', '.join(femto)}, {bare} has no capacitor to {rail}")
    else:
        excess = heavier / lighter - 1
        figure = f"{', '.join(femto)}, {excess * 100:.2f}%"
        if excess > LIMIT:
            outcome.failures.append(f"{figure}, over {LIMIT * 100:g}%")
        else:
            outcome.note = f"{figure}, at most {LIMIT * 100:g}%"
    return outcome


def check(path, pair_texts, rails=RAILS):
    lowered = [rail.lower() for rail in rails]
    for index, rail in enumerate(lowered):
        if rail in lowered[:index]:
            raise CouplingError(f"rails {' '.join(rails)}", f"{rails[index]} is named twice")
    pairs = [read_pair(text, rails) for text in pair_texts]
    netlist = read_netlist(path)
    require_nets(netlist, path, pairs, rails)
    return [judge(netlist, first, second, rail) for first, second in pairs for rail in rails]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pieplace.check.coupling",
                                     description="hold partner nets of an extracted netlist to equal coupling "
                                                 f"to each rail, within {LIMIT * 100:g}%")
    parser.add_argument("netlist", type=Path, help="the extracted netlist, such as "
                                                   "build/signoff/opamp/netlists/opamp.spice")
    parser.add_argument("pairs", nargs="+", metavar="FIRST:SECOND", help="partner nets as the netlist names them")
    parser.add_argument("--rails", nargs="+", default=list(RAILS), help="rail nets (default VDD VSS)")
    arguments = parser.parse_args(argv)
    try:
        outcomes = check(arguments.netlist, arguments.pairs, arguments.rails)
    except CouplingError as error:
        print(f"FAIL {error}")
        return 1

    for outcome in outcomes:
        print("\n".join(outcome.lines()))
    failed = sum(not outcome.passed for outcome in outcomes)
    print(f"{failed} of {len(outcomes)} couplings failed" if failed else
          f"every pair within {LIMIT * 100:g}% to every rail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
