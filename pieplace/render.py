import os
import tempfile
from pathlib import Path

import jinja2

from . import intent, sizing

TEMPLATES = Path(__file__).parent / "templates"


def _environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    environment.filters["um"] = lambda value: f"{value:.6g}u"
    return environment


def devices_of(path, cell, group):
    """The group's members and its row-end dummies as schematic devices, dummies named MD1, MD2 ..."""
    key = f"cells.{cell}.groups.{group.name}"
    members = {}
    for device in group.devices:
        fingers = group.fingers * device.ratio
        members[device.name] = intent.Device(device.name, device.drain, device.gate, device.source, group.ring,
                                             group.model, round(group.finger_width * fingers, 6), group.length, fingers)
    matched = intent.MatchedSet(tuple((device.name, device.ratio) for device in group.devices))
    draft = intent.Group(group.name, group.primitive, (matched,), group.pattern, (), group.ring)
    try:
        nets = intent.dummy_nets(draft, members, path)
    except intent.IntentError as error:
        raise sizing.SizingError(path, f"{key}.pattern", error.reason) from None
    dummies = {}
    for number, net in enumerate(nets, 1):
        name = f"MD{number}"
        if name in members:
            raise sizing.SizingError(path, f"{key}.devices.{name}", "the name is kept for a dummy")
        dummies[name] = intent.Device(name, net, group.ring, net, group.ring, group.model, group.finger_width,
                                      group.length, 1)
    final = intent.Group(group.name, group.primitive, (matched,), group.pattern, tuple(dummies), group.ring)
    return final, members, dummies


def render_cell(spec, path="<sizing>"):
    groups = []
    for group in spec.groups:
        final, members, dummies = devices_of(path, spec.name, group)
        groups.append({"intent": final, "members": list(members.values()), "dummies": list(dummies.values()),
                       "spec": group})
    text = _environment().get_template(f"{spec.template}.spice.j2").render(cell=spec, groups=groups)
    cell = intent.parse_cell(text, f"{spec.name} as rendered")
    for group in cell.groups:
        intent.plan_group(cell, group)
    return text


def write_cells(sizing_path, folder, names=None):
    """Renders every cell (or the named ones) before writing any, so a bad input leaves the folder as it was."""
    data = sizing.load(sizing_path)
    names = list(data.cells) if not names else names
    for name in names:
        if name not in data.cells:
            raise sizing.SizingError(sizing_path, f"cells.{name}", "no such cell")
    rendered = {name: render_cell(data.cells[name], sizing_path) for name in names}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in rendered.items():
        target = folder / f"{name}.spice"
        handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{name}.", suffix=".tmp")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, target)
        written.append(target)
    return written
