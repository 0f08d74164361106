import cmath
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from pieplace.views import model

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures" / "model"
VALUES = FIXTURES / "values.csv"
RUNS = FIXTURES / "runs"
LOG = "run.txt"
BENCHES = ROOT / "benches"


def failing(comparisons):
    return sorted((item.corner, item.tolerance.printed) for item in comparisons if not item.passed)


def every_corner(*names):
    return sorted((corner, name) for corner in model.CORNERS for name in names)


@pytest.fixture(scope="module")
def figures():
    return model.extracted(VALUES, RUNS, LOG)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.write(VALUES, RUNS, folder / "opamp.va", LOG)
    model.compile_model(folder / "opamp.va", folder / "opamp.osdi")
    return folder


# the model against the extraction

def test_model_meets_the_extraction_at_every_corner(built, figures):
    comparisons = model.compare(built / "opamp.osdi", figures, BENCHES, built / "check", jobs=2)
    assert [item.line() for item in comparisons if not item.passed] == []
    names = [tolerance.printed for tolerance in model.TOLERANCES]
    assert sorted((item.corner, item.tolerance.printed) for item in comparisons) == every_corner(*names)


def test_written_model_names_the_ports_and_corners(built):
    text = (built / "opamp.va").read_text()
    assert "module opamp(VDD, VSS, INP, INN, OUT, IREF);" in text
    assert "// corner: 0 tt, 1 ss_cold, 2 ss_hot, 3 ff_cold, 4 ff_hot" in text
    assert "parameter integer corner = 0 from [0:4];" in text


def test_corner_past_the_range_is_refused_by_ngspice(built, tmp_path):
    with pytest.raises(model.ModelError, match="run.log: ngspice ended with exit code 1"):
        model.simulate(built / "opamp.osdi", BENCHES / "supply.sp", len(model.CORNERS), 27, tmp_path)
    assert "Parameter corner is out of bounds" in (tmp_path / "run.log").read_text()


def test_bench_that_prints_nothing_fails_its_comparisons(built, figures, tmp_path):
    benches = tmp_path / "benches"
    shutil.copytree(BENCHES, benches)
    loop = benches / "loop.sp"
    loop.write_text(loop.read_text().replace("print gain_db ugf_mhz pm_deg\n", ""))
    comparisons = model.compare(built / "opamp.osdi", {"tt": figures["tt"]}, benches, tmp_path / "check")
    assert failing(comparisons) == [("tt", "gain_db"), ("tt", "pm_deg"), ("tt", "ugf_mhz")]
    assert all("gain_db: not printed" in item.failure for item in comparisons
               if item.tolerance.bench == "loop")


def test_corner_alone_runs_at_its_own_index(built, figures, tmp_path):
    comparisons = model.compare(built / "opamp.osdi", {"ss_hot": figures["ss_hot"]}, BENCHES, tmp_path / "check")
    assert failing(comparisons) == []
    assert ".model opamp_model opamp corner=2" in (tmp_path / "check" / "loop" / "ss_hot" / "run.sp").read_text()


def test_missing_compiled_model_fails(figures, tmp_path):
    with pytest.raises(model.ModelError, match="no such compiled model"):
        model.compare(tmp_path / "opamp.osdi", figures, BENCHES, tmp_path / "check")


# poles

@pytest.mark.parametrize("gain_db, ugf_mhz, pm_deg", [(72.03767, 80.28449, 63.6118), (60, 50, 45), (10, 10, 100)])
def test_poles_give_the_loop_back(gain_db, ugf_mhz, pm_deg):
    dominant, second = model.poles(gain_db, ugf_mhz, pm_deg)
    s = 1j * ugf_mhz * 1e6
    loop = 10 ** (gain_db / 20) / (1 + s / dominant) / (1 + s / second)
    assert abs(loop) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(cmath.phase(loop)) == pytest.approx(pm_deg, abs=1e-9)
    assert dominant < second


@pytest.mark.parametrize("gain_db, pm_deg", [(0, 60), (3, 10), (20, 100), (60, 0), (60, 180)])
def test_loop_that_no_two_poles_give_is_refused(gain_db, pm_deg):
    with pytest.raises(ValueError, match="no two poles give"):
        model.poles(gain_db, 50, pm_deg)


