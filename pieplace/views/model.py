import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

from .. import render
from ..analysis import printed
from ..errors import PlacedError

# the model's corner parameter counts the corners in this order, each with its temperature
CORNERS = {"tt": 27, "ss_cold": -40, "ss_hot": 125, "ff_cold": -40, "ff_hot": 125}
VDD = 3.3
CLOAD = 2e-12
REFERENCE = 50e-6
REFERENCE_LOAD = 20e3
SWING_FLOOR_DB = 54

# output limits: knee width, and the limiting conductance past the knee as a multiple of 1/rout
KNEE = 0.02
STIFFNESS = 1e6

HEADER = ("row", "where", "value", "unit", "netlist")
ROWS = {"dc_gain": ("gain_db", "dB"), "ugf": ("ugf_mhz", "MHz"), "phase_margin": ("pm_deg", "deg"),
        "supply_current": ("idd_ma", "mA"), "output_swing": ("swing_v", "V"), "slew_rate": ("slew_v_us", "V/us")}
PRINTED = {"slew": ("sr_rise_v_us", "sr_fall_v_us"), "swing": ("out_low", "out_high"),
           "input_cap": ("cin_inp_ff", "cin_inn_ff")}

# the runs of signoff sim and the sign-off run must be of one netlist
AGREEMENT = 1e-3

FAILED = re.compile(r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|no such vector|not a valid .* line|"
                    r"unable to find definition|too (few|many) parameters|could not find a valid modelname|"
                    r"unknown (model|device) type", re.I)


class ModelError(PlacedError):
    """A figure, file or tool that the model can't be written or compared from, with the place and the reason."""


@dataclass(frozen=True)
class Figures:
    """The extracted op-amp's figures at one corner."""

    gain_db: float
    ugf_mhz: float
    pm_deg: float
    idd_ma: float
    swing_v: float
    slew_v_us: float
    sr_rise_v_us: float
    sr_fall_v_us: float
    out_low: float
    out_high: float
    cin_inp_ff: float
    cin_inn_ff: float


@dataclass(frozen=True)
class Parameters:
    """The model's parameters at one corner, in S, ohm, Hz, A, V and F."""

    gm: float
    rout: float
    pole: float
    isource: float
    isink: float
    high: float
    low: float
    iq: float
    cinp: float
    cinn: float

    @property
    def dominant(self):
        return 1 / (2 * math.pi * self.rout * (CLOAD + self.cinn))


@dataclass(frozen=True)
class Tolerance:
    bench: str
    printed: str
    figure: str
    limit: float
    relative: bool
    unit: str

    @property
    def stated(self):
        return f"{self.limit:.0%}" if self.relative else f"{self.limit:g} {self.unit}"

    def deviation(self, model, extracted):
        return (model - extracted) / extracted if self.relative else model - extracted

    def holds(self, model, extracted):
        return abs(self.deviation(model, extracted)) <= self.limit


TOLERANCES = (Tolerance("loop", "gain_db", "gain_db", 1.0, False, "dB"),
              Tolerance("loop", "ugf_mhz", "ugf_mhz", 0.05, True, "MHz"),
              Tolerance("loop", "pm_deg", "pm_deg", 3.0, False, "deg"),
              Tolerance("slew", "sr_rise_v_us", "sr_rise_v_us", 0.10, True, "V/us"),
              Tolerance("slew", "sr_fall_v_us", "sr_fall_v_us", 0.10, True, "V/us"),
              Tolerance("swing", "swing_vpp", "swing_v", 0.05, False, "V"),
              Tolerance("supply", "idd_ma", "idd_ma", 0.05, True, "mA"))
BENCHES = tuple(dict.fromkeys(tolerance.bench for tolerance in TOLERANCES))


