import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

import xschem_batch
from opamp_standins import CASES, params
from pieplace.analysis import pair
from pieplace.views import follower

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
SCHEMATIC = ROOT / "tests" / "cases" / "follower.sch"
PATCH = ROOT / "tests" / "faults" / "symbol_swapped_inputs.patch"
BUILT = ROOT / "build" / "xschem"
SPICE = ROOT / "build" / "spice"
CONFIG = "signoff/opamp.toml"
LOOP = ROOT / "benches" / "loop.sp"

BENCH_LINE = next(line for line in LOOP.read_text().splitlines() if line.startswith("XDUT "))
SWAPPED_LINE = "XDUT VDD VSS INN INP OUT IREF opamp"

REFERENCE = {"ugf_mhz": 80.0, "pm_deg": 65.0, "phase_low_deg": 0.0}
FOLLOWER = {"ugf_mhz": 80.0, "pm_deg": 65.0, "phase_low_deg": 0.0, "step_error_mv": 0.0}


# the comparison, at each window

@pytest.mark.parametrize("name, value, passes", [
    ("ugf_mhz", 80.0 * 1.0099, True), ("ugf_mhz", 80.0 * 1.0101, False),
    ("ugf_mhz", 80.0 * 0.9901, True), ("ugf_mhz", 80.0 * 0.9899, False),
    ("pm_deg", 65.99, True), ("pm_deg", 66.01, False), ("pm_deg", 64.01, True), ("pm_deg", 63.99, False),
    ("phase_low_deg", 0.99, True), ("phase_low_deg", 1.01, False),
    ("phase_low_deg", -0.99, True), ("phase_low_deg", -1.01, False),
    ("step_error_mv", 0.99, True), ("step_error_mv", 1.01, False),
    ("step_error_mv", -0.99, True), ("step_error_mv", -1.01, False),
])
def test_each_window_just_inside_and_just_past(name, value, passes):
    missed = follower.misses(follower.compare(FOLLOWER | {name: value}, REFERENCE))
    assert missed == ([] if passes else [name] * (2 if name == "phase_low_deg" else 1))


def test_equal_phases_away_from_negative_feedback_fail():
    checks = follower.compare(FOLLOWER | {"phase_low_deg": 1.5}, REFERENCE | {"phase_low_deg": 1.5})
    assert [check.window for check in checks if not check.passed] == ["negative feedback, within 1 deg of 0"]


def test_phase_compared_across_the_wrap():
    checks = follower.compare(FOLLOWER | {"phase_low_deg": 179.6}, REFERENCE | {"phase_low_deg": -179.8})
    assert [check.window for check in checks if not check.passed] == ["negative feedback, within 1 deg of 0"]


def test_loop_probe_reading_minus_t_fails_on_phase_alone():
    # -T has the magnitude and crossing of T, so only the phase can tell them apart here
    checks = follower.compare(FOLLOWER | {"phase_low_deg": 180.0}, REFERENCE)
    assert follower.misses(checks) == ["phase_low_deg", "phase_low_deg"]


def test_figure_not_printed_fails():
    checks = follower.compare({name: value for name, value in FOLLOWER.items() if name != "step_error_mv"}, REFERENCE)
    assert follower.misses(checks) == ["step_error_mv"]
    assert checks[-1].line() == "step_error_mv: follower not printed, reference 0, within 1 mV: FAIL"


# run logs

def write_log(path, lines):
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + "\n".join(lines) + "\n")
    return path


def test_printed_figures_are_read(tmp_path):
    path = write_log(tmp_path / "run.log", ["f_unity             =  8.610501e+07", "ugf_mhz = 8.6105010000e+01",
                                            "pm_deg = 6.6616200000e+01"])
    assert follower.read_printed(path) == {"ugf_mhz": 86.10501, "pm_deg": 66.6162}