def test_gain_below_the_swing_floor_is_refused(figures):
    low = model.Figures(**{**vars(figures["tt"]), "gain_db": model.SWING_FLOOR_DB})
    with pytest.raises(model.ModelError, match="corner tt: a DC gain of 54 dB leaves no output range"):
        model.parameters(low, "tt")


def test_supply_current_within_the_reference_is_refused(figures):
    low = model.Figures(**{**vars(figures["tt"]), "idd_ma": 0.05})
    with pytest.raises(model.ModelError, match="corner tt: a supply current of 0.05 mA is no more than IREF"):
        model.parameters(low, "tt")


# tolerances

@pytest.mark.parametrize("factor, holds", [(0.999, True), (1.001, False)], ids=["inside", "past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("tolerance", model.TOLERANCES, ids=[item.printed for item in model.TOLERANCES])
def test_tolerance_edge(tolerance, sign, factor, holds):
    extracted = 80.0
    step = sign * factor * tolerance.limit
    value = extracted * (1 + step) if tolerance.relative else extracted + step
    comparison = model.Comparison("tt", tolerance, value, extracted)
    assert comparison.passed is holds
    assert comparison.line().split(": ")[1].startswith("pass" if holds else "FAIL")


def test_failed_run_fails_whatever_its_figures():
    comparison = model.Comparison("tt", model.TOLERANCES[0], 72.0, 72.0, "ngspice ended with exit code 1")
    assert not comparison.passed
    assert comparison.line() == "tt loop gain_db: FAIL ngspice ended with exit code 1"


# values file

@pytest.mark.parametrize("case, reason", [
    ("model_values_garbled.csv", "line 8: value '87.32.163' of row ugf is not a number"),
    ("model_values_no_corner.csv", "holds no row at corner ff_hot"),
    ("model_values_no_row.csv", "lacks row ugf at corner ss_hot")], ids=["garbled", "no_corner", "no_row"])
def test_bad_values_file_is_refused(case, reason):
    with pytest.raises(model.ModelError) as error:
        model.read_values(CASES / case)
    assert str(error.value).startswith(str(CASES / case))
    assert str(error.value).endswith(reason)


EDITS = {"header": (("row,where,value,unit,netlist", "row,corner,value,unit,netlist"),
                    "line 1: header 'row,corner,value,unit,netlist', not 'row,where,value,unit,netlist'"),
         "fields": (("dc_gain,tt,72.03767,dB,layout", "dc_gain,tt,72.03767,dB"), "line 2: 4 fields, not 5"),
         "nan": (("dc_gain,tt,72.03767,", "dc_gain,tt,nan,"), "line 2: value 'nan' of row dc_gain is not a finite number"),
         "corner": (("dc_gain,tt,", "dc_gain,sf_hot,"), "line 2: row dc_gain at 'sf_hot', which is none of the "
                                                        "model's corners (tt, ss_cold, ss_hot, ff_cold, ff_hot)"),
         "unit": (("ugf,tt,80.28449,MHz", "ugf,tt,80284.49,kHz"), "line 7: row ugf is in 'kHz', not in MHz"),
         "schematic": (("ugf,tt,80.28449,MHz,layout", "ugf,tt,80.28449,MHz,schematic"),
                       "line 7: row ugf at tt is of the 'schematic' netlist, and the model is written from the "
                       "extracted one (layout)"),
         "twice": (("ugf,ss_cold,", "ugf,tt,"), "line 8: row ugf at tt a second time, after line 7"),
         "other_row": (("cmrr,tt,", "cmrr,tt,x"), "line 57: value 'x111.168' of row cmrr is not a number")}


@pytest.mark.parametrize("edit", EDITS)
def test_edited_values_file_is_refused(tmp_path, edit):
    (old, new), reason = EDITS[edit]
    text = VALUES.read_text()
    assert text.count(old) == 1
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(model.ModelError) as error:
        model.read_values(path)
    assert str(error.value) == f"{path}: {reason}"


@pytest.mark.parametrize("content, reason", [(None, "no such values file"), (b"", "is empty"),
                                             (b"\xff\xfe\x00row", "the values file is not a text file")],
                         ids=["missing", "empty", "binary"])
def test_unreadable_values_file_is_refused(tmp_path, content, reason):
    path = tmp_path / "values.csv"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(model.ModelError, match=reason) as error:
        model.read_values(path)
    assert str(error.value) == f"{path}: {reason}"


def test_values_of_every_corner_are_read():
    values = model.read_values(VALUES)
    assert list(values) == list(model.CORNERS)
    assert values["tt"] == {"gain_db": 72.03767, "ugf_mhz": 80.28449, "pm_deg": 63.6118, "idd_ma": 0.66225037592,
                            "swing_v": 1.9942019, "slew_v_us": 92.671725856}


def test_bad_values_file_leaves_the_earlier_model(built, tmp_path):
    path = tmp_path / "opamp.va"
    shutil.copy(built / "opamp.va", path)
    earlier = path.read_text()
    done = subprocess.run([str(PYTHON), "-m", "pieplace.views.model", "write", str(CASES / "model_values_no_row.csv"),
                           str(RUNS), str(path), "--log", LOG], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.strip() == f"FAIL {CASES / 'model_values_no_row.csv'}: lacks row ugf at corner ss_hot"
    assert path.read_text() == earlier
    assert [item.name for item in tmp_path.iterdir()] == ["opamp.va"]


# printed figures

def write_log(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(["Circuit: slew", "No. of Data Rows : 20001", *lines,
                               "Note: Simulation executed from .control section", ""]))
    return path


def test_printed_and_measured_figures_are_read(tmp_path):
    path = write_log(tmp_path, ["out_low             =  5.799521e-01", "sr_rise_v_us = 1.0927793994e+02"])
    assert model.read_printed(path, ("out_low", "sr_rise_v_us")) == {"out_low": 0.5799521, "sr_rise_v_us": 109.27793994}


def test_fixture_logs_are_read(figures):
    assert figures["tt"].sr_rise_v_us == 109.27793994
    assert figures["tt"].sr_fall_v_us == 92.671725856
    assert (figures["ss_hot"].out_low, figures["ss_hot"].out_high) == (0.707712, 2.447908)
    assert figures["tt"].cin_inn_ff == pytest.approx(251.99, abs=0.01)


@pytest.mark.parametrize("lines, reason", [
    (["sr_rise_v_us = 1.09e+02"], "sr_fall_v_us: not printed"),
    (["sr_rise_v_us = 1.09e+02", "sr_fall_v_us = nan"], "line 4: sr_fall_v_us: nan is not a finite number"),
    (["sr_rise_v_us = 1.09e+02", "sr_fall_v_us = 9.2e+01 at= 2.6e-07"],
     "line 4: sr_fall_v_us: garbled line 'sr_fall_v_us = 9.2e+01 at= 2.6e-07'"),
    (["sr_rise_v_us = 1.09e+02", "sr_fall_v_us = 9.2e+01", "sr_fall_v_us = 9.3e+01"],
     "sr_fall_v_us: printed more than once (lines 4, 5)"),
    ([" meas tran fall_end when v(out)=1.2 fall=1 failed!", "sr_rise_v_us = 1.09e+02", "sr_fall_v_us = 9.2e+01"],
     "line 3: ngspice reports 'meas tran fall_end when v(out)=1.2 fall=1 failed!'"),
    (["Error: no such vector fall_end", "sr_rise_v_us = 1.09e+02", "sr_fall_v_us = 9.2e+01"],
     "line 3: ngspice reports 'Error: no such vector fall_end'")],
    ids=["missing", "nan", "trailing", "twice", "failed_measure", "error"])
def test_bad_log_is_refused(tmp_path, lines, reason):
    path = write_log(tmp_path, lines)
    with pytest.raises(model.ModelError) as error:
        model.read_printed(path, ("sr_rise_v_us", "sr_fall_v_us"))
    assert str(error.value) == f"{path}: {reason}"


def test_figure_printed_twice_alike_is_refused(tmp_path):
    path = write_log(tmp_path, ["idd_ma = 6.6e-01", "idd_ma = 6.6e-01"])
    with pytest.raises(model.ModelError, match=r"idd_ma: printed more than once \(lines 3, 4\)"):
        model.read_printed(path, ("idd_ma",))


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(model.ModelError, match="no such log") as error:
        model.read_printed(tmp_path / "run.log", ("idd_ma",))
    assert str(error.value).startswith(str(tmp_path / "run.log"))


# runs beside the values file

@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(RUNS, folder)
    return folder


def edit_log(runs, bench, corner, old, new):
    path = runs / bench / corner / LOG
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("order", ["rise_faster", "fall_faster"])
def test_worse_edge_agrees_with_the_row_in_either_order(runs, order):
    if order == "fall_faster":
        edit_log(runs, "slew", "tt", "sr_rise_v_us = 1.0927793994e+02", "sr_rise_v_us = 9.2671725856e+01")
        edit_log(runs, "slew", "tt", "sr_fall_v_us = 9.2671725856e+01", "sr_fall_v_us = 1.0927793994e+02")
    found = model.extracted(VALUES, runs, LOG)["tt"]
    edges = (found.sr_rise_v_us, found.sr_fall_v_us)
    assert edges == ((109.27793994, 92.671725856) if order == "rise_faster" else (92.671725856, 109.27793994))


@pytest.mark.parametrize("bench, old, new, name", [
    ("slew", "sr_fall_v_us = 9.2671725856e+01", "sr_fall_v_us = 9.2800000000e+01", "slew_rate"),
    ("slew", "sr_rise_v_us = 1.0927793994e+02", "sr_rise_v_us = 9.2500000000e+01", "slew_rate"),
    ("swing", "out_high            =  2.574154e+00", "out_high            =  2.580000e+00", "output_swing")],
    ids=["fall_faster", "rise_slower", "swing"])
def test_runs_of_another_netlist_are_refused(runs, bench, old, new, name):
    edit_log(runs, bench, "tt", old, new)
    with pytest.raises(model.ModelError, match=f"{name} at tt reads .* so they are not of one netlist"):
        model.extracted(VALUES, runs, LOG)


def test_run_within_the_agreement_is_taken(runs):
    edit_log(runs, "slew", "tt", "sr_fall_v_us = 9.2671725856e+01", "sr_fall_v_us = 9.2700000000e+01")
    assert model.extracted(VALUES, runs, LOG)["tt"].sr_fall_v_us == 92.7


def test_missing_run_is_refused(runs):
    (runs / "input_cap" / "ff_hot" / LOG).unlink()
    with pytest.raises(model.ModelError, match="no such log") as error:
        model.extracted(VALUES, runs, LOG)
    assert str(runs / "input_cap" / "ff_hot" / LOG) in str(error.value)


# tools

def test_missing_openvaf_fails(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="openvaf is not on the PATH"):
        model.compile_model(built / "opamp.va", tmp_path / "opamp.osdi")


def test_model_that_does_not_compile_fails_and_leaves_the_earlier_one(built, tmp_path):
    source = tmp_path / "opamp.va"
    source.write_text((built / "opamp.va").read_text().replace("endmodule", ""))
    target = tmp_path / "opamp.osdi"
    shutil.copy(built / "opamp.osdi", target)
    with pytest.raises(model.ModelError, match="openvaf failed"):
        model.compile_model(source, target)
    assert target.read_bytes() == (built / "opamp.osdi").read_bytes()
    assert sorted(item.name for item in tmp_path.iterdir()) == ["opamp.osdi", "opamp.va"]


def test_missing_ngspice_fails(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="ngspice is not on the PATH"):
        model.simulate(built / "opamp.osdi", BENCHES / "supply.sp", 0, 27, tmp_path / "run")


# planted faults, each in a copy of the model writer

def faulty_model(tmp_path, fault):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "pieplace", copy / "pieplace", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(FAULTS / fault)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout

    source = tmp_path / "opamp.va"
    done = subprocess.run([str(PYTHON), "-m", "pieplace.views.model", "write", str(VALUES), str(RUNS), str(source),
                           "--log", LOG], cwd=copy, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(copy)})
    assert done.returncode == 0, done.stdout + done.stderr
    model.compile_model(source, tmp_path / "opamp.osdi")
    return tmp_path / "opamp.osdi"


def test_second_pole_at_half_fails_the_phase_margin(figures, tmp_path):
    osdi = faulty_model(tmp_path, "model_half_pole.patch")
    comparisons = model.compare(osdi, figures, BENCHES, tmp_path / "check", jobs=2)
    assert failing(comparisons) == every_corner("pm_deg", "ugf_mhz")


def test_swapped_slew_currents_fail_the_slew_rate(figures, tmp_path):
    osdi = faulty_model(tmp_path, "model_swapped_slew.patch")
    comparisons = model.compare(osdi, figures, BENCHES, tmp_path / "check", jobs=2)
    assert failing(comparisons) == every_corner("sr_fall_v_us", "sr_rise_v_us")
