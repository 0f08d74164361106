import argparse
import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit, sizing
from ..analysis import loop, offset
from ..analysis.rst import list_table
from ..check import values
from ..errors import PlacedError

CELL = "opamp"
CONFIG = "signoff/opamp.toml"
LIMITS = "signoff/opamp.limits.toml"
BLOCKS = "cells/opamp.yaml"
GDS = "build/gds/opamp.gds"
RUN = "build/signoff/opamp"
ROWS = "build/schematic_rows"
ROW_BENCHES = ("loop", "trend", "supply", "swing", "offset")
TREND = "build/trend"
OFFSET = "build/offset_500"
OFFSET_CORNERS = ("tt", "ss_hot")
OFFSET_SAMPLES = 500
OUTPUT = "build/doc/opamp.html"
PAPER = Path(__file__).with_name("paper.toml")

VERDICTS = ("PASS", "OPEN", "FAIL")
SHA256 = re.compile(r"^[0-9a-f]{64}$")
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")
TREND_COLUMN = re.compile(r"^(\w+) \(deg, MHz\)$")
TREND_CELL = re.compile(r"^(-?[\d.]+), (-?[\d.]+)$")

# the raw reader and the loop bench's post script both print seven significant digits
RAW_TOLERANCE = 1e-6

FUNCTION = (
    "The op-amp is a single-stage folded cascode after Fig. 4 of \"A High Frequency Op-amp for High Speed Signal "
    "Processing\" (Section 2), on the kit's 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). An NMOS input pair steers "
    "its tail current between the fold nodes A and B, which PMOS sources feed. The PMOS fold cascodes carry the "
    "signal current down into an NMOS low-voltage cascode mirror, whose output OUT is the only high-impedance node. "
    "The load capacitance therefore sets the dominant pole, and the phase margin rises with CL. Every bias voltage "
    "is made inside the block from the reference current at IREF. The block draws no device of its own and is "
    "built from six matched group subcells, each in its own guard ring.")

CONDITIONS = (
    "Every figure holds with CL = 2 pF from OUT to VSS, 50 uA sourced from VDD into IREF and the input common mode "
    "at VDD/2 from a low-impedance source, since resistance in series with INP lowers the phase margin. The corners "
    "are the kit's cornerMOShv sections at the temperatures below, with typical passives.")

PURPOSES = {
    "VDD": "positive supply, 3.3 V",
    "VSS": "ground and substrate",
    "INP": "non-inverting input",
    "INN": "inverting input",
    "OUT": "single-ended output",
    "IREF": "reference current input, 50 uA sourced from VDD",
}


class DatasheetError(PlacedError):
    """An input of the datasheet that can't be used, with the file and the reason."""


# work tree

@dataclass(frozen=True)
class Tree:
    """The commit checked out, the lines of git status --porcelain and the full hashes of HEAD and its ancestors."""

    commit: str
    changes: tuple
    history: tuple

    def holds(self, commit):
        return any(full.startswith(commit) for full in self.history)


