import csv
import json
import math
import shutil
import subprocess
from html.parser import HTMLParser
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

from pieplace import kit
from pieplace.views import datasheet

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "datasheet"
COMMIT = "c0ffee1"
TREE = datasheet.Tree(COMMIT, (), (COMMIT + "0" * 33,))
FREQUENCY = np.logspace(0, 10, 501)
LOOP_CORNERS = ("tt", "ff_cold")
RUN = Path(datasheet.RUN)


# project

def write_raw(path, gain):
    # spicelib flags a complex fastaccess file but writes it point by point, so its own reader would misplace the values
    raw = RawWrite(plot_name="AC Analysis", fastacces=False)
    raw.add_trace(Trace("frequency", FREQUENCY.astype(complex), numerical_type="complex"))
    raw.add_trace(Trace("loop_gain", np.asarray(gain, dtype=complex), numerical_type="complex"))
    path.parent.mkdir(parents=True, exist_ok=True)
    raw.save(path)


def two_pole(unity_mhz, margin, first=1e3):
    unity = unity_mhz * 1e6
    second = unity / math.tan(math.radians(180 - margin) - math.atan(unity / first))
    a0 = math.sqrt((1 + (unity / first) ** 2) * (1 + (unity / second) ** 2))
    return a0 / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def write_gds(path, width=20.0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("opamp")
    for name, box in (("Activ.drawing", (0, 0, width, 10)), ("Metal1.drawing", (1, 1, width - 1, 3))):
        index = layout.layer(*kit.layer(name))
        top.shapes(index).insert(db.DBox(*box))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def record(folder, commit=COMMIT, status=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "commit").write_text(commit + "\n")
    (folder / "status").write_text(status)


def rewrite_values(path, change):
    """Rewrites a values.csv in place, each line passed through change(fields), which may return None to drop it."""
    lines = list(csv.reader(path.read_text().splitlines()))
    kept = [lines[0]] + [fields for fields in (change(list(line)) for line in lines[1:]) if fields is not None]
    with path.open("w", newline="") as file:
        csv.writer(file, lineterminator="\n").writerows(kept)


def restamp(root):
    report_path = root / RUN / "report.json"
    report = json.loads(report_path.read_text())
    report["inputs"] = {name: datasheet.sha256(root / name) for name in report["inputs"]}
    report_path.write_text(json.dumps(report, indent=1))


@pytest.fixture
def project(tmp_path):
    """A copy of the project's inputs of the datasheet, with the fixture runs in its build folder."""
    root = tmp_path / "project"
    for name in ("cells/opamp.yaml", "cells/primitives.yaml", "signoff/opamp.limits.toml"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)

    # sign-off run, with raw files whose crossings stand in the copied values
    run = root / RUN
    (run / "spec").mkdir(parents=True)
    shutil.copy(FIXTURES / "report.json", run / "report.json")
    shutil.copy(FIXTURES / "values.csv", run / "spec" / "values.csv")
    figures = {(fields[0], fields[1]): float(fields[2])
               for fields in csv.reader((FIXTURES / "values.csv").read_text().splitlines()[1:])}
    crossings = {}
    for corner in LOOP_CORNERS:
        gain = two_pole(figures["ugf_raw", corner], figures["phase_margin_raw", corner])
        path = run / "spec" / "loop" / corner / "loop.raw"
        write_raw(path, gain)
        crossings[corner] = datasheet.loop.read_crossing(path)

    def raw_figures(fields):
        if fields[1] in crossings and fields[0] == "ugf_raw":
            fields[2] = f"{crossings[fields[1]].frequency / 1e6:.7g}"
        if fields[1] in crossings and fields[0] == "phase_margin_raw":
            fields[2] = f"{crossings[fields[1]].phase_margin:.7g}"
        return fields
    rewrite_values(run / "spec" / "values.csv", raw_figures)

    # the worst figures of the raw rows moved with them, so the report takes the new ones
    report = json.loads((run / "report.json").read_text())
    for name in ("ugf_raw", "phase_margin_raw"):
        found = [float(fields[2]) for fields in csv.reader((run / "spec" / "values.csv").read_text().splitlines())
                 if fields[0] == name]
        report["figures"][f"spec.{name}"] = min(found)
    (run / "report.json").write_text(json.dumps(report, indent=1))

    # inputs
    for name in report["inputs"]:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if name.endswith(".gds"):
            write_gds(path)
        else:
            path.write_text(f"stand-in for {name}\n")
    restamp(root)

    # studies
    rows = root / datasheet.ROWS
    for bench in datasheet.ROW_BENCHES:
        (rows / bench / "spec").mkdir(parents=True)
        shutil.copy(FIXTURES / "schematic_rows" / f"{bench}.csv", rows / bench / "spec" / "values.csv")
    record(rows)
    trend = root / datasheet.TREND
    record(trend)
    shutil.copy(FIXTURES / "trend.rst", trend / "trend.rst")
    study = root / datasheet.OFFSET
    record(study)
    shutil.copy(FIXTURES / "offset_commands.txt", study / "commands")
    draw = np.random.default_rng(1)
    for corner in datasheet.OFFSET_CORNERS:
        folder = study / f"offset_{corner}_{datasheet.OFFSET_SAMPLES}"
        folder.mkdir()
        lines = ["sample,seed,vos_mv"] + [f"{number},{number},{value:.10e}" for number, value in
                                         enumerate(draw.normal(-0.15, 1.05, datasheet.OFFSET_SAMPLES), 1)]
        (folder / "samples.csv").write_text("\n".join(lines) + "\n")
    return root


def refused(root, tree=TREE):
    with pytest.raises(datasheet.DatasheetError) as caught:
        datasheet.collect(root, tree)
    return caught.value


class Tables(HTMLParser):
    """The text of every cell of every table of an HTML page, row by row."""

    def __init__(self):
        super().__init__()
        self.tables, self.text = [], None

    def handle_starttag(self, tag, attributes):
        if tag == "table":
            self.tables.append([])
        elif tag == "tr":
            self.tables[-1].append([])
        elif tag in ("td", "th"):
            self.text = ""

    def handle_endtag(self, tag):
        if tag in ("td", "th") and self.text is not None:
            self.tables[-1][-1].append(" ".join(self.text.split()))
            self.text = None

    def handle_data(self, data):
        if self.text is not None:
            self.text += data


def tables(path):
    parser = Tables()
    parser.feed(path.read_text())
    return parser.tables


# the page

def test_page_is_written_from_the_fixture_runs(project, tmp_path):
    output = datasheet.write(datasheet.collect(project, TREE), tmp_path / "doc" / "opamp.html")
    text = output.read_text()
    for heading in ("Pins", "Operating conditions", "Binding rows", "Stretch rows", "Area", "Loop gain",
                    "Phase margin against CL", "Input offset", "Layout", "Comparison with the paper", "Runs"):
        assert f">{heading}</h2>" in text
    assert text.count('src="data:image/png;base64,') == 4
    assert f"commit {COMMIT}" in text
    assert sorted(path.name for path in (tmp_path / "doc" / "opamp").iterdir()) == \
        ["bode.png", "layout.png", "offset.png", "opamp.rst", "trend.png"]


def test_printed_figure_equals_the_report(project, tmp_path):
    output = datasheet.write(datasheet.collect(project, TREE), tmp_path / "opamp.html")
    binding = next(table for table in tables(output) if table[0][:3] == ["Row", "Limit", "Netlist"])
    header = binding[0]
    line = next(line for line in binding if line[:3] == ["phase margin", "at least 60 deg", "extracted"])
    report = json.loads((project / RUN / "report.json").read_text())
    figures = {(fields[0], fields[1]): float(fields[2]) for fields in
               csv.reader((project / RUN / "spec" / "values.csv").read_text().splitlines()[1:])}

    # 63.3131 deg at ff_cold, printed to two decimals
    assert float(line[header.index("ff_cold")]) == pytest.approx(figures["phase_margin", "ff_cold"], abs=0.005)
    assert line[header.index("Worst")] == "63.31 (ff_cold)"
    assert float(line[header.index("Worst")].split()[0]) == pytest.approx(report["figures"]["spec.phase_margin"],
                                                                         abs=0.005)


def test_pins_carry_the_roles_of_the_sizing_file(project, tmp_path):
    output = datasheet.write(datasheet.collect(project, TREE), tmp_path / "opamp.html")
    pins = next(table for table in tables(output) if table[0] == ["Pin", "Role", "Purpose"])
    assert [line[:2] for line in pins[1:]] == [["VDD", "supply"], ["VSS", "ground"], ["INP", "input"],
                                               ["INN", "input"], ["OUT", "output"], ["IREF", "input"]]


def test_refusal_leaves_the_earlier_page(project, tmp_path):
    output = datasheet.write(datasheet.collect(project, TREE), tmp_path / "opamp.html")
    page = output.read_bytes()
    plot = (tmp_path / "opamp" / "bode.png").read_bytes()
    (project / RUN / "report.json").unlink()
    refused(project)
    assert output.read_bytes() == page
    assert (tmp_path / "opamp" / "bode.png").read_bytes() == plot


# refused reports

def test_missing_report(project):
    (project / RUN / "report.json").unlink()
    error = refused(project)
    assert error.where.endswith("build/signoff/opamp/report.json") and "no such file" in error.reason


def test_garbled_report(project):
    path = project / RUN / "report.json"
    path.write_text(path.read_text()[:1500])
    assert "is not JSON" in refused(project).reason


def test_report_without_inputs(project):
    path = project / RUN / "report.json"
    report = json.loads(path.read_text())
    del report["inputs"]
    path.write_text(json.dumps(report))
    assert refused(project).reason == "has no inputs section"


def test_report_of_a_partial_run(project):
    path = project / RUN / "report.json"
    report = json.loads(path.read_text())
    report["verdict"] = "PARTIAL"
    path.write_text(json.dumps(report))
    assert "is not that of a whole run" in refused(project).reason


def test_report_made_from_another_netlist(project):
    with (project / "build/spice/opamp.spice").open("a") as file:
        file.write("* one more line\n")
    error = refused(project)
    assert error.where.endswith("build/spice/opamp.spice")
    assert "so the run judged another file" in error.reason


def test_report_made_from_another_gds(project):
    write_gds(project / "build/gds/opamp.gds", width=20.005)
    error = refused(project)
    assert error.where.endswith("build/gds/opamp.gds")
    assert "Magic writes the time into every GDS" in error.reason


def test_report_input_missing(project):
    (project / "benches/loop.sp").unlink()
    error = refused(project)
    assert error.where.endswith("benches/loop.sp") and "is missing" in error.reason


def test_report_input_hash_garbled(project):
    path = project / RUN / "report.json"
    report = json.loads(path.read_text())
    report["inputs"]["benches/loop.sp"] = "e68871b7"
    path.write_text(json.dumps(report))
    assert "inputs.benches/loop.sp: 'e68871b7' is not a sha256 hash" in refused(project).reason


@pytest.mark.parametrize("name", ["cmrr", "dc_gain", "area"])
def test_report_without_a_row_figure(project, name):
    path = project / RUN / "report.json"
    report = json.loads(path.read_text())
    del report["figures"][f"spec.{name}"]
    path.write_text(json.dumps(report))
    assert refused(project).reason == f"figures: no figure of row {name}"


def test_report_without_a_binding_item(project):
    path = project / RUN / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "pm_rise"]
    path.write_text(json.dumps(report))
    assert refused(project).reason == "checks.spec: no item of binding row pm_rise"


