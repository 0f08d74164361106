import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

from ..errors import PlacedError
from .. import intent
from ..check.values import STATISTIC_WHERE
from . import hand, pair

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "opamp.spice"
TOLERANCE = 0.2
COLUMNS = ("sample", "seed", "vos_mv")

# cell and device in the rendered schematic, and the suffix of the figures in benches/offset_op.sp
DEVICES = {"pair": ("pair_nmos", "M1", "1"), "sources": ("p_stack", "M10", "10"),
           "mirror": ("n_stack", "M3", "3"), "p_cascodes": ("p_stack", "M7", "7"),
           "n_cascodes": ("n_stack", "M5", "5")}
POINT = ("gm1", "id1", "gds1", "gm10", "id10", "gds10", "gm3", "id3", "gds3", "gm7", "id7", "gm5", "id5")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


class OffsetError(PlacedError):
    """An offset run or its figures that can't be used, with the file and the reason."""


# devices

def device(cell, name, netlist=NETLIST):
    """Kind ("hv_nmos" or "hv_pmos"), width and length in um of one device of the rendered block."""
    try:
        block = intent.read_block(netlist)
    except intent.IntentError as error:
        raise OffsetError(netlist, error.reason) from None
    found = block.cells[cell].devices.get(name) if cell in block.cells else None
    if found is None:
        raise OffsetError(netlist, f"no device {name} in a cell {cell}")
    return found.model.removeprefix("sg13_"), found.width, found.length


# hand estimate

def gate_sigma_mv(term, point, netlist=NETLIST):
    """Pelgrom sigma of the gate-voltage difference of one matched pair of devices at its own gm/Id."""
    cell, instance, suffix = DEVICES[term]
    kind, width, length = device(cell, instance, netlist)
    return pair.pelgrom_sigma_mv(width, length, point[f"gm{suffix}"] / point[f"id{suffix}"], kind)


def estimate(point, netlist=NETLIST):
    """sigma_in^2 = sigma_pair^2 + (gm10/gm1 sigma_sources)^2 + (gm3/gm1 sigma_mirror)^2, in mV at the input.

    The cascodes are kept apart: a threshold step in M7 or M5 moves its source node, so it reaches the
    output only through the output conductance there (gds10 + gds1 at A, gds3 at X3)."""
    gm1 = point["gm1"]
    gates = {term: gate_sigma_mv(term, point, netlist) for term in DEVICES}
    terms = {"pair": gates["pair"],
             "sources": point["gm10"] / gm1 * gates["sources"],
             "mirror": point["gm3"] / gm1 * gates["mirror"]}
    cascodes = math.hypot((point["gds10"] + point["gds1"]) / gm1 * gates["p_cascodes"],
                          point["gds3"] / gm1 * gates["n_cascodes"])
    sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
    return {"sigma_mv": sigma, "terms_mv": terms, "gates_mv": gates, "cascodes_mv": cascodes,
            "cascode_share": math.hypot(sigma, cascodes) / sigma - 1}


def within(hand_sigma, simulated_sigma, tolerance=TOLERANCE):
    """The hand sigma lies within the tolerance of the simulated one, taken as the reference."""
    if simulated_sigma <= 0:
        return False
    return abs(hand_sigma / simulated_sigma - 1) <= tolerance


# operating point

def read_point(log):
    try:
        return hand.read_log(log, POINT)
    except hand.HandError as error:
        raise OffsetError(log, str(error).removeprefix(f"{log}: ")) from None


def point_log(corner, root=ROOT):
    return hand.run_log(corner, root, "offset_op")


def run_point(corner, root=ROOT):
    """benches/offset_op.sp at one corner on the schematic, through signoff, and the figures of its run log."""
    try:
        return hand.run_corner(corner, root, POINT, "offset_op")
    except hand.HandError as error:
        raise OffsetError(point_log(corner, root), str(error)) from None


# samples

