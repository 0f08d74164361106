import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from .errors import PlacedError

PRIMITIVES = ("array", "common_centroid_pair", "mirror", "cascode_stack")
MATCH_PREFIX = "* pieplace:match "
MATCH_KEYS = ("group", "primitive", "set", "pattern", "dummies", "ring")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class IntentError(PlacedError):
    """A rendered netlist or match line that cannot be read, with its place."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    fingers: int

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 6)

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class MatchedSet:
    members: tuple

    @property
    def devices(self):
        return tuple(name for name, _ in self.members)

    @property
    def partners(self):
        """Every two members of equal ratio, in member order."""
        return tuple((first, second) for index, (first, ratio) in enumerate(self.members)
                     for second, other in self.members[index + 1:] if ratio == other)

    @property
    def swap(self):
        """Each member mapped to its partner, and a member of a ratio of its own to itself, where every ratio is held
        by one or two members; otherwise empty, as no mirror image is then defined."""
        ratios = [ratio for _, ratio in self.members]
        if len(self.members) < 2 or any(ratios.count(ratio) > 2 for ratio in ratios):
            return {}
        found = {name: name for name in self.devices}
        for first, second in self.partners:
            found[first], found[second] = second, first
        return found


@dataclass(frozen=True)
class Group:
    name: str
    primitive: str
    sets: tuple
    pattern: tuple
    dummies: tuple
    ring: str

    @property
    def members(self):
        return tuple(name for matched in self.sets for name in matched.devices)

    @property
    def letters(self):
        return {chr(ord("A") + index): name for index, name in enumerate(self.members)}

    def match_line(self):
        sets = " ".join("set=" + ",".join(f"{name}:{ratio}" for name, ratio in matched.members) for matched in self.sets)
        dummies = ",".join(self.dummies) or "-"
        return (f"{MATCH_PREFIX}group={self.name} primitive={self.primitive} {sets} "
                f"pattern={'/'.join(self.pattern)} dummies={dummies} ring={self.ring}")


@dataclass
class Cell:
    name: str
    ports: tuple
    devices: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    source: str = "<netlist>"
    lines: dict = field(default_factory=dict)

    def group(self, name):
        return next(group for group in self.groups if group.name == name)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple
    line: int


@dataclass
class Block:
    """A block's own subcircuit and the cell subcircuits it places, in instance order."""

    name: str
    ports: tuple
    instances: tuple
    cells: dict
    source: str = "<netlist>"

    @property
    def devices(self):
        return sum(len(cell.devices) for cell in self.cells.values())


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str
    source_left: bool
    dummy: bool = False


@dataclass(frozen=True)
class Row:
    index: int
    set_index: int
    length: float
    finger_width: float
    fingers: tuple

    @property
    def breaks(self):
        """Positions i where finger i-1 and finger i do not share a diffusion."""
        return tuple(i for i in range(1, len(self.fingers)) if self.fingers[i - 1].right != self.fingers[i].left)


