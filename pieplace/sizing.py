import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import kit
from .intent import NAME, NET, PRIMITIVES, centroid_offsets

GRID_UM = kit.GRID
KITS = ("ihp-sg13g2",)

# the model cards are valid up to 10 um of length and of finger width
NARROWEST = kit.HV_ACTIVE
MODELS = {
    "sg13_hv_nmos": {"min_length": kit.GAT_A3, "max_length": 10.0, "min_width": NARROWEST, "max_width": 10.0},
    "sg13_hv_pmos": {"min_length": kit.GAT_A4, "max_length": 10.0, "min_width": NARROWEST, "max_width": 10.0},
}
CENTRED = ("common_centroid_pair", "mirror", "cascode_stack")

TEMPLATES = {"pair": "common_centroid_pair", "array": "array", "mirror": "mirror", "stack": "cascode_stack"}
GROUP_KEYS = ("primitive", "model", "finger_width", "length", "fingers", "ring", "devices")
CASCODE_KEYS = ("cascode_length", "cascode_fingers", "cascodes")
BLOCK_TEMPLATES = ("block",)

# where a symbol draws each port
ROLES = ("input", "output", "inout", "supply", "ground")

# one row of two devices, ending one on each, with an exact centroid
PAIR_ROW = "ABBABAAB"


class SizingError(ValueError):
    """A sizing file that can't be used, with the file, the key and the reason."""

    def __init__(self, path, key, reason):
        self.path, self.key, self.reason = str(path), key, reason
        super().__init__(f"{path}: {key}: {reason}" if key else f"{path}: {reason}")


@dataclass(frozen=True)
class DeviceSpec:
    name: str
    drain: str
    gate: str
    source: str
    ratio: int


@dataclass(frozen=True)
class SetSpec:
    """One matched set: its devices share a length and a finger width, and fingers is the count at ratio 1."""

    length: float
    finger_width: float
    fingers: int
    pattern: tuple
    devices: tuple


@dataclass(frozen=True)
class GroupSpec:
    name: str
    primitive: str
    model: str
    ring: str
    sets: tuple

    @property
    def devices(self):
        return tuple(device for matched in self.sets for device in matched.devices)


@dataclass(frozen=True)
class CellSpec:
    name: str
    template: str
    about: str
    ports: tuple
    groups: tuple
    nets: tuple = ()
    roles: tuple = ()

    def role(self, port):
        return dict(self.roles).get(port)


@dataclass(frozen=True)
class Sizing:
    path: str
    kit: str
    cells: dict


@dataclass(frozen=True)
class InstanceSpec:
    """One placed primitive cell, its pins as (cell port, block net) in the cell's port order."""

    name: str
    cell: str
    pins: tuple

    @property
    def nets(self):
        return tuple(net for _, net in self.pins)


@dataclass(frozen=True)
class BlockSpec:
    name: str
    template: str
    about: str
    ports: tuple
    nets: tuple
    instances: tuple
    roles: tuple = ()

    def role(self, port):
        return dict(self.roles).get(port)


@dataclass(frozen=True)
class Blocks:
    path: str
    kit: str
    primitives: Sizing
    blocks: dict


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, key, reason):
        raise SizingError(self.path, key, reason)

    def table(self, value, key, required, optional=()):
        if not isinstance(value, dict):
            self.fail(key, f"must be a mapping, not {_kind(value)}")
        for name in value:
            if name not in required and name not in optional:
                known = ", ".join(list(required) + list(optional))
                self.fail(_join(key, name), f"unknown key; the keys here are {known}")
        for name in required:
            if name not in value:
                self.fail(_join(key, name), "missing key")
        return value

    def typed(self, value, kind, key):
        kinds = {"string": str, "list": list, "mapping": dict}
        if kind == "number":
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                self.fail(key, f"must be a number, not {_kind(value)}")
        elif kind == "integer":
            if isinstance(value, bool) or not isinstance(value, int):
                if isinstance(value, float):
                    self.fail(key, f"must be a whole number, not {value}")
                self.fail(key, f"must be a whole number, not {_kind(value)}")
        elif not isinstance(value, kinds[kind]):
            self.fail(key, f"must be a {kind}, not {_kind(value)}")
        return value

    def name(self, value, key, what="name"):
        self.typed(value, "string", key)
        if not NAME.match(value):
            self.fail(key, f"{value!r} is not a plain {what} (a letter, then letters, digits or _)")
        return value

    def size(self, value, key, minimum, maximum, what):
        self.typed(value, "number", key)
        steps = value / GRID_UM
        if abs(steps - round(steps)) > 1e-6:
            self.fail(key, f"{value} um is off the {GRID_UM * 1000:g} nm grid")
        if value < minimum - 1e-9:
            self.fail(key, f"{value} um is under the kit's minimum {what} of {minimum} um")
        if maximum is not None and value > maximum + 1e-9:
            self.fail(key, f"{value} um is over the model's largest {what} of {maximum} um")
        return round(value, 6)


