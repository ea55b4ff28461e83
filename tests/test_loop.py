import numpy as np
import pytest

from lbmeas.loop import LoopError, loop_figures, return_ratio, settling_time
from lbmeas.waves import WaveformError


def stages(frequency, stage_list):
    """Return ratio of transconductors in a chain, each gm into R parallel C."""
    s = 2j * np.pi * frequency
    ratio = np.ones_like(s)
    for gm, resistance, capacitance in stage_list:
        ratio = ratio * gm * resistance / (1 + s * resistance * capacitance)
    return ratio


def analytic_margin(stage_list):
    """Unity-gain frequency and phase margin of the same chain, by root finding."""
    from scipy.optimize import brentq

    def gain(omega):
        value = 1.0
        for gm, resistance, capacitance in stage_list:
            value *= gm * resistance / abs(1 + 1j * omega * resistance * capacitance)
        return value - 1

    omega = brentq(gain, 1.0, 1e14)
    lag = sum(np.degrees(np.arctan(omega * r * c)) for _, r, c in stage_list)
    return omega / (2 * np.pi), 180 - lag


def write_table(path, frequency, ratio, names=("loop_re", "loop_im")):
    lines = [f" frequency {names[0]} {names[1]}"]
    lines += [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, ratio)]
    path.write_text("\n".join(lines) + "\n")
    return path


FREQUENCY = np.logspace(3, 11, 641)

# auxiliary pair into the load (T about 3.5), then the switch into its capacitor
STABLE = [(1.6e-4, 22e3, 33e-15), (1.0, 1.0, 0.3e-9)]
# two equal stages with a gain of 10^4: about 1 degree left
MARGINAL = [(1e-3, 1e5, 1e-12), (1e-3, 1e5, 1e-12)]
# three equal stages with a gain of 1000: unstable
UNSTABLE = [(1e-4, 1e5, 1e-13)] * 3


def test_two_transconductor_margin_matches_analysis():
    print("checking a two-stage loop against its analytic margin")
    for stage_list in (STABLE, MARGINAL):
        figures = loop_figures(FREQUENCY, stages(FREQUENCY, stage_list))
        unity, margin = analytic_margin(stage_list)
        assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
        assert figures["unity_hz"] == pytest.approx(unity, rel=0.02)


def test_stable_and_unstable_answers():
    print("checking that margins fall on the right side of zero")
    stable = loop_figures(FREQUENCY, stages(FREQUENCY, STABLE))
    unstable = loop_figures(FREQUENCY, stages(FREQUENCY, UNSTABLE))
    assert stable["phase_margin_deg"] > 45
    assert unstable["phase_margin_deg"] < 0
    _, expected = analytic_margin(UNSTABLE)
    assert unstable["phase_margin_deg"] == pytest.approx(expected, abs=0.5)


def test_dc_gain_in_db():
    figures = loop_figures(FREQUENCY, stages(FREQUENCY, STABLE))
    assert figures["loop_gain_db"] == pytest.approx(20 * np.log10(1.6e-4 * 22e3), abs=0.01)


def test_positive_feedback_has_no_margin():
    print("checking a loop whose switches go to the opposite gates")
    figures = loop_figures(FREQUENCY, -stages(FREQUENCY, STABLE))
    assert figures["phase_margin_deg"] <= 0


def test_wrong_sign_below_unity_has_no_margin():
    print("checking a loop of the wrong sign that never reaches 0 dB")
    weak = [(1e-5, 5e4, 1e-13), (1.0, 1.0, 1e-10)]
    figures = loop_figures(FREQUENCY, -stages(FREQUENCY, weak))
    assert figures["loop_gain_db"] < 0
    assert figures["phase_margin_deg"] == pytest.approx(0, abs=0.5)


def test_gain_below_unity_fails():
    print("checking a loop that never reaches 0 dB")
    weak = [(1e-5, 5e4, 1e-13), (1.0, 1.0, 1e-10)]
    with pytest.raises(LoopError):
        loop_figures(FREQUENCY, stages(FREQUENCY, weak))


def test_gain_above_unity_over_the_sweep_fails():
    with pytest.raises(LoopError):
        loop_figures(FREQUENCY[:40], stages(FREQUENCY[:40], STABLE))


def test_table_round_trip(tmp_path):
    path = write_table(tmp_path / "loop_ac.txt", FREQUENCY, stages(FREQUENCY, STABLE))
    frequency, ratio = return_ratio(path, "loop_re", "loop_im")
    figures = loop_figures(frequency, ratio)
    _, margin = analytic_margin(STABLE)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_missing_or_garbled_table_fails(tmp_path):
    print("checking missing and garbled loop tables")
    with pytest.raises(WaveformError):
        return_ratio(tmp_path / "none.txt", "loop_re", "loop_im")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency loop_re loop_im\n 1e3 3.5\n")
    with pytest.raises(WaveformError):
        return_ratio(garbled, "loop_re", "loop_im")
    renamed = write_table(tmp_path / "renamed.txt", FREQUENCY, stages(FREQUENCY, STABLE),
                          names=("other_re", "other_im"))
    with pytest.raises(WaveformError):
        return_ratio(renamed, "loop_re", "loop_im")
    falling = write_table(tmp_path / "falling.txt", FREQUENCY[::-1],
                          stages(FREQUENCY[::-1], STABLE))
    with pytest.raises(WaveformError):
        return_ratio(falling, "loop_re", "loop_im")


def settling_record(tau, step=0.02, stop=6e-9):
    time = np.linspace(0, stop, 6001)
    return time, 1e-3 + step * np.exp(-time / tau)


def test_settling_of_an_exponential():
    print("checking the settling time of a known exponential")
    for tau in (0.2e-9, 0.4e-9):
        time, difference = settling_record(tau)
        assert settling_time(time, difference) == pytest.approx(tau * np.log(100), rel=0.01)
    # a negative step settles in the same time
    time, difference = settling_record(0.3e-9, step=-0.02)
    assert settling_time(time, difference) == pytest.approx(0.3e-9 * np.log(100), rel=0.01)


def test_ringing_step_counts_its_last_exit():
    time = np.linspace(0, 8e-9, 8001)
    difference = 0.02 * np.exp(-time / 0.5e-9) * np.cos(2 * np.pi * 2e9 * time)
    answer = settling_time(time, difference)
    outside = time[np.abs(difference) > 0.2e-3]
    assert answer == pytest.approx(outside[-1], abs=2e-12)


def test_unsettled_or_missing_step_fails():
    print("checking records with no step or no settling")
    time, difference = settling_record(3e-9)
    with pytest.raises(LoopError):
        settling_time(time, difference)
    flat = np.full_like(time, 1e-3)
    with pytest.raises(LoopError):
        settling_time(time, flat)
    with pytest.raises(WaveformError):
        settling_time(time[:5], flat[:5])