def parse_value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise IntentError(where, f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def parse_match_line(line, where):
    if not line.startswith(MATCH_PREFIX):
        raise IntentError(where, f"a match line starts with {MATCH_PREFIX.strip()!r}")
    values = {}
    sets = []
    for token in line[len(MATCH_PREFIX):].split():
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise IntentError(where, f"{token!r} is not of the form key=value")
        if key not in MATCH_KEYS:
            raise IntentError(where, f"unknown key {key!r}; the keys are {', '.join(MATCH_KEYS)}")
        if key == "set":
            sets.append(_parse_set(value, where))
        elif key in values:
            raise IntentError(where, f"key {key!r} is given twice")
        else:
            values[key] = value
    missing = [key for key in MATCH_KEYS if key != "set" and key not in values] + ([] if sets else ["set"])
    if missing:
        raise IntentError(where, f"missing key {', '.join(missing)}")
    if not NAME.match(values["group"]):
        raise IntentError(where, f"group name {values['group']!r} is not a plain name")
    if values["primitive"] not in PRIMITIVES:
        raise IntentError(where, f"unknown primitive {values['primitive']!r}; known are {', '.join(PRIMITIVES)}")
    if not NET.match(values["ring"]):
        raise IntentError(where, f"ring net {values['ring']!r} is not a plain net name")
    dummies = () if values["dummies"] == "-" else tuple(values["dummies"].split(","))
    for name in dummies:
        if not NAME.match(name):
            raise IntentError(where, f"dummy {name!r} is not a device name")
    group = Group(values["group"], values["primitive"], tuple(sets), tuple(values["pattern"].split("/")), dummies, values["ring"])
    for row in group.pattern:
        if not re.fullmatch("[A-Z]+", row) or any(letter not in group.letters for letter in row):
            raise IntentError(where, f"pattern row {row!r} names a letter with no member (members A..{chr(64 + len(group.members))})")
    named = list(group.members) + list(dummies)
    twice = sorted({name for name in named if named.count(name) > 1})
    if twice:
        raise IntentError(where, f"{', '.join(twice)} named twice in group {group.name}")
    return group


def _parse_set(value, where):
    members = []
    for item in value.split(","):
        name, colon, ratio = item.partition(":")
        if not colon or not NAME.match(name) or not re.fullmatch(r"[1-9]\d*", ratio):
            raise IntentError(where, f"set member {item!r} is not DEVICE:RATIO with a whole ratio of 1 or more")
        members.append((name, int(ratio)))
    return MatchedSet(tuple(members))


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise IntentError(path, f"can't be read ({error.strerror})") from None


def read_cell(path):
    """One rendered cell: its subcircuit, devices and match lines."""
    return parse_cell(_read(path), Path(path))


def parse_cell(text, path="<netlist>"):
    return _parse_cell(_statements(text), path)


def _statements(text):
    """Non-blank lines with their line numbers, continuation lines joined to the line they continue."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line:
            lines.append((number, line))
    return lines


def _parse_cell(lines, path):
    cell = None
    ended = False
    owner = {}
    for number, line in lines:
        where = f"{path}:{number}"
        if line.startswith("*"):
            if "pieplace:" in line:
                if cell is None or ended:
                    raise IntentError(where, "a match line must stand inside the cell's .subckt")
                group = parse_match_line(line, where)
                if group.name in [known.name for known in cell.groups]:
                    raise IntentError(where, f"group {group.name} has two match lines")
                for name in group.members + group.dummies:
                    if name in owner:
                        raise IntentError(where, f"device {name} is in group {owner[name]} and in group {group.name}")
                    owner[name] = group.name
                cell.groups.append(group)
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise IntentError(where, "one cell per file, and this is a second .subckt")
            if len(words) < 2:
                raise IntentError(where, ".subckt has no name")
            cell = Cell(words[1], tuple(words[2:]), source=str(path))
        elif keyword == ".ends":
            if cell is None:
                raise IntentError(where, ".ends without .subckt")
            ended = True
        elif keyword.startswith("."):
            continue
        elif cell is None or ended:
            raise IntentError(where, "a device outside the cell's .subckt")
        elif keyword.startswith("x"):
            device = _parse_device(words, where)
            if device.name in cell.devices:
                raise IntentError(where, f"device {device.name} is given twice")
            cell.devices[device.name] = device
            cell.lines[device.name] = number
        else:
            raise IntentError(where, f"{words[0]} is not a subcircuit instance (X...)")
    if cell is None:
        raise IntentError(path, "no .subckt")
    if not ended:
        raise IntentError(path, f"cell {cell.name} has no .ends")
    return cell


def read_block(path):
    return parse_block(_read(path), Path(path))


def parse_block(text, path="<netlist>"):
    """A rendered block: cell subcircuits with their match lines, then the block's own subcircuit last, which places
    each of them once and holds nothing else."""
    statements = _statements(text)
    for number, line in statements:
        words = line.split()
        if not line.startswith("*") and any(word.lower().startswith("m=") for word in words[1:]):
            raise IntentError(f"{path}:{number}",
                              f"{words[0]} uses m=; write fingers with ng= or as repeated instances")

    # split into subcircuits
    chunks, current = [], None
    for number, line in statements:
        where = f"{path}:{number}"
        words = line.split()
        keyword = "" if line.startswith("*") else words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise IntentError(where, f"a .subckt inside subcircuit {current[0][1].split()[1]}, which has no .ends")
            if len(words) < 2:
                raise IntentError(where, ".subckt has no name")
            current = [(number, line)]
        elif current is not None:
            current.append((number, line))
            if keyword == ".ends":
                name = current[0][1].split()[1]
                if len(words) > 1 and words[1] != name:
                    raise IntentError(where, f".ends {words[1]} closes subcircuit {name}")
                chunks.append(current)
                current = None
        elif keyword == ".ends":
            raise IntentError(where, ".ends without .subckt")
        elif "pieplace:" in line:
            raise IntentError(where, "a match line must stand inside a cell's .subckt")
        elif keyword:
            raise IntentError(where, f"{words[0]} stands outside every .subckt")
    if current is not None:
        raise IntentError(path, f"subcircuit {current[0][1].split()[1]} has no .ends")
    if not chunks:
        raise IntentError(path, "no .subckt")

    *cell_chunks, top = chunks
    cells, first_lines = {}, {}
    for chunk in cell_chunks:
        cell = _parse_cell(chunk, path)
        if cell.name in cells:
            raise IntentError(f"{path}:{chunk[0][0]}", f"subcircuit {cell.name} is defined twice "
                              f"(lines {first_lines[cell.name]} and {chunk[0][0]})")
        cells[cell.name] = cell
        first_lines[cell.name] = chunk[0][0]
    block = _parse_top(top, cells, path)

    for name, line in first_lines.items():
        if name not in block.cells:
            raise IntentError(f"{path}:{line}", f"subcircuit {name} is placed by no instance of block {block.name}")
    for cell in block.cells.values():
        owned = {name for group in cell.groups for name in group.members + group.dummies}
        for name in cell.devices:
            if name not in owned:
                raise IntentError(f"{path}:{cell.lines[name]}", f"device {name} of cell {cell.name} is named by no "
                                  "group, as member or dummy")
    return block


def _parse_top(lines, cells, path):
    number, line = lines[0]
    words = line.split()
    name, ports = words[1], tuple(words[2:])
    if name in cells:
        raise IntentError(f"{path}:{number}", f"block {name} has the name of a cell subcircuit above it")
    instances, placed = [], {}
    for number, line in lines[1:-1]:
        where = f"{path}:{number}"
        words = line.split()
        if line.startswith("*"):
            if "pieplace:" in line:
                raise IntentError(where, f"a match line in block {name}, whose own subcircuit holds no devices")
            continue
        if not words[0].lower().startswith("x") or len(words[0]) < 2:
            raise IntentError(where, f"{words[0]} is not a cell instance (X...), and block {name} holds only "
                              "instances of its cells")
        terminals = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        cell = terminals[-1] if terminals else ""
        if cell not in cells:
            raise IntentError(where, f"{words[0]} places {cell or 'nothing'}, which is not a cell subcircuit of this "
                              f"file; block {name} holds only instances of its cells")
        if parameters:
            raise IntentError(where, f"{words[0]} passes {' '.join(parameters)}, and an instance of a cell takes "
                              "no parameters")
        instance = words[0][1:]
        if instance in [known.name for known in instances]:
            raise IntentError(where, f"instance {words[0]} is given twice")
        if cell in placed:
            raise IntentError(where, f"{words[0]} places cell {cell} a second time (X{placed[cell]} places it "
                              "first), and a block places each cell once")
        nets = tuple(terminals[:-1])
        if len(nets) != len(cells[cell].ports):
            raise IntentError(where, f"{words[0]} connects {len(nets)} nets to the {len(cells[cell].ports)} ports "
                              f"of {cell} ({' '.join(cells[cell].ports)})")
        placed[cell] = instance
        instances.append(Instance(instance, cell, nets, number))
    if not instances:
        raise IntentError(f"{path}:{lines[0][0]}", f"block {name} places no cell")
    return Block(name, ports, tuple(instances), {item.cell: cells[item.cell] for item in instances}, str(path))


def _parse_device(words, where):
    terminals = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(terminals) != 5:
        raise IntentError(where, f"{words[0]} needs drain, gate, source, bulk and a model")
    for key in ("w", "l"):
        if key not in parameters:
            raise IntentError(where, f"{words[0]} has no {key}=")
    if "m" in parameters:
        raise IntentError(where, f"{words[0]} uses m=; write fingers with ng= or as repeated instances")
    fingers = parameters.get("ng", "1")
    if not re.fullmatch(r"[1-9]\d*", fingers):
        raise IntentError(where, f"{words[0]} has ng={fingers}, which is not a whole number of fingers")
    width = parse_value(parameters["w"], where) * 1e6
    length = parse_value(parameters["l"], where) * 1e6
    return Device(words[0][1:], *terminals[:4], terminals[4], round(width, 6), round(length, 6), int(fingers))


def _row_sets(group):
    """Per pattern row, the indices of the matched sets whose members its letters name."""
    letters = group.letters
    set_of = {name: index for index, matched in enumerate(group.sets) for name in matched.devices}
    return [{set_of[letters[letter]] for letter in row} for row in group.pattern]


def _letter_counts(group, index, owners):
    """Per member of set index, how often its letter stands in the rows that name that set alone."""
    text = "".join(row for row, sets in zip(group.pattern, owners) if sets == {index})
    letter_of = {name: letter for letter, name in group.letters.items()}
    return {name: text.count(letter_of[name]) for name in group.sets[index].devices}


def pattern_faults(group, devices):
    """Every fault of the pattern rows against the sets and finger counts, in the order plan_rows meets them: a row
    that mixes matched sets, a member in no row of its set, and finger counts that are not one common multiple of the
    letter counts of their set.

    A set with a letter in a mixed row is judged no further, because its rows are not known. A member missing from
    devices is left out of the finger counts, and the caller reports it.
    """
    faults = []
    owners = _row_sets(group)
    mixed = set()
    for number, (row, sets) in enumerate(zip(group.pattern, owners)):
        if len(sets) != 1:
            faults.append(f"pattern row {number} ({row}) mixes matched sets")
            mixed |= sets
    for index in range(len(group.sets)):
        if index in mixed:
            continue
        repeats = set()
        for name, count in _letter_counts(group, index, owners).items():
            if count == 0:
                faults.append(f"member {name} appears in no pattern row of set {index}")
            elif name in devices and devices[name].fingers % count:
                faults.append(f"{name} has {devices[name].fingers} fingers, not a whole number of "
                              f"pattern repeats of {count}")
            elif name in devices:
                repeats.add(devices[name].fingers // count)
        if len(repeats) > 1:
            faults.append(f"the fingers of set {index} do not fill its pattern equally")
    return faults


def plan_rows(group, devices, source="<netlist>"):
    """The group's rows of active fingers, in pattern order, with each finger turned to share diffusion where it can."""
    where = f"{source}: group {group.name}"
    faults = pattern_faults(group, devices)
    if faults:
        raise IntentError(where, faults[0])
    letters = group.letters
    owners = _row_sets(group)
    row_sets = [next(iter(sets)) for sets in owners]
    repeats = {}
    for index, matched in enumerate(group.sets):
        for name in matched.devices:
            if name not in devices:
                raise IntentError(where, f"member {name} is not a device of the cell")
        first = matched.devices[0]
        repeats[index] = devices[first].fingers // _letter_counts(group, index, owners)[first]
        kinds = {(devices[name].model, devices[name].length, devices[name].finger_width) for name in matched.devices}
        if len(kinds) > 1:
            described = "; ".join(f"{name} {devices[name].model} L={devices[name].length:g} um, "
                                  f"finger W={devices[name].finger_width:g} um" for name in matched.devices)
            raise IntentError(where, f"set {index} mixes models, lengths or finger widths ({described})")
    rows = []
    for number, (row, owner) in enumerate(zip(group.pattern, row_sets)):
        names = [letters[letter] for letter in row * repeats[owner]]
        first = devices[names[0]]
        fingers = _turn([devices[name] for name in names], group.sets[owner], devices, where,
                        f"pattern row {number} ({row})")
        rows.append(Row(number, owner, first.length, first.finger_width, fingers))
    return rows


def ends_alike(left, right, matched, devices):
    """Outer diffusions of a row that load its matched set alike: one net common to every member at both ends, or
    the same terminal of two members of equal ratio, one at each end."""
    terminals = {name: (devices[name].drain, devices[name].source) for name in matched.devices}
    common = set.intersection(*(set(nets) for nets in terminals.values()))
    if left == right:
        return left in common
    if {left, right} & common:
        return False
    for pair in matched.partners:
        for first, second in (pair, pair[::-1]):
            for place in (0, 1):
                if (left, right) == (terminals[first][place], terminals[second][place]) \
                        and left not in terminals[second] and right not in terminals[first]:
                    return True
    return False


def _ends(device, turn):
    return (device.source, device.drain) if turn == 0 else (device.drain, device.source)


def _paths(row, index):
    """Per end state (first turn, last turn, source-left count of each member), the turns with the fewest breaks,
    and among them the source on the left as early as possible."""
    states = {}
    for turn in (0, 1):
        counts = [0] * len(index)
        counts[index[row[0].name]] += turn == 0
        states[(turn, turn, tuple(counts))] = (0, (turn,))
    for device in row[1:]:
        following = {}
        for (first, last, counts), (breaks, turns) in states.items():
            for turn in (0, 1):
                step = _ends(row[len(turns) - 1], last)[1] != _ends(device, turn)[0]
                moved = list(counts)
                moved[index[device.name]] += turn == 0
                key = (first, turn, tuple(moved))
                value = (breaks + step, turns + (turn,))
                if key not in following or value < following[key]:
                    following[key] = value
        states = following
    return [turns for _, turns in states.values()]


def _turn(row, matched, devices, where, label):
    """Orientation of each finger, turn 0 with the source on the left.

    The ends must load the set alike at the fewest diffusion breaks the row allows. Among such rows the planner
    takes one whose members have their fingers turned alike in proportion to their ratios, then one that is its own
    mirror image with the two members swapped, then ends on a common net, then on sources, then the source on the
    left as early as possible.
    """
    index = {name: place for place, name in enumerate(matched.devices)}
    ratio = dict(matched.members)
    sources = {devices[name].source for name in matched.devices}
    swap = matched.swap
    names = [device.name for device in row]
    symmetric = bool(swap) and len(row) % 2 == 0 and names == [swap[name] for name in reversed(names)]

    def judge(turns):
        breaks = sum(_ends(row[i], turns[i])[1] != _ends(row[i + 1], turns[i + 1])[0] for i in range(len(row) - 1))
        counts = [0] * len(index)
        for device, turn in zip(row, turns):
            counts[index[device.name]] += turn == 0
        balanced = len({Fraction(counts[index[name]], ratio[name]) for name in matched.devices}) == 1
        mirrored = symmetric and all(one != two for one, two in zip(turns, reversed(turns)))
        left, right = _ends(row[0], turns[0])[0], _ends(row[-1], turns[-1])[1]
        rank = 0 if left == right else 1 if {left, right} <= sources else 2
        return (breaks, not ends_alike(left, right, matched, devices), not balanced, not mirrored, rank, turns,
                left, right)

    judged = [judge(turns) for turns in _paths(row, index)]
    if symmetric:
        half = row[:len(row) // 2]
        judged += [judge(turns + tuple(1 - turn for turn in reversed(turns))) for turns in _paths(half, index)]
    fewest = min(judged)
    alike = [entry for entry in judged if not entry[1]]
    if not alike or min(alike)[0] > fewest[0]:
        breaks, left, right = fewest[0], fewest[-2], fewest[-1]
        more = (f"ending alike takes {min(alike)[0] - breaks} more" if alike else "no turn of its fingers ends alike")
        raise IntentError(where, f"{label} can't end alike: at its fewest diffusion breaks ({breaks}) it ends on "
                          f"{left} and {right}, which load {' and '.join(matched.devices)} unequally, and {more}. "
                          "One row of two devices with a shared source can use ABBABAAB")
    turns = min(alike)[5]
    return tuple(Finger(device.name, device.gate, *_ends(device, turn), turn == 0) for device, turn in zip(row, turns))


def plan_group(cell, group):
    """Rows with the declared dummies placed at their ends; a dummy that does not fit its end is an error."""
    where = f"{cell.source}: group {group.name}"
    rows = plan_rows(group, cell.devices, cell.source)
    if len(group.dummies) != 2 * len(rows):
        raise IntentError(where, f"{len(group.dummies)} dummies declared for {len(rows)} rows; "
                          "each row needs one at each end")
    placed = []
    for row in rows:
        pad = []
        for side, net in (("left", row.fingers[0].left), ("right", row.fingers[-1].right)):
            name = group.dummies[2 * row.index + (side == "right")]
            dummy = cell.devices.get(name)
            if dummy is None:
                raise IntentError(where, f"dummy {name} is not a device of the cell")
            ring = group.ring
            inner_only = sorted((dummy.drain, dummy.source)) == sorted((net, ring)) and net != ring
            if (dummy.gate, dummy.bulk) != (ring, ring) or not (inner_only or (dummy.drain, dummy.source) == (net, net)):
                raise IntentError(where, f"dummy {name} at the {side} end of row {row.index} must be "
                                  f"d={net} g={ring} s={ring} b={ring} (its outer side on the ring net) or "
                                  f"d={net} g={ring} s={net} b={ring}, not "
                                  f"d={dummy.drain} g={dummy.gate} s={dummy.source} b={dummy.bulk}")
            if inner_only and dummy.fingers != 1:
                raise IntentError(where, f"dummy {name} has {dummy.fingers} fingers; a dummy whose outer side is on "
                                  f"the ring net {ring} is drawn as one finger")
            if (dummy.length, dummy.finger_width) != (row.length, row.finger_width):
                raise IntentError(where, f"dummy {name} is not drawn at its row's length and finger width")
            outer = ring if inner_only else net
            left, right = (outer, net) if side == "left" else (net, outer)
            source_left = (dummy.source == left) if inner_only else True
            pad.append([Finger(name, ring, left, right, source_left, True)] * dummy.fingers)
        placed.append(Row(row.index, row.set_index, row.length, row.finger_width, (*pad[0], *row.fingers, *pad[1])))
    return placed


def centroid_offsets(pattern, letters):
    """Per letter, the centroid of its places in the pattern less the centroid of all places, in finger pitches and rows."""
    places = {letter: [] for letter in letters}
    for y, row in enumerate(pattern):
        for x, letter in enumerate(row):
            places.setdefault(letter, []).append((2 * x + 1 - len(row), 2 * y + 1 - len(pattern)))
    return {letter: (sum(x for x, _ in spots) / (2 * len(spots)), sum(y for _, y in spots) / (2 * len(spots)))
            for letter, spots in places.items() if spots}


def flat_nets(block):
    """Each instance's nets under their names in the block: ports by their instance's wiring, and a cell's own inner
    nets by their own names, or prefixed with the instance where two cells use one name."""
    inner = {}
    for instance in block.instances:
        cell = block.cells[instance.cell]
        for device in cell.devices.values():
            for net in device.nets:
                if net not in cell.ports:
                    inner.setdefault(net, set()).add(instance.name)
    block_nets = set(block.ports) | {net for instance in block.instances for net in instance.nets}
    names = {}
    for instance in block.instances:
        cell = block.cells[instance.cell]
        names[instance.name] = dict(zip(cell.ports, instance.nets))
        for net, owners in inner.items():
            if instance.name in owners:
                clash = len(owners) > 1 or net in block_nets
                names[instance.name][net] = f"{instance.name}_{net}" if clash else net
    return names


def flatten(block):
    """A block as one cell: every device and group of its cells, on the block's nets."""
    names = flat_nets(block)
    flat = Cell(block.name, block.ports, source=block.source)
    for instance in block.instances:
        cell = block.cells[instance.cell]
        net = names[instance.name]
        for name, device in cell.devices.items():
            if name in flat.devices:
                raise IntentError(block.source, f"device {name} is in cell {cell.name} and in another cell of block "
                                  f"{block.name}, so the block can't be read as one cell")
            flat.devices[name] = Device(name, net[device.drain], net[device.gate], net[device.source],
                                        net[device.bulk], device.model, device.width, device.length, device.fingers)
            flat.lines[name] = cell.lines.get(name, 0)
        for group in cell.groups:
            if group.name in [known.name for known in flat.groups]:
                raise IntentError(block.source, f"group {group.name} is in two cells of block {block.name}")
            flat.groups.append(Group(group.name, group.primitive, group.sets, group.pattern, group.dummies,
                                     net[group.ring]))
    return flat
