import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..analysis import loop, printed
from ..analysis.hand import phase_off
from ..errors import PlacedError

FIGURES = ("ugf_mhz", "pm_deg", "phase_low_deg", "step_error_mv")
REFERENCE = ("ugf_mhz", "pm_deg")

# the follower against the loop bench on the same netlist
UGF_SHARE = 0.01
PM_DEG = 1.0
PHASE_DEG = 1.0
STEP_MV = 1.0

# the loop bench's first point, where its low-frequency phase is read
LOW_HZ = 1.0


class FollowerError(PlacedError):
    """A run log or raw file that can't be used, with the file and the reason."""


@dataclass(frozen=True)
class Check:
    name: str
    follower: float
    reference: float
    window: str
    passed: bool

    def line(self):
        found = "not printed" if self.follower is None else f"{self.follower:.6g}"
        return (f"{self.name}: follower {found}, reference {self.reference:.6g}, {self.window}: "
                f"{'pass' if self.passed else 'FAIL'}")


def read_printed(path, names=FIGURES, required=()):
    """The follower's figures, each printed once at most; one never printed is left out unless it is required."""
    try:
        return printed.read(path, names, required)
    except printed.PrintedError as error:
        raise FollowerError(error.where, error.reason) from None


def low_frequency_phase(raw, vector="loop_gain"):
    """Phase in degrees of the loop gain at the raw file's first point, which must be at LOW_HZ."""
    try:
        frequency, gain = loop.read(raw, vector)
    except loop.LoopError as error:
        raise FollowerError(error.where, error.reason) from None
    if frequency.size == 0 or not np.isfinite(gain[0]):
        raise FollowerError(raw, f"{vector} has no finite first point")
    if not math.isclose(frequency[0], LOW_HZ, rel_tol=1e-6):
        raise FollowerError(raw, f"the first point is at {frequency[0]:g} Hz, not {LOW_HZ:g} Hz")
    return math.degrees(np.angle(gain[0]))


def reference(run_log, raw):
    """The loop bench's figures from its run log and raw file."""
    figures = read_printed(run_log, REFERENCE, required=REFERENCE)
    figures["phase_low_deg"] = low_frequency_phase(raw)
    return figures


def compare(follower, reference):
    """Each check of the follower's figures against the loop bench's, in a fixed order. A figure that the follower
    did not print fails its checks."""
    ugf, pm, phase, step = (follower.get(name) for name in FIGURES)
    missing = {name for name in FIGURES if follower.get(name) is None}
    checks = [
        ("ugf_mhz", ugf, reference["ugf_mhz"], f"within {UGF_SHARE:.0%}",
         lambda: abs(ugf - reference["ugf_mhz"]) <= UGF_SHARE * reference["ugf_mhz"]),
        ("pm_deg", pm, reference["pm_deg"], f"within {PM_DEG:g} deg", lambda: abs(pm - reference["pm_deg"]) <= PM_DEG),
        ("phase_low_deg", phase, reference["phase_low_deg"], f"within {PHASE_DEG:g} deg",
         lambda: phase_off(phase, reference["phase_low_deg"]) <= PHASE_DEG),
        # negative feedback reads T = A, so the loop gain starts at 0 deg
        ("phase_low_deg", phase, 0.0, f"negative feedback, within {PHASE_DEG:g} deg of 0",
         lambda: phase_off(phase, 0.0) <= PHASE_DEG),
        ("step_error_mv", step, 0.0, f"within {STEP_MV:g} mV", lambda: abs(step) <= STEP_MV),
    ]
    return [Check(name, value, target, window, name not in missing and test())
            for name, value, target, window, test in checks]


def misses(checks):
    return [check.name for check in checks if not check.passed]
