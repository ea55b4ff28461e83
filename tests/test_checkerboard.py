import shutil
from pathlib import Path

import numpy as np
import pytest

from lbmeas import checkerboard as cb
from lbmeas.waves import WaveformError

CASES = Path(__file__).parent / "cases"
PERIOD = 8e-9
VDD = 1.8
STEP = 0.1e-9


def edge_time(edge):
    return (edge + 1) * PERIOD


def step_wave(time, changes, start=0.0):
    """A logic wave from (time, value) changes with 50 ps ramps."""
    wave = np.full_like(time, start * VDD)
    for when, value in changes:
        ramp = np.clip((time - when) / 50e-12, 0, 1)
        wave = wave + ramp * (value * VDD - wave)
    return wave


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + " ".join(names)
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")


def make_run(folder, flip_read=None, flip_cell=None, reset_one=False, narrow=None, drifting=True):
    """Tables of an ideal checkerboard run, with optional faults.

    flip_read = (edge, bit), flip_cell = (edge, row, column), narrow = (edge, column, split in V).
    """
    stop = edge_time(35) + PERIOD + 52e-9
    time = np.arange(0, stop, STEP)
    fine = {"time": time}

    clock = np.zeros_like(time)
    for edge in range(cb.EDGES):
        clock += np.clip((time - edge_time(edge) + 50e-12) / 100e-12, 0, 1)
        clock -= np.clip((time - edge_time(edge) - PERIOD / 2 + 50e-12) / 100e-12, 0, 1)
    fine["v(clk)"] = clock * VDD
    fine["v(vdd)"] = np.full_like(time, VDD)

    # 1 mA inside the access window, 5 mA outside
    inside = (time >= edge_time(2)) & (time <= edge_time(35))
    fine["i(vsupply)"] = np.where(inside, -1e-3, -5e-3)

    # sae 1.2 ns after each read edge; rblb falls 1 mV/ps from 1.0 ns, so the split at sae is 200 mV
    sae = np.zeros_like(time)
    rblb = [np.full_like(time, VDD) for _ in range(cb.BITS)]
    for edge in range(cb.FIRST_READ, cb.LAST_READ + 1):
        start = edge_time(edge)
        sae += np.clip((time - start - 1.2e-9 + 25e-12) / 50e-12, 0, 1)
        sae -= np.clip((time - start - 1.6e-9) / 50e-12, 0, 1)
        for column in range(cb.BITS):
            slope = 1e9
            if narrow and narrow[0] == edge and narrow[1] == column:
                slope = narrow[2] / 0.2e-9
            window = (time > start + 1.0e-9) & (time < start + 1.5e-9)
            rblb[column] = np.where(window, VDD - slope * (time - start - 1.0e-9), rblb[column])
    fine["v(xdut.sae)"] = sae * VDD
    for column in range(cb.BITS):
        fine[f"v(xdut.rbl{column})"] = np.full_like(time, VDD)
        fine[f"v(xdut.rblb{column})"] = rblb[column]

    # dout follows each read 1.5 ns after its edge
    for bit in range(cb.BITS):
        changes = []
        for edge in range(cb.FIRST_READ, cb.LAST_READ + 1):
            value = cb.contents_after(edge - 1)[cb.read_row(edge)][bit]
            if flip_read == (edge, bit):
                value = 1 - value
            changes.append((edge_time(edge) + 1.5e-9, value))
        start = 0.0
        if reset_one and bit == 3:
            start = 1.0
            changes.insert(0, (edge_time(1) + 1e-9, 0))
        fine[f"v(dout_b{bit})"] = step_wave(time, changes, start)
    write_table(folder / "checkerboard_fine.txt", fine)

    # storage nodes change 2.5 ns after their write edge
    cells = {"time": time}
    for row in range(cb.ROWS):
        for column in range(cb.BITS):
            changes = []
            for edge in range(cb.FIRST_WRITE, cb.LAST_WRITE + 1):
                written = cb.written_word(edge)
                if written[0] == row:
                    changes.append((edge_time(edge) + 2.5e-9, written[1][column]))
            wave = step_wave(time, changes)
            if flip_cell and flip_cell[1:] == (row, column):
                edge = flip_cell[0]
                window = (time > edge_time(edge) + 4e-9) & (time < edge_time(edge + 1) + 1e-9)
                wave = np.where(window, VDD - wave, wave)
            cells[f"v(xdut.xarray.xr{row}c{column}.q)"] = wave
    write_table(folder / "checkerboard_cells.txt", cells)

    # idle: one held net moves 2 mV, one floating net ramps 100 mV up and down
    idle = {"time": time}
    start = edge_time(35) + PERIOD
    ramp = np.clip((time - start) / 25e-9, 0, 1) - np.clip((time - start - 25e-9) / 25e-9, 0, 1)
    idle["v(xdut.held)"] = VDD - 0.002 * ramp
    if drifting:
        idle["v(xdut.floating)"] = 0.9 + 0.1 * ramp
    write_table(folder / "checkerboard_idle.txt", idle)