@dataclass
class Comparison:
    corner: str
    tolerance: Tolerance
    model: float = math.nan
    extracted: float = math.nan
    failure: str = ""

    @property
    def passed(self):
        return not self.failure and self.tolerance.holds(self.model, self.extracted)

    def line(self):
        name = f"{self.corner} {self.tolerance.bench} {self.tolerance.printed}"
        if self.failure:
            return f"{name}: FAIL {self.failure}"
        unit = self.tolerance.unit
        deviation = self.tolerance.deviation(self.model, self.extracted)
        off = f"{deviation:+.3%}" if self.tolerance.relative else f"{deviation:+.3g} {unit}"
        verdict = "pass" if self.passed else "FAIL"
        return (f"{name}: {verdict} model {self.model:.5g} {unit}, extracted {self.extracted:.5g} {unit}, "
                f"off by {off}, within {self.tolerance.stated}")


# inputs

def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ModelError(path, f"no such {what}") from None
    except OSError as error:
        raise ModelError(path, f"the {what} can't be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise ModelError(path, f"the {what} is not a text file") from None


def read_values(path):
    """Each corner's value of every row that the model is written from, out of a sign-off run's values file."""
    path = Path(path)
    text = read_text(path, "values file")
    try:
        lines = list(csv.reader(text.splitlines()))
    except csv.Error as error:
        raise ModelError(path, f"is not CSV ({error})") from None
    if not lines:
        raise ModelError(path, "is empty")
    if tuple(lines[0]) != HEADER:
        raise ModelError(f"{path}: line 1", f"header {','.join(lines[0])!r}, not {','.join(HEADER)!r}")

    found = {}
    for number, words in enumerate(lines[1:], 2):
        place = f"{path}: line {number}"
        if len(words) != len(HEADER):
            raise ModelError(place, f"{len(words)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = words
        try:
            value = float(text)
        except ValueError:
            raise ModelError(place, f"value {text!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(place, f"value {text!r} of row {row} is not a finite number")
        if row not in ROWS:
            continue

        if where not in CORNERS:
            raise ModelError(place, f"row {row} at {where!r}, which is none of the model's corners "
                                    f"({', '.join(CORNERS)})")
        if unit != ROWS[row][1]:
            raise ModelError(place, f"row {row} is in {unit!r}, not in {ROWS[row][1]}")
        if netlist != "layout":
            raise ModelError(place, f"row {row} at {where} is of the {netlist!r} netlist, and the model is "
                                    "written from the extracted one (layout)")
        if (row, where) in found:
            raise ModelError(place, f"row {row} at {where} a second time, after line {found[row, where][1]}")
        found[row, where] = value, number

    values = {}
    for corner in CORNERS:
        missing = [row for row in ROWS if (row, corner) not in found]
        if len(missing) == len(ROWS):
            raise ModelError(path, f"holds no row at corner {corner}")
        if missing:
            raise ModelError(path, f"lacks row{'s' * (len(missing) > 1)} {', '.join(missing)} at corner {corner}")
        values[corner] = {ROWS[row][0]: found[row, corner][0] for row in ROWS}
    return values


def read_printed(path, names):
    """The figures of a bench's log that it prints as NAME = NUMBER, each of names once, from a log that reports
    no ngspice error."""
    path = Path(path)
    for number, line in enumerate(read_text(path, "log").splitlines(), 1):
        if FAILED.search(line):
            raise ModelError(f"{path}: line {number}", f"ngspice reports {line.strip()!r}")
    try:
        return printed.read(path, names)
    except printed.PrintedError as error:
        raise ModelError(error.where, error.reason) from None


def read_runs(folder, log="run.log"):
    """Each corner's figures of the slew, swing and input capacitance runs under FOLDER/BENCH/CORNER."""
    folder = Path(folder)
    runs = {corner: {} for corner in CORNERS}
    for bench, names in PRINTED.items():
        for corner in CORNERS:
            runs[corner] |= read_printed(folder / bench / corner / log, names)
    return runs


def extracted(values_path, runs_folder, log="run.log"):
    """Each corner's figures, from the sign-off run's values file and the runs that no row prints."""
    values = read_values(values_path)
    runs = read_runs(runs_folder, log)
    figures = {}
    for corner in CORNERS:
        found = values[corner] | runs[corner]
        worse = min(found["sr_rise_v_us"], found["sr_fall_v_us"])
        swing = found["out_high"] - found["out_low"]
        for name, theirs, ours in (("slew_rate", found["slew_v_us"], worse),
                                   ("output_swing", found["swing_v"], swing)):
            if abs(ours - theirs) > AGREEMENT * abs(theirs):
                raise ModelError(runs_folder, f"{name} at {corner} reads {ours:.6g} in the slew and swing runs "
                                              f"and {theirs:.6g} in {values_path}, so they are not of one netlist")
        figures[corner] = Figures(**found)
    return figures


# model

def poles(gain_db, ugf_mhz, pm_deg):
    """The two poles in Hz that give a loop of this DC gain its unity-gain frequency and phase margin.

    At the unity-gain frequency the two pole phases add up to 180 deg less the margin, and the product of
    their cosines is 1 over the gain. Their difference then follows from cos a cos b = (cos(a - b) + cos(a + b))/2.
    """
    gain = 10 ** (gain_db / 20)
    lag = math.radians(180 - pm_deg)
    spread = 2 / gain - math.cos(lag)
    if not 0 < pm_deg < 180 or gain <= 1 or not math.cos(lag) < spread <= 1:
        raise ValueError(f"no two poles give {gain_db:g} dB, {ugf_mhz:g} MHz and {pm_deg:g} deg")
    split = math.acos(spread)
    ugf = ugf_mhz * 1e6
    return ugf / math.tan((lag + split) / 2), ugf / math.tan((lag - split) / 2)


def parameters(figures, corner=""):
    try:
        dominant, second = poles(figures.gain_db, figures.ugf_mhz, figures.pm_deg)
    except ValueError as error:
        raise ModelError(f"corner {corner}", str(error)) from None
    gain = 10 ** (figures.gain_db / 20)
    floor = 10 ** (SWING_FLOOR_DB / 20)
    if gain <= floor:
        raise ModelError(f"corner {corner}", f"a DC gain of {figures.gain_db:g} dB leaves no output range over "
                                             f"the swing bench's {SWING_FLOOR_DB} dB")
    iq = figures.idd_ma * 1e-3 - REFERENCE
    if iq <= 0:
        raise ModelError(f"corner {corner}", f"a supply current of {figures.idd_ma:g} mA is no more than IREF")

    # the follower's INN loads OUT, so the dominant pole and the slew currents see the input capacitance too
    cinn = figures.cin_inn_ff * 1e-15
    load = CLOAD + cinn
    rout = 1 / (2 * math.pi * dominant * load)

    # the gain falls to the swing bench's floor where the limiting conductance is (gain/floor - 1)/rout
    share = (gain / floor - 1) / STIFFNESS
    knee = KNEE * math.log(share / (1 - share))
    return Parameters(gm=gain / rout, rout=rout, pole=second,
                      isource=figures.sr_rise_v_us * 1e6 * load,
                      isink=figures.sr_fall_v_us * 1e6 * load,
                      high=figures.out_high - knee, low=figures.out_low + knee, iq=iq,
                      cinp=figures.cin_inp_ff * 1e-15, cinn=cinn)


MODULE = """\
`include "constants.vams"
`include "disciplines.vams"

// {source}
// corner: {corners}

module opamp(VDD, VSS, INP, INN, OUT, IREF);
    inout VDD, VSS, INP, INN, OUT, IREF;
    electrical VDD, VSS, INP, INN, OUT, IREF, POLE;

    parameter integer corner = 0 from [0:{last}];

    real gm, rout, pole, isource, isink, high, low, iq, cinp, cinn;
    real drive, spread, over, under;

    analog begin
        case (corner)
{cases}
        endcase

        // second pole
        I(POLE, VSS) <+ 1e-3 * (V(POLE, VSS) - V(INP, INN));
        I(POLE, VSS) <+ ddt(1e-3 * V(POLE, VSS) / (2 * `M_PI * pole));

        // output current, clamped at the slew currents
        // A smooth split sends the sourced part from VDD and the sunk part into VSS. A hard max() split
        // would lose gm at a drive of exactly zero, where the follower's operating point sits.
        drive = min(max(gm * V(POLE, VSS), -isink), isource);
        spread = sqrt(drive * drive + 1e-16);
        I(VDD, OUT) <+ (drive + spread) / 2;
        I(VSS, OUT) <+ (drive - spread) / 2;
        I(OUT, VSS) <+ (V(OUT, VSS) - V(VDD, VSS) / 2) / rout;

        // output limits
        over = (V(OUT, VSS) - high) / {knee};
        under = (low - V(OUT, VSS)) / {knee};
        I(OUT, VSS) <+ {stiffness} / rout * {knee} * (over > 0 ? over + ln(1 + exp(-over)) : ln(1 + exp(over)));
        I(VSS, OUT) <+ {stiffness} / rout * {knee} * (under > 0 ? under + ln(1 + exp(-under)) : ln(1 + exp(under)));

        // supply, reference and inputs
        I(VDD, VSS) <+ iq;
        I(IREF, VSS) <+ V(IREF, VSS) / {reference_load};
        I(INP, VSS) <+ ddt(cinp * V(INP, VSS));
        I(INN, VSS) <+ ddt(cinn * V(INN, VSS));
    end
endmodule
"""


def text(figures, source):
    cases = []
    for index, (corner, found) in enumerate(figures.items()):
        chosen = parameters(found, corner)
        settings = [f"                {field.name} = {getattr(chosen, field.name):.9g};" for field in fields(Parameters)]
        cases += [f"            {index}: begin  // {corner}", *settings, "            end"]
    return MODULE.format(source=source, corners=", ".join(f"{index} {name}" for index, name in enumerate(figures)),
                         last=len(figures) - 1, cases="\n".join(cases), knee=KNEE, stiffness=f"{STIFFNESS:g}",
                         reference_load=f"{REFERENCE_LOAD:g}")


def write(values_path, runs_folder, path, log="run.log"):
    figures = extracted(values_path, runs_folder, log)
    path = Path(path)
    render.write_files(path.parent, {path.stem: text(figures, f"written by pieplace.views.model from {values_path} "
                                                            f"and {runs_folder}")}, path.suffix)
    return figures


def compile_model(source, target, minutes=2):
    """openvaf into a file beside the target, moved over it once the compiler has finished."""
    source, target = Path(source), Path(target)
    if shutil.which("openvaf") is None:
        raise ModelError(source, "openvaf is not on the PATH, so the model can't be compiled")
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_name(f".{target.stem}.new.osdi")
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(temporary)], capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(source, f"openvaf ran past {minutes} minutes") from None
    if done.returncode != 0 or not temporary.is_file():
        temporary.unlink(missing_ok=True)
        last = (done.stderr or done.stdout).strip().splitlines()
        raise ModelError(source, f"openvaf failed ({last[-1] if last else f'exit code {done.returncode}'})")
    os.replace(temporary, target)


# comparison

def cell(index):
    return (".subckt opamp VDD VSS INP INN OUT IREF\n"
            "NMODEL VDD VSS INP INN OUT IREF opamp_model\n"
            f".model opamp_model opamp corner={index}\n"
            ".ends\n")


def deck(bench, index, temperature):
    title, _, body = read_text(bench, "bench").partition("\n")
    return f"{title}\n.param vdd={VDD}\n.temp {temperature}\n{cell(index)}{body}\n.end\n"


def simulate(osdi, bench, index, temperature, folder, minutes=2):
    """One bench deck on the model in its own folder, and what its log prints."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if shutil.which("ngspice") is None:
        raise ModelError(bench, "ngspice is not on the PATH")

    # the deck holds no device of the kit, so its .spiceinit loads the model alone, and one thread per run
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {Path(osdi).resolve()}\n")
    (folder / "run.sp").write_text(deck(bench, index, temperature))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(folder, f"ngspice ran past {minutes} minutes") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(folder / "run.log", f"ngspice ended with exit code {done.returncode}")
    names = [tolerance.printed for tolerance in TOLERANCES if tolerance.bench == Path(bench).stem]
    return read_printed(folder / "run.log", names)


def compare(osdi, figures, benches, folder, jobs=1):
    """Every tolerance at every corner, from the bench decks run on the model."""
    if not Path(osdi).is_file():
        raise ModelError(osdi, "no such compiled model")
    indices = {corner: index for index, corner in enumerate(CORNERS)}
    runs = [(bench, indices[corner], corner) for corner in figures for bench in BENCHES]

    def run(bench, index, corner):
        try:
            return simulate(osdi, Path(benches) / f"{bench}.sp", index, CORNERS[corner],
                            Path(folder) / bench / corner), ""
        except ModelError as error:
            return {}, str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        printed = dict(zip(runs, pool.map(lambda job: run(*job), runs)))

    comparisons = []
    for corner in figures:
        for tolerance in TOLERANCES:
            found, failure = printed[tolerance.bench, indices[corner], corner]
            comparisons.append(Comparison(corner, tolerance, found.get(tolerance.printed, math.nan),
                                          getattr(figures[corner], tolerance.figure), failure))
    return comparisons


def write_table(comparisons, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    rows = [("corner", "bench", "figure", "model", "extracted", "unit", "tolerance", "verdict")]
    rows += [(item.corner, item.tolerance.bench, item.tolerance.printed, f"{item.model:.7g}",
              f"{item.extracted:.7g}", item.tolerance.unit, item.tolerance.stated,
              "pass" if item.passed else "fail") for item in comparisons]
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pieplace.views.model",
                                     description="the op-amp's behavioural model, written from its extracted "
                                                 "figures and compared with them")
    commands = parser.add_subparsers(dest="command", required=True)
    values = commands.add_parser("values", help="read a sign-off run's values file and print the model's rows")
    values.add_argument("values", type=Path)
    writing = commands.add_parser("write", help="write the Verilog-A model")
    compiling = commands.add_parser("compile", help="compile the model with openvaf")
    compiling.add_argument("model", type=Path)
    compiling.add_argument("osdi", type=Path)
    checking = commands.add_parser("compare", help="run the benches on the compiled model against the extraction")
    for command in (writing, checking):
        command.add_argument("values", type=Path, help="spec/values.csv of the sign-off run")
        command.add_argument("runs", type=Path, help="spec folder of signoff sim slew swing input_cap")
        command.add_argument("--log", default="run.log", help="name of each run's log (default run.log)")
    writing.add_argument("model", type=Path, help="the .va file to write")
    checking.add_argument("osdi", type=Path, help="the compiled model")
    checking.add_argument("folder", type=Path, help="folder for the runs on the model")
    checking.add_argument("--benches", type=Path, default=Path("benches"))
    checking.add_argument("-j", "--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "values":
            for corner, found in read_values(arguments.values).items():
                print(f"{corner}: " + ", ".join(f"{name} {value:g}" for name, value in found.items()))
            return 0
        if arguments.command == "write":
            figures = write(arguments.values, arguments.runs, arguments.model, arguments.log)
            print(f"wrote {arguments.model} ({len(figures)} corners)")
            return 0
        if arguments.command == "compile":
            compile_model(arguments.model, arguments.osdi)
            print(f"compiled {arguments.osdi}")
            return 0
        figures = extracted(arguments.values, arguments.runs, arguments.log)
        comparisons = compare(arguments.osdi, figures, arguments.benches, arguments.folder, arguments.jobs)
    except ModelError as error:
        print(f"FAIL {error}")
        return 1

    for item in comparisons:
        print(item.line())
    write_table(comparisons, arguments.folder / "comparison.csv")
    failed = sum(not item.passed for item in comparisons)
    print(f"{failed} of {len(comparisons)} comparisons failed" if failed else
          f"the model meets every figure of the extraction at {len(figures)} corners")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
