import cmath
import math

import pytest

from opamp_standins import CASES, ROOT, meets, params
from pieplace.analysis import pair

PRINTED = {"loop": ("gain_db", "ugf_mhz", "pm_deg"),
           "trend": ("pm_1p_deg", "pm_2p_deg", "pm_5p_deg", "pm_rise_deg"),
           "trend_wide": ("pm_0p5_deg", "pm_1p_deg", "pm_2p_deg", "pm_5p_deg", "pm_10p_deg", "ugf_10p_mhz"),
           "offset": ("vos_mv",), "supply": ("idd_ma",), "swing": ("swing_vpp",)}
BENCHES = [name for name in PRINTED if name != "trend_wide"]

# loads, reference and gain floor as the benches set them
CLOAD = 2e-12
TREND_LOADS = (1, 2, 5)
REFERENCE_MA = 0.05
GAIN_FLOOR_DB = 54


def bench(name):
    return ROOT / "benches" / f"{name}.sp"


def run(name, case, folder):
    text = pair.deck(bench(name), CASES / f"opamp_{case}.spice", pair.header("tt", 27))
    return pair.run(text, folder, figure=PRINTED[name][-1])


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    done = {}

    def figures_of(name, case):
        if (name, case) not in done:
            done[name, case] = run(name, case, tmp_path_factory.mktemp(f"{name}_{case}"))
        return done[name, case]

    return figures_of


# loop gain by hand

def two_pole(p, cload, s):
    conductance = 1 / p["r0"] + 1 / p.get("rin", math.inf)
    capacitance = p["c0"] + cload + p.get("cin", 0)
    return p["gm"] / (1 + s * p["r1"] * p["c1"]) / (conductance + s * capacitance)


def buffered(p, cload, s):
    return p["gm"] * p["r0"] / (1 + s * p["r0"] * p["c0"]) / (1 + s * p["rout"] * (cload + p["cin"]))


def series(p, cload, s):
    outside = cload + p["cin"]
    node = 1 / (1 / p["r0"] + s * p["c0"] + 1 / (p["rs"] + 1 / (s * outside)))
    return p["gm"] / (1 + s * p["r1"] * p["c1"]) * node / (1 + s * p["rs"] * outside)


def loop_gain(case, cload):
    p = params(case)
    shape = buffered if "rout" in p else series if "rs" in p else two_pole
    return lambda frequency: shape(p, cload, 2j * math.pi * frequency)


def loop_hand(case, cload=CLOAD):
    gain = loop_gain(case, cload)
    low, high = 0.0, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(gain(10 ** middle)) > 1 else (low, middle)
    unity = 10 ** low

    # the bench takes its DC gain at its first point, 1 Hz
    return {"gain_db": 20 * math.log10(abs(gain(1.0))), "ugf_mhz": unity / 1e6,
            "pm_deg": 180 + math.degrees(cmath.phase(gain(unity)))}


def trend_hand(case):
    margins = {f"pm_{load}p_deg": loop_hand(case, load * 1e-12)["pm_deg"] for load in TREND_LOADS}
    return margins | {"pm_rise_deg": margins["pm_5p_deg"] - margins["pm_1p_deg"]}


