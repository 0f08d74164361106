from ..intent import read_cell
from .group import GroupLayout
from .shapes import Drawing, Label, LayoutError
from .tcl import write_tcl


def draw_cell(cell):
    """The drawings of a cell, subcells first, the top cell last."""
    if len(cell.groups) != 1:
        raise LayoutError(f"cell {cell.name} has {len(cell.groups)} matched groups; the writer draws exactly one")
    group = cell.groups[0]
    loose = [name for name in cell.devices if name not in group.members + group.dummies]
    if loose:
        raise LayoutError(f"cell {cell.name}: {', '.join(loose)} belong to no matched group")
    layout = GroupLayout(cell, group)
    top = Drawing(cell.name, uses=[(layout.drawing.name, 0, 0)])
    nets = list(dict.fromkeys(net for name in group.members + group.dummies for net in cell.devices[name].nets))
    missing = [port for port in cell.ports if port not in nets]
    if missing:
        raise LayoutError(f"cell {cell.name}: port {', '.join(missing)} reaches no device")
    for net in list(cell.ports) + [net for net in nets if net not in cell.ports]:
        layer, box = layout.spots[net]
        top.paint(layer, box, net)
        port = cell.ports.index(net) + 1 if net in cell.ports else 0
        top.labels.append(Label(net, layer, box, port))
    return [layout.drawing, top]


def cell_tcl(spice):
    cell = read_cell(spice)
    return write_tcl(draw_cell(cell), cell.name)
