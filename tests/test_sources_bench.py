import statistics
from pathlib import Path

import pytest

from pieplace.analysis import pair

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sources_mismatch.sp"
CASES = ROOT / "tests" / "cases"
WIDTH, NARROW, LENGTH = 120.0, 96.0, 2.0
SEEDS = range(1, 201)
PROBES = ("let gm10 = @n.x1.xm10.nsg13_hv_pmos[gm]", "let id10 = @n.x1.xm10.nsg13_hv_pmos[ids]", "print gm10 id10")


def mismatch(case, folder, probes=(), seed=None):
    return pair.simulate(BENCH, CASES / f"sources_{case}.spice", folder, "mismatch_pct", probes, seed)


@pytest.fixture(scope="module")
def matched(tmp_path_factory):
    return mismatch("matched", tmp_path_factory.mktemp("matched"), PROBES)


def test_matched_sources_read_zero_at_the_bias(matched):
    assert abs(matched["mismatch_pct"]) < 1e-3
    assert matched["id10"] == pytest.approx(225e-6, rel=1e-3)


@pytest.mark.parametrize("case, width_m10, width_m11", [("m10_narrow", NARROW, WIDTH), ("m11_narrow", WIDTH, NARROW)])
def test_width_skew_follows_the_width_ratio(tmp_path, case, width_m10, width_m11):
    # one gate voltage, so the currents split as the widths
    hand = 200 * (width_m10 - width_m11) / (width_m10 + width_m11)
    simulated = mismatch(case, tmp_path)["mismatch_pct"]
    assert (simulated > 0) == (width_m10 > width_m11)
    assert simulated == pytest.approx(hand, rel=0.1)


def test_hand_sigma_against_samples(matched, tmp_path):
    hand = pair.current_sigma_pct(WIDTH, LENGTH, matched["gm10"] / matched["id10"], "hv_pmos")
    samples = [mismatch("matched", tmp_path / str(seed), seed=seed)["mismatch_pct"] for seed in SEEDS]
    assert statistics.stdev(samples) == pytest.approx(hand, rel=0.2)


def test_gate_loop_at_its_clamp_prints_no_figure(tmp_path):
    with pytest.raises(pair.BenchError, match="sits at its clamp"):
        mismatch("dead", tmp_path)


def test_run_without_a_figure_fails(tmp_path):
    text = pair.deck(BENCH, CASES / "sources_matched.spice", pair.header("tt", 27)).replace("print mismatch_pct", "")
    with pytest.raises(pair.BenchError, match="no mismatch_pct"):
        pair.run(text, tmp_path, figure="mismatch_pct")
