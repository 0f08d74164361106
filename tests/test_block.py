import os
from pathlib import Path

import pytest
import yaml

from pieplace import intent, render, sizing
from pieplace.__main__ import main as pieplace_main
from pieplace.check.__main__ import main as check_main
from pieplace.check.schematic import check_block, check_schematic

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
GOOD = CASES / "block_good.yaml"
AMP = "blocks.small_amp"


def test_opamp_renders_and_parses_with_every_device_in_one_group(tmp_path):
    (path,) = render.write_cells(ROOT / "cells" / "opamp.yaml", tmp_path)
    assert path == tmp_path / "opamp.spice"
    spec = sizing.load_blocks(ROOT / "cells" / "opamp.yaml").blocks["opamp"]
    block = intent.read_block(path)
    assert block.name == "opamp" and block.ports == ("VDD", "VSS", "INP", "INN", "OUT", "IREF")
    assert len(block.cells) == 6
    assert [(item.name, item.cell, item.nets) for item in block.instances] == \
        [(item.name, item.cell, item.nets) for item in spec.instances]
    for cell in block.cells.values():
        named = [name for group in cell.groups for name in group.members + group.dummies]
        assert sorted(named) == sorted(cell.devices), cell.name
    outcome = check_block(path)
    assert outcome.passed, outcome.failures
    assert outcome.lines() == [f"opamp schematic: pass (6 cells, {block.devices} devices, each in one group)"]


def test_opamp_file_is_its_cells_as_rendered_then_one_line_per_instance(tmp_path):
    (path,) = render.write_cells(ROOT / "cells" / "opamp.yaml", tmp_path)
    data = sizing.load_blocks(ROOT / "cells" / "opamp.yaml")
    spec = data.blocks["opamp"]
    lines = [f"* opamp: {spec.about}"]
    lines += [render.render_cell(data.primitives.cells[item.cell]).strip() for item in spec.instances]
    lines.append(".subckt opamp VDD VSS INP INN OUT IREF")
    for item in spec.instances:
        ports = data.primitives.cells[item.cell].ports
        lines.append(f"X{item.name} {' '.join(dict(item.pins)[port] for port in ports)} {item.cell}")
    lines.append(".ends opamp")
    assert path.read_text() == "\n".join(lines) + "\n"
    assert "m=" not in path.read_text()


def test_small_block_places_nets_in_the_cell_port_order(tmp_path):
    (path,) = render.write_cells(GOOD, tmp_path)
    block = intent.read_block(path)
    assert list(block.cells) == ["small_pair", "small_tail", "small_stack"]
    assert block.instances[0].nets == ("INP", "INN", "C", "OUT", "TAIL", "VSS")
    assert block.devices == 4 + 3 + 8


def test_opamp_shares_no_dummy_name_between_groups(tmp_path):
    (path,) = render.write_cells(ROOT / "cells" / "opamp.yaml", tmp_path)
    groups = [group for cell in intent.read_block(path).cells.values() for group in cell.groups]
    dummies = [name for group in groups for name in group.dummies]
    assert len(groups) == 6 and len(set(dummies)) == len(dummies)
    for group in groups:
        assert all(name.endswith(f"_{group.name}") for name in group.dummies), group.dummies


def test_two_groups_of_a_block_name_their_dummies_after_themselves(tmp_path):
    (path,) = render.write_cells(CASES / "block_two_groups.yaml", tmp_path)
    block = intent.read_block(path)
    found = {group.name: group.dummies for cell in block.cells.values() for group in cell.groups}
    assert found == {"input_pair": ("MD1_input_pair", "MD2_input_pair"), "tail": ("MD1_tail", "MD2_tail")}
    for cell in block.cells.values():
        intent.plan_group(cell, cell.groups[0])
    assert check_block(path).passed


