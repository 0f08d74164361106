import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

import xschem_batch
from pieplace import intent, sizing
from pieplace.views import symbol

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
SIZING = ROOT / "cells" / "primitives.yaml"
BLOCKS = ROOT / "cells" / "opamp.yaml"
SPICE = ROOT / "build" / "spice"
BUILT = ROOT / "build" / "xschem"
LOOP = ROOT / "benches" / "loop.sp"

CELLS = list(sizing.load(SIZING).cells)
BLOCK_NAMES = list(sizing.load_blocks(BLOCKS).blocks)
NAMES = CELLS + BLOCK_NAMES

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)\}$", re.M)
ATTRIBUTE = re.compile(r'^(\w+)=("[^"]*"|\S+)$', re.M)


def source(name):
    return (BLOCKS, "blocks") if name in BLOCK_NAMES else (SIZING, "cells")


def spec_of(name):
    path, kind = source(name)
    data = sizing.load_any(path)
    return (data.blocks if kind == "blocks" else data.cells)[name]


def subckt_ports(name):
    netlist = SPICE / f"{name}.spice"
    return (intent.read_block(netlist) if name in BLOCK_NAMES else intent.read_cell(netlist)).ports


def written(name):
    path, _ = source(name)
    return symbol.symbols(path, [name], SPICE)[name]


