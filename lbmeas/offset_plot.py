"""Offset before and after cancellation, one mismatch sample, from the offset bench's search."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

from lbmeas.budget import read_figures

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STEP = re.compile(r"^step mode=(\d) data=(\d) share=\S+ margin=(\S+) diff=(\S+) correct=(\d)")


def run_both_searches(sample, work):
    """Rerun one sample's deck with the search without auto-zero added.

    ngspice reads signoff's own start-up file (the run's spice folder), as in signoff's run: it
    keeps the sample's mismatch across alterparam and reset, and without it each reset of the
    search draws the mismatch again.
    """
    init = sample.parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        raise SystemExit(f"{init}/.spiceinit is missing; run the offset bench with signoff sim first")
    work.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(sample / name, work / name)
    deck = (work / "run.sp").read_text()
    if " before=0" not in deck:
        raise SystemExit(f"{sample}/run.sp has no 'before=0' parameter to change")
    (work / "run.sp").write_text(deck.replace(" before=0", " before=1", 1))
    print(f"offset_plot: running both searches in {work}", file=sys.stderr)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init.resolve()))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                            env=environment)
    log = work / "run.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed, see {log}")
    return log


def parse(log):
    steps = {0: [], 1: []}
    for line in log.read_text().splitlines():
        match = STEP.match(line.strip())
        if match:
            mode, data = int(match.group(1)), int(match.group(2))
            split = float(match.group(3)) * (2 * data - 1)
            steps[mode].append((split * 1e3, float(match.group(4)) * 1e3, int(match.group(5)), data))
    figures = read_figures(log)
    for name in ("offset_mv", "offset_before_mv"):
        if name not in figures:
            raise SystemExit(f"the run printed no {name}")
    return steps, figures


def plot(steps, figures, caption, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    styles = {1: ("without auto-zero", "tab:red", "offset_before_mv"),
              0: ("with auto-zero", "tab:blue", "offset_mv")}
    for mode, (label, colour, name) in styles.items():
        points = sorted(steps[mode])
        for data, marker in ((1, "o"), (0, "s")):
            chosen = [p for p in points if p[3] == data]
            axes.scatter([p[0] for p in chosen], [p[1] for p in chosen], color=colour, marker=marker,
                         facecolors=["none" if p[2] == 0 else colour for p in chosen], s=28)
        axes.axvline(figures[name], color=colour, linestyle="--",
                     label=f"{label}: offset {figures[name]:.2f} mV")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("bitline split at sae, rbl - rblb (mV)")
    axes.set_ylabel("preamplifier output at sae, outp - outn (mV)")
    axes.set_title(caption, fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, "circles: cell holds 1, squares: cell holds 0; hollow: wrong decision",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    print(f"offset_plot: wrote {path}", file=sys.stderr)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m lbmeas.offset_plot SAMPLE_FOLDER WORK_FOLDER OUT.png", file=sys.stderr)
        return 2
    sample, work, out = Path(arguments[0]), Path(arguments[1]), Path(arguments[2])
    log = run_both_searches(sample, work)
    steps, figures = parse(log)
    deck = (sample / "run.sp").read_text()
    header = deck.splitlines()[0].lstrip("* ").strip()
    seed = re.search(r"seed=(\d+)", deck)
    caption = (f"Offset bench, schematic sense amplifier, {header}, mismatch seed "
               f"{seed.group(1) if seed else 'unknown'}\n"
               f"make offset-plot: signoff sim offset --corner tt --samples 2, {sample.name}")
    plot(steps, figures, caption, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
