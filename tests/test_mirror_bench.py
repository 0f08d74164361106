from pathlib import Path

import pytest

from pieplace.analysis import pair

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "n_bias_ratio.sp"
CASES = ROOT / "tests" / "cases"
FIGURES = ("mn1_error_pct", "mn2_error_pct", "ratio_error_pct")


def ratio_error(case, folder):
    return pair.simulate(BENCH, CASES / f"n_bias_{case}.spice", folder, "ratio_error_pct")


def test_matched_mirror_reads_zero(tmp_path):
    values = ratio_error("matched", tmp_path)
    assert all(abs(values[figure]) < 0.05 for figure in FIGURES)


# widths against the nominal 20 um for MN1 and 10 um for MN2
@pytest.mark.parametrize("case, width_mn1, width_mn2", [
    ("mn1_wide", 22.0, 10.5),
    ("mn2_wide", 21.0, 11.0),
    ("mn2_narrow", 21.0, 9.0),
])
def test_larger_error_follows_the_width_ratio(tmp_path, case, width_mn1, width_mn2):
    hand = {"mn1_error_pct": 100 * (width_mn1 / 20 - 1), "mn2_error_pct": 100 * (width_mn2 / 10 - 1)}
    worst = max(hand.values(), key=abs)
    values = ratio_error(case, tmp_path)

    for figure, expected in hand.items():
        assert values[figure] == pytest.approx(expected, rel=0.1)
    assert (values["ratio_error_pct"] > 0) == (worst > 0)
    assert values["ratio_error_pct"] == pytest.approx(worst, rel=0.1)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(pair.BenchError):
        ratio_error("garbled", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pair.BenchError, match="n_bias_absent.spice: the cell netlist can't be read"):
        ratio_error("absent", tmp_path)


def test_run_without_a_figure_fails(tmp_path):
    text = pair.deck(BENCH, CASES / "n_bias_matched.spice", pair.header()).replace("ratio_error_pct\n.endc", "\n.endc")
    with pytest.raises(pair.BenchError, match="no ratio_error_pct"):
        pair.run(text, tmp_path, figure="ratio_error_pct")
