"""Static noise margin of a bitcell from its butterfly curves."""

import math
import os
import sys

import numpy as np

from lbmeas.waves import WaveformError, column, print_figure, read_wrdata


class NoiseMarginError(ValueError):
    """The butterfly curves have no lobe to measure."""


def rotate(x, y):
    """Turn (q, qb) points by 45 degrees so each falling curve is a function of u."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise NoiseMarginError("a transfer curve needs two equal vectors of two points or more")
    u = (x - y) / math.sqrt(2.0)
    v = (x + y) / math.sqrt(2.0)
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise NoiseMarginError("a transfer curve rises faster than unity gain")
    return u, v


def lobe_margins(q_forced, qb_read, qb_forced, q_read):
    """Side of the largest square in each lobe, as (q=0 lobe, q=1 lobe).

    The first curve is qb against a forced q, the second q against a forced qb.
    """
    u_first, v_first = rotate(q_forced, qb_read)
    u_second, v_second = rotate(q_read, qb_forced)

    # sample both curves on every breakpoint of the range they share
    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if not low < high:
        raise NoiseMarginError("the transfer curves share no range")
    grid = np.concatenate([u_first, u_second])
    grid = np.unique(grid[(grid >= low) & (grid <= high)])
    gap = np.interp(grid, u_first, v_first) - np.interp(grid, u_second, v_second)

    # The q=0 lobe has the first curve above the second along each diagonal,
    # and the q=1 lobe below it. A square's diagonal is its side times sqrt 2.
    closure = 1e-3 * (high - low)
    lobes = {1: [], -1: []}
    for sign, start, stop in runs(np.sign(gap)):
        if sign == 0:
            continue
        # keep only closed lobes, so that a monostable cell has none on one side
        opens_low = start == 0 and abs(gap[0]) > closure
        opens_high = stop == len(gap) and abs(gap[-1]) > closure
        if not (opens_low or opens_high):
            lobes[sign].append(np.abs(gap[start:stop]).max())
    if not lobes[1] or not lobes[-1]:
        raise NoiseMarginError("the transfer curves close no lobe on one side, so the cell is not bistable")
    return max(lobes[1]) / math.sqrt(2.0), max(lobes[-1]) / math.sqrt(2.0)


def runs(signs):
    """Yield (sign, start, stop) for each run of equal signs."""
    edges = np.flatnonzero(np.diff(signs)) + 1
    bounds = np.concatenate([[0], edges, [len(signs)]])
    for start, stop in zip(bounds[:-1], bounds[1:]):
        yield int(signs[start]), int(start), int(stop)


def noise_margin(q_forced, qb_read, qb_forced, q_read):
    """Seevinck static noise margin: the smaller lobe's largest square."""
    return min(lobe_margins(q_forced, qb_read, qb_forced, q_read))


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    waves = read_wrdata(os.path.join(folder, "butterfly.txt"))
    sweep = column(waves, "v(sweep)", "the butterfly table")

    # compute read and hold margins
    for figure, prefix in (("read_snm_mv", "xread"), ("hold_snm_mv", "xhold")):
        print(f"measuring {figure}", file=sys.stderr)
        margin = noise_margin(sweep, column(waves, f"v({prefix}_a.qb)", "the butterfly table"),
                              sweep, column(waves, f"v({prefix}_b.q)", "the butterfly table"))
        print_figure(figure, margin * 1000.0)


if __name__ == "__main__":
    main()
