"""Datasheet curves from signoff sweeps"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

from lbmeas.budget import BudgetError, corner_row

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PROJECT = Path(__file__).resolve().parents[1]
LIMITS = PROJECT / "signoff" / "linebuffer.limits.toml"
CHECKERBOARD_DECK = PROJECT / "benches" / "checkerboard.sp"
BUDGET_CORNERS = ("tt", "ss", "ff", "sf", "fs")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_SIZE = (7.0, 4.5)
DPI = 100


class PlotError(ValueError):
    """A run folder, value or limit that a picture needs is missing or garbled."""


def progress(text):
    print(f"plots: {text}", file=sys.stderr)


def run_folder(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"run folder {folder} is missing; run its signoff sim first")
    return folder


def finite(value, what):
    if not math.isfinite(value):
        raise PlotError(f"{what} is {value}")
    return value


def read_values(folder, row, corner):
    """(where, value, netlist) of one spec row at one corner, from the values.csv of a run folder.

    signoff writes a row's values only when every run of the row gave one, so an empty row means
    a failed run and is an error here.
    """
    path = run_folder(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing; the signoff sim did not finish")
    progress(f"reading {row} from {path}")

    # Check the header
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")

    # Take this row's values, each at the expected corner
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        entry = dict(zip(VALUES_HEADER, fields))
        if entry["row"] != row:
            continue
        if entry["where"].split(" ")[0] != corner:
            raise PlotError(f"{path}:{number} is at '{entry['where']}', not at corner {corner}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise PlotError(f"{path}:{number}: {row} value '{entry['value']}' is not a number") from None
        finite(value, f"{path}:{number}: {row} value")
        found.append((entry["where"], value, entry["netlist"]))
    if not found:
        raise PlotError(f"{path} holds no {row} value; a run failed or the row was not run")
    return found


def condition(where, name):
    """One swept condition of a values.csv 'where' entry, such as 42.5 from 'ss temp=42.5'."""
    match = re.search(rf"(?:^| ){re.escape(name)}=(\S+)", where)
    if not match:
        raise PlotError(f"'{where}' names no {name}")
    try:
        return finite(float(match.group(1)), f"{name} in '{where}'")
    except ValueError:
        raise PlotError(f"{name} in '{where}' is not a number") from None


def sweep(folder, row, corner, name):
    """A row's values over one swept condition, sorted by the condition."""
    points = {}
    for where, value, _ in read_values(folder, row, corner):
        key = condition(where, name)
        if key in points:
            raise PlotError(f"{row} has two values at {name}={key:g}")
        points[key] = value
    keys = sorted(points)
    return np.array(keys), np.array([points[key] for key in keys])