def test_values_without_a_corner(project):
    path = project / RUN / "spec" / "values.csv"
    rewrite_values(path, lambda fields: None if fields[:2] == ["slew_rate", "ff_hot"] else fields)
    assert refused(project).reason == "0 value(s) of row slew_rate at ff_hot, not 1"


def test_values_garbled(project):
    path = project / RUN / "spec" / "values.csv"
    rewrite_values(path, lambda fields: fields[:2] + ["n/a"] + fields[3:] if fields[0] == "cmrr" else fields)
    assert refused(project).reason == "line 57: value 'n/a' of row cmrr is not a number"


def test_values_of_another_run(project):
    path = project / RUN / "spec" / "values.csv"
    rewrite_values(path, lambda fields: fields[:2] + ["70.5"] + fields[3:]
                   if fields[:2] == ["dc_gain", "ss_hot"] else fields)
    assert "the worst figure of row dc_gain is 70.5, and the report's is 70.5237" in refused(project).reason


# refused loop data

def test_missing_loop_raw(project):
    (project / RUN / "spec" / "loop" / "ff_cold" / "loop.raw").unlink()
    error = refused(project)
    assert error.where.endswith("loop/ff_cold/loop.raw") and error.reason == "no such file"


def test_garbled_loop_raw(project):
    path = project / RUN / "spec" / "loop" / "tt" / "loop.raw"
    path.write_bytes(path.read_bytes()[:200])
    assert "garbled or cut short" in refused(project).reason


