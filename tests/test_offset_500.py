import importlib.util
import math
from pathlib import Path

import pytest

from pieplace.analysis import offset

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SAMPLES = CASES / "offset_samples.csv"
DEVICES = ROOT / "build" / "spice" / "opamp.spice"

# 500 samples of the schematic at tt from make offset-500 on commit 6d09621
EARLIER_TT_SIGMA_MV = 0.989


def write(tmp_path, text, name="samples.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


# sigma and mean

def test_sigma_and_mean_of_a_small_file():
    # -2.3, -2.3, -0.3, 1.7, 1.7: mean -0.3, deviations -2, -2, 0, 2, 2, so sigma = sqrt(16 / 4) = 2
    mean, sigma = offset.summary(offset.read_samples(SAMPLES, 5))
    assert mean == pytest.approx(-0.3)
    assert sigma == pytest.approx(2.0)


@pytest.mark.parametrize("hand, inside", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_twenty_percent_either_way(hand, inside):
    assert offset.within(hand, 1.0) == inside


# values files that can't be used

def test_missing_file_names_it(tmp_path):
    with pytest.raises(offset.OffsetError, match=r"none\.csv: can't be read"):
        offset.read_samples(tmp_path / "none.csv", 5)


@pytest.mark.parametrize("text, reason", [
    ("", "is empty"),
    ("sample,seed,vos_mv\n", "holds no samples"),
    ("sample,vos_mv\n1,0.5\n", "line 1: header"),
    ("sample,seed,vos_mv\n1,1,0.5\n2,2,abc\n", "line 3: garbled row"),
    ("sample,seed,vos_mv\n1,1,0.5\n2,2\n", "line 3: garbled row"),
    ("sample,seed,vos_mv\n1,1,0.5\n2,2,nan\n", "line 3: nan is not a finite number"),
])
def test_unusable_file_names_file_and_reason(tmp_path, text, reason):
    path = write(tmp_path, text)
    with pytest.raises(offset.OffsetError, match=rf"{path.name}: {reason}"):
        offset.read_samples(path, 2)


def test_fewer_samples_than_asked_fail():
    with pytest.raises(offset.OffsetError, match="holds 5 samples, 6 were asked for"):
        offset.read_samples(SAMPLES, 6)


# per-sample file from a copied signoff folder

def signoff_run(tmp_path, signoff_sigma, count=3):
    run = tmp_path / "run"
    for sample, value in enumerate(["1.0e-01", "-2.0e-01", "4.0e-01"], 1):
        folder = run / "offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run at tt\n.option seed={sample} \n")
        (folder / "run.log").write_text(f"No. of Data Rows : 1\nvos_mv = {value}\n")
    (run / "values.csv").write_text("row,where,value,unit,netlist\n"
                                    f'offset_sigma,"tt, sigma of {count} samples",{signoff_sigma},mV,schematic\n')
    return run


def test_collect_agrees_with_signoff(tmp_path):
    # 0.1, -0.2, 0.4: mean 0.1, deviations 0, -0.3, 0.3, so sigma = sqrt(0.18 / 2) = 0.3
    table = offset.collect(signoff_run(tmp_path, 0.3), "tt", 3)
    assert offset.summary(offset.read_samples(table, 3)) == pytest.approx((0.1, 0.3))


@pytest.mark.parametrize("signoff_sigma, count, samples", [(0.31, 3, 3), (0.3, 4, 4)])
def test_collect_disagreeing_with_signoff_fails(tmp_path, signoff_sigma, count, samples):
    with pytest.raises(offset.OffsetError, match="samples.csv"):
        offset.collect(signoff_run(tmp_path, signoff_sigma, count), "tt", samples)


# hand estimate

def test_device_sizes_from_the_netlist(tmp_path):
    assert offset.device("pair_nmos", "M1", DEVICES) == ("hv_nmos", 156.0, 1.25)
    assert offset.device("p_stack", "M10", DEVICES) == ("hv_pmos", 100.0, 2.0)
    with pytest.raises(offset.OffsetError, match=r"opamp\.spice: no device M9 in a cell n_stack"):
        offset.device("n_stack", "M9", DEVICES)
    with pytest.raises(offset.OffsetError, match=r"absent\.spice: can't be read"):
        offset.device("pair_nmos", "M1", tmp_path / "absent.spice")


def test_hand_estimate_against_a_hand_calculation():
    point = {"gm1": 1.0e-3, "id1": 100e-6, "gds1": 5e-6, "gm10": 0.5e-3, "id10": 50e-6, "gds10": 15e-6,
             "gm3": 0.4e-3, "id3": 40e-6, "gds3": 10e-6, "gm7": 1.2e-3, "id7": 120e-6, "gm5": 1.5e-3, "id5": 150e-6}

    # Every device sits at gm/Id = 10 /V, so the beta term in mV reads as the relative beta sigma in %.
    # kit: Avt 7 mV um (NMOS) and 4.5 mV um (PMOS), Abeta 0.5 and 0.4 % um, dL = dW = 3 nm, i.e. 0.3 % um
    pair = math.sqrt(2) * math.hypot(7 / math.sqrt(156 * 1.25), math.hypot(0.5 / math.sqrt(195), 0.3 / 1.25, 0.3 / 156))
    sources = math.sqrt(2) * math.hypot(4.5 / math.sqrt(200), math.hypot(0.4 / math.sqrt(200), 0.3 / 2, 0.3 / 100))
    mirror = math.sqrt(2) * math.hypot(7 / math.sqrt(80), math.hypot(0.5 / math.sqrt(80), 0.3 / 2.5, 0.3 / 32))
    assert (pair, sources, mirror) == pytest.approx((0.78761, 0.49912, 1.12259), abs=1e-5)

    # sqrt(0.78761^2 + (0.5 x 0.49912)^2 + (0.4 x 1.12259)^2)
    figures = offset.estimate(point, DEVICES)
    assert figures["sigma_mv"] == pytest.approx(0.94035, abs=1e-5)
    assert figures["terms_mv"] == pytest.approx({"pair": 0.78761, "sources": 0.24956, "mirror": 0.44904}, abs=1e-5)

    # cascodes: 64 by 0.4 PMOS at 1.64911 mV behind gds10 + gds1 = 20 uS, 86.4 by 0.5 NMOS at 1.73208 mV behind 10 uS
    assert figures["cascodes_mv"] == pytest.approx(math.hypot(0.02 * 1.64911, 0.01 * 1.73208), abs=1e-5)


def test_hand_estimate_at_tt_near_earlier_samples():
    figures = offset.estimate(offset.run_point("tt"))
    assert offset.within(figures["sigma_mv"], EARLIER_TT_SIGMA_MV), figures
    assert figures["cascode_share"] < 0.01, figures


# the 40-sample sigma against the scatter of a 40-sample estimate, about +-22% of the 500-sample sigma

def load_report():
    spec = importlib.util.spec_from_file_location("opamp_offset", ROOT / "doc" / "opamp_offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("tt, ss_hot, apart", [
    (0.79, 0.80, []), (0.77, 0.80, ["tt"]), (0.80, 0.77, ["ss_hot"]),
    (1.21, 1.0, []), (1.23, 1.0, ["tt"]), (1.0, 1.23, ["ss_hot"]),
])
def test_forty_samples_outside_their_scatter_are_named(tt, ss_hot, apart):
    report = load_report()
    runs = {"tt": {40: {"sigma": tt}, 500: {"sigma": 1.0}}, "ss_hot": {40: {"sigma": ss_hot}, 500: {"sigma": 1.0}}}
    assert report.outside_scatter(runs) == apart
