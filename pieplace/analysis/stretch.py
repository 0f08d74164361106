import math
import shutil
from pathlib import Path

from pieplace.analysis import hand
from pieplace.analysis.hand import ROOT, read_log, within

BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3

FIGURES = {"stretch_op": ("cl", "tk", "gm1", "gm3", "gm10", "id9", "id10", "id11"),
           "slew": ("sr_rise_v_us", "sr_fall_v_us", "sr_v_us"),
           "noise": ("vn_1mhz_nv",),
           "cmrr": ("cmrr_db",),
           "psrr": ("psrr_vdd_db", "psrr_vss_db"),
           "openloop": ("a_dm_db", "a_cm_db", "a_vdd_db", "a_vss_db")}

# hand against simulation, either way round
# OUT's own load (near 0.27 pF) and, on the fall, the tail node, which follows OUT down and takes part of I9, put
# the edges 1.08x and 1.23x under the hand figure at tt.
SLEW_FACTOR = 1.3
# flicker noise and the model's excess channel noise put the density 1.30x over the thermal sum at tt
NOISE_FACTOR = 1.4
# the follower divides by 1 + A where the open-loop gains divide by A, which is below 0.01 dB at A > 1000
REJECTION_DB = 1.0

SLEW = FIGURES["slew"]
NOISE = FIGURES["noise"]
REJECTION = FIGURES["cmrr"] + FIGURES["psrr"]


def slew_currents(op):
    """Current into CL with the pair fully switched. On the rise M1 takes the tail, M8 passes all of I11 and the mirror
    pulls back what M1 leaves of I10. On the fall M2 takes the tail and the mirror pulls all of I10."""
    tail, left, right = op["id9"], op["id10"], op["id11"]
    return {"rise": right - max(0.0, left - tail), "fall": left - max(0.0, right - tail)}


def slew_hand(op):
    currents = slew_currents(op)
    rise = currents["rise"] / op["cl"] / 1e6
    fall = currents["fall"] / op["cl"] / 1e6
    return {"sr_rise_v_us": rise, "sr_fall_v_us": fall, "sr_v_us": min(rise, fall)}


def noise_hand(op):
    """Thermal channel noise of the pair, the sources M10 and M11 and the mirror M3 and M4, referred to the input."""
    gm1 = op["gm1"]
    density = 2 * 4 * BOLTZMANN * op["tk"] * GAMMA / gm1 * (1 + op["gm10"] / gm1 + op["gm3"] / gm1)
    return {"vn_1mhz_nv": 1e9 * math.sqrt(density)}


def rejection_hand(openloop):
    gain = openloop["a_dm_db"]
    return {"cmrr_db": gain - openloop["a_cm_db"], "psrr_vdd_db": gain - openloop["a_vdd_db"],
            "psrr_vss_db": gain - openloop["a_vss_db"]}


def within_db(hand_db, simulated_db, window=REJECTION_DB):
    return abs(hand_db - simulated_db) <= window


def compare(figures):
    """Each stretch figure as (hand, simulated, within its factor or window), from the figures of every bench."""
    rows = {}
    for name, value in slew_hand(figures).items():
        rows[name] = (value, figures[name], within(value, figures[name], SLEW_FACTOR))
    for name, value in noise_hand(figures).items():
        rows[name] = (value, figures[name], within(value, figures[name], NOISE_FACTOR))
    for name, value in rejection_hand(figures).items():
        rows[name] = (value, figures[name], within_db(value, figures[name]))
    return rows


def misses(figures):
    return [name for name, (_, _, inside) in compare(figures).items() if not inside]


def run_log(bench, corner="tt", root=ROOT):
    return hand.run_log(corner, root, bench)


def run_bench(bench, corner="tt", root=ROOT, keep=None):
    """One bench at one corner on the schematic, through signoff, and the figures of its run log. The log is copied
    into the folder keep where one is given, because the next signoff sim of the bench empties its folder."""
    figures = hand.run_corner(corner, root, FIGURES[bench], bench)
    if keep is not None:
        shutil.copy(run_log(bench, corner, root), Path(keep, f"{bench}.{corner}.log"))
    return figures
