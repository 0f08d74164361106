import argparse
import math
import sys
from pathlib import Path

from pieplace.analysis import offset
from pieplace.analysis.rst import list_table

CORNERS = ("tt", "ss_hot")
SAMPLES = 500
SIGNOFF_SAMPLES = 40
STUDY = ("benches/offset_op.sp", "pieplace/analysis/offset.py", "doc/opamp_offset.py")
TERMS = {"pair": ("M1, M2", "1"), "sources": ("M10, M11", "10"), "mirror": ("M3, M4", "3")}


def read_runs(folder):
    runs = {}
    for corner in CORNERS:
        found = {}
        for samples in (SAMPLES, SIGNOFF_SAMPLES):
            run = folder / f"offset_{corner}_{samples}"
            values = offset.read_samples(run / "samples.csv", samples)
            mean, sigma = offset.summary(values)
            found[samples] = {"mean": mean, "sigma": sigma, "values": values,
                              "seconds": int((run / "seconds").read_text())}
        point = offset.read_point(folder / f"offset_op_{corner}" / "offset_op" / corner / "run.log")
        found["point"] = point
        found["hand"] = offset.estimate(point)
        runs[corner] = found
    return runs


def scatter_pct(samples):
    return 100 * 1.96 / math.sqrt(2 * (samples - 1))


def outside_scatter(runs):
    """Corners whose 40-sample sigma lies outside the 95% scatter of a 40-sample estimate about the 500-sample one."""
    band = scatter_pct(SIGNOFF_SAMPLES) / 100
    return [corner for corner in CORNERS
            if not offset.within(runs[corner][SIGNOFF_SAMPLES]["sigma"], runs[corner][SAMPLES]["sigma"], band)]


def listed(names):
    names = [f"``{name}``" for name in names]
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def tree_sentence(folder):
    commit = (folder / "commit").read_text().strip()
    status = [line for line in (folder / "status").read_text().splitlines() if line.strip()]
    if not status:
        return f"The runs were made on commit {commit} with a clean work tree."
    changed = sorted(line[3:] for line in status if not line.startswith("??"))
    untracked = [line[3:] for line in status if line.startswith("??")]
    own = [path for path in STUDY if path in untracked]
    parts = []
    if changed:
        parts.append(f"uncommitted changes to {listed(changed)}")
    if untracked:
        parts.append(f"{len(untracked)} untracked files" + (f", among them {listed(own)}" if own else ""))
    return f"The runs were made on commit {commit}, and the work tree was not clean. It held {', and '.join(parts)}."


def hand_ratio(runs, corner):
    hand = runs[corner]["hand"]["sigma_mv"]
    return hand / runs[corner][SAMPLES]["sigma"]


