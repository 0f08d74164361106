from pathlib import Path

import pytest

from pieplace.analysis import pair

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# each ratio bench, its cell, the figures of its two copies, and their nominal widths in um
BENCHES = {"n_bias_ratio": ("n_bias", ("mn1_error_pct", "mn2_error_pct"), (20.0, 10.0)),
           "p_stack_ratio": ("p_stack", ("m10_error_pct", "m11_error_pct"), (100.0, 100.0))}


def ratio_error(name, netlist, folder):
    return pair.simulate(ROOT / "benches" / f"{name}.sp", netlist, folder, "ratio_error_pct")


def test_matched_n_bias_reads_zero(tmp_path):
    values = ratio_error("n_bias_ratio", CASES / "n_bias_matched.spice", tmp_path)
    assert all(abs(values[figure]) < 0.05 for figure in BENCHES["n_bias_ratio"][1] + ("ratio_error_pct",))


def test_rendered_p_stack_reads_zero(tmp_path):
    values = ratio_error("p_stack_ratio", ROOT / "build" / "spice" / "p_stack.spice", tmp_path)
    assert all(abs(values[figure]) < 0.05 for figure in BENCHES["p_stack_ratio"][1] + ("ratio_error_pct",))


# copies drawn wider or narrower by unequal amounts, in both orders, and once with the larger error negative
@pytest.mark.parametrize("name, case, widths", [
    ("n_bias_ratio", "n_bias_mn1_wide", (22.0, 10.5)),
    ("n_bias_ratio", "n_bias_mn2_wide", (21.0, 11.0)),
    ("n_bias_ratio", "n_bias_mn2_narrow", (21.0, 9.0)),
    ("p_stack_ratio", "p_stack_m10_high", (110.0, 105.0)),
    ("p_stack_ratio", "p_stack_m11_high", (105.0, 110.0)),
    ("p_stack_ratio", "p_stack_m11_low", (105.0, 90.0)),
])
def test_larger_error_is_picked_with_its_sign(tmp_path, name, case, widths):
    _, figures, nominal = BENCHES[name]
    hand = {figure: 100 * (width / drawn - 1) for figure, width, drawn in zip(figures, widths, nominal)}
    worst = max(hand.values(), key=abs)
    values = ratio_error(name, CASES / f"{case}.spice", tmp_path)

    for figure, expected in hand.items():
        assert values[figure] == pytest.approx(expected, rel=0.1)
    assert (values["ratio_error_pct"] > 0) == (worst > 0)
    assert values["ratio_error_pct"] == pytest.approx(worst, rel=0.1)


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