def cell_netlist(folder, bench, cell):
    """Whether every run of a bench simulated a cell extracted or from its schematic.

    The netlist column of values.csv says "schematic" as soon as any cell of the bench lacks a
    layout, so the cells.spice that signoff writes into each run is read instead.
    """
    netlists = sorted((run_folder(folder) / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        raise PlotError(f"{folder}/spec/{bench} holds no run with a cells.spice")
    kinds = set()
    for path in netlists:
        text = path.read_text()
        if re.search(rf"(?m)^\* {re.escape(cell)}, extracted\b", text):
            kinds.add("extracted")
        elif re.search(rf"(?im)^\.subckt {re.escape(cell)}\s", text):
            kinds.add("schematic")
        else:
            raise PlotError(f"{path} holds no cell {cell}")
    if len(kinds) != 1:
        raise PlotError(f"the runs of {bench} mix extracted and schematic {cell}")
    return kinds.pop()


def read_limits():
    try:
        return tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read {LIMITS}: {error}") from None


def spec_limit(row, bound="max"):
    """A bar of one row of the locked limits file."""
    for entry in read_limits().get("spec", []):
        if entry.get("name") == row and isinstance(entry.get(bound), (int, float)):
            return float(entry[bound])
    raise PlotError(f"{LIMITS} has no {bound} for the row {row}")


def corner_words(name, temperature=True):
    """A corner's process, supply and temperature as the limits file sets them."""
    for corner in read_limits().get("corner", []):
        if corner.get("name") == name:
            words = f"{corner['process']}, {corner['vdd']:g} V"
            return words + f", {corner['temp']:g} °C".replace("-", "\N{MINUS SIGN}") * temperature
    raise PlotError(f"{LIMITS} has no corner {name}")


def nominal_period_ns():
    """Default clock period of the checkerboard deck, at which the power limit holds."""
    match = re.search(r"(?m)^\.param period_ns=(\S+)\s*$", CHECKERBOARD_DECK.read_text())
    if not match:
        raise PlotError(f"{CHECKERBOARD_DECK} has no line '.param period_ns=...'")
    return float(match.group(1))


# Reading


def c2d_curve(folder):
    """Port B clock-to-data (ns) against temperature (C) at the slow corner, and the read column's netlist."""
    temperatures, delays = sweep(folder, "clock_to_data", "ss", "temp")
    netlist = cell_netlist(folder, "access", "read_column")
    progress(f"{len(temperatures)} temperatures from {temperatures[0]:g} to {temperatures[-1]:g} C, "
             f"{netlist} read column")
    return temperatures, delays, netlist


def power_curve(folder):
    """Supply power (mW) and wrong bits against clock frequency (MHz) at the typical corner."""
    periods, power = sweep(folder, "power", "tt", "period_ns")
    error_periods, errors = sweep(folder, "function_typical", "tt", "period_ns")
    if not np.array_equal(periods, error_periods):
        raise PlotError("power and errors were recorded at different clock periods")
    if np.any(periods <= 0):
        raise PlotError("a clock period is not positive")

    # Reverse the period order so that frequency rises
    frequencies = 1e3 / periods[::-1]
    progress(f"{len(frequencies)} frequencies from {frequencies[0]:.4g} to {frequencies[-1]:.4g} MHz")
    return frequencies, power[::-1], errors[::-1]


def budget_bars(folder, corners=BUDGET_CORNERS):
    """Measured offset sigma and the budget's prediction (mV) by corner, and the sense amplifier's netlist."""
    spec = run_folder(folder) / "spec"
    for bench in ("bias", "latch", "offset"):
        if not (spec / bench).is_dir():
            raise PlotError(f"{spec / bench} is missing; run the bias, latch and offset benches")
    # Read each corner through the budget
    rows = []
    for corner in corners:
        progress(f"reading the budget of corner {corner}")
        row = corner_row(spec / "bias", spec / "latch", spec / "offset", corner)
        row["samples"] = len(list((spec / "offset").glob(f"{corner}_sample_*/run.log")))
        for name in ("sigma_mv", "predicted_mv"):
            finite(row[name], f"{name} of corner {corner}")
        rows.append(row)
    return rows, cell_netlist(folder, "offset", "sense_amp")


# Drawing


def new_figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(alpha=0.3)
    return figure, axes


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    progress(f"wrote {path}")


def draw_c2d(temperatures, delays, netlist, path):
    limit = spec_limit("clock_to_data")
    # Draw the curve and its values
    figure, axes = new_figure()
    axes.plot(temperatures, delays, "o-", color="tab:blue",
              label=f"{corner_words('ss', temperature=False)}, {netlist} read column")
    for temperature, delay in zip(temperatures, delays):
        axes.annotate(f"{delay:.2f}", (temperature, delay), textcoords="offset points", xytext=(0, 7),
                      ha="center", fontsize=8)
    axes.axhline(limit, color="tab:red", linestyle="--", label=f"limit {limit:g} ns")

    # Keep the limit and the labels above the top point inside the frame
    top = max(limit, float(delays.max()))
    bottom = min(limit, float(delays.min()))
    margin = 0.15 * max(top - bottom, 0.1)
    axes.set_ylim(bottom - margin, top + margin)
    axes.set_xticks(temperatures)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Port B clock-to-data (ns)")
    axes.legend(loc="best", fontsize=9)
    save(figure, path)


def draw_power(frequencies, power, errors, path):
    limit = spec_limit("power")
    nominal = 1e3 / nominal_period_ns()
    corner = corner_words("tt")
    # Draw clean points and points with wrong bits apart
    clean = errors == 0
    figure, axes = new_figure()
    axes.plot(frequencies, power, "-", color="tab:blue", linewidth=1, alpha=0.6)
    axes.plot(frequencies[clean], power[clean], "o", color="tab:blue", zorder=3,
              label=f"{corner}, no wrong bits")
    if np.any(~clean):
        axes.plot(frequencies[~clean], power[~clean], "X", color="tab:red", markersize=9, zorder=3,
                  label=f"{corner}, wrong bits (count beside)")
    for frequency, value, count in zip(frequencies, power, errors):
        text = f"{value:.3f}" + (f"\n{count:.0f} wrong" if count else "")
        axes.annotate(text, (frequency, value), textcoords="offset points", xytext=(8, -4),
                      fontsize=8, va="top")

    # Mark the limit only around the frequency that it applies to
    span = 0.06 * frequencies.max()
    axes.axvline(nominal, color="grey", linestyle=":", linewidth=1)
    axes.hlines(limit, nominal - span, nominal + span, color="tab:red", linewidth=2.5,
                label=f"limit {limit:g} mW at {nominal:g} MHz")

    # Label the axes
    axes.set_xlim(0, frequencies.max() * 1.12)
    axes.set_ylim(0, max(limit, float(power.max())) * 1.15)
    axes.set_xlabel("Clock frequency (MHz)")
    axes.set_ylabel("Supply power, checkerboard data (mW)")
    axes.legend(loc="upper left", fontsize=9)
    save(figure, path)


def draw_budget(rows, netlist, path):
    limit = spec_limit("offset_sigma")
    positions = np.arange(len(rows))
    width = 0.38
    measured = [row["sigma_mv"] for row in rows]
    predicted = [row["predicted_mv"] for row in rows]
    # Name the sample count once if every corner has the same
    counts = sorted({row["samples"] for row in rows})
    samples = f"{counts[0]} mismatch samples" if len(counts) == 1 else "the mismatch samples"
    figure, axes = new_figure()
    axes.grid(axis="x", visible=False)
    axes.set_axisbelow(True)
    bars = [
        axes.bar(positions - width / 2, measured, width, color="tab:blue",
                 label=f"measured on the {netlist} sense amplifier, sigma of {samples}"),
        axes.bar(positions + width / 2, predicted, width, color="tab:orange",
                 label="predicted by the residual-offset budget"),
    ]
    # Label the bars and the corners
    for group in bars:
        axes.bar_label(group, fmt="%.2f", fontsize=8, padding=2)
    axes.set_xticks(positions, [corner_words(row["corner"]).replace(", ", "\n", 1) for row in rows],
                    fontsize=9)
    axes.axhline(limit, color="tab:red", linestyle="--", label=f"limit {limit:g} mV")

    # Leave room above the bars for the legend
    axes.set_ylim(0, max(limit, *measured, *predicted) * 1.4)
    axes.set_ylabel("Input offset sigma after cancellation (mV)")
    axes.legend(loc="upper left", fontsize=9)
    save(figure, path)


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in ("c2d", "power", "budget"):
        print("usage: python3 -m lbmeas.plots c2d|power|budget RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    kind, folder, out = arguments
    try:
        if kind == "c2d":
            draw_c2d(*c2d_curve(folder), out)
        elif kind == "power":
            draw_power(*power_curve(folder), out)
        else:
            draw_budget(*budget_bars(folder), out)
    except (PlotError, BudgetError) as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