def test_two_rendered_groups_in_one_cell_parse(tmp_path):
    # the sizing file draws one group a cell, so the test joins the two rendered cells into one subcircuit
    (path,) = render.write_cells(CASES / "block_two_groups.yaml", tmp_path)
    body = [line for line in path.read_text().splitlines() if line.startswith((intent.MATCH_PREFIX, "XM"))]
    joined = tmp_path / "joined.spice"
    joined.write_text("\n".join([".subckt joined INP INN A B TAIL NB VSS", *body, ".ends joined"]) + "\n")
    cell = intent.read_cell(joined)
    assert [group.name for group in cell.groups] == ["input_pair", "tail"]
    for group in cell.groups:
        intent.plan_group(cell, group)
    outcomes = check_schematic(joined)
    assert all(outcome.passed for outcome in outcomes), [outcome.failures for outcome in outcomes]


def test_cells_command_prints_block_names(capsys):
    assert pieplace_main(["cells", str(GOOD)]) == 0
    assert capsys.readouterr().out == "small_amp\n"


@pytest.mark.parametrize("case, where, key, reason", [
    ("unknown_key", None, f"{AMP}.port", "unknown key; the keys here are template, ports, instances, about, nets"),
    ("missing_key", None, f"{AMP}.instances.tail.cell", "missing key"),
    ("repeated_key", None, "about", "is given twice (lines 8 and 9)"),
    ("garbled", None, "", "is not valid YAML at line 10"),
    ("no_primitives", None, "primitives", "block_absent.yaml can't be read (No such file or directory)"),
    ("bad_primitives", "sizing_off_grid.yaml", "cells.small_pair.groups.input_pair.finger_width",
     "2.003 um is off the 5 nm grid"),
    ("nokit", None, "kit", "'nokit' differs from the kit 'ihp-sg13g2' of"),
    ("unknown_cell", None, f"{AMP}.instances.load.cell", "cell 'small_load' is not defined in"),
    ("cell_twice", None, f"{AMP}.instances.tail2.cell", "cell small_tail is placed already by instance tail"),
    ("missing_pin", None, f"{AMP}.instances.pair.pins", "port TAIL of cell small_pair has no pin"),
    ("extra_pin", None, f"{AMP}.instances.tail.pins.GATE", "cell small_tail has no port GATE"),
    ("stray_net", None, f"{AMP}.instances.load.pins.NC", "net NX is neither a port nor an inner net of block"),
    ("lone_net", None, f"{AMP}.nets[2]", "inner net Y reaches only pair.B"),
    ("unused_port", None, f"{AMP}.ports[6]", "port VDD reaches no pin of any instance"),
    ("net_twice", None, f"{AMP}.nets[2]", "net OUT is named twice among the ports and inner nets"),
])
def test_bad_block_file_names_file_key_and_reason(case, where, key, reason):
    path = CASES / f"block_{case}.yaml"
    with pytest.raises(sizing.SizingError) as caught:
        sizing.load_blocks(path)
    assert caught.value.path == str(CASES / where if where else path)
    assert caught.value.key == key
    assert reason in caught.value.reason


def good_with(change):
    """block_good.yaml changed in place by change(block), read as if from its own path."""
    data = yaml.safe_load(GOOD.read_text())
    change(data["blocks"]["small_amp"])
    return lambda: sizing.parse_blocks(data, GOOD)


def move(key, net):
    def change(block):
        for instance in block["instances"].values():
            for port, value in instance["pins"].items():
                if value == key:
                    instance["pins"][port] = net
                    return
    return change


@pytest.mark.parametrize("change, key, reason", [
    (lambda block: block.update(template="pair"), f"{AMP}.template", "unknown template 'pair'; known are block"),
    (lambda block: block["nets"].append("SPARE"), f"{AMP}.nets[2]", "inner net SPARE reaches no pin"),
    (lambda block: block["ports"].append("INP"), f"{AMP}.ports[6]", "net INP is named twice"),
    (lambda block: block["instances"]["tail"]["pins"].update(NB="nb net"), f"{AMP}.instances.tail.pins.NB",
     "'nb net' is not a plain net name"),
    (lambda block: block["instances"].clear(), f"{AMP}.instances", "names no instance"),
    (lambda block: block.update(roles={"INP": "sink"}), f"{AMP}.roles.INP", "unknown role 'sink'"),
    (lambda block: block.update(roles={"PB": "input"}), f"{AMP}.roles.PB", "PB is not a port"),
])
def test_more_bad_blocks(change, key, reason):
    with pytest.raises(sizing.SizingError) as caught:
        good_with(change)()
    assert (caught.value.key, caught.value.path) == (key, str(GOOD))
    assert reason in caught.value.reason


