from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import PlacedError
from ..kit import KitError, layer

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


class ExtractionError(PlacedError):
    """A layout that can't be extracted, with the file and the reason."""


@dataclass(frozen=True)
class Terminal:
    names: tuple
    box: tuple


@dataclass(frozen=True)
class Finger:
    """One gate of the extracted layout, in database units of the top cell."""

    subcell: str
    model: str
    box: tuple
    gate: tuple
    diffusion: tuple
    length: float
    width: float

    @property
    def centre(self):
        x0, y0, x1, y1 = self.box
        return (x0 + x1) / 2, (y0 + y1) / 2

    @property
    def vertical(self):
        """Gate running in y, with source and drain to its left and right."""
        one, two = (terminal.box for terminal in self.diffusion)
        across = abs((one[0] + one[2]) - (two[0] + two[2]))
        along = abs((one[1] + one[3]) - (two[1] + two[3]))
        return across >= along


@dataclass(frozen=True)
class Tie:
    """Tie diffusion of one net in one subcell, with that net's Metal1 and the contacts that land on the tie."""

    kind: str
    names: tuple
    shapes: object
    metal: object
    contacts: object


@dataclass
class Extraction:
    dbu: float
    fingers: list = field(default_factory=list)
    taps: dict = field(default_factory=dict)
    subcells: list = field(default_factory=list)
    junctions: dict = field(default_factory=dict)
    layout: object = None
    top: int = 0


def _region(l2n, layout, name, text=False):
    number, datatype = layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        index = layout.layer(number, datatype)
    return l2n.make_text_layer(index, name) if text else l2n.make_layer(index, name)