def _join(key, name):
    return f"{key}.{name}" if key else str(name)


def _kind(value):
    return {bool: "true/false", int: "a whole number", float: "a number", str: "a string", list: "a list",
            dict: "a mapping", type(None): "empty"}.get(type(value), type(value).__name__)


class _Repeated(Exception):
    def __init__(self, key, first, second):
        self.key, self.first, self.second = key, first, second


class _StrictLoader(yaml.SafeLoader):
    """Refuses a key given twice in one mapping, which PyYAML would let the last one win."""

    def construct_mapping(self, node, deep=False):
        seen = {}
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=True)
            if key in seen:
                raise _Repeated(key, seen[key], key_node.start_mark.line + 1)
            seen[key] = key_node.start_mark.line + 1
        return super().construct_mapping(node, deep)


def load(path):
    path = Path(path)
    return parse(_read(path), path)


def _read(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(path, "", f"can't be read ({error.strerror})") from None
    return _yaml(text, path)


def _yaml(text, path):
    try:
        return yaml.load(text, Loader=_StrictLoader)
    except _Repeated as error:
        raise SizingError(path, error.key, f"is given twice (lines {error.first} and {error.second})") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        place = f" at line {mark.line + 1}" if mark else ""
        raise SizingError(path, "", f"is not valid YAML{place}") from None


def parse(data, path="<sizing>"):
    reader = _Reader(path)
    top = reader.table(data, "", ("kit", "cells"))
    kit_name = reader.typed(top["kit"], "string", "kit")
    root = kit.kit_root(kit_name)
    if root is None:
        reader.fail("kit", "PDK_ROOT is not set, so no kit can be found on this machine")
    if not root.is_dir():
        reader.fail("kit", f"{kit_name!r} is not on this machine (there is no {root})")
    if kit_name not in KITS:
        reader.fail("kit", f"{kit_name!r} is on this machine, but this library draws only for {', '.join(KITS)}")
    cells = reader.typed(top["cells"], "mapping", "cells")
    if not cells:
        reader.fail("cells", "names no cell")
    parsed = {}
    for name, entry in cells.items():
        key = f"cells.{name}"
        reader.name(name, key, "cell name")
        parsed[name] = _cell(reader, name, entry, key)
    return Sizing(str(path), kit_name, parsed)


def _cell(reader, name, entry, key):
    reader.table(entry, key, ("template", "ports", "groups"), ("about", "nets", "roles"))
    template = reader.typed(entry["template"], "string", f"{key}.template")
    if template not in TEMPLATES:
        reader.fail(f"{key}.template", f"unknown template {template!r}; known are {', '.join(TEMPLATES)}")
    about = reader.typed(entry.get("about", name), "string", f"{key}.about")
    ports = reader.typed(entry["ports"], "list", f"{key}.ports")
    for index, port in enumerate(ports):
        if not isinstance(port, str) or not NET.match(port):
            reader.fail(f"{key}.ports[{index}]", f"{port!r} is not a plain net name")
    if len(set(ports)) != len(ports):
        reader.fail(f"{key}.ports", "names a port twice")
    inner = reader.typed(entry.get("nets", []), "list", f"{key}.nets")
    for index, net in enumerate(inner):
        if not isinstance(net, str) or not NET.match(net):
            reader.fail(f"{key}.nets[{index}]", f"{net!r} is not a plain net name")
        if net in ports or inner.index(net) != index:
            reader.fail(f"{key}.nets[{index}]", f"net {net} is named twice among the ports and inner nets")
    groups = reader.typed(entry["groups"], "mapping", f"{key}.groups")
    if len(groups) != 1:
        reader.fail(f"{key}.groups", f"the {template} template draws one group, not {len(groups)}")
    specs = tuple(_group(reader, group, value, f"{key}.groups.{group}") for group, value in groups.items())
    for group in specs:
        if group.primitive != TEMPLATES[template]:
            reader.fail(f"{key}.groups.{group.name}.primitive",
                        f"the {template} template draws a {TEMPLATES[template]}, not a {group.primitive}")
        nets = {group.ring} | {net for device in group.devices for net in (device.drain, device.gate, device.source)}
        for net in sorted(nets - set(ports) - set(inner)):
            reader.fail(f"{key}.ports", f"net {net} of group {group.name} is neither a port nor an inner net of the cell")
        for index, net in enumerate(inner):
            if net not in nets:
                reader.fail(f"{key}.nets[{index}]", f"inner net {net} reaches no device of group {group.name}")
    roles = _roles(reader, entry.get("roles", {}), f"{key}.roles", ports)
    return CellSpec(name, template, about, tuple(ports), specs, tuple(inner), roles)


def _group(reader, name, entry, key):
    reader.name(name, key, "group name")
    primitive = entry.get("primitive") if isinstance(entry, dict) else None
    stacked = primitive == "cascode_stack"
    reader.table(entry, key, GROUP_KEYS + (CASCODE_KEYS if stacked else ()),
                 ("pattern",) + (("cascode_finger_width", "cascode_pattern") if stacked else ()))
    primitive = reader.typed(entry["primitive"], "string", f"{key}.primitive")
    if primitive not in PRIMITIVES:
        reader.fail(f"{key}.primitive", f"unknown primitive {primitive!r}; known are {', '.join(PRIMITIVES)}")
    model = reader.typed(entry["model"], "string", f"{key}.model")
    if model not in MODELS:
        reader.fail(f"{key}.model", f"unknown device model {model!r}; known are {', '.join(MODELS)}")
    ring = reader.name(entry["ring"], f"{key}.ring", "net name")
    sets = [_set(reader, primitive, model, key, entry["length"], entry["finger_width"], entry["fingers"],
                 entry.get("pattern"), entry["devices"], ("length", "finger_width", "fingers", "pattern", "devices"))]
    if stacked:
        names = ("cascode_length", "cascode_finger_width", "cascode_fingers", "cascode_pattern", "cascodes")
        sets.append(_set(reader, primitive, model, key, entry["cascode_length"],
                         entry.get("cascode_finger_width", entry["finger_width"]), entry["cascode_fingers"],
                         entry.get("cascode_pattern"), entry["cascodes"], names))
        shared = {device.name for device in sets[0].devices} & {device.name for device in sets[1].devices}
        if shared:
            reader.fail(f"{key}.cascodes", f"{', '.join(sorted(shared))} is named in both rows of the stack")
    if primitive == "common_centroid_pair" and (len(sets[0].devices) != 2 or any(spec.ratio != 1 for spec in sets[0].devices)):
        reader.fail(f"{key}.devices", "a common-centroid pair is two devices of ratio 1")
    return GroupSpec(name, primitive, model, ring, tuple(sets))


def _set(reader, primitive, model, key, length, width, fingers, pattern, devices, names):
    """One matched set, read from the keys that names gives for its length, width, fingers, pattern and devices."""
    length_key, width_key, fingers_key, pattern_key, devices_key = (f"{key}.{name}" for name in names)
    limits = MODELS[model]
    width = reader.size(width, width_key, limits["min_width"], limits["max_width"], "finger width")
    length = reader.size(length, length_key, limits["min_length"], limits["max_length"], "length")
    fingers = reader.typed(fingers, "integer", fingers_key)
    if fingers < 1:
        reader.fail(fingers_key, "must be 1 or more")
    devices = reader.typed(devices, "mapping", devices_key)
    if not devices:
        reader.fail(devices_key, "names no device")
    specs = []
    for device, value in devices.items():
        where = f"{devices_key}.{device}"
        reader.name(device, where, "device name")
        reader.table(value, where, ("drain", "gate", "source"), ("ratio",))
        nets = [reader.name(value[terminal], f"{where}.{terminal}", "net name") for terminal in ("drain", "gate", "source")]
        ratio = value.get("ratio", 1)
        if isinstance(ratio, float) and not math.isfinite(ratio):
            reader.fail(f"{where}.ratio", "must be a whole number")
        reader.typed(ratio, "integer", f"{where}.ratio")
        if ratio < 1:
            reader.fail(f"{where}.ratio", "must be 1 or more")
        specs.append(DeviceSpec(device, *nets, ratio))
    if pattern is None:
        if len(specs) != 2 or specs[0].ratio != specs[1].ratio:
            reader.fail(pattern_key, "missing key; a pattern is picked only for two devices of equal ratio")
        pattern = PAIR_ROW
    pattern = [pattern] if isinstance(pattern, str) else reader.typed(pattern, "list", pattern_key)
    if not pattern:
        reader.fail(pattern_key, "names no row")
    for index, row in enumerate(pattern):
        if not isinstance(row, str) or not re.fullmatch("[A-Z]+", row):
            reader.fail(f"{pattern_key}[{index}]", f"{row!r} is not a row of capital letters, one per device")
    letters = "".join(chr(ord("A") + index) for index in range(len(specs)))
    for index, row in enumerate(pattern):
        stray = sorted(set(row) - set(letters))
        if stray:
            reader.fail(f"{pattern_key}[{index}]", f"letter {stray[0]} names no device (A..{letters[-1]} are "
                        f"{', '.join(spec.name for spec in specs)})")
    for letter, spec in zip(letters, specs):
        if not any(letter in row for row in pattern):
            reader.fail(pattern_key, f"device {spec.name} ({letter}) has no finger in the pattern")
    if primitive in CENTRED and len(specs) > 1:
        if len({len(row) for row in pattern}) != 1:
            reader.fail(pattern_key, "rows of a common centroid must be of one length")
        offsets = centroid_offsets(pattern, letters)
        if len(set(offsets.values())) != 1:
            where = ", ".join(f"{spec.name} at ({x:+g}, {y:+g})" for spec, (x, y) in zip(specs, offsets.values()))
            reader.fail(pattern_key, f"the devices' centroids differ, in finger pitches and rows from the middle: {where}")
    return SetSpec(length, width, fingers, tuple(pattern), tuple(specs))


def load_blocks(path):
    path = Path(path)
    return parse_blocks(_read(path), path)


def load_any(path):
    """A block file, told apart by its blocks key, or else a sizing file of primitive cells."""
    path = Path(path)
    data = _read(path)
    if isinstance(data, dict) and "blocks" in data:
        return parse_blocks(data, path)
    return parse(data, path)


def parse_blocks(data, path="<blocks>"):
    reader = _Reader(path)
    top = reader.table(data, "", ("kit", "primitives", "blocks"))
    kit_name = reader.typed(top["kit"], "string", "kit")

    # primitive cells, whose own errors name their own file
    source = Path(path).parent / reader.typed(top["primitives"], "string", "primitives")
    try:
        text = source.read_text()
    except OSError as error:
        reader.fail("primitives", f"{source} can't be read ({error.strerror})")
    primitives = parse(_yaml(text, source), source)
    if kit_name != primitives.kit:
        reader.fail("kit", f"{kit_name!r} differs from the kit {primitives.kit!r} of {source}")

    blocks = reader.typed(top["blocks"], "mapping", "blocks")
    if not blocks:
        reader.fail("blocks", "names no block")
    parsed = {}
    for name, entry in blocks.items():
        key = f"blocks.{name}"
        reader.name(name, key, "block name")
        if name in primitives.cells:
            reader.fail(key, f"{name} is also a cell of {source}, and the two subcircuits would share a name")
        parsed[name] = _block(reader, name, entry, key, primitives, source)
    return Blocks(str(path), kit_name, primitives, parsed)


def _block(reader, name, entry, key, primitives, source):
    reader.table(entry, key, ("template", "ports", "instances"), ("about", "nets", "roles"))
    template = reader.typed(entry["template"], "string", f"{key}.template")
    if template not in BLOCK_TEMPLATES:
        reader.fail(f"{key}.template", f"unknown template {template!r}; known are {', '.join(BLOCK_TEMPLATES)}")
    about = reader.typed(entry.get("about", name), "string", f"{key}.about")
    ports = _net_list(reader, entry["ports"], f"{key}.ports", ())
    inner = _net_list(reader, entry.get("nets", []), f"{key}.nets", ports)
    instances = reader.typed(entry["instances"], "mapping", f"{key}.instances")
    if not instances:
        reader.fail(f"{key}.instances", "names no instance")

    placed = {}
    specs = []
    for instance, value in instances.items():
        where = f"{key}.instances.{instance}"
        reader.name(instance, where, "instance name")
        reader.table(value, where, ("cell", "pins"))
        cell = reader.typed(value["cell"], "string", f"{where}.cell")
        if cell not in primitives.cells:
            reader.fail(f"{where}.cell", f"cell {cell!r} is not defined in {source}")
        if cell in placed:
            reader.fail(f"{where}.cell", f"cell {cell} is placed already by instance {placed[cell]}, "
                        "and a block places each primitive cell once")
        placed[cell] = instance

        cell_ports = primitives.cells[cell].ports
        pins = reader.typed(value["pins"], "mapping", f"{where}.pins")
        for port in pins:
            if port not in cell_ports:
                reader.fail(f"{where}.pins.{port}", f"cell {cell} has no port {port} (its ports are "
                            f"{' '.join(cell_ports)})")
        missing = [port for port in cell_ports if port not in pins]
        if missing:
            named = f"ports {', '.join(missing)}" if len(missing) > 1 else f"port {missing[0]}"
            reader.fail(f"{where}.pins", f"{named} of cell {cell} {'have' if len(missing) > 1 else 'has'} no pin")
        for port in cell_ports:
            net = reader.name(pins[port], f"{where}.pins.{port}", "net name")
            if net not in ports and net not in inner:
                reader.fail(f"{where}.pins.{port}", f"net {net} is neither a port nor an inner net of block {name}")
        specs.append(InstanceSpec(instance, cell, tuple((port, pins[port]) for port in cell_ports)))

    # every net must join something
    reached = {}
    for spec in specs:
        for port, net in spec.pins:
            reached.setdefault(net, []).append(f"{spec.name}.{port}")
    for index, port in enumerate(ports):
        if port not in reached:
            reader.fail(f"{key}.ports[{index}]", f"port {port} reaches no pin of any instance")
    for index, net in enumerate(inner):
        pins = reached.get(net, [])
        if len(pins) < 2:
            found = f"only {pins[0]}" if pins else "no pin"
            reader.fail(f"{key}.nets[{index}]",
                        f"inner net {net} reaches {found}, and an inner net joins two pins or more")
    roles = _roles(reader, entry.get("roles", {}), f"{key}.roles", ports)
    return BlockSpec(name, template, about, tuple(ports), tuple(inner), tuple(specs), roles)


def _roles(reader, value, key, ports):
    """Roles of the ports that have one, in port order; the symbol writer refuses a port without."""
    roles = reader.typed(value, "mapping", key)
    for port, role in roles.items():
        if port not in ports:
            reader.fail(f"{key}.{port}", f"{port} is not a port (the ports are {' '.join(ports)})")
        if role not in ROLES:
            reader.fail(f"{key}.{port}", f"unknown role {role!r}; known are {', '.join(ROLES)}")
    return tuple((port, roles[port]) for port in ports if port in roles)


def _net_list(reader, value, key, taken):
    nets = reader.typed(value, "list", key)
    for index, net in enumerate(nets):
        if not isinstance(net, str) or not NET.match(net):
            reader.fail(f"{key}[{index}]", f"{net!r} is not a plain net name")
        if net in taken or nets.index(net) != index:
            reader.fail(f"{key}[{index}]", f"net {net} is named twice among the ports and inner nets")
    return nets