@pytest.mark.parametrize("scale, refuses", [(1 + 0.9e-6, False), (1 + 1.1e-6, True), (1 - 1.1e-6, True)])
def test_loop_raw_of_another_run(project, scale, refuses):
    path = project / RUN / "spec" / "values.csv"
    rewrite_values(path, lambda fields: fields[:2] + [repr(float(fields[2]) * scale)] + fields[3:]
                   if fields[:2] == ["phase_margin_raw", "tt"] else fields)
    if refuses:
        assert "so the file is not of that run" in refused(project).reason
    else:
        datasheet.collect(project, TREE)


# refused studies

@pytest.mark.parametrize("folder", [datasheet.ROWS, datasheet.TREND, datasheet.OFFSET])
def test_missing_study(project, folder):
    shutil.rmtree(project / folder)
    error = refused(project)
    assert error.where.endswith(f"{folder}/commit") and "no such file" in error.reason


@pytest.mark.parametrize("folder", [datasheet.ROWS, datasheet.TREND, datasheet.OFFSET])
def test_study_on_a_dirty_tree(project, folder):
    record(project / folder, status=" M cells/opamp.yaml\n")
    assert "ran on a work tree with 1 uncommitted change(s) (M cells/opamp.yaml)" in refused(project).reason


def test_study_of_a_foreign_commit(project):
    record(project / datasheet.TREND, commit="deadbee")
    assert refused(project).reason == f"commit deadbee is neither HEAD ({COMMIT}) nor one of its ancestors"


