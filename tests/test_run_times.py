import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("run_times", Path(__file__).parent.parent / "doc" / "run_times.py")
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def write(path, text):
    path.mkdir(parents=True)
    (path / ("run.log" if "deck" in text else "command.log")).write_text(text)


def test_sums_decks_and_commands(tmp_path):
    write(tmp_path / "sensor/spec/shrink/tt_temp_-40", "deck\ncpu_s = 120\n")
    write(tmp_path / "sensor/spec/shrink/tt_temp_125", "deck\ncpu_s = 60.5\n")
    write(tmp_path / "sensor/spec/dnl/tt_sample_1", "cpu_s = 30\n")
    runs = run_times.collect(tmp_path)
    assert dict(runs[("sensor", "shrink")]) == {"tt_temp_-40": 120.0, "tt_temp_125": 60.5}
    text = run_times.table(runs)
    assert "| sensor | shrink | 2 | 3.0 | 2.0 (tt_temp_-40) |" in text
    assert "| all | | 3 | 3.5 | |" in text


def test_fault_runs_are_their_own_bench(tmp_path):
    write(tmp_path / "core/faults/slow_cell/run/spec/shrink/tt", "deck\ncpu_s = 6\n")
    runs = run_times.collect(tmp_path)
    assert list(runs) == [("core", "fault slow_cell: shrink")]


def test_unread_run_is_listed_not_zero(tmp_path):
    write(tmp_path / "sensor/spec/macro/tt", "deck\ncpu_s = \n")
    text = run_times.table(run_times.collect(tmp_path))
    assert "| sensor | macro | 1 | 0.0 | none read |" in text
    assert "could not be read, by bench: sensor/macro (1)" in text


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["run_times", str(tmp_path / "absent")])
    with pytest.raises(SystemExit):
        run_times.main()
