from pathlib import Path

import numpy as np
import pytest

from model import frontend, tdc, trim

CASES = Path(__file__).parent / "cases"


def even_core(shrink=20e-12, death=1e-9, gates=0.0, entry=0.1e-9):
    """A core whose sixteen cells all shrink alike at every width."""
    table = (np.array([1e-9, 10e-9]), np.array([shrink, shrink]))
    return tdc.Core([table] * tdc.CELLS, [table] * tdc.CELLS,
                    (np.array([1e-9, 10e-9]), np.array([gates, gates])),
                    (np.array([1e-9, 10e-9]), np.array([entry, entry])), death)


def test_even_core_codes():
    core = even_core()
    # 5.01 ns less 0.1 ns entry, down to the 1 ns death width, in 20 ps steps
    assert core.convert([5.01e-9])[0] == tdc.K0 + 196
    assert core.convert([5.01e-9], k0=0)[0] == 196


def test_even_core_dnl_is_flat():
    result = tdc.dnl(even_core())
    assert result["lsb_ps"] == pytest.approx(20, abs=0.01)
    assert max(abs(x) for x in result["dnl_lsb"]) < 0.05


def test_one_cell_twice_the_shrink():
    core = even_core()
    wide = (np.array([1e-9, 10e-9]), np.array([40e-12, 40e-12]))
    core.fresh[5] = core.cycled[5] = wide
    result = tdc.dnl(core)
    dnl = np.array(result["dnl_lsb"])
    mean = 17 * 20 / 16
    assert dnl.max() == pytest.approx(40 / mean - 1, abs=0.05)
    assert dnl.min() == pytest.approx(20 / mean - 1, abs=0.05)


def test_gates_shrink_widens_one_bin_a_pass():
    result = tdc.dnl(even_core(gates=10e-12))
    dnl = np.array(result["dnl_lsb"])
    wide = dnl > 0.3
    assert wide.sum() == pytest.approx(len(dnl) / 16, abs=2)


def test_runaway_is_non_increasing_and_merges_widths():
    widths, shrinks = tdc.runaway([3e-9, 1e-9, 2e-9, 2e-9, 4e-9], [25e-12, 60e-12, 20e-12, 30e-12, 26e-12])
    assert list(widths) == [1e-9, 2e-9, 3e-9, 4e-9]
    assert np.all(np.diff(shrinks) <= 0)
    # the two points at 2 ns and the rising ones after them are pooled to one mean
    assert shrinks[0] * 1e12 == pytest.approx(60, abs=1e-9)
    assert shrinks[1] * 1e12 == pytest.approx(25.25, abs=1e-9)


def test_cell_below_its_table_follows_the_pooled_runaway():
    core = even_core()
    # cell 3 was seen only down to 2 ns, the others down to 1 ns, where they shrank 50 ps
    steep = (np.array([1e-9, 2e-9, 10e-9]), np.array([50e-12, 20e-12, 20e-12]))
    narrow = (np.array([2e-9, 10e-9]), np.array([20e-12, 20e-12]))
    cycled = [steep] * tdc.CELLS
    cycled[2] = narrow
    core = tdc.Core(core.fresh, cycled, core.gates, core.entry, core.death)
    # 1.5 ns lies half way up the pooled rise of 30 ps below 2 ns
    assert core.shrink(2, np.array(1.5e-9), False) * 1e12 == pytest.approx(35, abs=1e-6)
    # above its narrowest width the cell keeps its own table
    assert core.shrink(2, np.array(5e-9), False) * 1e12 == pytest.approx(20, abs=1e-6)


def test_transfer_steps_with_the_code():
    core = even_core()
    transfer = tdc.Transfer(core, 1.5e-9, 9e-9)
    for width in [2.003e-9, 5.011e-9, 8.5e-9]:
        assert np.floor(transfer(width)) == core.convert([width])[0]


def test_trim_recovers_a_quadratic():
    c = 30.0
    a, b = -250.0, 180.0
    temps = np.array([0.0, 100.0])
    x = np.array([np.roots([c, b, a - t]).max() for t in temps])
    got_a, got_b = trim.coefficients(x[0], x[1], c)
    assert (got_a, got_b) == pytest.approx((a, b))
    assert trim.temperature(x, got_a, got_b, c) == pytest.approx(temps)


def test_trim_points_swapped_fail():
    with pytest.raises(ValueError):
        trim.coefficients(1.4, 1.2, 0.0)


def test_frontend_point():
    point = frontend.read_point(CASES / "ramp_release.txt", 1.2)
    assert point["pulse"] == pytest.approx(5.1e-9, abs=1e-12)
    assert point["delay"] == pytest.approx(1.05e-9, abs=1e-12)
    assert point["slope"] == pytest.approx(0.4 / 4.05e-9, rel=1e-3)


def test_monotone_cubic_stays_between_points():
    x = np.array([1.0, 1.3, 1.6, 2.0, 3.0])
    y = np.array([90.0, 45.0, 30.0, 24.0, 21.0])
    at = np.linspace(1.0, 3.0, 201)
    got = tdc.monotone_cubic(x, y, at)
    assert got[0] == pytest.approx(90) and got[-1] == pytest.approx(21)
    assert np.all(np.diff(got) <= 1e-12)
    # a falling convex curve: the cubic lies below the straight chords
    assert tdc.monotone_cubic(x, y, np.array([1.15]))[0] < 0.5 * (90 + 45)


def test_curvature_of_an_exact_quadratic():
    c, a, b = -40.0, -300.0, 300.0
    temps = np.linspace(-40, 125, 34)
    x = np.array([np.roots([c, b, a - t]).min() for t in temps])
    got, worst = trim.fit_curvature(x, temps)
    assert got == pytest.approx(c, abs=0.15)
    assert worst < 0.05
