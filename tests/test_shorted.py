from pathlib import Path

import pytest

from pieplace.analysis import shorted

CASES = Path(__file__).resolve().parent / "cases"
TOY = CASES / "shorted_rc.spice"
PATHS = {"a": ("in", "gate")}


def swapped(tmp_path, first, second):
    """The toy netlist with the values of Rw0 and Rw1 as given."""
    text = TOY.read_text().replace("Rw0 a a__p1 10", f"Rw0 a a__p1 {first}")
    path = tmp_path / "swapped.spice"
    path.write_text(text.replace("Rw1 a__p1 a__p2 20", f"Rw1 a__p1 a__p2 {second}"))
    return shorted.read(path)


# reading

def test_toy_is_read():
    netlist = shorted.read(TOY)
    assert [resistor.ohms for resistor in netlist.resistors] == [10, 20, 1000]
    assert [device.gate for device in netlist.devices] == ["IN", "a__p2", "a"]
    assert netlist.pieces("a") == {"a", "a__p1", "a__p2"}
    assert netlist.pieces("A") == {"a", "a__p1", "a__p2"}


@pytest.mark.parametrize("case, reason", [
    ("shorted_garbled.spice", "line 7: resistor Rw1: 'twenty' is not a number"),
    ("shorted_short_line.spice", "line 7: Rw1 has 1 of its 3 fields (two nodes and a value)"),
])
def test_garbled_resistor_fails_with_file_and_line(case, reason):
    with pytest.raises(shorted.ShortError) as error:
        shorted.read(CASES / case)
    assert str(error.value) == f"{CASES / case} {reason}"


def test_missing_file_fails(tmp_path):
    with pytest.raises(shorted.ShortError, match="can't be read"):
        shorted.read(tmp_path / "none.spice")


def test_unknown_element_fails(tmp_path):
    path = tmp_path / "source.spice"
    path.write_text(TOY.read_text().replace("Cw2 OUT__p1 a__p2 2f", "V1 OUT__p1 0 1"))
    with pytest.raises(shorted.ShortError, match=r"line 11: element V1 is of no kind that is read here"):
        shorted.read(path)


# shorting

def test_three_pieces_become_one_node():
    text = shorted.shorted(shorted.read(TOY), "a")
    lines = text.split("\n")
    assert "X0 a IN VSS VSS sg13_hv_nmos w=1u l=1u" in lines
    assert "X1 OUT a VSS VSS sg13_hv_nmos w=1u l=1u" in lines
    assert "Cw0 a VSS 1f" in lines
    assert "Cw2 OUT__p1 a 2f" in lines
    assert not any(line.startswith(("Rw0", "Rw1", "Cw1")) for line in lines)
    assert "Rw2 OUT OUT__p1 1k" in lines
    assert "a__" not in text


def test_shorting_leaves_other_nets():
    text = shorted.shorted(shorted.read(TOY), "out")
    assert "Rw2" not in text
    assert "Cw2 OUT a__p2 2f" in text.split("\n")
    assert "Rw1 a__p1 a__p2 20" in text.split("\n")


def test_net_not_in_netlist_fails():
    with pytest.raises(shorted.ShortError) as error:
        shorted.shorted(shorted.read(TOY), "b")
    assert str(error.value) == f"{TOY}: has no net b (no node b or b__*)"


# resistance between terminals

def test_tied_and_farthest():
    tied, farthest = shorted.resistance(shorted.read(TOY), "a", "in", "gate")
    assert tied == pytest.approx(10 * 20 / 30)
    assert farthest == pytest.approx(20)


@pytest.mark.parametrize("first, second, farthest", [(10, 20, 20), (20, 10, 20), (10, 30, 30), (30, 10, 30)])
def test_farthest_in_both_orders(tmp_path, first, second, farthest):
    assert shorted.resistance(swapped(tmp_path, first, second), "a", "in", "gate")[1] == pytest.approx(farthest)


@pytest.mark.parametrize("first, second, name", [(10, 20, "Rw1"), (20, 10, "Rw0")])
def test_largest_in_both_orders(tmp_path, first, second, name):
    assert shorted.summary(swapped(tmp_path, first, second), "a", PATHS).largest.name == name


def test_summary_counts_the_net_alone():
    found = shorted.summary(shorted.read(TOY), "a", PATHS)
    assert (found.count, found.total) == (2, 30)


def test_selector_with_no_terminal_fails():
    with pytest.raises(shorted.ShortError, match="net a holds no terminal of out"):
        shorted.resistance(shorted.read(TOY), "a", "out", "gate")


def test_open_path_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(TOY.read_text().replace("Rw1 a__p1 a__p2 20\n", ""))
    with pytest.raises(shorted.ShortError, match="no resistor path from in to gate"):
        shorted.resistance(shorted.read(path), "a", "in", "gate")


# loop bench logs

def test_loop_figures():
    assert shorted.figures(CASES / "shorted_loop.txt") == {"gain_db": 72.02479, "ugf_mhz": 80.14776,
                                                           "pm_deg": 63.358}


@pytest.mark.parametrize("case, reason", [("shorted_loop_cut.txt", "prints no pm_deg"),
                                          ("shorted_loop_error.txt", "ngspice failed (Error)")])
def test_bad_loop_log_fails(case, reason):
    with pytest.raises(shorted.ShortError) as error:
        shorted.figures(CASES / case)
    assert str(error.value) == f"{CASES / case}: {reason}"


def test_run_without_startup_file_fails(tmp_path, capsys):
    assert shorted.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert ".spiceinit: not found" in capsys.readouterr().err


# the unshorted copy against signoff's own figure

def values(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    return tmp_path


@pytest.mark.parametrize("ours, passes", [(63.358, True), (63.3629, True), (63.3631, False), (63.3531, True),
                                          (63.3529, False)])
def test_unshorted_copy_agrees_with_signoff(tmp_path, ours, passes):
    run = values(tmp_path, "row,where,value,unit,netlist\nphase_margin,tt,63.358,deg,layout\n")
    results = {("tt", "none"): {"pm_deg": ours}}
    if passes:
        shorted.unshorted(results, run, ["tt"])
    else:
        with pytest.raises(shorted.ShortError, match="phase margin at tt is 63.358 deg"):
            shorted.unshorted(results, run, ["tt"])


@pytest.mark.parametrize("text, reason", [
    ("row,where,value,unit,netlist\nphase_margin,ss_hot,63.8,deg,layout\n", "has no phase_margin row at tt"),
    ("row,where,value,unit,netlist\nphase_margin,tt,lots,deg,layout\n", "line 2: phase_margin at tt is not a number"),
])
def test_signoff_margin_missing_or_garbled_fails(tmp_path, text, reason):
    with pytest.raises(shorted.ShortError, match=reason):
        shorted.signoff_margin(values(tmp_path, text), "tt")


def test_signoff_margin_without_values_fails(tmp_path):
    with pytest.raises(shorted.ShortError, match="can't be read"):
        shorted.signoff_margin(tmp_path, "tt")