def read_samples(path, expected):
    """The vos_mv column of a per-sample file, which must hold exactly the number of samples asked for."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise OffsetError(path, f"can't be read ({error.strerror})") from None
    if not text.strip():
        raise OffsetError(path, "is empty")

    rows = csv.reader(text.splitlines())
    header = next(rows)
    if tuple(header) != COLUMNS:
        raise OffsetError(path, f"line 1: header {','.join(header)!r}, not {','.join(COLUMNS)!r}")
    values = []
    for number, row in enumerate(rows, 2):
        try:
            if len(row) != len(COLUMNS):
                raise ValueError
            value = float(row[2])
        except ValueError:
            raise OffsetError(path, f"line {number}: garbled row {','.join(row)!r}") from None
        if not math.isfinite(value):
            raise OffsetError(path, f"line {number}: {value} is not a finite number")
        values.append(value)

    if not values:
        raise OffsetError(path, "holds no samples")
    if len(values) != expected:
        raise OffsetError(path, f"holds {len(values)} samples, {expected} were asked for")
    return values


def summary(values):
    """Mean and sigma (n - 1 in the denominator, as signoff takes it) in the unit of the values."""
    if len(values) < 2:
        raise ValueError(f"a sigma needs two samples or more, not {len(values)}")
    return statistics.mean(values), statistics.stdev(values)


def signoff_sigma(values_csv, corner):
    """signoff's own sigma of the offset row at one corner, and the number of samples it was taken over."""
    values_csv = Path(values_csv)
    try:
        rows = list(csv.DictReader(values_csv.read_text().splitlines()))
    except OSError as error:
        raise OffsetError(values_csv, f"can't be read ({error.strerror})") from None
    for row in rows:
        found = STATISTIC_WHERE.match(row.get("where") or "")
        if row.get("row") == "offset_sigma" and found and found.group(1, 2) == (corner, "sigma"):
            return float(row["value"]), int(found.group(3))
    raise OffsetError(values_csv, f"no offset_sigma row at {corner}")


def collect(run, corner, samples):
    """Writes RUN/samples.csv from the run logs of a copied signoff spec folder and checks it against signoff's
    own sigma in RUN/values.csv."""
    run = Path(run)
    found = []
    for folder in (run / "offset").glob(f"{corner}_sample_*"):
        named = SAMPLE_FOLDER.match(folder.name)
        if not named:
            raise OffsetError(folder, "not a sample folder of signoff")
        number = int(named.group(2))
        log, deck = folder / "run.log", folder / "run.sp"
        try:
            printed = re.findall(r"^vos_mv = (\S+)\s*$", log.read_text(), re.M)
            seed = re.search(r"^\.option seed=(\d+)", deck.read_text(), re.M)
        except OSError as error:
            raise OffsetError(folder, f"can't be read ({error.strerror})") from None
        if len(printed) != 1 or not seed:
            raise OffsetError(log, "no single vos_mv, or no seed in run.sp beside it")
        found.append((number, int(seed.group(1)), printed[0]))

    table = run / "samples.csv"
    with table.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(COLUMNS)
        writer.writerows(sorted(found))

    values = read_samples(table, samples)
    sigma, count = signoff_sigma(run / "values.csv", corner)
    if count != samples or not math.isclose(summary(values)[1], sigma, rel_tol=1e-6):
        raise OffsetError(table, f"sigma {summary(values)[1]:.6g} of {len(values)} samples, "
                                 f"signoff gave {sigma:.6g} of {count}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pieplace.analysis.offset")
    parser.add_argument("run", type=Path, help="a copy of signoff's spec folder after an offset run")
    parser.add_argument("corner")
    parser.add_argument("samples", type=int)
    args = parser.parse_args(argv)
    try:
        table = collect(args.run, args.corner, args.samples)
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    mean, sigma = summary(read_samples(table, args.samples))
    print(f"{args.corner}, {args.samples} samples: sigma {sigma:.4f} mV, mean {mean:.4f} mV, in {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