def test_schedule_reads_the_last_word_written():
    print("checking the sequence tables")
    assert cb.written_word(2) == (0, [bit % 2 for bit in range(16)])
    assert cb.written_word(19)[1] == [1 - (bit + 1) % 2 for bit in range(16)]
    assert cb.read_row(3) == 0 and cb.read_row(18) == 15 and cb.read_row(34) == 15
    assert cb.contents_after(17)[15] == [(bit + 1) % 2 for bit in range(16)]
    assert cb.contents_after(33)[15] == [bit % 2 for bit in range(16)]


def test_clean_run(tmp_path):
    print("measuring an ideal run")
    make_run(tmp_path)
    figures, floating = cb.measure(tmp_path)
    assert figures["errors"] == 0
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert figures["split_at_sae_mv"] == pytest.approx(200, abs=3)
    assert floating == ["v(xdut.floating)"]
    assert figures["floating_nodes"] == 1


@pytest.mark.parametrize("drifting, expected", [(True, 1), (False, 0)])
def test_floating_count(tmp_path, drifting, expected):
    print(f"counting floating nets with {expected} drifting probe")
    make_run(tmp_path, drifting=drifting)
    figures, floating = cb.measure(tmp_path)
    assert figures["floating_nodes"] == expected
    assert len(floating) == expected


def test_each_fault_counts_once(tmp_path):
    print("measuring a run with a flipped read, a flipped cell and dout high in reset")
    make_run(tmp_path, flip_read=(20, 5), flip_cell=(10, 4, 7), reset_one=True)
    figures, _ = cb.measure(tmp_path)
    assert figures["errors"] == 3


@pytest.mark.parametrize("narrow", [(3, 0, 0.08), (34, 15, 0.08), (20, 9, 0.12)])
def test_split_takes_the_smallest(tmp_path, narrow):
    print(f"narrowing the split of edge {narrow[0]}, column {narrow[1]}")
    make_run(tmp_path, narrow=narrow)
    figures, _ = cb.measure(tmp_path)
    assert figures["split_at_sae_mv"] == pytest.approx(narrow[2] * 1e3, abs=3)


def test_missing_table_fails(tmp_path):
    print("measuring a run without its idle table")
    make_run(tmp_path)
    (tmp_path / "checkerboard_idle.txt").unlink()
    with pytest.raises(WaveformError):
        cb.measure(tmp_path)


def test_garbled_table_fails(tmp_path):
    print("measuring a run with a garbled fine table")
    make_run(tmp_path)
    shutil.copy(CASES / "checkerboard_garbled_fine.txt", tmp_path / "checkerboard_fine.txt")
    with pytest.raises(WaveformError):
        cb.measure(tmp_path)


def test_missing_vector_fails(tmp_path):
    print("measuring a run whose cell table lacks a storage node")
    make_run(tmp_path)
    path = tmp_path / "checkerboard_cells.txt"
    lines = path.read_text().splitlines()
    lines = [" ".join(line.split()[:-1]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        cb.measure(tmp_path)


def test_wrong_edge_count_fails():
    print("counting edges of a short clock")
    time = np.linspace(0, 10e-9, 101)
    clock = np.where((time % 2e-9) < 1e-9, 0.0, 1.8)
    with pytest.raises(WaveformError):
        cb.clock_edges(time, clock, 0.9)


def test_idle_window_outside_data_fails():
    print("asking for an idle window past the data")
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(WaveformError):
        cb.floating_nodes(time, {"v(a)": np.zeros_like(time)}, 5e-9, 20e-9)