def report(folder):
    runs = read_runs(folder)
    commands = (folder / "commands").read_text().split("\n")
    seconds = sum(runs[corner][samples]["seconds"] for corner in CORNERS for samples in (SAMPLES, SIGNOFF_SAMPLES))
    cores = (folder / "cores").read_text().strip()
    misses = [corner for corner in CORNERS if not offset.within(runs[corner]["hand"]["sigma_mv"],
                                                                 runs[corner][SAMPLES]["sigma"])]
    repeated = all(runs[corner][SIGNOFF_SAMPLES]["values"] == runs[corner][SAMPLES]["values"][:SIGNOFF_SAMPLES]
                   for corner in CORNERS)

    text = ["Op-amp input offset over 500 samples", "=" * 36, ""]
    text.append(
        "The input offset of the op-amp's schematic is simulated with the unity-gain follower of "
        "``benches/offset.sp`` at VDD/2, one mismatch sample a run, at tt and ss_hot. "
        "The offset is OUT less INP. Sample N runs with seed N, so the 40 samples of sign-off are "
        + ("samples 1 to 40 of the 500-sample run, and the two runs agree on them sample by sample. "
           if repeated else "the first 40 seeds of the 500-sample run. ")
        + "This page is written by ``doc/opamp_offset.py`` from the runs of ``make offset-500`` "
          "and must not be edited by hand.")
    text.append("")

    text += ["Results", "-------", ""]
    rows = []
    for corner in CORNERS:
        run = runs[corner]
        rows.append([corner, f"{run[SAMPLES]['sigma']:.3f}", f"{run[SAMPLES]['mean']:.3f}",
                     f"{run[SIGNOFF_SAMPLES]['sigma']:.3f}", f"{run[SIGNOFF_SAMPLES]['mean']:.3f}",
                     f"{run['hand']['sigma_mv']:.3f}", f"{hand_ratio(runs, corner):.3f}",
                     "no" if corner in misses else "yes"])
    text.append(list_table(["Corner", "Sigma, 500 (mV)", "Mean, 500 (mV)", "Sigma, 40 (mV)", "Mean, 40 (mV)",
                       "Hand sigma (mV)", "Hand / sigma, 500", "Within 20%"], rows))
    verdict = ("The hand estimate lies within 20% of the 500-sample sigma at both corners."
               if not misses else
               f"The hand estimate misses the 500-sample sigma by more than 20% at {' and '.join(misses)}.")
    text.append(
        f"{verdict} At 95% confidence a sigma taken over 500 samples is known to about "
        f"+-{scatter_pct(SAMPLES):.0f}%, and one over 40 samples to about +-{scatter_pct(SIGNOFF_SAMPLES):.0f}%, "
        "so the 40-sample figures of sign-off are printed for comparison only. "
        f"The mean of 500 samples is known to about +-{1.96 / math.sqrt(SAMPLES):.2f} sigma.")
    apart = outside_scatter(runs)
    if apart:
        gaps = " and ".join(f"{100 * (runs[corner][SIGNOFF_SAMPLES]['sigma'] / runs[corner][SAMPLES]['sigma'] - 1):+.0f}%"
                            for corner in apart)
        text[-1] += (f" At {' and '.join(apart)} the 40-sample sigma lies outside that band ({gaps} against the "
                     "500-sample sigma), so the 40-sample rows, which take seeds 1 to 40, read the offset low there.")
    text.append("")

    text += ["Hand estimate", "-------------", ""]
    text.append(
        "The offset at the input is the pair's own mismatch added to those of the PMOS sources and the mirror, "
        "each referred to the input by its gm over gm1:")
    text += ["", ".. math::", "",
             "   \\sigma_{in}^2 = \\sigma_{pair}^2 + \\left(\\frac{g_{m10}}{g_{m1}} \\sigma_{src}\\right)^2"
             " + \\left(\\frac{g_{m3}}{g_{m1}} \\sigma_{mirror}\\right)^2", ""]
    text.append(
        "Each sigma is the Pelgrom sigma of the gate-voltage difference of a matched pair, from the kit's "
        "mismatch parameters (``sg13g2_moshv_mismatch.lib``) at the W and L of ``build/spice/opamp.spice`` and "
        "the device's gm/Id at the corner. The operating point is printed by ``benches/offset_op.sp``, the "
        "follower at VDD/2 without mismatch. ``pieplace.analysis.offset.estimate`` computes the figures.")
    text.append("")
    rows = []
    for corner in CORNERS:
        point, hand = runs[corner]["point"], runs[corner]["hand"]
        for term, (devices, suffix) in TERMS.items():
            cell, instance, _ = offset.DEVICES[term]
            _, width, length = offset.device(cell, instance)
            rows.append([corner, f"{devices}, {width:g} by {length:g}",
                         f"{point[f'gm{suffix}'] * 1e3:.3f}", f"{point[f'gm{suffix}'] / point[f'id{suffix}']:.2f}",
                         f"{hand['gates_mv'][term]:.3f}", f"{hand['terms_mv'][term]:.3f}"])
        rows.append([corner, "total", "", "", "", f"{hand['sigma_mv']:.3f}"])
    text.append(list_table(["Corner", "Devices, W by L (um)", "gm (mS)", "gm/Id (1/V)", "Gate sigma (mV)",
                       "At the input (mV)"], rows))
    shares = " and ".join(f"{100 * runs[corner]['hand']['cascode_share']:.2f}% at {corner}" for corner in CORNERS)
    text.append(
        "The fold cascodes M7, M8 and the mirror cascodes M5, M6 are left out. A threshold step in a cascode "
        "moves its source node, so it reaches the output only through the output conductance there "
        f"(gds10 + gds1 at A, gds3 at X3), and with them the hand sigma would rise by {shares}. "
        "The tail and the bias cells carry no differential error.")
    text.append("")

    text += ["Runs", "----", ""]
    text.append(f"{tree_sentence(folder)} ``make offset-500`` ran these commands in turn, and the four offset "
                f"runs took {seconds} s in all on {cores} cores:")
    text += ["", ".. code-block:: text", ""] + [f"   {line}" for line in commands if line] + [""]
    text.append(f"Each run's decks, logs and per-sample figures are kept under ``{folder}``.")
    return "\n".join(text) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/opamp_offset.py")
    parser.add_argument("folder", type=Path, help="the runs of make offset-500")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text, misses = report(args.folder)
    except (offset.OffsetError, OSError, ValueError) as error:
        print(f"opamp_offset: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"wrote {args.output}")
    if misses:
        print(f"opamp_offset: the hand estimate misses 20% at {', '.join(misses)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
