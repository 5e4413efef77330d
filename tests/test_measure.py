from pathlib import Path

import numpy as np
import pytest

from model import measure

CASES = Path(__file__).parent / "cases"


def test_known_width():
    waves = measure.read_waveforms(CASES / "pulse_5ns.txt")
    widths = measure.widths(waves["time"], waves["v(a)"], 0.6)
    assert widths == pytest.approx([5e-9], abs=1e-12)


def test_edges_in_order_and_direction():
    waves = measure.read_waveforms(CASES / "pulse_5ns.txt")
    edges = measure.pulses(waves["time"], waves["v(b)"], 0.6)
    assert edges[0] == pytest.approx([3.5e-9, 7.55e-9], abs=1e-12)
    rises = measure.crossings(waves["time"], waves["v(a)"], 0.6, True)
    falls = measure.crossings(waves["time"], waves["v(a)"], 0.6, False)
    assert rises == pytest.approx([2.05e-9]) and falls == pytest.approx([7.05e-9])


def test_window_keeps_whole_pulses():
    waves = measure.read_waveforms(CASES / "pulse_5ns.txt")
    assert measure.widths(waves["time"], waves["v(a)"], 0.6, start=7.5e-9).size == 0
    assert measure.count_rises(waves["time"], waves["v(b)"], 0.6, start=1e-9) == 1


def test_swapped_edges_fail():
    waves = measure.read_waveforms(CASES / "pulse_starts_high.txt")
    with pytest.raises(measure.WaveformError):
        measure.pulses(waves["time"], waves["v(a)"], 0.6)


def test_truncated_waveform_fails():
    waves = measure.read_waveforms(CASES / "pulse_truncated.txt")
    with pytest.raises(measure.WaveformError):
        measure.widths(waves["time"], waves["v(a)"], 0.6)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(measure.WaveformError):
        measure.read_waveforms(CASES / name)


def test_missing_file_fails():
    with pytest.raises(OSError):
        measure.read_waveforms(CASES / "absent.txt")


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([0.2, -0.7]) == -0.7
    assert measure.worst([-0.7, 0.2]) == -0.7
    assert measure.worst([0.7, -0.2]) == 0.7
    assert measure.worst([-0.2, 0.7]) == 0.7
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([0.1, np.nan])


@pytest.mark.parametrize("bits, cells", [
    ("00000000", 0), ("10000000", 1), ("11100000", 3), ("11111111", 8),
    ("01111111", 9), ("00011111", 11), ("00000001", 15),
])
def test_johnson_decode(bits, cells):
    assert measure.johnson_cells([int(b) for b in bits]) == cells


@pytest.mark.parametrize("bits", ["10100000", "1110000", "00000010", "11111112"])
def test_johnson_garbled_fails(bits):
    with pytest.raises(ValueError):
        measure.johnson_cells([int(b) for b in bits])


def test_logic_level():
    assert measure.logic_level(0.05, 1.2) == 0
    assert measure.logic_level(1.15, 1.2) == 1
    with pytest.raises(ValueError):
        measure.logic_level(0.6, 1.2)
