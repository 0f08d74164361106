import shutil

import pytest

from pieplace.analysis import hand, trend

BASE = {"pm_0p5_deg": 45.8, "pm_1p_deg": 54.6, "pm_2p_deg": 65.3, "pm_5p_deg": 77.6, "pm_10p_deg": 83.4,
        "ugf_0p5_mhz": 176.9, "ugf_1p_mhz": 129.1, "ugf_2p_mhz": 83.8, "ugf_5p_mhz": 40.1, "ugf_10p_mhz": 21.2}


def shifted(margin_2p):
    return dict(BASE, pm_2p_deg=margin_2p)


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    kept = tmp_path_factory.mktemp("trend")
    figures = {}
    for bench, names in ((trend.BENCH, trend.NAMES), ("trend", ("pm_1p_deg", "pm_2p_deg", "pm_5p_deg"))):
        figures[bench] = hand.run_corner("tt", names=names, bench=bench)
        shutil.copy(hand.run_log("tt", bench=bench), kept / f"{bench}.log")
    return figures


# names

@pytest.mark.parametrize("load, name", [(0.5, "pm_0p5_deg"), (1, "pm_1p_deg"), (10, "pm_10p_deg")])
def test_margin_names_follow_the_benches(load, name):
    assert trend.margin_name(load) == name


# worst corner

@pytest.mark.parametrize("first, second, worst", [(64.7, 65.3, "ff_cold"), (65.3, 64.7, "tt")])
def test_worst_corner_in_both_orders(first, second, worst):
    assert trend.worst_corner({"ff_cold": shifted(first), "tt": shifted(second)}) == worst


def test_worst_corner_tie_takes_the_first():
    assert trend.worst_corner({"ss_hot": shifted(65.0), "tt": shifted(65.0)}) == "ss_hot"


def test_worst_corner_of_nothing_fails():
    with pytest.raises(trend.TrendError):
        trend.worst_corner({})


# rise with load

def test_rising_margin_passes():
    assert trend.not_rising(BASE) == []


@pytest.mark.parametrize("margin_5p, falls", [(65.3, [2]), (65.2, [2]), (65.4, [])])
def test_margin_that_stops_rising_is_named(margin_5p, falls):
    assert trend.not_rising(dict(BASE, pm_5p_deg=margin_5p)) == falls


# table and plot

def test_table_sets_the_paper_beside_the_corners():
    text = trend.table({"tt": BASE, "ff_cold": shifted(64.7)}, ["tt", "ff_cold"])
    assert "     - 65.3, 83.8\n     - 64.7, 83.8\n     - 76, 170\n" in text
    assert "   * - 0.5\n     - 45.8, 176.9\n     - 45.8, 176.9\n     -\n" in text


def test_plot_is_written(tmp_path):
    path = trend.plot({"tt": BASE}, ["tt"], tmp_path / "study" / "trend.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# bad logs

def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(f"{name} = {value}" for name, value in BASE.items() if name != "pm_10p_deg") + "\n")
    with pytest.raises(hand.HandError, match="pm_10p_deg: not printed"):
        hand.read_log(log, trend.NAMES)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(f"{name} = {value}" for name, value in BASE.items()).replace("65.3", "6x5.3") + "\n")
    with pytest.raises(hand.HandError, match="pm_2p_deg: garbled line"):
        hand.read_log(log, trend.NAMES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(hand.HandError, match="can't be read"):
        hand.read_log(tmp_path / "run.log", trend.NAMES)


# against the binding trend bench, a second simulation of the same loops

@pytest.mark.parametrize("load", [1, 2, 5])
def test_wide_trend_agrees_with_the_trend_bench(benches, load):
    name = trend.margin_name(load)
    assert benches[trend.BENCH][name] == pytest.approx(benches["trend"][name], abs=0.01)


def test_schematic_margin_rises_with_load(benches):
    assert trend.not_rising(benches[trend.BENCH]) == []
