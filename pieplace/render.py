import os
from pathlib import Path

import jinja2

from . import intent, sizing

TEMPLATES = Path(__file__).parent / "templates"


def _environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    environment.filters["um"] = lambda value: f"{value:.6g}u"
    return environment


def global_pattern(group):
    """Pattern rows of every set, with each set's own letters moved on past the letters of the sets before it."""
    rows, first = [], 0
    for matched in group.sets:
        rows += ["".join(chr(ord(letter) + first) for letter in row) for row in matched.pattern]
        first += len(matched.devices)
    return tuple(rows)


def devices_of(path, cell, group):
    """The group's members and its row-end dummies as schematic devices, the dummies named MD1_<group>, MD2_<group>
    and so on, which keeps them apart in a cell or block of several groups."""
    key = f"cells.{cell}.groups.{group.name}"
    members = {}
    for matched in group.sets:
        for device in matched.devices:
            fingers = matched.fingers * device.ratio
            members[device.name] = intent.Device(device.name, device.drain, device.gate, device.source, group.ring,
                                                 group.model, round(matched.finger_width * fingers, 6),
                                                 matched.length, fingers)
    sets = tuple(intent.MatchedSet(tuple((device.name, device.ratio) for device in matched.devices))
                 for matched in group.sets)
    pattern = global_pattern(group)
    for index, (matched, names) in enumerate(zip(sets, ("pattern", "cascode_pattern"))):
        own = intent.Group(group.name, group.primitive, (matched,), group.sets[index].pattern, (), group.ring)
        try:
            intent.plan_rows(own, members, path)
        except intent.IntentError as error:
            raise sizing.SizingError(path, f"{key}.{names}", error.reason) from None
    draft = intent.Group(group.name, group.primitive, sets, pattern, (), group.ring)
    rows = intent.plan_rows(draft, members, path)
    dummies = {}
    for row in rows:
        for net in (row.fingers[0].left, row.fingers[-1].right):
            name = f"MD{len(dummies) + 1}_{group.name}"
            if name in members:
                where = "cascodes" if len(group.sets) > 1 and name in sets[1].devices else "devices"
                raise sizing.SizingError(path, f"{key}.{where}.{name}", "the name is kept for a dummy")
            # the outer side of an end dummy is on the ring net, so that the row's outer diffusion loads no
            # signal net of the row
            dummies[name] = intent.Device(name, net, group.ring, group.ring, group.ring, group.model,
                                          row.finger_width, row.length, 1)
    final = intent.Group(group.name, group.primitive, sets, pattern, tuple(dummies), group.ring)
    return final, members, dummies


def render_cell(spec, path="<sizing>"):
    groups = []
    for group in spec.groups:
        final, members, dummies = devices_of(path, spec.name, group)
        rows = [[members[device.name] for device in matched.devices] for matched in group.sets]
        groups.append({"intent": final, "members": list(members.values()), "dummies": list(dummies.values()),
                       "rows": rows, "spec": group})
    text = _environment().get_template(f"{spec.template}.spice.j2").render(cell=spec, groups=groups)
    cell = intent.parse_cell(text, f"{spec.name} as rendered")
    for group in cell.groups:
        intent.plan_group(cell, group)
    return text


def render_block(spec, primitives, path="<blocks>"):
    """The block's cells as render_cell writes them, in instance order, then the block's own subcircuit."""
    cells = [render_cell(primitives.cells[instance.cell], primitives.path) for instance in spec.instances]
    text = _environment().get_template(f"{spec.template}.spice.j2").render(block=spec, cells=cells)
    intent.parse_block(text, f"{spec.name} as rendered")
    return text


def write_cells(sizing_path, folder, names=None):
    """Renders every cell or block of the file (or the named ones) before writing any, so a bad input leaves the
    folder as it was."""
    data = sizing.load_any(sizing_path)
    blocks = isinstance(data, sizing.Blocks)
    known, kind = (data.blocks, "block") if blocks else (data.cells, "cell")
    names = list(known) if not names else names
    for name in names:
        if name not in known:
            raise sizing.SizingError(sizing_path, f"{kind}s.{name}", f"no such {kind}")
    if blocks:
        rendered = {name: render_block(data.blocks[name], data.primitives, sizing_path) for name in names}
    else:
        rendered = {name: render_cell(data.cells[name], sizing_path) for name in names}
    return write_files(folder, rendered, ".spice")


def write_files(folder, texts, suffix):
    """Each text into folder/NAME+suffix through a temporary beside it, so a failure leaves the earlier file whole.

    A plain open() gives the file the permissions of the umask, where mkstemp() would leave it readable by its
    owner alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        target = folder / f"{name}{suffix}"
        temporary = folder / f".{name}{suffix}.new"
        temporary.write_text(text)
        os.replace(temporary, target)
        written.append(target)
    return written
