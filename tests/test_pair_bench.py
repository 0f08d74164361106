import re
from pathlib import Path

import pytest

from pieplace.analysis import pair

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair_vos.sp"
CASES = ROOT / "tests" / "cases"
WIDTH, NARROW, LENGTH = 240.0, 192.0, 1.0

# sigma at tt on pair_matched.spice, from signoff sim (seeds 1 to 40) and from pair.run over seeds 1 to 1000
SIGMA_SIGNOFF_MV = 0.4835
SIGMA_1000_MV = 0.684

PROBES = ("let gm1 = @n.x1.xm1.nsg13_hv_nmos[gm]", "let id1 = @n.x1.xm1.nsg13_hv_nmos[ids]", "print gm1 id1")


def offset(case, folder, probes=()):
    text = pair.deck(BENCH, CASES / f"pair_{case}.spice", pair.header("tt", 27), probes)
    return pair.run(text, folder)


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


def test_hand_sigma_against_samples(matched):
    hand = pair.pelgrom_sigma_mv(WIDTH, LENGTH, matched["gm1"] / matched["id1"])
    assert hand < 0.9
    assert SIGMA_1000_MV == pytest.approx(hand, rel=0.1)

    # a sigma of 40 samples lies within 0.66 to 1.34 of the true one in 99.8% of draws
    assert 0.66 * hand < SIGMA_SIGNOFF_MV < 1.34 * hand


def test_bench_leaves_models_to_signoff():
    assert not re.search(r"^\s*\.(lib|inc\w*|temp|param\s+vdd)\b", BENCH.read_text(), re.I | re.M)


def test_failed_run_raises(tmp_path):
    with pytest.raises(pair.BenchError):
        offset("garbled", tmp_path)
