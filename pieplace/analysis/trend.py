import argparse
import sys
from pathlib import Path

from pieplace.analysis import hand
from pieplace.analysis.rst import list_table

BENCH = "trend_wide"
LOADS_PF = (0.5, 1, 2, 5, 10)
BINDING_PF = 2

# Table 2 of "A High Frequency Op-amp for High Speed Signal Processing", 1.2 um process at +-5 V
PAPER = {1: (66, 300), 2: (76, 170), 5: (84, 70)}


def label(load):
    # 1 pF is 1p as in the trend bench, and 0.5 pF is 0p5
    text = f"{load:g}"
    return text.replace(".", "p") if "." in text else text + "p"


def margin_name(load):
    return f"pm_{label(load)}_deg"


def unity_name(load):
    return f"ugf_{label(load)}_mhz"


NAMES = tuple(margin_name(load) for load in LOADS_PF) + tuple(unity_name(load) for load in LOADS_PF)


class TrendError(RuntimeError):
    pass


def worst_corner(by_corner):
    """The corner with the least phase margin at the binding load; the first in order on a tie."""
    if not by_corner:
        raise TrendError("no corner to pick from")
    name = margin_name(BINDING_PF)
    return min(by_corner, key=lambda corner: by_corner[corner][name])


def not_rising(figures):
    """Loads at which the phase margin falls on the next larger load."""
    return [load for load, larger in zip(LOADS_PF, LOADS_PF[1:])
            if figures[margin_name(larger)] <= figures[margin_name(load)]]


def table(by_corner, corners):
    header = ["CL (pF)", *(f"{corner} (deg, MHz)" for corner in corners), "Paper, Table 2 (deg, MHz)"]
    rows = []
    for load in LOADS_PF:
        cells = [f"{by_corner[corner][margin_name(load)]:.1f}, {by_corner[corner][unity_name(load)]:.1f}"
                 for corner in corners]
        paper = PAPER.get(load)
        rows.append([f"{load:g}", *cells, f"{paper[0]}, {paper[1]}" if paper else ""])
    return list_table(header, rows)


def plot(by_corner, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (margin_axes, unity_axes) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    for corner in corners:
        figures = by_corner[corner]
        margin_axes.plot(LOADS_PF, [figures[margin_name(load)] for load in LOADS_PF], "o-", label=corner)
        unity_axes.plot(LOADS_PF, [figures[unity_name(load)] for load in LOADS_PF], "o-", label=corner)
    paper = sorted(PAPER)
    margin_axes.plot(paper, [PAPER[load][0] for load in paper], "s--", color="grey", label="paper, Table 2")
    unity_axes.plot(paper, [PAPER[load][1] for load in paper], "s--", color="grey", label="paper, Table 2")

    for axes, title in ((margin_axes, "phase margin (deg)"), (unity_axes, "unity-gain frequency (MHz)")):
        axes.set_xscale("log")
        axes.set_xlabel("CL (pF)")
        axes.set_title(title)
        axes.grid(True, which="both", alpha=0.3)
    unity_axes.set_yscale("log")
    margin_axes.legend()
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pieplace.analysis.trend")
    parser.add_argument("folder", type=Path, help="where the plot and the table are written")
    args = parser.parse_args(argv)

    try:
        by_corner = {corner: hand.run_corner(corner, names=NAMES, bench=BENCH) for corner in hand.CORNERS}
    except hand.HandError as error:
        print(f"trend: {error}", file=sys.stderr)
        return 1
    worst = worst_corner(by_corner)
    corners = ["tt"] if worst == "tt" else ["tt", worst]

    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "trend.rst").write_text(table(by_corner, corners))
    plot(by_corner, corners, args.folder / "trend.png")
    print(table(by_corner, corners), end="")
    print(f"worst corner at {BINDING_PF} pF: {worst}")
    for corner in hand.CORNERS:
        falls = not_rising(by_corner[corner])
        print(f"{corner}: " + (f"phase margin does not rise after {falls} pF" if falls else "phase margin rises with CL"))
    print(f"wrote {args.folder / 'trend.png'} and {args.folder / 'trend.rst'}")
    return 1 if any(not_rising(figures) for figures in by_corner.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