# read back with the test's own parser, not the writer's objects
def pins_of(text):
    found = []
    for x1, y1, x2, y2, name, direction in PIN.findall(text):
        found.append((name, (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2, direction))
    return found


def attributes_of(text):
    block = re.search(r"^K \{(.*?)^\}$", text, re.M | re.S)
    assert block, "the symbol has no K block"
    return {key: value.strip('"') for key, value in ATTRIBUTE.findall(block.group(1))}


def netlist_folder(folder, cells=NAMES):
    folder.mkdir(parents=True, exist_ok=True)
    for name in cells:
        shutil.copy(SPICE / f"{name}.spice", folder / f"{name}.spice")
    return folder


def edited_copy(folder, name, change):
    """A copy of the sizing file that holds name, with change applied to the entry of name; a block file takes its
    primitive cells' file along."""
    path, kind = source(name)
    data = yaml.safe_load(path.read_text())
    change(data[kind][name])
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / path.name
    target.write_text(yaml.safe_dump(data, sort_keys=False))
    if kind == "blocks":
        shutil.copy(SIZING, folder / SIZING.name)
    return target


# what make views wrote

@pytest.mark.parametrize("name", NAMES)
def test_built_symbol_is_current(name):
    path = BUILT / f"{name}.sym"
    assert path.is_file(), f"{path} is missing (make views writes it)"
    assert path.read_text() == written(name), f"{path} is not what the writer makes of the sources now"


@pytest.mark.parametrize("name", NAMES)
def test_symbol_is_a_subcircuit_naming_its_netlist(name):
    attributes = attributes_of(written(name))
    assert attributes["type"] == "subcircuit"
    assert attributes["format"] == "@name @pinlist @symname"
    assert attributes["spice_sym_def"] == f".include {(SPICE / f'{name}.spice').resolve()}"


@pytest.mark.parametrize("name", NAMES)
def test_pins_in_subckt_order_on_their_sides(name):
    pins = pins_of(written(name))
    spec = spec_of(name)
    assert [pin[0] for pin in pins] == list(subckt_ports(name))

    xs = [x for _, x, _, _ in pins]
    ys = [y for _, _, y, _ in pins]
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for pin, x, y, direction in pins:
        assert x % 10 == 0 and y % 10 == 0, f"{pin} at ({x}, {y}) is off the 10 unit grid"
        role = spec.role(pin)
        if role == "input":
            assert x == min(xs) < 0 and direction == "in", f"input {pin} is not on the left"
            sides["left"].append((pin, y))
        elif role in ("output", "inout"):
            assert x == max(xs) > 0 and direction == ("out" if role == "output" else "inout"), \
                f"{role} {pin} is not on the right"
            sides["right"].append((pin, y))
        elif role == "supply":
            assert y == min(ys) < 0 and direction == "inout", f"supply {pin} is not on top"
            sides["top"].append((pin, x))
        else:
            assert role == "ground" and y == max(ys) > 0 and direction == "inout", f"ground {pin} is not at the bottom"
            sides["bottom"].append((pin, x))

    # down each side in port order, and on the right the outputs above the inouts
    outputs = [port for port in spec.ports if spec.role(port) == "output"]
    inouts = [port for port in spec.ports if spec.role(port) == "inout"]
    expected = {"left": [port for port in spec.ports if spec.role(port) == "input"], "right": outputs + inouts,
                "top": [port for port in spec.ports if spec.role(port) == "supply"],
                "bottom": [port for port in spec.ports if spec.role(port) == "ground"]}
    for side, placed in sides.items():
        assert [pin for pin, _ in sorted(placed, key=lambda item: item[1])] == expected[side], side
        assert len({place for _, place in placed}) == len(placed), f"two pins share a place on the {side}"


def test_opamp_sides():
    places = {pin: (x, y) for pin, x, y, _ in pins_of(written("opamp"))}
    assert [pin for pin, (x, _) in places.items() if x < 0] == ["INP", "INN", "IREF"]
    assert [pin for pin, (x, _) in places.items() if x > 0] == ["OUT"]
    assert places["VDD"][1] < 0 < places["VSS"][1]


# refused inputs

@pytest.mark.parametrize("name, port, kind", [("pair_nmos", "TAIL", "cells"), ("opamp", "IREF", "blocks")])
def test_port_without_role_is_refused(tmp_path, name, port, kind):
    path = edited_copy(tmp_path / "sizing", name, lambda entry: entry["roles"].pop(port))
    with pytest.raises(sizing.SizingError) as caught:
        symbol.symbols(path, None, SPICE)
    assert (caught.value.path, caught.value.key) == (str(path), f"{kind}.{name}.roles.{port}")
    assert caught.value.reason.startswith(f"port {port} has no role")


@pytest.mark.parametrize("name, port, kind", [("n_bias", "PB", "cells"), ("opamp", "OUT", "blocks")])
def test_unknown_role_is_refused(tmp_path, name, port, kind):
    path = edited_copy(tmp_path / "sizing", name, lambda entry: entry["roles"].update({port: "drain"}))
    with pytest.raises(sizing.SizingError) as caught:
        symbol.symbols(path, None, SPICE)
    assert (caught.value.path, caught.value.key) == (str(path), f"{kind}.{name}.roles.{port}")
    assert caught.value.reason.startswith("unknown role 'drain'")


def test_role_without_a_side_is_refused():
    spec = sizing.CellSpec("cell", "pair", "", ("A", "B"), (), roles=(("A", "input"), ("B", "bias")))
    with pytest.raises(sizing.SizingError) as caught:
        symbol.roles_of(spec, ("A", "B"), "cells.yaml", "cells.cell")
    assert (caught.value.key, caught.value.reason) == ("cells.cell.roles.B", "unknown role 'bias'; known are input, "
                                                       "output, inout, supply, ground")


def test_refused_file_leaves_earlier_symbols(tmp_path):
    folder = tmp_path / "xschem"
    symbol.write_symbols(SIZING, folder, None, SPICE)
    before = {path.name: path.read_bytes() for path in folder.iterdir()}
    path = edited_copy(tmp_path / "sizing", "p_casc", lambda entry: entry["roles"].pop("VDD"))

    done = subprocess.run([str(PYTHON), "-m", "pieplace.views", "symbol", str(path), str(folder), "--spice", str(SPICE)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.strip() == (f"error: {path}: cells.p_casc.roles.VDD: port VDD has no role, and a symbol "
                                   "places each port by its role (input, output, inout, supply, ground)")
    assert {path.name: path.read_bytes() for path in folder.iterdir()} == before


def test_command_writes_the_named_cells(tmp_path):
    done = subprocess.run([str(PYTHON), "-m", "pieplace.views", "symbol", str(SIZING), str(tmp_path), "n_casc",
                           "pair_pmos", "--spice", str(SPICE)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["n_casc.sym", "pair_pmos.sym"]


def test_unknown_cell_is_refused():
    with pytest.raises(sizing.SizingError) as caught:
        symbol.symbols(SIZING, ["pair_nnos"], SPICE)
    assert (caught.value.key, caught.value.reason) == ("cells.pair_nnos", "no such cell")


def test_ports_unlike_the_sizing_file_are_refused(tmp_path):
    folder = netlist_folder(tmp_path / "spice", ["pair_nmos"])
    path = folder / "pair_nmos.spice"
    path.write_text(path.read_text().replace(".subckt pair_nmos INP INN ", ".subckt pair_nmos INN INP ", 1))
    with pytest.raises(symbol.SymbolError) as caught:
        symbol.symbols(SIZING, ["pair_nmos"], folder)
    assert caught.value.where == str(path)
    assert caught.value.reason.startswith("its .subckt line has the ports INN INP A B TAIL VSS, and "
                                          f"cells.pair_nmos.ports of {SIZING} has INP INN A B TAIL VSS")


def test_netlist_of_another_cell_is_refused(tmp_path):
    folder = tmp_path / "spice"
    folder.mkdir()
    shutil.copy(SPICE / "pair_pmos.spice", folder / "pair_nmos.spice")
    with pytest.raises(symbol.SymbolError, match="the netlist's subcircuit is pair_pmos, not pair_nmos"):
        symbol.symbols(SIZING, ["pair_nmos"], folder)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(intent.IntentError) as caught:
        symbol.symbols(BLOCKS, ["opamp"], tmp_path)
    assert caught.value.where == str(tmp_path / "opamp.spice")
    assert caught.value.reason.startswith("can't be read")


def test_garbled_netlist_is_refused(tmp_path):
    folder = netlist_folder(tmp_path / "spice", ["opamp"])
    path = folder / "opamp.spice"
    path.write_text(path.read_text().replace(".ends opamp", ""))
    with pytest.raises(intent.IntentError, match="has no .ends"):
        symbol.symbols(BLOCKS, ["opamp"], folder)


def test_path_the_attribute_cannot_carry_is_refused(tmp_path):
    folder = netlist_folder(tmp_path / "rendered spice", ["n_casc"])
    with pytest.raises(symbol.SymbolError, match="holds a space, quote, brace or backslash"):
        symbol.symbols(SIZING, ["n_casc"], folder)


# xschem's own reading

PORT_SYMBOLS = {"input": "ipin", "output": "opin"}


def placing_schematic(folder, names):
    """A schematic that places every symbol once, with a port label on each pin. The op-amp is placed as XDUT with
    its nets named as in the benches, and every other cell's nets carry the cell's name."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    expected = {}
    for index, name in enumerate(names):
        spec = spec_of(name)
        instance = "XDUT" if name == "opamp" else f"X{name}"
        offset = 400 * index
        lines.append(f"C {{{name}.sym}} {offset} 0 0 0 {{name={instance}}}")
        nets = []
        for number, (pin, x, y, _) in enumerate(pins_of((folder / f"{name}.sym").read_text())):
            net = pin if name == "opamp" else f"{name}_{pin}"
            kind = PORT_SYMBOLS.get(spec.role(pin), "iopin")
            lines.append(f"C {{devices/{kind}.sym}} {offset + x:g} {y:g} 0 0 {{name=p{index}_{number} lab={net}}}")
            nets.append(net)
        expected[name] = " ".join([instance, *nets, name])
    path = folder / "placed.sch"
    path.write_text("\n".join(lines) + "\n")
    return path, expected


def test_xschem_netlists_every_symbol_to_its_x_line(tmp_path):
    folder = tmp_path / "xschem"
    symbol.write_symbols(SIZING, folder, None, SPICE)
    symbol.write_symbols(BLOCKS, folder, None, SPICE)
    schematic, expected = placing_schematic(folder, NAMES)
    text, output = xschem_batch.netlist(schematic, [folder], tmp_path / "run")

    lines = text.splitlines()
    for name, line in expected.items():
        assert line in lines, f"no {line!r} in the netlist\n{text}"
        assert f".include {(SPICE / f'{name}.spice').resolve()}" in lines
        assert f"** sym_path: {folder / f'{name}.sym'}" in lines

    # the benches' own line, and no schematic behind any symbol
    bench_line = next(line for line in LOOP.read_text().splitlines() if line.startswith("XDUT "))
    assert bench_line in lines
    assert [line for line in lines if line.startswith("** sch_path:")] == [f"** sch_path: {schematic}"]
    assert ".sch" not in output.replace(str(schematic), "")
