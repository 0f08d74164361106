from pathlib import Path

import pytest

from pieplace.check import coupling

CASES = Path(__file__).resolve().parent / "cases"
MARGINS = CASES / "coupling_margins.spice"
SUMMED = CASES / "coupling_summed.spice"


def run(capsys, *arguments):
    code = coupling.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out


def line(out, start):
    found = [text for text in out.splitlines() if text.startswith(start)]
    assert len(found) == 1, out
    return found[0]


# just past and just inside the limit, heavier partner first and second

@pytest.mark.parametrize("pair", ["a:b", "b:a"])
def test_pair_at_2_1_percent_fails(capsys, pair):
    code, out = run(capsys, MARGINS, pair)
    assert code == 1, out
    first, second = pair.split(":")
    figures = {"a": "a 10.210 fF", "b": "b 10.000 fF"}
    assert line(out, f"margins {pair} coupling to VDD:") == (
        f"margins {pair} coupling to VDD: FAIL {figures[first]}, {figures[second]}, 2.10%, over 2%")
    assert line(out, f"margins {pair} coupling to VSS:").endswith(": pass (" + ", ".join(
        f"{net} 2.000 fF" for net in (first, second)) + ", 0.00%, at most 2%)")
    assert out.splitlines()[-1] == "1 of 2 couplings failed"


@pytest.mark.parametrize("pair", ["c:d", "d:c"])
def test_pair_at_1_9_percent_passes(capsys, pair):
    code, out = run(capsys, MARGINS, pair)
    assert code == 0, out
    assert line(out, f"margins {pair} coupling to VDD:").endswith(", 1.90%, at most 2%)")
    assert out.splitlines()[-1] == "every pair within 2% to every rail"


def test_names_compared_without_case(capsys):
    code, out = run(capsys, MARGINS, "C:D", "A:B", "--rails", "vdd", "vss")
    assert code == 1, out
    assert "margins C:D coupling to vdd: pass (C 5.095 fF, D 5.000 fF, 1.90%, at most 2%)" in out
    assert "margins A:B coupling to vdd: FAIL A 10.210 fF, B 10.000 fF, 2.10%, over 2%" in out
    assert out.splitlines()[-1] == "1 of 4 couplings failed"


# sums, and partners without a capacitor to a rail

def test_coupling_summed_over_both_orders():
    netlist = coupling.read_netlist(SUMMED)
    assert netlist.name == "summed"
    assert netlist.between("x", "vdd") == pytest.approx(4.75e-15, rel=1e-12)
    assert netlist.between("vdd", "x") == netlist.between("x", "vdd")
    assert netlist.between("x", "y") == pytest.approx(20e-15)


def test_summed_pair_passes_against_one_capacitor(capsys):
    code, out = run(capsys, SUMMED, "x:y")
    assert code == 0, out
    assert line(out, "summed x:y coupling to VDD:") == "summed x:y coupling to VDD: pass (x 4.750 fF, y 4.750 fF, 0.00%, at most 2%)"
    assert line(out, "summed x:y coupling to VSS:") == (
        "summed x:y coupling to VSS: pass (x 0.000 fF, y 0.000 fF, no capacitor to VSS on either net)")


@pytest.mark.parametrize("pair", ["p:q", "q:p"])
def test_one_partner_without_capacitor_fails(capsys, pair):
    code, out = run(capsys, SUMMED, pair)
    assert code == 1, out
    assert line(out, f"summed {pair} coupling to VSS:").endswith(", q has no capacitor to VSS")
    assert ": FAIL " in line(out, f"summed {pair} coupling to VSS:")
    assert ": pass " in line(out, f"summed {pair} coupling to VDD:")


# inputs that stop the run

def test_missing_netlist_fails(capsys, tmp_path):
    code, out = run(capsys, tmp_path / "opamp.spice", "a:b")
    assert code == 1
    assert out == f"FAIL {tmp_path / 'opamp.spice'}: can't be read (No such file or directory)\n"


def test_net_missing_from_netlist_fails(capsys):
    code, out = run(capsys, MARGINS, "a:e")
    assert code == 1
    assert out == f"FAIL {MARGINS}: no element names the net e of pair a:e\n"


def test_rail_missing_from_netlist_fails(capsys):
    code, out = run(capsys, MARGINS, "a:b", "--rails", "VDD", "VCC")
    assert code == 1
    assert out == f"FAIL {MARGINS}: no element names the rail VCC\n"


@pytest.mark.parametrize("case, reason", [
    ("coupling_garbled.spice", " line 5: value '1.2x' of capacitor Cw2 is not a number"),
    ("coupling_multiplier.spice", " line 4: capacitor Cw1 is not 'NAME NET NET VALUE' (4 fields after its name)"),
    ("coupling_two_cells.spice", ": holds elements in 2 scopes (left, right), not one flat subcircuit"),
], ids=["garbled value", "capacitor with parameters", "two subcircuits"])
def test_bad_netlist_fails(capsys, case, reason):
    path = CASES / case
    code, out = run(capsys, path, "a:b")
    assert code == 1
    assert out == f"FAIL {path}{reason}\n"


@pytest.mark.parametrize("pair, reason", [
    ("a", "is not FIRST:SECOND"),
    ("a:", "is not FIRST:SECOND"),
    (":b", "is not FIRST:SECOND"),
    ("a:b:c", "is not FIRST:SECOND"),
    ("a:A", "names one net twice"),
    ("a:vdd", "vdd is a rail"),
])
def test_malformed_pair_fails(capsys, pair, reason):
    code, out = run(capsys, MARGINS, "c:d", pair)
    assert code == 1
    assert out == f"FAIL pair {pair!r}: {reason}\n"


def test_rail_named_twice_fails(capsys):
    code, out = run(capsys, MARGINS, "a:b", "--rails", "VDD", "vdd")
    assert code == 1
    assert out == "FAIL rails VDD vdd: vdd is named twice\n"
