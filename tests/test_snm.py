import math

import numpy as np
import pytest

from lbmeas import snm
from lbmeas.waves import WaveformError

VDD = 1.8


def step(threshold):
    """Ideal inverter: output vdd below the threshold, 0 above it."""
    return np.array([0.0, threshold, threshold, VDD]), np.array([VDD, VDD, 0.0, 0.0])


def butterfly(first, second):
    """Curves in the order of the bench: qb against forced q, q against forced qb."""
    forced_q, read_qb = first
    forced_qb, read_q = second
    return forced_q, read_qb, forced_qb, read_q


def test_ideal_inverters_give_half_supply():
    print("checking ideal step inverters")
    assert snm.noise_margin(*butterfly(step(0.9), step(0.9))) == pytest.approx(0.9)


def test_finite_gain_inverters():
    print("checking linear inverters of gain 10")
    gain = 10.0
    x = np.linspace(0.0, VDD, 1801)
    curve = (x, np.clip(VDD - gain * x, 0.0, VDD))
    # Largest square of the thin lobe between y = vdd - g x and x = vdd - g y.
    expected = VDD * (gain - 1.0) / (gain * (gain + 1.0))
    assert snm.noise_margin(*butterfly(curve, curve)) == pytest.approx(expected, rel=1e-3)


def test_unequal_lobes_pick_the_smaller_in_both_orders():
    print("checking unequal lobes")
    # thresholds 0.7 and 0.9: the q=0 lobe is 0.7 wide, the q=1 lobe 0.9
    low_first = snm.lobe_margins(*butterfly(step(0.7), step(0.9)))
    assert low_first == pytest.approx((0.7, 0.9))
    assert snm.noise_margin(*butterfly(step(0.7), step(0.9))) == pytest.approx(0.7)

    # thresholds 1.1 and 0.9: now the q=1 lobe is the smaller one
    high_first = snm.lobe_margins(*butterfly(step(1.1), step(0.9)))
    assert high_first == pytest.approx((0.9, 0.7))
    assert snm.noise_margin(*butterfly(step(1.1), step(0.9))) == pytest.approx(0.7)


def test_curves_that_do_not_cross_fail():
    print("checking curves with no crossing")
    y = np.linspace(0.0, VDD, 181)
    first = (y, VDD - y)
    second = (y, np.clip(VDD + 0.2 - y, 0.0, VDD))
    with pytest.raises(snm.NoiseMarginError):
        snm.noise_margin(*butterfly(first, second))


def test_monostable_cell_fails():
    print("checking inverters of gain 0.5, one crossing")
    x = np.linspace(0.0, VDD, 181)
    curve = (x, VDD - 0.5 * x)
    with pytest.raises(snm.NoiseMarginError):
        snm.noise_margin(*butterfly(curve, curve))


def test_bench_table_gives_both_margins(tmp_path, capsys):
    print("checking a butterfly table")
    x = np.linspace(0.0, VDD, 1801)
    hold = np.clip(VDD - 10.0 * (x - 0.85), 0.0, VDD)
    read = np.clip(VDD - 4.0 * (x - 0.5), 0.0, VDD)
    header = " v-sweep v(sweep) v(xread_a.qb) v(xread_b.q) v(xhold_a.qb) v(xhold_b.q)\n"
    rows = "".join(f" {i} {q:.9e} {r:.9e} {r:.9e} {h:.9e} {h:.9e}\n"
                   for i, (q, r, h) in enumerate(zip(x, read, hold)))
    (tmp_path / "butterfly.txt").write_text(header + rows)
    snm.main(str(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert set(figures) == {"read_snm_mv", "hold_snm_mv"}
    assert float(figures["hold_snm_mv"]) > float(figures["read_snm_mv"]) > 100.0


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        snm.main(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    (tmp_path / "butterfly.txt").write_text(" v(sweep) v(xread_a.qb)\n 0 1.8\n 0.9\n")
    with pytest.raises(WaveformError):
        snm.main(str(tmp_path))
    (tmp_path / "butterfly.txt").write_text(" v(sweep) v(xread_a.qb)\n 0 1.8\n 0.9 0.9\n")
    with pytest.raises(WaveformError):
        snm.main(str(tmp_path))
