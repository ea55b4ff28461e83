"""Residual offset of the sense amplifier, predicted from its measured terms."""

import math
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")


class BudgetError(ValueError):
    """A run folder or a figure that the budget needs is missing or garbled."""


def parse_figures(text, source):
    """The figures that a run printed as 'name = number', from its output text."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise BudgetError(f"{source}: '{line.strip()}' is not a number") from error
    return figures


def read_figures(log):
    """The figures that one ngspice run printed as 'name = number'."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {log}: {error}") from error
    return parse_figures(text, log)


def sample_figures(folder, corner, name):
    """One figure over the mismatch samples of a corner in a signoff bench folder."""
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/run.log"))
    if not logs:
        raise BudgetError(f"{folder} holds no samples of corner {corner}")
    values = []
    for log in logs:
        figures = read_figures(log)
        if name not in figures:
            raise BudgetError(f"{log} printed no {name}")
        values.append(figures[name])
    return np.array(values)


def residual_terms(a1, gain_at_sae, loop_gain, vos1, vos_latch, injection):
    """Sigma of each contribution to the input offset after cancellation, in the unit of the inputs.

    vos1 is the preamplifier's input offset with both auxiliary gates at one level, so it holds
    the auxiliary pair's own offset too; injection is the step of the auxiliary gate difference
    as the switches open. Every term stored before the read is whole at sae, while the signal
    has only the gain at sae.
    """
    if min(a1, gain_at_sae) <= 0 or loop_gain <= -1:
        raise BudgetError("the budget needs positive gains")
    return {
        "preamplifier": a1 / gain_at_sae * vos1 / (1 + loop_gain),
        "latch": vos_latch / gain_at_sae,
        "injection": injection * loop_gain / gain_at_sae,
    }


def sampled_noise(loop_gain, gain_at_sae, capacitance, temperature_c):
    """Input-referred sigma of the kT/C noise left on the auxiliary gates (V).

    Transient runs carry no device noise, so this term is an estimate and is kept apart.
    """
    kelvin = temperature_c + 273.15
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance) * loop_gain / gain_at_sae


def total(terms):
    """Root sum of squares of independent terms."""
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def corner_row(bias, latch, offset, corner):
    """Measured terms, prediction and result of one corner, from three bench folders."""
    a1 = float(np.mean(sample_figures(bias, corner, "a1")))
    loop_gain = float(np.mean(sample_figures(bias, corner, "loop_gain")))
    tau = float(np.mean(sample_figures(bias, corner, "tau_ns")))
    vos1 = float(np.std(sample_figures(bias, corner, "vos1_mv"), ddof=1))
    injection = float(np.std(sample_figures(bias, corner, "injection_mv"), ddof=1))
    vos_latch = float(np.std(sample_figures(latch, corner, "latch_offset_mv"), ddof=1))
    gain_at_sae = float(np.mean(sample_figures(offset, corner, "gain_at_sae")))
    offsets = sample_figures(offset, corner, "offset_mv")
    terms = residual_terms(a1, gain_at_sae, loop_gain, vos1, vos_latch, injection)
    return {
        "corner": corner, "T": loop_gain, "A1": a1, "A_sae": gain_at_sae, "tau_ns": tau,
        "vos1_mv": vos1, "latch_mv": vos_latch, "injection_mv": injection,
        **{f"{name}_term_mv": value for name, value in terms.items()},
        "predicted_mv": total(terms),
        "sigma_mv": float(np.std(offsets, ddof=1)), "mean_mv": float(np.mean(offsets)),
    }


def main(arguments):
    if len(arguments) < 4:
        print("usage: python3 -m lbmeas.budget BIAS LATCH OFFSET CORNER...", file=sys.stderr)
        return 2
    bias, latch, offset, *corners = arguments
    columns = None
    for corner in corners:
        print(f"budget: reading corner {corner}", file=sys.stderr)
        try:
            row = corner_row(bias, latch, offset, corner)
        except BudgetError as error:
            print(f"budget: {error}", file=sys.stderr)
            return 1
        if columns is None:
            columns = list(row)
            print(" ".join(columns))
        print(" ".join(row["corner"] if name == "corner" else f"{row[name]:.3g}" for name in columns))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
