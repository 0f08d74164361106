import re
import statistics
from pathlib import Path

import pytest

from pieplace.analysis import pair

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair_vos.sp"
CASES = ROOT / "tests" / "cases"
WIDTH, NARROW, LENGTH = 240.0, 192.0, 1.0

SEEDS = range(1, 201)

PROBES = ("let gm1 = @n.x1.xm1.nsg13_hv_nmos[gm]", "let id1 = @n.x1.xm1.nsg13_hv_nmos[ids]", "print gm1 id1")


def offset(case, folder, probes=(), seed=None):
    return pair.simulate(BENCH, CASES / f"pair_{case}.spice", folder, "vos_mv", probes, seed)


@pytest.fixture(scope="module")
def matched(tmp_path_factory):
    return offset("matched", tmp_path_factory.mktemp("matched"), PROBES)


def test_matched_pair_reads_zero(matched):
    assert abs(matched["vos_mv"]) < 1e-3
    assert matched["id1"] == pytest.approx(125e-6, rel=1e-3)


@pytest.mark.parametrize("case, width_m1, width_m2", [("m2_narrow", WIDTH, NARROW), ("m1_narrow", NARROW, WIDTH)])
def test_width_skew_follows_square_law(matched, tmp_path, case, width_m1, width_m2):
    # take the overdrive as 2 Id/gm, because Vgs - Vth reads low in moderate inversion
    overdrive = 2 * matched["id1"] / matched["gm1"]
    hand = pair.square_law_vos_mv(overdrive, width_m1, width_m2, WIDTH)
    simulated = offset(case, tmp_path)["vos_mv"]
    assert (simulated > 0) == (width_m2 < width_m1)
    assert simulated == pytest.approx(hand, rel=0.25)


def test_hand_sigma_against_samples(matched, tmp_path):
    hand = pair.pelgrom_sigma_mv(WIDTH, LENGTH, matched["gm1"] / matched["id1"])
    samples = [offset("matched", tmp_path / str(seed), seed=seed)["vos_mv"] for seed in SEEDS]
    sigma = statistics.stdev(samples)

    # 200 samples put the estimate within 10% of the true sigma in 95% of draws
    assert hand < 0.9
    assert sigma == pytest.approx(hand, rel=0.2)


def test_bench_leaves_models_to_signoff():
    assert not re.search(r"^\s*\.(lib|inc\w*|temp|param\s+vdd)\b", BENCH.read_text(), re.I | re.M)


def test_failed_run_raises(tmp_path):
    with pytest.raises(pair.BenchError):
        offset("garbled", tmp_path)


def test_loop_at_its_clamp_prints_no_figure(tmp_path):
    with pytest.raises(pair.BenchError, match="sits at its clamp"):
        offset("dead_gate", tmp_path)


def test_run_without_a_figure_fails(tmp_path):
    text = pair.deck(BENCH, CASES / "pair_matched.spice", pair.header("tt", 27)).replace("print vos_mv", "")
    with pytest.raises(pair.BenchError, match="no vos_mv"):
        pair.run(text, tmp_path)


def test_run_past_its_time_fails(tmp_path):
    text = pair.deck(BENCH, CASES / "pair_matched.spice", pair.header("tt", 27))
    with pytest.raises(pair.BenchError, match="ran past"):
        pair.run(text, tmp_path, minutes=1e-5)
