import json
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


def test_first_pass_below_its_table_keeps_its_own_shrink():
    core = even_core()
    steep = (np.array([1e-9, 2e-9, 10e-9]), np.array([50e-12, 20e-12, 20e-12]))
    narrow = (np.array([2e-9, 10e-9]), np.array([20e-12, 20e-12]))
    rested = (np.array([3.5e-9, 10e-9]), np.array([20e-12, 20e-12]))
    cycled = [steep] * tdc.CELLS
    cycled[4] = narrow
    core = tdc.Core([rested] * tdc.CELLS, cycled, core.gates, core.entry, core.death)
    # the later passes' runaway below 2 ns is not the rested cells'
    assert core.shrink(4, np.array(1.5e-9), True) * 1e12 == pytest.approx(20, abs=1e-6)
    assert core.shrink(4, np.array(1.5e-9), False) * 1e12 == pytest.approx(35, abs=1e-6)


def test_first_pass_margin():
    rested = (np.array([3.5e-9, 10e-9]), np.array([20e-12, 20e-12]))
    base = even_core()
    core = tdc.Core([rested] * tdc.CELLS, base.cycled, base.gates, base.entry, base.death)
    # 0.1 ns of entry and fifteen cells of 20 ps before the last cell
    assert core.first_pass_margin(5.0e-9) * 1e9 == pytest.approx(5.0 - 0.1 - 0.3 - 3.5, abs=1e-6)
    assert core.first_pass_margin(3.7e-9) < 0


def test_single_passes_rest_before_the_loop_closes():
    starts, run_at = tdc.single_starts((5.0, 3.5))
    assert starts == [30.0, 80.0]
    assert run_at == pytest.approx(128.5)
    deck = tdc.characterisation_deck("header.spice", "core.spice", 1.2, 8.5, (5.0, 3.5))
    assert "30.0n 0 30.1n 1.2 35.0n 1.2 35.1n 0" in deck
    assert "80.0n 0 80.1n 1.2 83.5n 1.2 83.6n 0" in deck
    assert "vhold hold 0 pwl(0 0 128.5n 0 128.6n 1.2)" in deck


def synthetic_characterisation(path, singles, circulated, fresh=20e-12, later=50e-12, gates=30e-12,
                               entry=0.1e-9, open_b8=100e-12, death=1.0e-9, delay=1e-9):
    """Waveforms of characterisation_deck for a core whose cells shrink alike."""
    starts, run_at = tdc.single_starts(singles)
    edges = {name: [] for name in ["v(pulse)"] + [f"v({node})" for node in tdc.NODES]}

    def pulse(name, at, width):
        edges[name].append((at, width))

    for at, width in zip(starts, singles):
        at *= 1e-9
        width *= 1e-9
        pulse("v(pulse)", at, width)
        w = width - entry
        for node in range(tdc.CELLS + 1):
            pulse(f"v({tdc.NODES[node]})", at + 0.5e-9 + node * delay, w)
            # B8 shrinks more with the loop open
            w -= open_b8 if node == tdc.CELLS - 1 else fresh
    at = (run_at + 5.0) * 1e-9
    pulse("v(pulse)", at, circulated * 1e-9)
    w = circulated * 1e-9 - entry
    t = at + 0.5e-9
    first = True
    while True:
        if w < death:
            break
        pulse("v(xtdc.head)", t, w)
        for cell in range(tdc.CELLS):
            out = w - (fresh if first else later)
            if out < death:
                w = out
                break
            t += delay
            pulse(f"v({tdc.NODES[cell + 1]})", t, out)
            w = out
        else:
            first = False
            w -= gates
            t += delay
            continue
        break
    end = t + 60e-9
    times = sorted({0.0, end} | {x for items in edges.values() for a, b in items for x in (a, a + 20e-12, a + b, a + b + 20e-12)})
    time = np.array(times)
    columns = [time]
    for name, items in edges.items():
        level = np.zeros_like(time)
        for a, b in items:
            level = np.maximum(level, np.interp(time, [a, a + 20e-12, a + b, a + b + 20e-12], [0, 1.2, 1.2, 0], left=0, right=0))
        columns.append(level)
    columns.append(np.where(time >= end, 5.0, 0.0))
    names = ["time"] + list(edges) + ["v(watch)"]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_characterisation_known_answer(tmp_path):
    path = tmp_path / "characterisation.txt"
    synthetic_characterisation(path, (5.0, 3.5), 3.0)
    core = tdc.read_characterisation(path, 1.2, 3.0, (5.0, 3.5))
    for k in range(tdc.CELLS):
        widths, shrinks = core.fresh[k]
        # the circulated first pass and the two single passes, B8's open-loop shrink replaced
        assert widths.size == 3
        assert shrinks * 1e12 == pytest.approx([20, 20, 20], abs=0.01)
        assert widths[0] * 1e9 == pytest.approx(2.9 - 0.02 * k, abs=1e-4)
        assert widths[1] * 1e9 == pytest.approx(3.4 - 0.02 * k, abs=1e-4)
    assert core.cycled[0][1] * 1e12 == pytest.approx(np.full(core.cycled[0][1].size, 50), abs=0.01)
    assert core.gates[1] * 1e12 == pytest.approx(np.full(core.gates[1].size, 30), abs=0.01)
    assert core.entry[1] * 1e12 == pytest.approx([100, 100, 100], abs=0.01)
    assert 0.95e-9 < core.death < 1.05e-9


def test_characterisation_single_pass_missing_a_tap_fails(tmp_path):
    path = tmp_path / "characterisation.txt"
    synthetic_characterisation(path, (5.0, 3.5), 3.0)
    # read with a second single pass that the waveforms do not hold
    with pytest.raises(Exception):
        tdc.read_characterisation(path, 1.2, 3.0, (5.0, 3.5, 2.0))


def test_agreement_record_table(tmp_path):
    from model import agreement_record
    for corner, temp in (("tt", 27), ("ss_cold", -40), ("ff_hot", 125)):
        (tmp_path / corner).mkdir()
        report = {"temp_c": temp, "record_ns": [4.2, 9.6],
                  "record_1": {"ramp_ns": 4.2, "width_ns": 3.98, "transistors": 191, "model": 190},
                  "record_2": {"ramp_ns": 9.6, "width_ns": 9.38, "transistors": 415, "model": 417}}
        (tmp_path / corner / "agreement.json").write_text(json.dumps(report))
    text, missing = agreement_record.table(tmp_path)
    assert missing == []
    assert "| ss_cold | -40 | 4.2 | 3.9800 | 191 | 190 | -1 |" in text
    assert "| ff_hot | 125 | 9.6 | 9.3800 | 415 | 417 | +2 |" in text
    (tmp_path / "ff_hot" / "agreement.json").unlink()
    (tmp_path / "tt" / "agreement.json").write_text(json.dumps({"temp_c": 27, "record_ns": [4.2, 9.6]}))
    assert agreement_record.table(tmp_path)[1] == ["tt", "ff_hot"]