def test_inner_net_on_two_pins_passes_and_on_one_fails():
    # C joins pair.A and load.C, and moving pair.A onto NC leaves load.C alone on it
    good_with(lambda block: None)()
    with pytest.raises(sizing.SizingError, match=r"inner net C reaches only load.C"):
        good_with(move("C", "NC"))()


def test_port_on_one_pin_passes_and_on_none_fails():
    # NB reaches tail.NB alone
    good_with(lambda block: None)()
    with pytest.raises(sizing.SizingError, match=r"port NB reaches no pin"):
        good_with(move("NB", "TAIL"))()


@pytest.mark.parametrize("order, second, first", [(("tail", "tail2"), "tail2", "tail"),
                                                   (("tail2", "tail"), "tail", "tail2")])
def test_cell_placed_twice_names_the_later_instance_in_both_orders(order, second, first):
    def change(block):
        pins = block["instances"]["tail"]["pins"]
        placed = {name: {"cell": "small_tail", "pins": dict(pins)} for name in order}
        block["instances"] = {**placed, "pair": block["instances"]["pair"], "load": block["instances"]["load"]}
    with pytest.raises(sizing.SizingError) as caught:
        good_with(change)()
    assert caught.value.key == f"{AMP}.instances.{second}.cell"
    assert f"placed already by instance {first}" in caught.value.reason


def test_block_named_as_a_cell_is_refused():
    data = yaml.safe_load(GOOD.read_text())
    data["blocks"] = {"small_tail": data["blocks"]["small_amp"]}
    with pytest.raises(sizing.SizingError, match="small_tail is also a cell of"):
        sizing.parse_blocks(data, GOOD)


def test_missing_block_file_fails_with_its_name(tmp_path):
    with pytest.raises(sizing.SizingError, match="absent.yaml: can't be read"):
        sizing.load_blocks(tmp_path / "absent.yaml")


def test_primitive_sizing_file_is_read_as_before():
    assert isinstance(sizing.load_any(CASES / "sizing_good.yaml"), sizing.Sizing)
    with pytest.raises(sizing.SizingError) as caught:
        sizing.load_any(CASES / "sizing_unknown_key.yaml")
    assert caught.value.key == "cells.small_pair.groups.input_pair.lenght"


def write_block(folder, primitives):
    """block_good.yaml in folder, sized on the named primitives file."""
    path = folder / "block.yaml"
    path.write_text(GOOD.read_text().replace("primitives: block_cells.yaml", f"primitives: {primitives}"))
    return path


@pytest.mark.parametrize("case", ["stray_net", "garbled", "no_primitives", "bad_primitives"])
def test_bad_block_file_leaves_the_folder_untouched(tmp_path, case):
    kept = tmp_path / "small_amp.spice"
    kept.write_text("earlier\n")
    with pytest.raises(sizing.SizingError):
        render.write_cells(CASES / f"block_{case}.yaml", tmp_path)
    assert kept.read_text() == "earlier\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["small_amp.spice"]


def test_cell_that_fails_to_render_leaves_the_folder_untouched(tmp_path):
    # a pair in one row of ABBA reads, but can't end alike, so it fails only as it is rendered
    source = write_block(tmp_path, CASES / "block_cells.yaml")
    folder = tmp_path / "spice"
    render.write_cells(source, folder)
    before = (folder / "small_amp.spice").read_text()
    cells = yaml.safe_load((CASES / "block_cells.yaml").read_text())
    cells["cells"]["small_pair"]["groups"]["input_pair"]["pattern"] = ["ABBA"]
    (tmp_path / "cells.yaml").write_text(yaml.safe_dump(cells))
    with pytest.raises(sizing.SizingError) as caught:
        render.write_cells(write_block(tmp_path, "cells.yaml"), folder)
    assert caught.value.path == str(tmp_path / "cells.yaml")
    assert "can't end alike" in caught.value.reason
    assert (folder / "small_amp.spice").read_text() == before
    assert sorted(path.name for path in folder.iterdir()) == ["small_amp.spice"]


