import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("run_times", Path(__file__).parent.parent / "doc" / "run_times.py")
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def write(path, text):
    path.mkdir(parents=True)
    (path / ("run.log" if "deck" in text else "command.log")).write_text(text)


def run_main(root, monkeypatch):
    monkeypatch.setattr("sys.argv", ["run_times", str(root)])
    run_times.main()


def test_sums_decks_and_commands(tmp_path):
    write(tmp_path / "sensor/spec/shrink/tt_temp_-40", "deck\ncpu_s = 120\n")
    write(tmp_path / "sensor/spec/shrink/tt_temp_125", "deck\ncpu_s = 60.5\n")
    write(tmp_path / "sensor/spec/dnl/tt_sample_1", "cpu_s = 30\n")
    runs = run_times.collect(tmp_path)
    assert dict(runs[("sensor", "shrink")]) == {"tt_temp_-40": 120.0, "tt_temp_125": 60.5}
    text = run_times.table(runs)
    assert "| sensor | shrink | 2 | 3.0 | 2.0 (tt_temp_-40) |" in text
    assert "| all | | 3 | 3.5 | |" in text
    assert run_times.failures(runs) == []


def test_fault_runs_are_their_own_bench(tmp_path):
    write(tmp_path / "core/faults/slow_cell/run/spec/shrink/tt", "deck\ncpu_s = 6\n")
    runs = run_times.collect(tmp_path)
    assert list(runs) == [("core", "fault slow_cell: shrink")]


def test_total_against_the_budget(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sensor/spec/macro/tt", "deck\ncpu_s = 5400\n")
    write(tmp_path / "sensor/spec/macro/ss_cold", "deck\ncpu_s = 6000\n")
    run_main(tmp_path, monkeypatch)
    assert "Total 190.0 CPU minutes against the budget of 180, over it by 10.0." in capsys.readouterr().out
    (tmp_path / "sensor/spec/macro/ss_cold/run.log").write_text("deck\ncpu_s = 4800\n")
    run_main(tmp_path, monkeypatch)
    assert "Total 170.0 CPU minutes against the budget of 180, within it." in capsys.readouterr().out


def test_missing_figure_fails_and_names_the_run(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sensor/spec/macro/tt", "deck\ncpu_s = 600\n")
    write(tmp_path / "sensor/spec/macro/ff_hot", "deck\ncode_ref = 414\n")
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch)
    assert stop.value.code != 0
    captured = capsys.readouterr()
    assert "sensor/macro/ff_hot: no cpu_s in run.log" in captured.err
    assert "sensor/macro/tt" not in captured.err
    assert "| sensor | macro | 2 | 10.0 | 10.0 (tt) |" in captured.out


def test_empty_figure_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sensor/spec/macro/tt", "deck\ncpu_s = \n")
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch)
    assert stop.value.code != 0
    assert "sensor/macro/tt" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["-5", "12abc", "1.2.3", "nan", "1e3", "12 s"])
def test_garbled_figure_fails(tmp_path, monkeypatch, capsys, value):
    write(tmp_path / "sensor/spec/dnl/tt_sample_1", f"cpu_s = {value}\n")
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch)
    assert stop.value.code != 0
    assert "not a plain non-negative number" in capsys.readouterr().err


def test_run_without_a_log_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "sensor/spec/pulse/tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        run_main(tmp_path, monkeypatch)
    assert "sensor/pulse/tt: no run.log or command.log" in capsys.readouterr().err


def test_bench_without_simulation_is_exempt(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sensor/spec/logic/tt", "checks = 392\nfailures = 0\n")
    write(tmp_path / "sensor/faults/line_b/run/spec/logic/tt", "checks = 392\nfailures = 3\n")
    write(tmp_path / "sensor/spec/shrink/tt", "deck\ncpu_s = 60\n")
    run_main(tmp_path, monkeypatch)
    out = capsys.readouterr().out
    assert "| sensor | logic | 1 | 0.0 | no simulation (Icarus only) |" in out
    assert "| sensor | fault line_b: logic | 1 | 0.0 | no simulation (Icarus only) |" in out


def test_exemption_is_by_bench_name_only(tmp_path, monkeypatch):
    # a simulating bench whose run folder is named logic is not exempt
    write(tmp_path / "sensor/spec/macro/logic", "deck\n")
    with pytest.raises(SystemExit):
        run_main(tmp_path, monkeypatch)


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["run_times", str(tmp_path / "absent")])
    with pytest.raises(SystemExit):
        run_times.main()
