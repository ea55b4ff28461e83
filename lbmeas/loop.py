"""Offset loop of the sense amplifier: gain, phase margin and settling."""

import os
import sys

import numpy as np

from lbmeas.waves import WaveformError, column, print_figure, read_wrdata


class LoopError(ValueError):
    """A loop table that gives no answer: no crossing, no step, or no settling."""


def return_ratio(path, real_name, imag_name):
    """Frequency and complex return ratio from an AC table."""
    waves = read_wrdata(path)
    frequency = column(waves, "frequency", path)
    ratio = column(waves, real_name, path) + 1j * column(waves, imag_name, path)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise WaveformError(f"{path} needs a rising frequency scale")
    return frequency, ratio


def unwrapped_phase_deg(ratio):
    """Phase of the return ratio in degrees, continuous, starting in (-270, 90]."""
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    # start a positive-feedback loop at -180 rather than +180
    if phase[0] > 90:
        phase -= 360
    return phase


def loop_figures(frequency, ratio):
    """DC gain (dB), unity-gain frequency (Hz) and phase margin (deg).

    The ratio is T = -returned / injected, so a negative feedback loop starts
    near 0 degrees and the margin is 180 plus the phase where |T| falls through 1.
    """
    magnitude = np.abs(ratio)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise LoopError("the return ratio has zero or non-finite points")
    gain_db = 20 * np.log10(magnitude)
    phase = unwrapped_phase_deg(ratio)
    if gain_db[0] <= 0:
        # A loop of the wrong sign that never reaches 0 dB has no crossing, but its phase
        # already sits at -180 degrees, which leaves it no margin at all.
        if np.cos(np.radians(phase[0])) < 0 and np.all(gain_db <= 0):
            return {
                "loop_gain_db": float(gain_db[0]),
                "unity_hz": float("nan"),
                "phase_margin_deg": float(180 + phase[0]),
            }
        raise LoopError(f"the loop gain starts at {gain_db[0]:.2f} dB and never reaches 0 dB")

    falling = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falling) == 0:
        raise LoopError("the loop gain stays above 0 dB over the whole sweep")
    index = falling[0]

    # interpolate the crossing in log frequency
    log_f = np.log10(frequency)
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_unity = log_f[index] + share * (log_f[index + 1] - log_f[index])
    phase_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return {
        "loop_gain_db": float(gain_db[0]),
        "unity_hz": float(10 ** log_unity),
        "phase_margin_deg": float(180 + phase_unity),
    }


def settling_time(time, difference, step_fraction=0.01):
    """Time for a differential step to stay within step_fraction of its size.

    The final value is the mean of the last tenth of the record, and the record
    must be flat there, or the step has not settled within it.
    """
    if len(time) < 10 or np.any(np.diff(time) < 0):
        raise WaveformError("the settling record needs a rising time scale")
    tail = difference[int(0.9 * len(difference)):]
    final = float(np.mean(tail))
    step = difference[0] - final
    if abs(step) < 1e-3:
        raise LoopError(f"the step is only {step * 1e3:.3f} mV")
    band = step_fraction * abs(step)
    if np.max(np.abs(tail - final)) > band / 2:
        raise LoopError("the record ends before the step has settled")

    outside = np.nonzero(np.abs(difference - final) > band)[0]
    last = outside[-1]
    if last + 1 >= len(time):
        raise LoopError("the step never enters its band")
    # interpolate the last exit from the band
    before = abs(difference[last] - final) - band
    after = abs(difference[last + 1] - final) - band
    share = before / (before - after)
    return float(time[last] + share * (time[last + 1] - time[last]) - time[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading loop tables from {folder}", file=sys.stderr)

    frequency, ratio = return_ratio(os.path.join(folder, "loop_ac.txt"), "loop_re", "loop_im")
    figures = loop_figures(frequency, ratio)
    print_figure("loop_gain_db", figures["loop_gain_db"])
    if np.isfinite(figures["unity_hz"]):
        print_figure("unity_ghz", figures["unity_hz"] / 1e9)
    else:
        print("the loop has the wrong sign and never reaches 0 dB", file=sys.stderr)
    print_figure("phase_margin_deg", figures["phase_margin_deg"])

    # the common-mode loop is expected to stay below 0 dB, so only its gain is taken
    frequency_cm, ratio_cm = return_ratio(os.path.join(folder, "loop_cm.txt"),
                                          "loop_cm_re", "loop_cm_im")
    print_figure("cm_loop_gain_db", float(20 * np.log10(np.abs(ratio_cm[0]))))
    print_figure("cm_loop_peak_db", float(20 * np.log10(np.max(np.abs(ratio_cm)))))

    # an unsettled step leaves settling_ns unprinted, so its row fails as not measured
    path = os.path.join(folder, "settle.txt")
    waves = read_wrdata(path)
    time = column(waves, "time", path)
    difference = column(waves, "gate_difference", path)
    try:
        print_figure("settling_ns", settling_time(time, difference) * 1e9)
    except LoopError as error:
        print(f"no settling time: {error}", file=sys.stderr)


if __name__ == "__main__":
    main()