def within(found, hand):
    return (found["gain_db"] == pytest.approx(hand["gain_db"], abs=0.01)
            and found["ugf_mhz"] == pytest.approx(hand["ugf_mhz"], rel=1e-3)
            and found["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.05))


# swing by hand

def swing_output(p, x):
    full = p["vup"] if x > 0 else p["vdown"]
    output = full * math.tanh(p["a"] * x / full)
    if "d" in p:
        output -= p["d"] * p["w"] * (math.tanh((x - p["x0"]) / p["w"]) + math.tanh(p["x0"] / p["w"]))
    return output


def swing_gain(p, x):
    full = p["vup"] if x > 0 else p["vdown"]
    gain = p["a"] / math.cosh(p["a"] * x / full) ** 2
    if "d" in p:
        gain -= p["d"] / math.cosh((x - p["x0"]) / p["w"]) ** 2
    return gain


def swing_edge(p, sign, step=1e-7):
    # x is the input less the offset, so an offset moves the sweep and leaves the figure alone
    floor = 10 ** (GAIN_FLOOR_DB / 20)
    x = 0.0
    while swing_gain(p, x + sign * step) >= floor:
        x += sign * step
    inside, outside = x, x + sign * step
    for _ in range(50):
        middle = (inside + outside) / 2
        inside, outside = (middle, outside) if swing_gain(p, middle) >= floor else (inside, middle)
    return swing_output(p, inside)


def swing_hand(case):
    p = params(case)
    return swing_edge(p, 1) - swing_edge(p, -1)


def tanh_swing(case):
    p = params(case)
    return (p["vup"] + p["vdown"]) * math.sqrt(1 - 10 ** (GAIN_FLOOR_DB / 20) / p["a"])


# loop

@pytest.mark.parametrize("case", ["loop", "loaded_input", "gain_past", "gain_short", "ugf_past", "ugf_short",
                                  "pm_past", "pm_short"])
def test_loop_matches_hand(figures, case):
    found, hand = figures("loop", case), loop_hand(case)
    assert within(found, hand), f"{found} against {hand}"


def test_loop_hand_catches_a_factor_of_two():
    hand = loop_hand("loop")
    assert not within(hand | {"ugf_mhz": hand["ugf_mhz"] * 2}, hand)
    assert not within(hand | {"gain_db": hand["gain_db"] + 20 * math.log10(2)}, hand)
    assert not within(hand | {"pm_deg": 180 - hand["pm_deg"]}, hand)


def test_loaded_input_reads_the_true_loop_gain(figures):
    p = params("loaded_input")
    # voltage injection alone reads gm R0 + R0/Rin at DC, 6 dB above the true loop gain here
    voltage_only = 20 * math.log10(p["gm"] * p["r0"] + p["r0"] / p["rin"])
    found = figures("loop", "loaded_input")["gain_db"]
    assert found == pytest.approx(loop_hand("loaded_input")["gain_db"], abs=0.01)
    assert voltage_only - found > 5


@pytest.mark.parametrize("case, figure, passes", [
    ("gain_past", "gain_db", True), ("gain_short", "gain_db", False),
    ("ugf_past", "ugf_mhz", True), ("ugf_short", "ugf_mhz", False),
    ("pm_past", "pm_deg", True), ("pm_short", "pm_deg", False)])
def test_loop_limits(figures, case, figure, passes):
    assert meets(f"loop.{figure}", loop_hand(case)[figure]) == passes
    assert meets(f"loop.{figure}", figures("loop", case)[figure]) == passes


@pytest.mark.parametrize("name", ["loop", "trend"])
def test_loop_without_unity_crossing_fails(tmp_path, name):
    assert abs(loop_gain("flat_loop", CLOAD)(1.0)) < 1
    with pytest.raises(pair.BenchError, match="out of interval"):
        run(name, "flat_loop", tmp_path)
    printed = dict(pair.VALUE.findall((tmp_path / "run.log").read_text()))
    assert not set(printed) & set(PRINTED[name])


@pytest.mark.parametrize("name", ["loop", "trend"])
def test_input_drawing_no_current_stops_the_bench(tmp_path, name):
    # with nothing on INN the current injection divides by zero, and ngspice stops rather than print
    with pytest.raises(pair.BenchError, match="out of range for divide"):
        run(name, "bare_input", tmp_path)


# trend

@pytest.mark.parametrize("case", ["loop", "trend_fall", "trend_rise_past", "trend_rise_short"])
def test_trend_matches_hand(figures, case):
    found, hand = figures("trend", case), trend_hand(case)
    for name, value in hand.items():
        assert found[name] == pytest.approx(value, abs=0.05), name


@pytest.mark.parametrize("load, name", [(0.5, "0p5"), (1, "1p"), (2, "2p"), (5, "5p"), (10, "10p")])
def test_wide_trend_matches_hand(figures, load, name):
    found, hand = figures("trend_wide", "loop"), loop_hand("loop", load * 1e-12)
    assert found[f"pm_{name}_deg"] == pytest.approx(hand["pm_deg"], abs=0.05)
    assert found[f"ugf_{name}_mhz"] == pytest.approx(hand["ugf_mhz"], rel=1e-3)


def test_trend_at_2_pf_agrees_with_loop(figures):
    assert figures("trend", "loop")["pm_2p_deg"] == pytest.approx(figures("loop", "loop")["pm_deg"], abs=1e-3)


@pytest.mark.parametrize("case, passes", [("loop", True), ("trend_fall", False), ("trend_rise_past", True),
                                          ("trend_rise_short", False)])
def test_pm_rise_limit(figures, case, passes):
    assert meets("trend.pm_rise_deg", trend_hand(case)["pm_rise_deg"]) == passes
    assert meets("trend.pm_rise_deg", figures("trend", case)["pm_rise_deg"]) == passes


# offset

@pytest.mark.parametrize("case", ["offset_plus", "offset_minus"])
def test_offset_sign_follows_the_output(figures, case):
    p = params(case)
    hand = 1e3 * p["vos"] * p["a"] / (1 + p["a"])
    found = figures("offset", case)["vos_mv"]
    assert (found > 0) == (p["vos"] > 0)
    assert found == pytest.approx(hand, rel=1e-4)


# supply

@pytest.mark.parametrize("case, passes", [("supply_past", False), ("supply_short", True)])
def test_supply_includes_the_reference(figures, case, passes):
    hand = 1e3 * params(case)["idd"] + REFERENCE_MA
    found = figures("supply", case)["idd_ma"]
    assert found == pytest.approx(hand, abs=1e-4)
    assert meets("supply.idd_ma", hand) == passes
    assert meets("supply.idd_ma", found) == passes


# swing

def test_swing_walk_against_closed_form():
    assert swing_hand("swing_up") == pytest.approx(tanh_swing("swing_up"), rel=1e-6)


@pytest.mark.parametrize("case", ["swing_up", "swing_down", "swing_offset"])
def test_swing_matches_hand(figures, case):
    assert figures("swing", case)["swing_vpp"] == pytest.approx(swing_hand(case), abs=5e-4)


@pytest.mark.parametrize("case", ["swing_dip_high", "swing_dip_low"])
def test_swing_ends_at_a_gain_dip(figures, case):
    found = figures("swing", case)["swing_vpp"]
    assert found == pytest.approx(swing_hand(case), abs=5e-4)
    assert found < tanh_swing(case) - 0.2


@pytest.mark.parametrize("case, passes", [("swing_past", True), ("swing_short", False)])
def test_swing_limit(figures, case, passes):
    found = figures("swing", case)["swing_vpp"]
    assert found == pytest.approx(swing_hand(case), abs=5e-4)
    assert meets("swing.swing_vpp", swing_hand(case)) == passes
    assert meets("swing.swing_vpp", found) == passes


def test_swing_below_the_gain_floor_fails(tmp_path):
    assert swing_gain(params("swing_low_gain"), 0) < 10 ** (GAIN_FLOOR_DB / 20)
    with pytest.raises(pair.BenchError, match="out of interval"):
        run("swing", "swing_low_gain", tmp_path)


def test_swing_dip_at_mid_supply_is_below_the_floor():
    assert swing_gain(params("swing_dip_mid"), 0) < 10 ** (GAIN_FLOOR_DB / 20)


def test_swing_with_a_dip_at_mid_supply_reads_zero(figures):
    found = figures("swing", "swing_dip_mid")["swing_vpp"]
    assert found == 0
    assert not meets("swing.swing_vpp", found)


# bad input

@pytest.mark.parametrize("name", BENCHES)
def test_garbled_netlist_fails(tmp_path, name):
    with pytest.raises(pair.BenchError, match="not enough parameters"):
        run(name, "garbled", tmp_path)


@pytest.mark.parametrize("name", BENCHES)
def test_missing_netlist_fails(tmp_path, name):
    with pytest.raises(pair.BenchError, match="opamp_absent.spice: the cell netlist can't be read"):
        run(name, "absent", tmp_path)


OPEN_MISS = pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                              reason="op on a singular matrix falls back to a transient op, and the figure is printed")
OPEN_MISSES = {("open", "offset"), ("open", "supply"),
               ("coupled", "loop"), ("coupled", "trend"), ("coupled", "offset"), ("coupled", "supply")}


@pytest.mark.parametrize("case, name", [
    pytest.param(case, name, marks=[OPEN_MISS] if (case, name) in OPEN_MISSES else [])
    for case in ("open", "coupled") for name in BENCHES])
def test_output_open_at_dc_fails(tmp_path, case, name):
    with pytest.raises(pair.BenchError):
        run(name, case, tmp_path)
