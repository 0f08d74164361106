import tomllib
from pathlib import Path

import pytest

from pieplace.analysis import pair

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# each ratio bench, its cell, the figures of its copies, and their nominal widths in um
BENCHES = {"n_bias_ratio": ("n_bias", ("mn1_error_pct", "mn2_error_pct", "m9_error_pct"), (20.0, 10.0, 100.0)),
           "p_stack_ratio": ("p_stack", ("m10_error_pct", "m11_error_pct"), (100.0, 100.0))}


def ratio_error(name, netlist, folder):
    return pair.simulate(ROOT / "benches" / f"{name}.sp", netlist, folder, "ratio_error_pct")


def limit(row):
    config = ROOT / "signoff" / "primitives.toml"
    specs = [spec for spec in tomllib.loads(config.read_text())["spec"] if spec["name"] == row]
    assert len(specs) == 1, f"{config} holds {len(specs)} specs named {row}"
    return specs[0]


def assert_zero(name, values):
    for figure in BENCHES[name][1] + ("ratio_error_pct",):
        assert abs(values[figure]) < 0.05, f"{figure} = {values[figure]}"


def test_matched_n_bias_reads_zero(tmp_path):
    assert_zero("n_bias_ratio", ratio_error("n_bias_ratio", CASES / "n_bias_matched.spice", tmp_path))


def test_rendered_n_bias_reads_zero(tmp_path):
    assert_zero("n_bias_ratio", ratio_error("n_bias_ratio", ROOT / "build" / "spice" / "n_bias.spice", tmp_path))


def test_rendered_p_stack_reads_zero(tmp_path):
    assert_zero("p_stack_ratio", ratio_error("p_stack_ratio", ROOT / "build" / "spice" / "p_stack.spice", tmp_path))


# copies drawn wider or narrower by unequal amounts, in both orders, and once with the largest error negative
@pytest.mark.parametrize("name, case, widths", [
    ("n_bias_ratio", "n_bias_mn1_wide", (22.0, 10.5, 107.0)),
    ("n_bias_ratio", "n_bias_mn2_wide", (21.0, 11.0, 107.0)),
    ("n_bias_ratio", "n_bias_mn2_narrow", (21.0, 9.0, 107.0)),
    ("n_bias_ratio", "n_bias_m9_wide", (21.0, 10.7, 110.0)),
    ("n_bias_ratio", "n_bias_m9_narrow", (21.0, 10.7, 90.0)),
    ("p_stack_ratio", "p_stack_m10_high", (110.0, 105.0)),
    ("p_stack_ratio", "p_stack_m11_high", (105.0, 110.0)),
    ("p_stack_ratio", "p_stack_m11_low", (105.0, 90.0)),
])
def test_largest_error_is_picked_with_its_sign(tmp_path, name, case, widths):
    _, figures, nominal = BENCHES[name]
    hand = {figure: 100 * (width / drawn - 1) for figure, width, drawn in zip(figures, widths, nominal)}
    worst = max(hand.values(), key=abs)
    values = ratio_error(name, CASES / f"{case}.spice", tmp_path)

    for figure, expected in hand.items():
        assert values[figure] == pytest.approx(expected, rel=0.1)
    assert (values["ratio_error_pct"] > 0) == (worst > 0)
    assert values["ratio_error_pct"] == pytest.approx(worst, rel=0.1)


# M9 drawn just past and just inside the row's limit, with MN1 and MN2 on their ratios
@pytest.mark.parametrize("case, width, past", [("n_bias_m9_past", 100.55, True), ("n_bias_m9_inside", 100.45, False)])
def test_m9_error_near_the_limit(tmp_path, case, width, past):
    bound = limit("n_bias_ratio_error")["max"]
    hand = 100 * (width / BENCHES["n_bias_ratio"][2][2] - 1)
    assert (hand > bound) == past
    values = ratio_error("n_bias_ratio", CASES / f"{case}.spice", tmp_path)

    assert values["m9_error_pct"] == pytest.approx(hand, abs=0.01)
    assert values["ratio_error_pct"] == values["m9_error_pct"]
    assert (values["ratio_error_pct"] > bound) == past


@pytest.mark.parametrize("name", list(BENCHES))
def test_garbled_netlist_fails(tmp_path, name):
    with pytest.raises(pair.BenchError):
        ratio_error(name, CASES / f"{BENCHES[name][0]}_garbled.spice", tmp_path)


@pytest.mark.parametrize("name", list(BENCHES))
def test_missing_netlist_fails(tmp_path, name):
    with pytest.raises(pair.BenchError, match="_absent.spice: the cell netlist can't be read"):
        ratio_error(name, CASES / f"{BENCHES[name][0]}_absent.spice", tmp_path)


def test_run_without_a_figure_fails(tmp_path):
    bench = ROOT / "benches" / "n_bias_ratio.sp"
    text = pair.deck(bench, CASES / "n_bias_matched.spice", pair.header()).replace("ratio_error_pct\n.endc", "\n.endc")
    with pytest.raises(pair.BenchError, match="no ratio_error_pct"):
        pair.run(text, tmp_path, figure="ratio_error_pct")
