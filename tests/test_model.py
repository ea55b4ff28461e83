import math
import re

import pytest

from lbmeas import model_blocks
from lbmeas.model_bench import run_model
from lbmeas.model_blocks import (READS, ModelError, column_edges, column_figures, mismatch_header, read_figures,
                                 wordline_gain)

FIGURES = {
    "VDD_V": 1.62, "CLOCK_NS": 0.15, "ENABLE_NS": 0.2, "REGISTER_NS": 0.3, "GATE_NS": 0.4,
    "WORDLINE_ENABLE_NS": 0.5, "WORDLINE_DISABLE_NS": 0.9, "ROW_RISE_NS": 0.2, "ROW_FALL_NS": 0.2,
    "HOLD_NS": 0.6, "READ_CURRENT_UA": 40.0, "BITLINE_FF": 40.0, "REFERENCE_SPLIT_MV": 500.0,
    "RESOLVE_NS": 0.3, "RESOLVE_TAU_NS": 0.1, "OUTPUT_NS": 0.5, "OFFSET_SIGMA_MV": 3.0,
}
TESTBENCHES = ("model/access_tb.sv", "tb/linebuffer_tb.sv", "tb/reset_tb.sv")
EVENTS = {
    "azb_rise": 0.15, "az_fall": 0.2, "pre_rise": 0.12, "wordline_enable": 0.45, "wordline_rise": 0.57,
    "wordline_disable": 0.65, "wordline_fall": 0.78, "sense_enable": 1.3, "sense_disable": 2.05,
    "pre_fall": 2.07, "az_rise": 2.4, "azb_fall": 2.3,
}


def declared(path, default="-1.0"):
    """The real parameters of a SystemVerilog file that default to the given value, in order."""
    text = (model_blocks.ROOT / path).read_text()
    return re.findall(rf"parameter real (\w+)\s*=\s*{re.escape(default)}\b", text)


def pwl_points(text, name):
    """Corners of one PWL source of a column deck, as (ns, level) pairs."""
    match = re.search(rf"^v{name}_in {name}_in 0 pwl\((.*)\)$", text, re.M)
    values = re.findall(r"([0-9.]+)n \{(\d)\*vdd\}", match.group(1))
    return [(float(time), int(level)) for time, level in values]


def column_run(first_slower=True):
    """Figures of a column deck: 10 fC over 0.5 ns, a 500 mV split, and 125 mV returned."""
    slow, fast = (0.4, 0.3) if first_slower else (0.3, 0.4)
    figures = {}
    for index, (resolve, split) in enumerate(((slow, 500), (fast, -500), (slow + 0.1 * math.log(4), 125),
                                              (fast + 0.1 * math.log(4), -125))):
        base = 10.0 * index
        figures |= {f"sae{index}_ns": base + 2, f"decision{index}_ns": base + 2 + resolve,
                    f"dout{index}_ns": base + 2 + resolve + 0.2, f"split{index}_mv": split,
                    f"diff{index}_mv": 0, f"charge{index}_fc": 10.0 if index < 2 else 2.5}
        if index < 2:
            figures |= {f"wlr{index}_ns": base + 1, f"wlf{index}_ns": base + 1.5}
    return figures


def test_figures_are_read():
    text = "noise\nclock_ns = 0.25\nsplit0_mv = -465.5\n"
    assert read_figures(text, ("clock_ns", "split0_mv"), "deck") == {"clock_ns": 0.25, "split0_mv": -465.5}


def test_missing_figure_fails():
    with pytest.raises(ModelError, match="printed no dout2_ns"):
        read_figures("clock_ns = 0.25\ndout2_ns = \n", ("clock_ns", "dout2_ns"), "deck")


def test_garbled_figure_fails():
    with pytest.raises(ModelError, match="not a number"):
        read_figures("clock_ns = 0.2.5\n", ("clock_ns",), "deck")
    with pytest.raises(ModelError, match="non-finite"):
        read_figures("clock_ns = nan\n", ("clock_ns",), "deck")


def test_column_terms():
    terms, reads, fitted = column_figures(column_run())
    assert terms["READ_CURRENT_UA"] == pytest.approx(20.0)
    assert terms["BITLINE_FF"] == pytest.approx(20.0)
    assert terms["REFERENCE_SPLIT_MV"] == pytest.approx(500)
    assert terms["RESOLVE_NS"] == pytest.approx(0.4)
    assert terms["RESOLVE_TAU_NS"] == pytest.approx(0.1)
    assert fitted == pytest.approx(0.1)
    assert terms["OUTPUT_NS"] == pytest.approx(0.2)


def test_column_takes_the_slower_polarity_in_either_order():
    assert column_figures(column_run(True))[0]["RESOLVE_NS"] == pytest.approx(0.4)
    assert column_figures(column_run(False))[0]["RESOLVE_NS"] == pytest.approx(0.4)