def extract(path, top_name):
    """MOS fingers and tie diffusion of a GDS, by KLayout's netlist extractor on the kit's layers.

    Wells and substrate are not conductors here, so a tie reaches a net only through contacts and metal.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(path, "does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(path, f"can't be read as GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise ExtractionError(path, f"has no cell {top_name} (top cells: {names})")

    try:
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        derived = _derive(l2n, layout)
    except KitError as error:
        raise ExtractionError(path, f"the kit's layer map can't serve: {error}") from None
    l2n.extract_netlist()

    netlist = l2n.netlist()
    result = Extraction(layout.dbu, layout=layout, top=top.cell_index())
    result.subcells = sorted({layout.cell(index).name for index in top.called_cells()})
    walked = set()
    circuit = netlist.circuit_by_name(top_name)
    if circuit is not None:
        names = {net.cluster_id: _own(net) for net in circuit.each_net()}
        _walk(l2n, derived, circuit, names, db.ICplxTrans(), layout.dbu, result, walked)

    # a subcell whose nets reach no pin is no subcircuit of its parent, so it is found by its placements
    for circuit in netlist.each_circuit_top_down():
        cell = layout.cell(circuit.name)
        if circuit.name in walked or (cell is not None and cell.cell_index() == top.cell_index()):
            continue
        if cell is None:
            raise ExtractionError(path, f"circuit {circuit.name} of the extracted netlist is no cell of the layout")
        names = {net.cluster_id: _own(net) for net in circuit.each_net()}
        for trans in _placements(layout, top, cell.cell_index()):
            _walk(l2n, derived, circuit, names, trans, layout.dbu, result, walked)
    return result


def _placements(layout, cell, target, trans=None):
    """Every placement of the cell target below cell, as a transformation in database units of cell."""
    trans = trans or db.ICplxTrans()
    for instance in cell.each_inst():
        for each in instance.cell_inst.each_cplx_trans():
            inner = trans * each
            if instance.cell_index == target:
                yield inner
            else:
                yield from _placements(layout, layout.cell(instance.cell_index), target, inner)


def _derive(l2n, layout):
    activ = _region(l2n, layout, "Activ.drawing")
    poly = _region(l2n, layout, "GatPoly.drawing")
    psd = _region(l2n, layout, "pSD.drawing")
    nsd_block = _region(l2n, layout, "nSD.block")
    nwell = _region(l2n, layout, "NWell.drawing")
    thick = _region(l2n, layout, "ThickGateOx.drawing")
    contact = _region(l2n, layout, "Cont.drawing")
    metals = [_region(l2n, layout, f"{name}.drawing") for name in METALS]
    vias = [_region(l2n, layout, f"{name}.drawing") for name in VIAS]
    texts = [_region(l2n, layout, f"{name}.text", text=True) for name in METALS]

    # derivations as in the kit's LVS deck
    pactiv = activ & psd
    nactiv = activ - (psd + nsd_block)
    gate = poly & activ
    ngate = (nactiv & gate) - nwell
    pgate = pactiv & gate & nwell
    ndiffusion = (nactiv - nwell) - gate
    pdiffusion = (pactiv & nwell) - gate
    ptap = (pactiv - nwell) - poly
    ntap = (nactiv & nwell) - poly
    gates = {"sg13_hv_nmos": (ngate & thick, ndiffusion), "sg13_lv_nmos": (ngate - thick, ndiffusion),
             "sg13_hv_pmos": (pgate & thick, pdiffusion), "sg13_lv_pmos": (pgate - thick, pdiffusion)}
    for name, region in (("ndiffusion", ndiffusion), ("pdiffusion", pdiffusion), ("ptap", ptap), ("ntap", ntap)):
        l2n.register(region, name)
    for model, (channel, diffusion) in gates.items():
        l2n.register(channel, model)
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(model), {"SD": diffusion, "G": channel, "P": poly})
        l2n.connect(channel, poly)

    for region in (poly, ndiffusion, pdiffusion, ptap, ntap, contact, *metals, *vias):
        l2n.connect(region)
    for region in (poly, ndiffusion, pdiffusion, ptap, ntap, metals[0]):
        l2n.connect(region, contact)
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, text in zip(metals, texts):
        l2n.connect(metal, text)
    return {"ptap": ptap, "ntap": ntap, "metal": metals[0], "contact": contact, "diffusion": (ndiffusion, pdiffusion)}


def _own(net):
    return tuple(sorted(name for name in net.name.split(",") if name)) if net.name else ()


def _walk(l2n, derived, circuit, names, trans, dbu, result, walked):
    walked.add(circuit.name)
    for device in circuit.each_device():
        terminals = {}
        for definition in device.device_class().terminal_definitions():
            shapes = l2n.shapes_of_terminal(device.terminal_ref(definition.id()), trans)
            box = db.Box()
            for region in shapes.values():
                box += region.bbox()
            net = device.net_for_terminal(definition.id())
            terminals[definition.name] = Terminal(names.get(net.cluster_id, ()) if net else (),
                                                  (box.left, box.bottom, box.right, box.top))
        result.fingers.append(Finger(circuit.name, device.device_class().name, terminals["G"].box,
                                     terminals["G"].names, (terminals["S"], terminals["D"]),
                                     round(device.parameter("L"), 6), round(device.parameter("W"), 6)))

    for kind in ("ptap", "ntap"):
        for net in circuit.each_net():
            shapes = l2n.shapes_of_net(net, derived[kind], False, trans)
            if not shapes.is_empty():
                metal = l2n.shapes_of_net(net, derived["metal"], False, trans)
                contacts = l2n.shapes_of_net(net, derived["contact"], False, trans).interacting(shapes)
                result.taps.setdefault(circuit.name, []).append(
                    Tie(kind, names.get(net.cluster_id, ()), shapes, metal, contacts))

    # source and drain diffusion of each net, in square database units
    for net in circuit.each_net():
        for diffusion in derived["diffusion"]:
            shapes = l2n.shapes_of_net(net, diffusion, False, trans)
            if not shapes.is_empty():
                key = names.get(net.cluster_id, ())
                result.junctions[key] = result.junctions.get(key, 0) + shapes.merged().area()

    for instance in circuit.each_subcircuit():
        child = instance.circuit_ref()
        inner = {}
        for net in child.each_net():
            found = set(_own(net))
            for pin in net.each_pin():
                outer = instance.net_for_pin(pin.pin_id())
                if outer is not None:
                    found.update(names.get(outer.cluster_id, ()))
            inner[net.cluster_id] = tuple(sorted(found))
        _walk(l2n, derived, child, inner, trans * instance.trans.to_itrans(dbu), dbu, result, walked)


def _flat(layout, top, name, text=False):
    index = layout.find_layer(*layer(name))
    if index is None:
        return db.Texts() if text else db.Region()
    shapes = db.RecursiveShapeIterator(layout, top, index)
    return db.Texts(shapes) if text else db.Region(shapes)


@dataclass
class Rails:
    """Metal1 with every ring's own metal taken out, and per label the part of it on nets that reach the label
    through metal and vias alone, flat in database units of the named cell."""

    metal: object
    reach: dict
    rings: object
    dbu: float


def rail_reach(found, rings):
    """Which Metal1 reaches which label when metal and vias alone conduct and no ring does, so that a strap
    reaches a label only along its own path. The whole hierarchy below the named cell is read."""
    layout, top = found.layout, found.layout.cell(found.top)
    removed = db.Region()
    for ring in rings:
        removed += ring
    metals = [_flat(layout, top, f"{name}.drawing") for name in METALS]
    metals[0] = (metals[0] - removed).merged()
    vias = [_flat(layout, top, f"{name}.drawing") for name in VIAS]
    texts = [_flat(layout, top, f"{name}.text", text=True) for name in METALS]

    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    for number, region in enumerate(metals):
        l2n.register(region, f"metal{number}")
        l2n.connect(region)
    for number, region in enumerate(vias):
        l2n.register(region, f"via{number}")
        l2n.connect(region)
    for number, text in enumerate(texts):
        l2n.register(text, f"text{number}")
        l2n.connect(metals[number], text)
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.extract_netlist()

    reach = {}
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            for name in _own(net):
                reach.setdefault(name, db.Region()).insert(l2n.shapes_of_net(net, metals[0], True))
    return Rails(metals[0], reach, removed.merged(), layout.dbu)
