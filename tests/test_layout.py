import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from pieplace.intent import IntentError, plan_group, read_cell
from pieplace.layout import cell_tcl, draw_cell
from pieplace.layout.__main__ import main
from pieplace.layout.rules import ACT_B

CASES = Path(__file__).parent / "cases"


def painted(tcl, layer):
    """Boxes painted on a layer, in um, in the order of the Tcl."""
    return [tuple(float(word) for word in line.split()[2:]) for line in tcl.splitlines()
            if line.split()[:2] == ["p", layer]]


def nets_of(cell):
    return {net for device in cell.devices.values() for net in device.nets}


def test_unlike_neighbours_break_the_diffusion():
    cell = read_cell(CASES / "layout_breaks.spice")
    (row,) = plan_group(cell, cell.groups[0])
    assert row.breaks == (3, 5, 7)
    diffusions = sorted(painted(cell_tcl(CASES / "layout_breaks.spice"), "hvndiff"))
    assert len(diffusions) == len(row.breaks) + 1
    for left, right in zip(diffusions, diffusions[1:]):
        assert right[0] - left[2] >= ACT_B - 1e-9


def test_shared_diffusion_is_one_shape_per_row():
    diffusions = painted(cell_tcl(CASES / "layout_pair.spice"), "hvndiff")
    assert len(diffusions) == 2


def test_declared_dummies_are_the_only_ones():
    cell = read_cell(CASES / "layout_pair.spice")
    group = cell.groups[0]
    subcell = draw_cell(cell)[0]
    gates = [shape.net for shape in subcell.shapes if shape.layer == "pc"]
    assert gates.count(group.ring) == len(group.dummies)
    assert len(gates) == sum(cell.devices[name].fingers for name in group.members + group.dummies)


def test_match_line_without_dummies_fails(capsys, tmp_path):
    with pytest.raises(IntentError, match="0 dummies declared for 1 rows; each row needs one at each end"):
        draw_cell(read_cell(CASES / "layout_no_dummy.spice"))
    assert main([str(CASES / "layout_no_dummy.spice"), str(tmp_path / "no_dummy.tcl")]) == 1
    assert "0 dummies declared" in capsys.readouterr().err
    assert not (tmp_path / "no_dummy.tcl").exists()


def test_top_cell_labels_every_net_and_numbers_the_ports():
    cell = read_cell(CASES / "layout_pair.spice")
    top = draw_cell(cell)[-1]
    assert top.name == "layout_pair"
    assert {label.net for label in top.labels} == nets_of(cell)
    assert all(label.layer in ("m1", "m2") for label in top.labels)
    ports = {label.net: label.port for label in top.labels if label.port}
    assert ports == {port: number for number, port in enumerate(cell.ports, 1)}
    tcl = cell_tcl(CASES / "layout_pair.spice")
    for net in nets_of(cell):
        assert f"label {net} c " in tcl


def test_group_subcell_is_named_cell_group():
    drawings = draw_cell(read_cell(CASES / "layout_pair.spice"))
    assert [drawing.name for drawing in drawings] == ["layout_pair_input_pair", "layout_pair"]
    assert drawings[-1].uses == [("layout_pair_input_pair", 0, 0)]
    assert "getcell layout_pair_input_pair child 0 0 parent 0um 0um" in cell_tcl(CASES / "layout_pair.spice")


def test_same_input_same_tcl():
    assert cell_tcl(CASES / "layout_pair.spice") == cell_tcl(CASES / "layout_pair.spice")


def test_magic_writes_the_subcell_and_labels(tmp_path):
    magic = shutil.which("magic")
    assert magic, "magic is not on the PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    startup = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    assert startup.is_file(), f"{startup} is missing"
    script = tmp_path / "build/tcl/layout_pair.tcl"
    assert main([str(CASES / "layout_pair.spice"), str(script)]) == 0
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(startup), str(script)], cwd=tmp_path,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr[-2000:]
    for path in ("build/mag/layout_pair.mag", "build/mag/layout_pair_input_pair.mag", "build/lef/layout_pair.lef"):
        assert (tmp_path / path).is_file(), path

    layout = db.Layout()
    layout.read(str(tmp_path / "build/gds/layout_pair.gds"))
    top = layout.cell("layout_pair")
    assert [layout.cell(index).name for index in top.each_child_cell()] == ["layout_pair_input_pair"]
    texts = {shape.text_string for layer in layout.layer_indexes()
             for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert texts == nets_of(read_cell(CASES / "layout_pair.spice"))