def test_column_refuses_an_undecided_read():
    figures = column_run()
    figures["decision2_ns"] = figures["sae2_ns"] + 9
    with pytest.raises(ModelError, match="not decided"):
        column_figures(figures)


def test_gain_at_sae():
    assert wordline_gain(5.0, 0.3, 0.5, 100.0) == pytest.approx(5.0)
    ramp = 1 - (0.3 / 0.5) * (1 - math.exp(-0.5 / 0.3))
    assert wordline_gain(5.0, 0.3, 0.5, 0.0) == pytest.approx(5.0 * ramp)
    assert wordline_gain(5.0, 0.3, 0.5, 0.3) < wordline_gain(5.0, 0.3, 0.5, 0.6)


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-3\n")
    text = mismatch_header(header, 7, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7 reltol=1e-3" in text
    header.write_text(".option seed=1\n")
    with pytest.raises(ModelError):
        mismatch_header(header, 7, tmp_path)


def test_model_access_adds_its_terms(tmp_path):
    terms = run_model(tmp_path, FIGURES)
    opened = 0.15 + 0.4
    rise = opened + 0.5 + 0.2
    fall = opened + 0.9 + 0.2
    split = 1000 * 40.0 * (fall - rise) / 40.0
    resolution = 0.3 + 0.1 * math.log(500 / split)
    assert terms["model_gate_ns"] == pytest.approx(opened, abs=1e-3)
    assert terms["model_wordline_rise_ns"] == pytest.approx(rise, abs=1e-3)
    assert terms["model_wordline_fall_ns"] == pytest.approx(fall, abs=1e-3)
    assert terms["model_sense_ns"] == pytest.approx(fall + 0.6, abs=1e-3)
    assert terms["model_split_mv"] == pytest.approx(split, abs=0.01)
    assert terms["model_access_ns"] == pytest.approx(fall + 0.6 + resolution + 0.5, abs=2e-3)


def test_model_gate_waits_for_a_late_enable(tmp_path):
    early = run_model(tmp_path, FIGURES)
    late = run_model(tmp_path, dict(FIGURES, ENABLE_NS=0.6))
    assert late["model_gate_ns"] == pytest.approx(early["model_gate_ns"] + 0.2, abs=1e-3)
    assert late["model_split_mv"] == pytest.approx(early["model_split_mv"], abs=0.01)
    assert late["model_access_ns"] == pytest.approx(early["model_access_ns"] + 0.2, abs=2e-3)


def test_model_wordline_waits_for_late_lines(tmp_path):
    terms = run_model(tmp_path, dict(FIGURES, REGISTER_NS=1.1))
    rise = 0.15 + 1.1 + 0.2
    fall = 0.15 + 0.4 + 0.9 + 0.2
    assert terms["model_wordline_rise_ns"] == pytest.approx(rise, abs=1e-3)
    assert terms["model_split_mv"] == pytest.approx(1000 * 40.0 * (fall - rise) / 40.0, abs=0.01)


def test_model_refuses_a_missing_figure(tmp_path):
    figures = dict(FIGURES, OUTPUT_NS=-1.0)
    with pytest.raises(ModelError, match="model run failed"):
        run_model(tmp_path, figures)


def test_model_reads_x_below_the_residual_offset(tmp_path):
    figures = dict(FIGURES, OFFSET_SIGMA_MV=100.0)
    with pytest.raises(ModelError, match="model run failed"):
        run_model(tmp_path, figures)


def test_parameters_match_the_model():
    assert declared("model/linebuffer.sv") == list(model_blocks.PARAMETERS)
    assert set(model_blocks.PARAMETERS) == set(FIGURES)


def test_testbenches_take_the_model_parameters():
    for path in TESTBENCHES:
        assert declared(path) == list(model_blocks.PARAMETERS), path


def test_column_edges_follow_the_events():
    shift = {("rwl_en", 1): 0.28, ("rwl_en", 0): 0.30, ("sae", 1): 0.17}
    text = column_edges(EVENTS, shift)
    points = pwl_points(text, "rwl_en")
    rises = [time - 0.05 for time, level in points[2::2] if level == 1]
    falls = [time - 0.05 for time, level in points[2::2] if level == 0]
    assert len(rises) == len(falls) == len(READS)
    assert rises[0] == pytest.approx(2.0 + 0.57 - 0.28)
    assert falls[0] - rises[0] == pytest.approx(0.78 - 0.57 - 0.30 + 0.28)
    assert pwl_points(text, "sae")[2][0] - 0.05 == pytest.approx(2.0 + 1.3 - 0.17)


def test_column_rows_change_between_reads():
    text = column_edges(EVENTS, {})
    for cell in ("one", "zero"):
        points = pwl_points(text, f"select_{cell}")
        assert points[0] == (0.0, int(cell == READS[0][0]))
        for index, (read_cell, _) in enumerate(READS):
            at = 2.0 + model_blocks.PERIOD_NS * index + EVENTS["wordline_enable"]
            level = [value for time, value in points if time <= at][-1]
            assert level == int(read_cell == cell)