@pytest.mark.parametrize("lines, reason", [
    (["ugf_mhz = 86.1", "ugf_mhz = 86.2"], "ugf_mhz: printed more than once (lines 2, 3)"),
    (["pm_deg = 6.6e+01x"], "pm_deg: garbled line 'pm_deg = 6.6e+01x'"),
    (["pm_deg = "], "pm_deg: garbled line 'pm_deg ='"),
    (["step_error_mv = nan"], "step_error_mv: nan is not a finite number"),
])
def test_bad_log_line_is_refused(tmp_path, lines, reason):
    path = write_log(tmp_path / "run.log", lines)
    with pytest.raises(follower.FollowerError) as caught:
        follower.read_printed(path)
    assert caught.value.reason == reason


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(follower.FollowerError, match="the run log can't be read"):
        follower.read_printed(tmp_path / "run.log")


def test_required_figure_not_printed_is_refused(tmp_path):
    path = write_log(tmp_path / "run.log", ["ugf_mhz = 86.1"])
    with pytest.raises(follower.FollowerError, match="pm_deg: not printed"):
        follower.read_printed(path, follower.REFERENCE, required=follower.REFERENCE)


# the loop bench's raw file

def write_raw(path, gain, frequency, name="loop_gain"):
    # complex data written point by point, as test_loop_raw writes it
    raw = RawWrite(plot_name="AC Analysis", fastacces=False)
    raw.add_trace(Trace("frequency", np.asarray(frequency, dtype=complex), numerical_type="complex"))
    raw.add_trace(Trace(name, np.asarray(gain, dtype=complex), numerical_type="complex"))
    raw.save(path)
    return path


FREQUENCY = np.logspace(0, 10, 501)


@pytest.mark.parametrize("sign, expected", [(1, -math.degrees(math.atan(1 / 300))),
                                            (-1, 180 - math.degrees(math.atan(1 / 300)))])
def test_low_frequency_phase_of_the_raw_file(tmp_path, sign, expected):
    path = write_raw(tmp_path / "loop.raw", sign * 4000 / (1 + 1j * FREQUENCY / 300), FREQUENCY)
    assert follower.low_frequency_phase(path) == pytest.approx(expected, abs=1e-6)


def test_raw_file_starting_elsewhere_is_refused(tmp_path):
    path = write_raw(tmp_path / "loop.raw", 4000 / (1 + 1j * FREQUENCY / 300), FREQUENCY * 10)
    with pytest.raises(follower.FollowerError, match="the first point is at 10 Hz, not 1 Hz"):
        follower.low_frequency_phase(path)


def test_raw_file_without_loop_gain_is_refused(tmp_path):
    path = write_raw(tmp_path / "loop.raw", np.ones(FREQUENCY.size), FREQUENCY, name="tv")
    with pytest.raises(follower.FollowerError, match="has no loop_gain vector"):
        follower.low_frequency_phase(path)


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(follower.FollowerError, match="no such file"):
        follower.low_frequency_phase(tmp_path / "loop.raw")


# the schematic's own figures on single-pole stand-ins, run by ngspice alone because signoff would simulate the
# configured op-amp in place of a stand-in

CLOAD = 2e-12
STEP_V = 10e-3
SETTLE_S = 100e-9


def single_pole_hand(case):
    # INN's capacitance stands beside CL, because the probe's voltage source ties INN to OUT
    p = params(case)
    gain = p["gm"] * p["r0"]
    pole = 1 / (2 * math.pi * p["r0"] * (CLOAD + p["cin"]))
    unity = pole * math.sqrt(gain ** 2 - 1)
    tau = p["r0"] * (CLOAD + p["cin"]) / (1 + gain)
    error = -STEP_V * (1 / (1 + gain) + gain / (1 + gain) * math.exp(-SETTLE_S / tau))
    return {"ugf_mhz": unity / 1e6, "pm_deg": 180 - math.degrees(math.atan(unity / pole)),
            "phase_low_deg": -math.degrees(math.atan(1 / pole)), "step_error_mv": error * 1e3}


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    assert (BUILT / "opamp.sym").is_file(), f"{BUILT / 'opamp.sym'} is missing (make views writes it)"
    folder = tmp_path_factory.mktemp("netlisted")
    text, _ = xschem_batch.netlist(SCHEMATIC, [BUILT], folder, "follower.spice")
    return text


