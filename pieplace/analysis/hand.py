import math
import subprocess
from pathlib import Path

from . import printed

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/opamp.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# hand against .ac, either way round, and 1.2x at tt
FACTORS = {"gain": 1.4, "pole_hz": 1.4, "ugf_hz": 1.3}
TT_FACTOR = 1.2
PHASE_WINDOW_DEG = 10

POINT = ("cl", "gm1", "gds2", "gds4", "gm6", "gmb6", "gds6", "gm8", "gmb8", "gds8", "gds11")
SENSE = ("phase_inp_deg", "phase_inn_deg")
AC = ("gain_db", "pole_hz", "ugf_hz") + SENSE
NAMES = POINT + AC


class HandError(RuntimeError):
    pass


def read_log(path, names=NAMES):
    try:
        return printed.read(path, names)
    except printed.PrintedError as error:
        raise HandError(str(error)) from None


def estimate(figures):
    """R0 = 1/(gd3/(gm6 rd6) + (gd2 + gd11)/(gm8 rd8)), the gain gm1 R0, the pole 1/(2 pi R0 CL) and the unity-gain
    frequency gm1/(2 pi CL), from Fig. 4 of "A High Frequency Op-amp for High Speed Signal Processing"."""
    # gm + gmb for the cascodes, whose sources sit above their bulk. With gm alone the gain read 1.3x low at tt.
    gm6 = figures["gm6"] + figures["gmb6"]
    gm8 = figures["gm8"] + figures["gmb8"]

    # gd3 is read from M4, its match on the output side, beside the output cascodes M6 and M8
    gd3 = figures["gds4"]
    lower = gd3 * figures["gds6"] / gm6
    upper = (figures["gds2"] + figures["gds11"]) * figures["gds8"] / gm8
    r0 = 1 / (lower + upper)

    gm1 = figures["gm1"]
    cl = figures["cl"]
    return {"r0_ohm": r0, "gain": gm1 * r0,
            "pole_hz": 1 / (2 * math.pi * r0 * cl), "ugf_hz": gm1 / (2 * math.pi * cl)}


def simulated(figures):
    return {"gain": 10 ** (figures["gain_db"] / 20), "pole_hz": figures["pole_hz"], "ugf_hz": figures["ugf_hz"]}


def within(hand, ac, factor):
    if hand <= 0 or ac <= 0:
        return False
    return 1 / factor <= hand / ac <= factor


def compare(figures, factors=None):
    """Each figure as (hand, ac, within its factor). One factor for all, or FACTORS."""
    hand = estimate(figures)
    ac = simulated(figures)
    limits = FACTORS if factors is None else factors
    if not isinstance(limits, dict):
        limits = dict.fromkeys(FACTORS, limits)
    return {name: (hand[name], ac[name], within(hand[name], ac[name], limits[name])) for name in FACTORS}


def misses(figures, factors=None):
    return [name for name, (_, _, inside) in compare(figures, factors).items() if not inside]


def phase_off(measured_deg, target_deg):
    return abs((measured_deg - target_deg + 180) % 360 - 180)


def sense_misses(figures, window=PHASE_WINDOW_DEG):
    """INP to OUT must sit near 0 deg and INN to OUT near 180 deg at low frequency."""
    wrong = []
    if phase_off(figures["phase_inp_deg"], 0) > window:
        wrong.append("phase_inp_deg")
    if phase_off(figures["phase_inn_deg"], 180) > window:
        wrong.append("phase_inn_deg")
    return wrong


def run_log(corner, root=ROOT, bench="hand"):
    return Path(root, "build", "signoff", f"opamp.sim.{bench}", "spec", bench, corner, "run.log")


def run_corner(corner, root=ROOT, names=NAMES, bench="hand"):
    """A bench of the op-amp (the hand bench unless named) at one corner on the schematic, through signoff,
    and the figures of its run log."""
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner]
    shown = " ".join(command)
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise HandError(f"{shown}: can't be started in {root} ({error.strerror})") from None
    if done.returncode != 0:
        output = (done.stdout + done.stderr).strip().splitlines()
        raise HandError(f"{shown} failed in {root} with exit code {done.returncode}: "
                        + (output[0] if output else "no output"))

    log = run_log(corner, root, bench)
    if not log.is_file():
        raise HandError(f"{log}: signoff left no run log")
    return read_log(log, names)
