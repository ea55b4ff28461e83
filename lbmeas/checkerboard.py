"""Checkerboard errors, power, idle floating nodes and bitline split at sense."""

import os
import sys

import numpy as np

from lbmeas.waves import WaveformError, column, print_figure, read_wrdata, value_at

ROWS = 16
BITS = 16

# Edge numbers of the sequence; edge e is the (e+1)-th rising clock edge
RESET_EDGES = (0, 1)
FIRST_WRITE = 2
LAST_WRITE = 33
FIRST_READ = 3
LAST_READ = 34
EDGES = 36

IDLE_NS = 50.0
FLOAT_LIMIT = 0.05
SAMPLE_BEFORE_EDGE = 100e-12


def written_word(edge):
    """Row and word written at an edge (checkerboard, then its inverse), or None."""
    if not FIRST_WRITE <= edge <= LAST_WRITE:
        return None
    row = (edge - FIRST_WRITE) % ROWS
    inverse = edge - FIRST_WRITE >= ROWS
    word = [((bit + row) % 2) ^ int(inverse) for bit in range(BITS)]
    return row, word


def read_row(edge):
    """Row read at an edge, or None."""
    if not FIRST_READ <= edge <= LAST_READ:
        return None
    return (edge - FIRST_READ) % ROWS


def contents_after(edge):
    """Expected words of every row written up to and including an edge."""
    rows = {}
    for write_edge in range(FIRST_WRITE, edge + 1):
        written = written_word(write_edge)
        if written:
            rows[written[0]] = written[1]
    return rows


def rising_edges(time, wave, level):
    """Times where a wave rises through a level, by linear interpolation."""
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, clock, level):
    """The sequence's rising clock edges and its period."""
    edges = rising_edges(time, clock, level)
    if len(edges) != EDGES:
        raise WaveformError(f"found {len(edges)} rising clock edges, expected {EDGES}")
    period = float(np.median(np.diff(edges)))
    return edges, period


def bit_of(time, wave, when, level):
    return int(value_at(time, wave, when) > level)


def count_errors(time, edges, period, dout, cells_time, cells, level):
    """Wrong bits: dout during reset, every read, and every written cell at every cycle end.

    dout maps a bit to its wave; cells maps (row, column) to the cell's q wave.
    """
    errors = 0

    # dout must read 0 while reset is held
    for edge in RESET_EDGES:
        when = edges[edge + 1] - SAMPLE_BEFORE_EDGE
        errors += sum(bit_of(time, dout[bit], when, level) for bit in range(BITS))

    # each read against the last word written to its row
    for edge in range(FIRST_READ, LAST_READ + 1):
        expected = contents_after(edge - 1)[read_row(edge)]
        when = edges[edge + 1] - SAMPLE_BEFORE_EDGE
        errors += sum(bit_of(time, dout[bit], when, level) != expected[bit] for bit in range(BITS))

    # every cell of every row written so far, at the end of each cycle
    for edge in range(FIRST_WRITE, EDGES):
        end = edges[edge + 1] if edge + 1 < EDGES else edges[edge] + period
        when = end - SAMPLE_BEFORE_EDGE
        for row, word in contents_after(edge).items():
            errors += sum(bit_of(cells_time, cells[row, bit], when, level) != word[bit]
                          for bit in range(BITS))
    return errors


def power_mw(time, current, vdd, start, stop):
    """Average supply power between two times, from the current into the supply source."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError("the power window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(grid, time, current) * np.interp(grid, time, vdd)
    return float(np.trapezoid(power, grid) / (stop - start)) * 1e3


def split_at_sense(time, sae, rbl, rblb, edges, level):
    """Smallest |rbl - rblb| over all columns when sae rises through a level in each read cycle."""
    rises = rising_edges(time, sae, level)
    smallest = np.inf
    for edge in range(FIRST_READ, LAST_READ + 1):
        inside = rises[(rises > edges[edge]) & (rises < edges[edge + 1])]
        if len(inside) != 1:
            raise WaveformError(f"sae rises {len(inside)} times in the read cycle of edge {edge}")
        for column in range(BITS):
            split = abs(value_at(time, rbl[column], inside[0]) - value_at(time, rblb[column], inside[0]))
            smallest = min(smallest, split)
    return smallest * 1e3


def floating_nodes(time, waves, start, stop, limit=FLOAT_LIMIT):
    """Names of the nets whose peak-to-peak excursion in a window exceeds the limit."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise WaveformError("the idle window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise WaveformError("the idle window holds too few points")
    return [name for name, wave in waves.items() if np.ptp(wave[inside]) > limit]


def measure(folder):
    """Figures of one checkerboard run from the tables in its folder."""
    fine = read_wrdata(os.path.join(folder, "checkerboard_fine.txt"))
    cells = read_wrdata(os.path.join(folder, "checkerboard_cells.txt"))
    idle = read_wrdata(os.path.join(folder, "checkerboard_idle.txt"))

    time = column(fine, "time")
    vdd = column(fine, "v(vdd)")
    level = float(np.median(vdd)) / 2
    edges, period = clock_edges(time, column(fine, "v(clk)"), level)

    dout = {bit: column(fine, f"v(dout_b{bit})") for bit in range(BITS)}
    cell_waves = {(row, bit): column(cells, f"v(xdut.xarray.xr{row}c{bit}.q)")
                  for row in range(ROWS) for bit in range(BITS)}
    errors = count_errors(time, edges, period, dout, column(cells, "time"), cell_waves, level)

    power = power_mw(time, column(fine, "i(vsupply)"), vdd, edges[FIRST_WRITE], edges[LAST_READ + 1])

    rbl = [column(fine, f"v(xdut.rbl{bit})") for bit in range(BITS)]
    rblb = [column(fine, f"v(xdut.rblb{bit})") for bit in range(BITS)]
    split = split_at_sense(time, column(fine, "v(xdut.sae)"), rbl, rblb, edges, level)

    idle_time = column(idle, "time")
    probes = {name: wave for name, wave in idle.items() if name != "time"}
    if not probes:
        raise WaveformError("the idle table holds no probed nets")
    # the probes start one period after the last edge, counted from the bench's own time origin
    start = (EDGES + 1) * period
    floating = floating_nodes(idle_time, probes, start, start + IDLE_NS * 1e-9)

    return {"errors": errors, "power_mw": power, "floating_nodes": len(floating),
            "split_at_sae_mv": split}, floating


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    print(f"reading the checkerboard tables in {folder}", file=sys.stderr)
    figures, floating = measure(folder)
    for name in floating:
        print(f"floating in the idle window: {name}", file=sys.stderr)
    for name, value in figures.items():
        print_figure(name, value)


if __name__ == "__main__":
    main()
