import math
import shutil
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from lbmeas import plots
from lbmeas.budget import BudgetError

CASES = Path(__file__).parent / "cases" / "plots"


def copy_case(name, tmp_path):
    return Path(shutil.copytree(CASES / name, tmp_path / name))


def write_budget_runs(folder):
    """Expand the budget case, one [bench/point/file] section a file, under folder/spec."""
    path = None
    for line in (CASES / "budget_runs.txt").read_text().splitlines():
        if line.startswith("[") and line.endswith("]"):
            path = folder / "spec" / line[1:-1]
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
        elif line:
            with path.open("a") as stream:
                stream.write(line + "\n")
    return folder


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Known answers


def test_c2d_curve_of_the_case():
    temperatures, delays, netlist = plots.c2d_curve(CASES / "access")
    assert temperatures.tolist() == [-40.0, -15.0, 35.0, 85.0]
    assert delays.tolist() == [3.8, 3.76, 3.71, 3.74]
    assert netlist == "extracted"


def test_power_curve_of_the_case():
    frequencies, power, errors = plots.power_curve(CASES / "power")
    assert frequencies == pytest.approx([62.5, 125.0, 200.0])
    assert power.tolist() == [1.25, 2.1, 3.9]
    assert errors.tolist() == [0, 0, 3]


def test_budget_bars_of_the_case(tmp_path):
    # Terms 3.536, 2.828 and 2.121 mV add to exactly 5 mV in quadrature
    (row,), netlist = plots.budget_bars(write_budget_runs(tmp_path), corners=("tt",))
    assert netlist == "schematic"
    assert row["corner"] == "tt"
    assert row["samples"] == 2
    assert row["sigma_mv"] == pytest.approx(math.sqrt(2))
    assert row["preamplifier_term_mv"] == pytest.approx(4 / 2 * math.sqrt(50) / 4)
    assert row["latch_term_mv"] == pytest.approx(math.sqrt(32) / 2)
    assert row["injection_term_mv"] == pytest.approx(math.sqrt(2) * 3 / 2)
    assert row["predicted_mv"] == pytest.approx(5.0)


# Order of the points


def test_unequal_values_stay_with_their_temperature(tmp_path):
    folder = copy_case("access", tmp_path)
    replace_in(folder / "spec" / "values.csv", "ss temp=85.0,3.74", "ss temp=85.0,4.2")
    temperatures, delays, _ = plots.c2d_curve(folder)
    assert np.all(np.diff(temperatures) > 0)
    assert dict(zip(temperatures.tolist(), delays.tolist())) == {
        -40.0: 3.8, -15.0: 3.76, 35.0: 3.71, 85.0: 4.2}


def test_frequency_rises_as_period_falls():
    frequencies, power, errors = plots.power_curve(CASES / "power")
    assert np.all(np.diff(frequencies) > 0)
    by_frequency = dict(zip(np.round(frequencies, 6).tolist(), zip(power.tolist(), errors.tolist())))
    assert by_frequency == {62.5: (1.25, 0), 125.0: (2.1, 0), 200.0: (3.9, 3)}


# Failures


@pytest.mark.parametrize("reader", [plots.c2d_curve, plots.power_curve, plots.budget_bars])
def test_missing_run_folder_fails(tmp_path, reader):
    with pytest.raises(plots.PlotError, match="missing"):
        reader(tmp_path / "absent")


def test_run_without_values_csv_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(plots.PlotError, match="values.csv"):
        plots.c2d_curve(tmp_path)


@pytest.mark.parametrize("garbled", ["3.8x", "", "nan", "inf"])
def test_garbled_value_fails(tmp_path, garbled):
    folder = copy_case("access", tmp_path)
    replace_in(folder / "spec" / "values.csv", "ss temp=-40.0,3.8,", f"ss temp=-40.0,{garbled},")
    with pytest.raises(plots.PlotError):
        plots.c2d_curve(folder)


def test_garbled_condition_fails(tmp_path):
    folder = copy_case("access", tmp_path)
    replace_in(folder / "spec" / "values.csv", "ss temp=35.0,3.71", "ss temp=3x5,3.71")
    with pytest.raises(plots.PlotError, match="temp"):
        plots.c2d_curve(folder)


def test_row_without_values_fails(tmp_path):
    folder = copy_case("power", tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("power,")))
    with pytest.raises(plots.PlotError, match="no power value"):
        plots.power_curve(folder)


def test_power_and_errors_at_other_periods_fail(tmp_path):
    folder = copy_case("power", tmp_path)
    replace_in(folder / "spec" / "values.csv", "function_typical,tt period_ns=5.0",
               "function_typical,tt period_ns=6.0")
    with pytest.raises(plots.PlotError, match="different clock periods"):
        plots.power_curve(folder)


def test_schematic_read_column_is_named(tmp_path):
    folder = copy_case("access", tmp_path)
    for path in (folder / "spec" / "access").glob("*/cells.spice"):
        replace_in(path, "* read_column, extracted by Magic\n", "")
    assert plots.c2d_curve(folder)[2] == "schematic"


def test_mixed_read_column_netlists_fail(tmp_path):
    folder = copy_case("access", tmp_path)
    netlist = folder / "spec" / "access" / "ss_temp_35.0" / "cells.spice"
    replace_in(netlist, "* read_column, extracted by Magic\n", "")
    with pytest.raises(plots.PlotError, match="mix"):
        plots.c2d_curve(folder)


def test_access_runs_without_cells_fail(tmp_path):
    folder = copy_case("access", tmp_path)
    shutil.rmtree(folder / "spec" / "access")
    with pytest.raises(plots.PlotError, match="cells.spice"):
        plots.c2d_curve(folder)


def test_run_at_another_corner_fails(tmp_path):
    folder = copy_case("access", tmp_path)
    replace_in(folder / "spec" / "values.csv", "clock_to_data,ss temp=85.0", "clock_to_data,tt temp=85.0")
    with pytest.raises(plots.PlotError, match="not at corner ss"):
        plots.c2d_curve(folder)


def test_garbled_figure_in_a_budget_run_fails(tmp_path):
    write_budget_runs(tmp_path)
    replace_in(tmp_path / "spec" / "offset" / "tt_sample_2" / "run.log", "offset_mv = 3", "offset_mv = 3.x")
    with pytest.raises(BudgetError, match="not a number"):
        plots.budget_bars(tmp_path, corners=("tt",))


def test_budget_run_without_a_figure_fails(tmp_path):
    write_budget_runs(tmp_path)
    replace_in(tmp_path / "spec" / "latch" / "tt_sample_1" / "run.log", "latch_offset_mv = 4\n", "")
    with pytest.raises(BudgetError, match="latch_offset_mv"):
        plots.budget_bars(tmp_path, corners=("tt",))


def test_budget_corner_without_samples_fails(tmp_path):
    write_budget_runs(tmp_path)
    with pytest.raises(BudgetError, match="corner ss"):
        plots.budget_bars(tmp_path, corners=("tt", "ss"))


def test_command_fails_and_draws_nothing_without_a_run(tmp_path):
    out = tmp_path / "c2d.png"
    assert plots.main(["c2d", str(tmp_path / "absent"), str(out)]) == 1
    assert not out.exists()


# Drawing


def test_c2d_picture_size(tmp_path):
    out = tmp_path / "c2d.png"
    assert plots.main(["c2d", str(CASES / "access"), str(out)]) == 0
    height, width = matplotlib.image.imread(out).shape[:2]
    assert (width, height) == (700, 450)