@pytest.mark.parametrize("case, settles", [("step_settled", True), ("step_unsettled", False)])
def test_schematic_figures_on_a_single_pole_stand_in(netlisted, tmp_path, case, settles):
    include = f".include {(SPICE / 'opamp.spice').resolve()}"
    assert netlisted.splitlines().count(include) == 1, f"no {include} in the netlist\n{netlisted}"
    bench = tmp_path / "follower.spice"
    bench.write_text(netlisted.replace(include + "\n", ""))
    figures = pair.run(pair.deck(bench, CASES / f"opamp_{case}.spice", pair.header()), tmp_path / "run",
                       figure="step_error_mv")

    hand = single_pole_hand(case)
    assert figures["ugf_mhz"] == pytest.approx(hand["ugf_mhz"], rel=0.002)
    assert figures["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.05)
    assert figures["phase_low_deg"] == pytest.approx(hand["phase_low_deg"], abs=0.001)
    assert figures["step_error_mv"] == pytest.approx(hand["step_error_mv"], rel=0.01)
    step = follower.compare(figures, hand)[-1]
    assert step.passed == settles, step.line()


# the follower drawn in xschem against the loop bench, at tt on the schematic

def signoff_sim(bench, folder, *defines):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on the PATH, so no bench can run"
    command = [signoff, "sim", CONFIG, bench, "--schematic", "--corner", "tt", "--out", str(folder), "-j", "1"]
    command += [word for define in defines for word in ("-D", define)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    return done, folder / "spec" / bench / "tt"


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    assert (SPICE / "opamp.spice").is_file(), "build/spice/opamp.spice is missing (make views writes it)"
    done, run = signoff_sim("loop", tmp_path_factory.mktemp("loop"))
    assert done.returncode == 0, done.stdout + done.stderr
    return follower.reference(run / "run.log", run / "loop.raw")


def follower_run(library, folder):
    """The follower netlisted by xschem on the symbols of library, then run by signoff as a plain deck. signoff drops
    the deck's own .include of the op-amp and gives it the same schematic as the loop bench, so ngspice warns that
    the cells of that .include are defined twice and keeps the first."""
    text, _ = xschem_batch.netlist(SCHEMATIC, [library], folder, "follower.spice")
    lines = [line for line in text.splitlines() if line.startswith("XDUT ")]
    assert len(lines) == 1, f"the netlist places XDUT {len(lines)} times\n{text}"
    done, run = signoff_sim("follower", folder / "signoff", f"follower={folder / 'follower.spice'}")
    return lines[0], done, run / "run.log"


def test_follower_agrees_with_the_loop_bench(reference, tmp_path):
    assert (BUILT / "opamp.sym").is_file(), f"{BUILT / 'opamp.sym'} is missing (make views writes it)"
    line, done, log = follower_run(BUILT, tmp_path)
    assert line == BENCH_LINE
    assert done.returncode == 0, done.stdout + done.stderr

    checks = follower.compare(follower.read_printed(log), reference)
    report = "\n".join(check.line() for check in checks)
    print(report)
    assert not follower.misses(checks), report


def test_swapped_inputs_fail_the_follower(reference, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "pieplace", copy / "pieplace", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", copy / "cells")
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    library = tmp_path / "xschem"
    done = subprocess.run([str(PYTHON), "-m", "pieplace.views", "symbol", "cells/opamp.yaml", str(library), "opamp",
                           "--spice", str(SPICE)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    # with OUT fed back to INP the loop is positive, and ngspice may void the run where a measure finds no crossing
    line, _, log = follower_run(library, tmp_path / "run")
    assert line == SWAPPED_LINE
    checks = follower.compare(follower.read_printed(log), reference)
    print("\n".join(check.line() for check in checks))
    missed = follower.misses(checks)
    assert "phase_low_deg" in missed and "step_error_mv" in missed, "\n".join(check.line() for check in checks)
