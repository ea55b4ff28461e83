import math

import numpy as np
import pytest

from lbmeas import budget


def write_samples(folder, corner, columns):
    """Run folders of a corner, one a sample, with 'name = value' lines among other output."""
    count = len(next(iter(columns.values())))
    for index in range(count):
        run = folder / f"{corner}_sample_{index + 1}"
        run.mkdir(parents=True)
        lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        lines += [f"{name} = {values[index]}" for name, values in columns.items()]
        (run / "run.log").write_text("\n".join(lines) + "\n")


def test_terms_follow_the_budget_expression():
    terms = budget.residual_terms(a1=5.0, gain_at_sae=2.0, loop_gain=4.0, vos1=6.0,
                                  vos_latch=8.0, injection=1.5)
    assert terms["preamplifier"] == pytest.approx(5.0 / 2.0 * 6.0 / 5.0)
    assert terms["latch"] == pytest.approx(4.0)
    assert terms["injection"] == pytest.approx(1.5 * 4.0 / 2.0)
    assert budget.total(terms) == pytest.approx(math.sqrt(3.0 ** 2 + 4.0 ** 2 + 3.0 ** 2))


def test_gain_at_sae_divides_every_term():
    low = budget.residual_terms(5.0, 1.0, 3.0, 6.0, 8.0, 1.0)
    high = budget.residual_terms(5.0, 2.0, 3.0, 6.0, 8.0, 1.0)
    for name in low:
        assert low[name] == pytest.approx(2 * high[name])


def test_sampled_noise_of_27_femtofarads():
    # sqrt(2kT/C) at 27 C and 27 fF is 0.553 mV before the gains
    value = budget.sampled_noise(loop_gain=1.0, gain_at_sae=1.0, capacitance=27e-15, temperature_c=26.85)
    assert value == pytest.approx(553.7e-6, rel=1e-3)


def test_corner_row_from_run_folders(tmp_path):
    bias, latch, offset = tmp_path / "bias", tmp_path / "latch", tmp_path / "offset"
    write_samples(bias, "ff", {"a1": [4.0, 4.4], "loop_gain": [3.0, 3.2], "tau_ns": [0.15, 0.17],
                               "vos1_mv": [-5.0, 5.0], "injection_mv": [1.0, -1.0]})
    write_samples(latch, "ff", {"latch_offset_mv": [8.0, -8.0]})
    write_samples(offset, "ff", {"gain_at_sae": [2.0, 2.4], "offset_mv": [3.0, -1.0]})
    row = budget.corner_row(bias, latch, offset, "ff")
    assert row["A1"] == pytest.approx(4.2)
    assert row["T"] == pytest.approx(3.1)
    assert row["vos1_mv"] == pytest.approx(np.std([-5.0, 5.0], ddof=1))
    assert row["latch_mv"] == pytest.approx(np.std([8.0, -8.0], ddof=1))
    assert row["A_sae"] == pytest.approx(2.2)
    assert row["mean_mv"] == pytest.approx(1.0)
    assert row["sigma_mv"] == pytest.approx(np.std([3.0, -1.0], ddof=1))
    expected = budget.residual_terms(4.2, 2.2, 3.1, row["vos1_mv"], row["latch_mv"], row["injection_mv"])
    assert row["predicted_mv"] == pytest.approx(budget.total(expected))


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", {"a1": [4.0, 4.1]})
    with pytest.raises(budget.BudgetError):
        budget.sample_figures(tmp_path, "tt", "loop_gain")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.sample_figures(tmp_path, "tt", "a1")


def test_garbled_figure_fails(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "run.log").write_text("a1 = 4.0x\n")
    with pytest.raises(budget.BudgetError):
        budget.sample_figures(tmp_path, "tt", "a1")


def test_non_positive_gain_fails():
    with pytest.raises(budget.BudgetError):
        budget.residual_terms(5.0, 0.0, 3.0, 6.0, 8.0, 1.0)