def test_render_command_refuses_an_unknown_block(tmp_path, capsys):
    assert pieplace_main(["render", str(GOOD), str(tmp_path / "out"), "large_amp"]) == 1
    assert f"{GOOD}: blocks.large_amp: no such block" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_render_command_writes_one_named_block(tmp_path, capsys):
    assert pieplace_main(["render", str(GOOD), str(tmp_path), "small_amp"]) == 0
    assert capsys.readouterr().out == f"wrote {tmp_path / 'small_amp.spice'}\n"


def test_good_block_netlist_parses():
    block = intent.read_block(CASES / "block_good.spice")
    assert block.name == "small" and list(block.cells) == ["small_pair", "small_tail"]
    assert [(item.name, item.line) for item in block.instances] == [("pair", 18), ("tail", 19)]
    assert block.devices == 7


@pytest.mark.parametrize("case, line, reason", [
    ("cell_twice", 20, "Xtail2 places cell small_tail a second time (Xtail places it first)"),
    ("unknown_subckt", 19, "Xload places small_load, which is not a cell subcircuit of this file"),
    ("device", 19, "XM3 places sg13_hv_nmos, which is not a cell subcircuit of this file"),
    ("resistor", 19, "R1 is not a cell instance (X...)"),
    ("m", 13, "XM9 uses m="),
    ("port_count", 19, "Xtail connects 2 nets to the 3 ports of small_tail (TAIL NB VSS)"),
    ("loose_device", 7, "device M3 of cell small_pair is named by no group, as member or dummy"),
])
def test_bad_block_netlist_names_file_line_and_reason(case, line, reason):
    path = CASES / f"block_{case}.spice"
    with pytest.raises(intent.IntentError) as caught:
        intent.read_block(path)
    assert caught.value.where == f"{path}:{line}"
    assert reason in caught.value.reason


def good_netlist_with(line):
    """block_good.spice with one more line in the block's own subcircuit, as line 19."""
    lines = (CASES / "block_good.spice").read_text().splitlines()
    return "\n".join(lines[:18] + [line] + lines[18:]) + "\n"


@pytest.mark.parametrize("line", ["R2 A B 1k", "C1 A VSS 1p", "L1 A B 1n", "V1 NB VSS 1", "I1 VSS NB 10u",
                                  "E1 A VSS B VSS 1", "B1 A VSS V=1", "M1 A NB VSS VSS sg13_hv_nmos w=1u l=1u",
                                  ".param gain=1"])
def test_element_other_than_a_cell_instance_is_refused(line):
    with pytest.raises(intent.IntentError) as caught:
        intent.parse_block(good_netlist_with(line), "case.spice")
    assert caught.value.where == "case.spice:19"
    assert "is not a cell instance (X...)" in caught.value.reason


@pytest.mark.parametrize("line, reason", [
    ("Xmore TAIL NB VSS small_tail m=2", "Xmore uses m="),
    ("Xmore TAIL NB VSS small_tail M=2", "Xmore uses m="),
    ("Xmore TAIL NB VSS small_tail w=2u", "Xmore passes w=2u"),
    ("Xpair A B NB VSS small_tail", "instance Xpair is given twice"),
    ("* pieplace:match group=g primitive=array set=M9:1 pattern=A dummies=- ring=VSS", "a match line in block small"),
])
def test_more_bad_block_lines(line, reason):
    with pytest.raises(intent.IntentError) as caught:
        intent.parse_block(good_netlist_with(line), "case.spice")
    assert caught.value.where == "case.spice:19"
    assert reason in caught.value.reason


@pytest.mark.parametrize("first, second", [("Xtail", "Xtail2"), ("Xtail2", "Xtail")])
def test_cell_placed_twice_in_the_netlist_in_both_orders(first, second):
    text = good_netlist_with(f"{first} TAIL NB VSS small_tail").replace("Xtail TAIL NB VSS small_tail\n.ends",
                                                                         f"{second} TAIL NB VSS small_tail\n.ends")
    with pytest.raises(intent.IntentError, match=f"case.spice:20: {second} places cell small_tail a second time "
                                                 f"\\({first} places it first\\)"):
        intent.parse_block(text, "case.spice")


