from fractions import Fraction
from pathlib import Path

from .. import intent
from . import Outcome


def check_schematic(path):
    """Groups of a rendered netlist: members and dummies exist, one ring net, each matched set alike, and pattern
    rows that fit the sets and finger counts."""
    try:
        cell = intent.read_cell(path)
    except intent.IntentError as error:
        return [Outcome(Path(path).stem, "schematic", failures=[str(error)])]
    return check_cell(cell, path)


def check_block(path):
    """A rendered block parses, and every cell subcircuit in it passes the schematic check of a cell."""
    try:
        block = intent.read_block(path)
    except intent.IntentError as error:
        return Outcome(Path(path).stem, "schematic", failures=[str(error)])
    outcome = Outcome(block.name, "schematic",
                      note=f"{len(block.cells)} cells, {block.devices} devices, each in one group")
    for cell in block.cells.values():
        for part in check_cell(cell, path):
            outcome.failures += [f"cell {cell.name}: {failure}" for failure in part.failures]
    return outcome


def check_cell(cell, path):
    outcomes = [Outcome(cell.name, "schematic", group.name, check_group(cell, group)) for group in cell.groups]
    owned = {name for group in cell.groups for name in group.members + group.dummies}
    loose = [name for name in cell.devices if name not in owned]
    whole = Outcome(cell.name, "schematic", note=f"{len(cell.groups)} groups, {len(cell.devices)} devices")
    if not cell.groups:
        whole.failures.append(f"{path}: cell {cell.name} has no match line")
    if loose:
        whole.failures.append(f"{path}: {', '.join(loose)} belong to no matched group")
    return [whole] + outcomes


def check_group(cell, group):
    failures = []
    where = f"{cell.source}: group {group.name}"
    missing = [name for name in group.members + group.dummies if name not in cell.devices]
    if missing:
        failures.append(f"{where}: {', '.join(missing)} named on the match line but not in the cell")
    devices = cell.devices

    # dummies: declared, held off by the ring net
    if len(group.dummies) < 2 * len(group.pattern):
        failures.append(f"{where}: {len(group.dummies)} dummies declared for {len(group.pattern)} pattern rows, "
                        "which need one at each end")
    for name in group.dummies:
        if name in devices and devices[name].gate != group.ring:
            failures.append(f"{where}: dummy {name} has its gate on {devices[name].gate}, not on the ring net "
                            f"{group.ring} that holds it off")

    for name in group.members + group.dummies:
        if name in devices and devices[name].bulk != group.ring:
            failures.append(f"{where}: {name} has its bulk on {devices[name].bulk}, not on the ring net {group.ring}")

    for number, matched in enumerate(group.sets):
        present = [(name, ratio) for name, ratio in matched.members if name in devices]
        label = f"set {number} ({','.join(matched.devices)})"
        for key, unit in (("model", ""), ("length", " um"), ("finger_width", " um")):
            values = {getattr(devices[name], key) for name, _ in present}
            if len(values) > 1:
                found = ", ".join(f"{name} {getattr(devices[name], key):g}{unit}" if unit
                                  else f"{name} {getattr(devices[name], key)}" for name, _ in present)
                failures.append(f"{where}: {label} has more than one {key.replace('_', ' ')} ({found})")
        units = {Fraction(devices[name].fingers, ratio) for name, ratio in present}
        if len(units) > 1:
            found = ", ".join(f"{name} {devices[name].fingers} for ratio {ratio}" for name, ratio in present)
            failures.append(f"{where}: {label} has finger counts out of the stated ratio ({found})")

    # pattern rows against sets and fingers, as the layout writer holds them
    failures += [f"{where}: {fault}" for fault in intent.pattern_faults(group, devices)]
    return failures