def test_schematic_rows_without_a_corner(project):
    path = project / datasheet.ROWS / "swing" / "spec" / "values.csv"
    rewrite_values(path, lambda fields: None if fields[:2] == ["output_swing", "ss_hot"] else fields)
    assert refused(project).reason == "0 value(s) of row output_swing at ss_hot, not 1"


def test_schematic_rows_missing_bench(project):
    shutil.rmtree(project / datasheet.ROWS / "supply")
    error = refused(project)
    assert error.where.endswith("supply/spec/values.csv") and "can't be read" in error.reason


def test_missing_trend_table(project):
    (project / datasheet.TREND / "trend.rst").unlink()
    assert "no such file (make trend writes it)" in refused(project).reason


def test_garbled_trend_table(project):
    path = project / datasheet.TREND / "trend.rst"
    path.write_text(path.read_text().replace("66.6, 86.1", "66.6 86.1"))
    assert refused(project).reason == "line 17: '66.6 86.1' is not 'phase margin, unity-gain frequency'"


def test_missing_offset_samples(project):
    (project / datasheet.OFFSET / "offset_ss_hot_500" / "samples.csv").unlink()
    assert "no such file (make offset-500 writes it)" in refused(project).reason


def test_offset_samples_cut_short(project):
    path = project / datasheet.OFFSET / "offset_tt_500" / "samples.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    assert refused(project).reason == "holds 499 samples, 500 were asked for"


def test_page_on_a_dirty_tree(project):
    tree = datasheet.Tree(COMMIT, (" M pieplace/views/datasheet.py",), TREE.history)
    assert "the work tree has 1 uncommitted change(s)" in refused(project, tree).reason


def test_port_without_a_role(project):
    path = project / "cells" / "opamp.yaml"
    path.write_text(path.read_text().replace(" IREF: input}", "}"))
    assert refused(project).reason == "blocks.opamp.roles: port IREF has no role"


def test_gds_without_the_cell(project):
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(project / "build/gds/opamp.gds"))
    restamp(project)
    assert refused(project).reason == "has no cell opamp"


# picks and figures

ROWS = datasheet.read_limits(ROOT).rows


@pytest.mark.parametrize("first, second, corner", [(63.2, 63.4, "tt"), (63.4, 63.2, "ff_cold")])
def test_least_phase_margin_in_both_orders(first, second, corner):
    assert datasheet.least_margin_corner({"tt": first, "ff_cold": second}) == corner


def test_least_phase_margin_tie_takes_the_first():
    assert datasheet.least_margin_corner({"ss_hot": 63.3, "tt": 63.3}) == "ss_hot"


@pytest.mark.parametrize("first, second, corner", [(0.6, 0.7, "ff_cold"), (0.7, 0.6, "tt")])
def test_worst_of_a_max_row_in_both_orders(first, second, corner):
    assert datasheet.worst(ROWS["supply_current"], {"tt": [first], "ff_cold": [second]})[0] == corner


def test_worst_of_a_window_row_takes_the_nearer_end():
    found = {"tt": [-2.58, 2.59], "ff_hot": [-2.63, 2.57]}
    assert datasheet.worst(ROWS["offset_3sigma"], found) == ("ff_hot", -2.63)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        datasheet.worst(ROWS["dc_gain"], {})


@pytest.mark.parametrize("name, value, word", [("dc_gain", 60.0, "met"), ("dc_gain", 59.9999, "not met"),
                                               ("supply_current", 2.0, "met"), ("supply_current", 2.0001, "not met"),
                                               ("offset_3sigma", -6.0001, "not met"), ("offset_3sigma", 6.0001,
                                                                                       "not met")])
def test_status_just_past_each_limit(name, value, word):
    assert datasheet.status(ROWS[name], value) == word


@pytest.mark.parametrize("value, text", [(72.03767, "72.04"), (1.740196, "1.740"), (0.66749, "0.6675"),
                                         (12407.108, "12407"), (-2.62862, "-2.629"), (109.0343, "109.0")])
def test_four_significant_digits(value, text):
    assert datasheet.shown(value) == text


def test_work_tree_is_read_from_git(tmp_path):
    def git(*arguments):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *arguments],
                       cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "file.txt").write_text("one\n")
    git("add", "file.txt")
    git("commit", "-q", "-m", "one")
    tree = datasheet.read_tree(tmp_path)
    assert tree.changes == () and tree.holds(tree.commit) and not tree.holds("deadbee")
    (tmp_path / "file.txt").write_text("two\n")
    assert datasheet.read_tree(tmp_path).changes == (" M file.txt",)