def read_tree(root):
    def git(*arguments):
        try:
            done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        except OSError as error:
            raise DatasheetError(root, f"git can't be started ({error.strerror})") from None
        if done.returncode != 0:
            raise DatasheetError(root, f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changes = tuple(line for line in git("status", "--porcelain").splitlines() if line.strip())
    history = tuple(git("rev-list", "HEAD").split())
    return Tree(commit, changes, history)


@dataclass(frozen=True)
class Run:
    command: str
    commit: str
    tie: str
    by_inputs: bool = False

    @property
    def named(self):
        if self.by_inputs:
            return f"``{self.command}``, tied to commit {self.commit} by its inputs"
        return f"``{self.command}`` on commit {self.commit}"


def recorded_run(root, folder, command, tree):
    """The commit that a study or check recorded beside its outputs, which must be clean and in HEAD's history."""
    found = {}
    for name in ("commit", "status"):
        path = Path(root, folder, name)
        try:
            found[name] = path.read_text()
        except FileNotFoundError:
            raise DatasheetError(path, f"no such file, so the outputs of {command} can't be tied to a commit "
                                       f"(run {command} again)") from None
        except OSError as error:
            raise DatasheetError(path, f"can't be read ({error.strerror})") from None

    commit = found["commit"].strip()
    if not COMMIT.match(commit):
        raise DatasheetError(Path(root, folder, "commit"), f"holds {commit[:40]!r}, not a commit hash")
    changes = [line for line in found["status"].splitlines() if line.strip()]
    if changes:
        raise DatasheetError(Path(root, folder, "status"),
                             f"{command} ran on a work tree with {len(changes)} uncommitted change(s) "
                             f"({changes[0].strip()}), so no commit made its figures")
    if not tree.holds(commit):
        raise DatasheetError(Path(root, folder, "commit"),
                             f"commit {commit} is neither HEAD ({tree.commit}) nor one of its ancestors")
    return Run(command, commit, "recorded by the run, on a clean work tree")


# limits and sizing

@dataclass(frozen=True)
class Limits:
    rows: dict
    corners: tuple
    about: dict
    cell_rows: tuple

    def binding(self):
        return [row for row in self.rows.values() if not row.stretch]

    def stretch(self):
        return [row for row in self.rows.values() if row.stretch and row.name not in self.cell_rows]


def read_limits(root):
    path = Path(root, LIMITS)
    try:
        rows = values.read_limits(path)
    except values.ValuesError as error:
        raise DatasheetError(error.where, error.reason) from None
    data = tomllib.loads(path.read_text())
    corners = tuple(data["corner"])
    about = {spec["name"]: spec.get("about", spec["name"]) for spec in data["spec"]}
    # a figure such as opamp.area_um2 is the cell's own, measured once on the layout
    cell_rows = tuple(spec["name"] for spec in data["spec"] if str(spec.get("figure", "")).startswith(f"{CELL}."))
    return Limits(rows, corners, about, cell_rows)


def read_block(root):
    path = Path(root, BLOCKS)
    try:
        blocks = sizing.load_blocks(path)
    except sizing.SizingError as error:
        raise DatasheetError(path, str(error).removeprefix(f"{path}: ")) from None
    block = blocks.blocks.get(CELL)
    if block is None:
        raise DatasheetError(path, f"blocks: no block {CELL}")
    for port in block.ports:
        if block.role(port) is None:
            raise DatasheetError(path, f"blocks.{CELL}.roles: port {port} has no role")
        if port not in PURPOSES:
            raise DatasheetError(path, f"blocks.{CELL}.ports: port {port} has no purpose on the datasheet")
    stray = [port for port in PURPOSES if port not in block.ports]
    if stray:
        raise DatasheetError(path, f"blocks.{CELL}.ports: the datasheet gives a purpose to {', '.join(stray)}, "
                                   "which the block does not have")
    return block


# sign-off report

def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as file:
        for chunk in iter(lambda: file.read(1 << 20), b""):
            digest.update(chunk)
    return digest.hexdigest()


def read_report(root, limits, tree):
    path = Path(root, RUN, "report.json")
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(path, f"no such file (signoff run {CONFIG} writes it)") from None
    except OSError as error:
        raise DatasheetError(path, f"can't be read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(path, f"is not JSON, so it is garbled or cut short ({error})") from None

    # sections
    if not isinstance(report, dict):
        raise DatasheetError(path, "holds no JSON object, so it is garbled")
    for key, kind in (("name", str), ("verdict", str), ("figures", dict), ("checks", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(path, f"has no {key} section" if key not in report else
                                       f"its {key} section is not a JSON {'string' if kind is str else 'object'}")
    if report["name"] != CELL:
        raise DatasheetError(path, f"is the report of {report['name']!r}, not of {CELL}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(path, f"verdict {report['verdict']!r} is not that of a whole run "
                                   f"({', '.join(VERDICTS)})")

    # inputs against the files now built
    inputs = report["inputs"]
    if not inputs:
        raise DatasheetError(path, "lists no inputs, so it can't be tied to the files now built")
    for name, digest in sorted(inputs.items()):
        if not isinstance(digest, str) or not SHA256.match(digest):
            raise DatasheetError(path, f"inputs.{name}: {digest!r} is not a sha256 hash")
        built = Path(root, name)
        if not built.is_file():
            raise DatasheetError(built, f"is an input of {path} and is missing")
        found = sha256(built)
        if found != digest:
            reason = f"sha256 {found[:12]} differs from {digest[:12]} in {path}, so the run judged another file"
            if name.endswith(".gds"):
                reason += (" (Magic writes the time into every GDS it writes, so a GDS drawn again after the run "
                           f"never matches, and signoff run {CONFIG} must run again)")
            raise DatasheetError(built, reason)

    # rows
    figures = report["figures"]
    for name in limits.rows:
        value = figures.get(f"spec.{name}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(path, f"figures: no figure of row {name}" if value is None else
                                       f"figures: spec.{name} is {value!r}, not a finite number")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(path, "checks: no spec check with its items")
    items = {item.get("name") for item in spec["items"] if isinstance(item, dict)}
    for row in limits.binding():
        if row.name not in items:
            raise DatasheetError(path, f"checks.spec: no item of binding row {row.name}")

    tie = (f"the sha256 of each of its {len(inputs)} inputs equals that of the file now built, "
           f"in a clean work tree at commit {tree.commit}")
    return report, Run(f"signoff run {CONFIG}", tree.commit, tie, by_inputs=True)


def read_run_values(path, limits, netlist):
    """Figures of a spec/values.csv by row and corner, each row complete at every corner it must hold at."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(path, "no such file") from None
    except OSError as error:
        raise DatasheetError(path, f"can't be read ({error.strerror})") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(lines[0]) != values.HEADER:
        raise DatasheetError(path, f"line 1: header is not {','.join(values.HEADER)!r}")
    found = {}
    for number, fields in enumerate(lines[1:], 2):
        try:
            if len(fields) != len(values.HEADER):
                raise ValueError(f"{len(fields)} fields, not {len(values.HEADER)}")
            name, where, text, unit, written = fields
            row = limits.rows.get(name)
            if row is None:
                raise ValueError(f"row {name!r} is not in {LIMITS}")
            corner = None if name in limits.cell_rows else row.corner_of(where)
            value = float(text)
            if not math.isfinite(value):
                raise ValueError(f"value {text!r} of row {name} is not a finite number")
            if unit != row.unit:
                raise ValueError(f"unit {unit!r} of row {name}, whose limit is in {row.unit}")
            if written != netlist:
                raise ValueError(f"netlist {written!r} of row {name}, not {netlist}")
        except ValueError as error:
            reason = str(error)
            if reason.startswith("could not convert"):
                reason = f"value {fields[2]!r} of row {fields[0]} is not a number"
            raise DatasheetError(path, f"line {number}: {reason}") from None
        found.setdefault(name, {}).setdefault(corner, []).append(value)
    return found


def complete(found, rows, limits, where):
    for row in rows:
        corners = (None,) if row.name in limits.cell_rows else row.corners
        for corner in corners:
            count = len(found.get(row.name, {}).get(corner, []))
            wanted = 1 if corner is None else row.per_corner
            if count != wanted:
                at = "" if corner is None else f" at {corner}"
                raise DatasheetError(where, f"{count} value(s) of row {row.name}{at}, not {wanted}")


def worst(row, by_corner):
    """The corner and figure of least margin; the first corner in order on a tie."""
    if not by_corner:
        raise ValueError(f"row {row.name} has no figure to pick from")
    picked = None
    for corner, figures in by_corner.items():
        for value in figures:
            if picked is None or row.margin(value) < row.margin(picked[1]):
                picked = (corner, value)
    return picked


def least_margin_corner(by_corner):
    """The corner of least phase margin; the first in order on a tie."""
    if not by_corner:
        raise ValueError("no corner to pick from")
    return min(by_corner, key=lambda corner: by_corner[corner])


def check_against_report(found, report, limits, path):
    for name, row in limits.rows.items():
        value = worst(row, found[name])[1]
        figure = report["figures"][f"spec.{name}"]
        if not math.isclose(value, figure, rel_tol=1e-9, abs_tol=1e-12):
            raise DatasheetError(path, f"the worst figure of row {name} is {value:g}, and the report's is "
                                       f"{figure:g}, so the two are not of one run")


# loop gain

@dataclass
class Loop:
    corner: str
    frequency: object
    gain: object
    crossing: loop.Crossing
    path: Path


def read_loop(root, corner, extracted):
    path = Path(root, RUN, "spec", "loop", corner, "loop.raw")
    try:
        frequency, gain = loop.read(path)
        crossing = loop.unity_crossing(frequency, gain, where=path)
    except loop.LoopError as error:
        raise DatasheetError(error.where, error.reason) from None
    for name, measured in (("phase_margin_raw", crossing.phase_margin), ("ugf_raw", crossing.frequency / 1e6)):
        figure = extracted[name][corner][0]
        if not math.isclose(measured, figure, rel_tol=RAW_TOLERANCE):
            raise DatasheetError(path, f"gives {measured:.7g} for row {name} at {corner}, and the run's "
                                       f"spec/values.csv gives {figure:.7g}, so the file is not of that run")
    return Loop(corner, frequency, gain, crossing, path)


# studies

def read_trend(root):
    """Phase margin and unity-gain frequency by corner and load from the study's table."""
    path = Path(root, TREND, "trend.rst")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(path, "no such file (make trend writes it)") from None
    except OSError as error:
        raise DatasheetError(path, f"can't be read ({error.strerror})") from None

    rows, number = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("   * - "):
            rows.append([(number, line[7:].strip())])
        elif line.startswith("     -") and rows:
            rows[-1].append((number, line[6:].strip()))
        elif line.strip() and not line.startswith((".. list-table::", "   :header-rows:")):
            raise DatasheetError(path, f"line {number}: {line.strip()!r} is not a line of the study's table")
    if len(rows) < 2:
        raise DatasheetError(path, "holds no table of the study")

    header = [cell for _, cell in rows[0]]
    columns = [(index, TREND_COLUMN.match(name)) for index, name in enumerate(header)]
    corners = {index: found.group(1) for index, found in columns if found}
    if header[0] != "CL (pF)" or "tt" not in corners.values():
        raise DatasheetError(path, f"line {rows[0][0][0]}: header {', '.join(header)!r} names no CL column "
                                   "or no tt column")

    figures = {corner: {} for corner in corners.values()}
    for cells in rows[1:]:
        if len(cells) != len(header):
            raise DatasheetError(path, f"line {cells[0][0]}: {len(cells)} cells, not {len(header)}")
        try:
            load = float(cells[0][1])
        except ValueError:
            raise DatasheetError(path, f"line {cells[0][0]}: load {cells[0][1]!r} is not a number") from None
        for index, corner in corners.items():
            number, cell = cells[index]
            found = TREND_CELL.match(cell)
            if not found:
                raise DatasheetError(path, f"line {number}: {cell!r} is not 'phase margin, unity-gain frequency'")
            figures[corner][load] = (float(found.group(1)), float(found.group(2)))
    for load in (1, 2, 5):
        if load not in figures["tt"]:
            raise DatasheetError(path, f"holds no row at CL = {load} pF")
    return figures


def read_offset(root):
    samples = {}
    for corner in OFFSET_CORNERS:
        path = Path(root, OFFSET, f"offset_{corner}_{OFFSET_SAMPLES}", "samples.csv")
        if not path.exists():
            raise DatasheetError(path, "no such file (make offset-500 writes it)")
        try:
            samples[corner] = offset.read_samples(path, OFFSET_SAMPLES)
        except offset.OffsetError as error:
            raise DatasheetError(error.where, error.reason) from None
    path = Path(root, OFFSET, "commands")
    try:
        commands = path.read_text().splitlines()
    except OSError:
        raise DatasheetError(path, "no such file, so the runs of make offset-500 are not named") from None
    for corner in OFFSET_CORNERS:
        if not any(f"--corner {corner} --samples {OFFSET_SAMPLES}" in line for line in commands):
            raise DatasheetError(path, f"names no run of {OFFSET_SAMPLES} samples at {corner}")
    return samples


def read_layout(root):
    import klayout.db as db

    path = Path(root, GDS)
    if not path.is_file():
        raise DatasheetError(path, "no such file (make views writes it)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DatasheetError(path, f"can't be read as GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(CELL)
    if top is None:
        raise DatasheetError(path, f"has no cell {CELL}")

    names = {number: name for name, number in kit.layer_map().items()}
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        if not name.endswith(".drawing"):
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        if polygons:
            shapes[name.removesuffix(".drawing")] = polygons
    if not shapes:
        raise DatasheetError(path, f"cell {CELL} draws nothing")
    box = top.dbbox()
    return {"shapes": shapes, "width": box.width(), "height": box.height(), "path": path}


def read_paper():
    try:
        data = tomllib.loads(PAPER.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(PAPER, f"can't be read ({error})") from None
    kinds = ("row", "trend_pm", "trend_ugf", "offset_mean", "power", "vdd")
    for number, figure in enumerate(data.get("figure", []), 1):
        for key in ("quantity", "paper", "design"):
            if not isinstance(figure.get(key), str):
                raise DatasheetError(PAPER, f"figure {number}: no {key}")
        if figure["design"] not in kinds:
            raise DatasheetError(PAPER, f"figure {number}: design {figure['design']!r} is none of {', '.join(kinds)}")
    if not data.get("figure"):
        raise DatasheetError(PAPER, "holds no figure")
    return data


# collection

@dataclass
class Sheet:
    tree: Tree
    limits: Limits
    block: object
    report: dict
    runs: dict
    extracted: dict
    schematic: dict
    loops: list
    trend: dict
    offset: dict
    layout: dict
    paper: dict


def collect(root, tree):
    """Every input of the page, read and tied to a commit, or the first reason why it can't be."""
    root = Path(root)
    if tree.changes:
        raise DatasheetError(root, f"the work tree has {len(tree.changes)} uncommitted change(s) "
                                   f"({tree.changes[0].strip()}), so no commit made the files now built")
    limits = read_limits(root)
    block = read_block(root)

    report, signoff = read_report(root, limits, tree)
    values_path = Path(root, RUN, "spec", "values.csv")
    extracted = read_run_values(values_path, limits, "layout")
    complete(extracted, limits.rows.values(), limits, values_path)
    check_against_report(extracted, report, limits, values_path)

    rows = recorded_run(root, ROWS, "make schematic-rows", tree)
    schematic = {}
    for bench in ROW_BENCHES:
        path = Path(root, ROWS, bench, "spec", "values.csv")
        found, failures = values.read_values(path, limits.rows)
        if failures:
            raise DatasheetError(path, failures[0])
        for value in found:
            schematic.setdefault(value.row, {}).setdefault(value.corner, []).append(value.value)
    complete(schematic, limits.binding(), limits, Path(root, ROWS))

    margins = {corner: extracted["phase_margin"][corner][0] for corner in limits.rows["phase_margin"].corners}
    least = least_margin_corner(margins)
    loops = [read_loop(root, corner, extracted) for corner in dict.fromkeys(("tt", least))]

    trend_run = recorded_run(root, TREND, "make trend", tree)
    trend = read_trend(root)
    offset_run = recorded_run(root, OFFSET, "make offset-500", tree)
    samples = read_offset(root)
    layout = read_layout(root)
    paper = read_paper()

    runs = {"signoff": signoff, "rows": rows, "trend": trend_run, "offset": offset_run}
    return Sheet(tree, limits, block, report, runs, extracted, schematic, loops, trend, samples, layout, paper)


# figures

def shown(value):
    """Four significant digits, never in exponent form."""
    if value == 0:
        return "0.000"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def cell(row, figures):
    return " to ".join(shown(value) for value in sorted(figures)) if row.per_corner == 2 else shown(figures[0])


def status(row, value):
    return "met" if row.margin(value) >= 0 else "not met"


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plot
    return plot


def save(plot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plot.close(figure)


def plot_bode(sheet, path):
    import numpy as np

    plot = pyplot()
    figure, (magnitude, phase) = plot.subplots(2, 1, figsize=(7.5, 5.6), sharex=True)
    for found in sheet.loops:
        label = f"{found.corner}, PM {found.crossing.phase_margin:.1f} deg at {found.crossing.frequency / 1e6:.1f} MHz"
        magnitude.semilogx(found.frequency, 20 * np.log10(np.abs(found.gain)), label=label)
        phase.semilogx(found.frequency, np.degrees(np.unwrap(np.angle(found.gain))), label=found.corner)
        magnitude.axvline(found.crossing.frequency, color="grey", linewidth=0.6, linestyle=":")
    magnitude.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    save(plot, figure, path)


def plot_trend(sheet, path):
    plot = pyplot()
    figure, axes = plot.subplots(figsize=(7.5, 3.8))
    for corner, by_load in sheet.trend.items():
        loads = sorted(by_load)
        axes.plot(loads, [by_load[load][0] for load in loads], "o-", label=corner)
    paper = [(figure_["load"], float(figure_["paper"].split()[0])) for figure_ in sheet.paper["figure"]
             if figure_["design"] == "trend_pm"]
    if paper:
        axes.plot(*zip(*paper), "s--", color="grey", label="paper, Table 2")
    axes.set_xscale("log")
    axes.set_xlabel("CL (pF)")
    axes.set_ylabel("phase margin (deg)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(plot, figure, path)


def plot_offset(sheet, path):
    plot = pyplot()
    figure, axes = plot.subplots(figsize=(7.5, 3.8))
    for corner, samples in sheet.offset.items():
        mean, sigma = offset.summary(samples)
        axes.hist(samples, bins=40, histtype="step", linewidth=1.4,
                  label=f"{corner}, mean {mean:.3f} mV, sigma {sigma:.3f} mV")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel(f"samples of {OFFSET_SAMPLES}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(plot, figure, path)


def plot_layout(sheet, path):
    from matplotlib.collections import PolyCollection

    plot = pyplot()
    shapes = sheet.layout["shapes"]
    colours = plot.get_cmap("tab20")
    figure, axes = plot.subplots(figsize=(7.5, 7.5))
    for number, (name, polygons) in enumerate(shapes.items()):
        colour = colours(number % 20)
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors=colour, linewidths=0.2,
                                           alpha=0.35, label=name))
    axes.autoscale_view()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=130, bbox_inches="tight")
    plot.close(figure)


# page

def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    return [text, ""]


def image(name, caption):
    return [f".. figure:: {name}", "   :width: 100%", "", f"   {caption}", ""]


def rows_table(sheet, rows, schematic):
    corners = [corner["name"] for corner in sheet.limits.corners]
    header = ["Row", "Limit", "Netlist", *corners, "Worst", "Status"]
    lines = []
    for row in rows:
        netlists = [("schematic", sheet.schematic), ("extracted", sheet.extracted)] if schematic else \
                   [("extracted", sheet.extracted)]
        for netlist, found in netlists:
            by_corner = found[row.name]
            at, value = worst(row, by_corner)
            cells = [cell(row, by_corner[corner]) if corner in by_corner else "" for corner in corners]
            lines.append([sheet.limits.about[row.name], row.limit, netlist, *cells, f"{shown(value)} ({at})",
                          status(row, value)])
    return list_table(header, lines)


def design_figure(sheet, figure):
    """This design's figure beside one of the paper's, as tt and the worst corner, and where it comes from."""
    design = figure["design"]
    if design == "row":
        row = sheet.limits.rows[figure["row"]]
        by_corner = sheet.extracted[row.name]
        at, value = worst(row, by_corner)
        return (f"{shown(by_corner['tt'][0])} {row.unit}", f"{shown(value)} {row.unit} ({at})",
                "sign-off, extracted, worst corner")
    if design in ("trend_pm", "trend_ugf"):
        column, unit = (0, "deg") if design == "trend_pm" else (1, "MHz")
        corners = list(sheet.trend)
        tt = sheet.trend["tt"][figure["load"]][column]
        others = [corner for corner in corners if corner != "tt"]
        other = f"{sheet.trend[others[0]][figure['load']][column]:.1f} {unit} ({others[0]})" if others else ""
        return f"{tt:.1f} {unit}", other, "trend study, schematic, corner of least phase margin at 2 pF"
    if design == "offset_mean":
        means = {corner: offset.summary(samples)[0] for corner, samples in sheet.offset.items()}
        other = [corner for corner in means if corner != "tt"]
        return (f"{means['tt']:.3f} mV", f"{means[other[0]]:.3f} mV ({other[0]})" if other else "",
                f"offset study, schematic, {' and '.join(means)}")
    vdd = {corner["name"]: corner["vdd"] for corner in sheet.limits.corners}
    if design == "power":
        row = sheet.limits.rows[figure["row"]]
        by_corner = sheet.extracted[row.name]
        power = {corner: by_corner[corner][0] * vdd[corner] for corner in by_corner}
        at = max(power, key=power.get)
        return (f"{shown(power['tt'])} mW", f"{shown(power[at])} mW ({at})",
                "sign-off, extracted, worst corner, supply current times VDD")
    supplies = sorted(set(vdd.values()))
    return " and ".join(f"{supply:g} V" for supply in supplies), "", "operating conditions"


def page(sheet, images):
    runs = sheet.runs
    signoff, rows, trend, study = runs["signoff"], runs["rows"], runs["trend"], runs["offset"]
    block = sheet.block
    paper = sheet.paper
    text = heading("Folded-cascode op-amp", "=")
    text += paragraph(FUNCTION)
    text += paragraph(f"This page was written by ``make datasheet`` on commit {sheet.tree.commit}. "
                      f"The sign-off run ended with the verdict SIGNOFF {sheet.report['verdict']}.")

    text += heading("Pins", "-")
    text.append(list_table(["Pin", "Role", "Purpose"],
                           [[port, block.role(port), PURPOSES[port]] for port in block.ports]))

    text += heading("Operating conditions", "-")
    text += paragraph(CONDITIONS)
    text.append(list_table(["Corner", "Process", "Temperature (C)", "VDD (V)"],
                           [[corner["name"], corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:g}"]
                            for corner in sheet.limits.corners]))

    text += heading("Binding rows", "-")
    text += paragraph(
        "Every binding row must hold at every corner, on the schematic and on the netlist extracted from the "
        "layout. The offset rows are taken over 40 mismatch samples, and the mean +- 3 sigma row gives both ends. "
        f"The schematic figures are from {rows.named}, and the extracted figures from {signoff.named}.")
    text.append(rows_table(sheet, sheet.limits.binding(), schematic=True))

    text += heading("Stretch rows", "-")
    text += paragraph(f"Stretch rows are printed by sign-off and gate nothing. Figures are after extraction, "
                      f"from {signoff.named}.")
    text.append(rows_table(sheet, sheet.limits.stretch(), schematic=False))

    text += heading("Area", "-")
    for name in sheet.limits.cell_rows:
        row = sheet.limits.rows[name]
        value = sheet.extracted[name][None][0]
        text += paragraph(
            f"The block's bounding box is {sheet.layout['width']:g} by {sheet.layout['height']:g} um in "
            f"``{GDS}``, and sign-off measures its {sheet.limits.about[name]} as {shown(value)} {row.unit} "
            f"against a stretch limit of {row.limit} ({status(row, value)}, {signoff.named}).")

    text += heading("Loop gain", "-")
    corners = " and ".join(found.corner for found in sheet.loops)
    least = sheet.loops[-1].corner
    text += image(images["bode"],
                  f"Loop gain of the unity-gain follower at CL = 2 pF after extraction, at {corners}"
                  + ("" if least == "tt" else f" ({least} has the least phase margin)")
                  + f", from ``loop.raw`` of the loop testbench. Made by {signoff.named}.")

    text += heading("Phase margin against CL", "-")
    text += image(images["trend"],
                  "Phase margin of the follower on the schematic from 0.5 to 10 pF at tt and at the corner of "
                  f"least phase margin at 2 pF, beside the paper's Table 2. Made by {trend.named}.")

    text += heading("Input offset", "-")
    text += image(images["offset"],
                  f"Input offset of the follower on the schematic over {OFFSET_SAMPLES} mismatch samples at "
                  f"{' and '.join(sheet.offset)}. Made by {study.named}.")

    text += heading("Layout", "-")
    text += image(images["layout"],
                  f"Drawn layers of ``{GDS}``, each merged over the whole hierarchy. This is the file judged by "
                  f"{signoff.named}.")

    text += heading("Comparison with the paper", "-")
    text += paragraph(
        f"The paper's figures, from \"{paper['title']}\" ({paper['section']}), are for {paper['process']}. "
        "They are set beside this design's for comparison only and are never limits.")
    lines = []
    for figure in paper["figure"]:
        tt, other, source = design_figure(sheet, figure)
        lines.append([figure["quantity"], figure["paper"], tt, other, source, figure.get("note", "")])
    text.append(list_table(["Quantity", "Paper", "This design, tt", "Other corner", "Source", "Note"], lines))

    text += heading("Runs", "-")
    text += paragraph("Each input of the page is tied to the commit that made it.")
    text.append(list_table(["Input", "Run", "Commit", "Tie"], [
        [f"``{RUN}``", f"``{signoff.command}``", signoff.commit, signoff.tie],
        [f"``{ROWS}``", f"``{rows.command}``", rows.commit, rows.tie],
        [f"``{TREND}``", f"``{trend.command}``", trend.commit, trend.tie],
        [f"``{OFFSET}``", f"``{study.command}``", study.commit, study.tie],
    ]))
    return "\n".join(text)


def html(source, folder):
    from docutils.core import publish_string
    from docutils.utils import SystemMessage

    settings = {"image_loading": "embed", "halt_level": 2, "report_level": 5, "input_encoding": "utf-8",
                "output_encoding": "utf-8", "embed_stylesheet": True}
    try:
        return publish_string(source, source_path=str(folder / "opamp.rst"), writer="html5",
                              settings_overrides=settings)
    except SystemMessage as error:
        raise DatasheetError(folder / "opamp.rst", f"docutils refused the page ({error})") from None


def write(sheet, output):
    """The page and its plots, written in a scratch folder and moved into place once all of it is made."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    plots = output.with_suffix("")
    scratch = Path(tempfile.mkdtemp(prefix=".datasheet.", dir=output.parent))
    try:
        names = {}
        for name, draw in (("bode", plot_bode), ("trend", plot_trend), ("offset", plot_offset),
                           ("layout", plot_layout)):
            draw(sheet, scratch / f"{name}.png")
            names[name] = f"{name}.png"

        # docutils looks for an embedded image from the working directory, so the page it reads names whole paths
        (scratch / "opamp.rst").write_text(page(sheet, names))
        whole = {name: str((scratch / file).resolve()) for name, file in names.items()}
        (scratch / "opamp.html").write_bytes(html(page(sheet, whole), scratch))

        os.replace(scratch / "opamp.html", output)
        kept = output.parent / f".{plots.name}.old"
        shutil.rmtree(kept, ignore_errors=True)
        if plots.exists():
            plots.rename(kept)
        scratch.chmod(0o755)
        scratch.rename(plots)
        shutil.rmtree(kept, ignore_errors=True)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pieplace.views.datasheet",
                                     description="write the op-amp's datasheet from the sign-off run and the studies")
    parser.add_argument("output", nargs="?", type=Path, default=Path(OUTPUT))
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root")
    arguments = parser.parse_args(argv)
    try:
        sheet = collect(arguments.root, read_tree(arguments.root))
        write(sheet, arguments.output)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output} and its plots in {arguments.output.with_suffix('')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