def test_cell_that_no_instance_places_is_refused():
    text = (CASES / "block_good.spice").read_text().replace("Xtail TAIL NB VSS small_tail\n", "")
    with pytest.raises(intent.IntentError, match="case.spice:11: subcircuit small_tail is placed by no instance"):
        intent.parse_block(text, "case.spice")


@pytest.mark.parametrize("text, reason", [
    ("", "no .subckt"),
    ("XM1 A B C D sg13_hv_nmos w=1u l=1u\n", "XM1 stands outside every .subckt"),
    (".ends\n", ".ends without .subckt"),
    (".subckt a A\n.subckt b B\n.ends\n", "a .subckt inside subcircuit a"),
    (".subckt a A\nXb A b\n.ends b\n", ".ends b closes subcircuit a"),
])
def test_malformed_block_netlist_is_refused(text, reason):
    with pytest.raises(intent.IntentError, match=reason):
        intent.parse_block(text, "case.spice")


def test_garbled_block_netlist_fails():
    with pytest.raises(intent.IntentError, match="subcircuit small_tail has no .ends"):
        intent.read_block(CASES / "block_garbled.spice")


def test_block_check_passes_a_good_netlist():
    outcome = check_block(CASES / "block_good.spice")
    assert outcome.lines() == ["small schematic: pass (2 cells, 7 devices, each in one group)"]


@pytest.mark.parametrize("case, name, reason", [
    ("live_dummy", "small", "cell small_tail: "),
    ("garbled", "block_garbled", "subcircuit small_tail has no .ends"),
    ("loose_device", "block_loose_device", "device M3 of cell small_pair is named by no group"),
    ("absent", "block_absent", "block_absent.spice: can't be read"),
])
def test_block_check_fails_with_the_block_and_the_reason(case, name, reason):
    outcome = check_block(CASES / f"block_{case}.spice")
    assert not outcome.passed
    assert outcome.lines()[0].startswith(f"{name} schematic: FAIL ")
    assert reason in " | ".join(outcome.failures)


def test_live_dummy_in_a_block_names_the_cell_and_the_dummy():
    (failure,) = check_block(CASES / "block_live_dummy.spice").failures
    assert failure.startswith("cell small_tail: ")
    assert "dummy MD1 has its gate on TAIL, not on the ring net VSS" in failure


def test_check_command_exit_status_on_blocks(capsys, tmp_path):
    # a block is checked as one cell in its GDS as well, which this case's dummies of one name in two cells refuse
    assert check_main(["--spice", str(CASES), "--gds", str(tmp_path), "--blocks", "block_good"]) == 1
    printed = capsys.readouterr().out
    assert "small schematic: pass (2 cells, 7 devices, each in one group)" in printed
    assert "block_good layout: FAIL" in printed and "device MD1 is in cell small_tail and in another cell" in printed
    assert check_main(["--spice", str(CASES), "--gds", str(tmp_path), "--blocks", "block_good",
                       "block_live_dummy"]) == 1
    printed = capsys.readouterr().out
    assert "small schematic: FAIL cell small_tail: " in printed and "3 checks failed" in printed


def test_check_command_passes_the_built_op_amp(capsys):
    assert check_main(["--blocks", "opamp"]) == 0, capsys.readouterr().out
    printed = capsys.readouterr().out
    assert "opamp input_pair straps: pass (left 3, right 3, bottom 0, top 0)" in printed


def test_written_netlist_takes_the_umask_permissions(tmp_path):
    # mkstemp would leave the file readable by its owner alone
    previous = os.umask(0o022)
    try:
        (path,) = render.write_files(tmp_path, {"cell": "* cell\n"}, ".spice")
    finally:
        os.umask(previous)
    assert path.name == "cell.spice" and path.read_text() == "* cell\n"
    assert path.stat().st_mode & 0o777 == 0o644
    assert not list(tmp_path.glob(".*"))
