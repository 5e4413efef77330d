from pathlib import Path

import pytest

from benches import runt

CASE = Path(__file__).parent / "cases" / "runt_sweep.txt"


def edited(tmp_path, change):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "run.log"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def sweep_line(lines, index):
    return [k for k, line in enumerate(lines) if " phase 2 " in line][index]


def test_known_sweep():
    results = runt.figures(*runt.read_log(CASE))
    assert results["runt_error_lsb"] == 0.5
    assert results["runt_toggles"] == 5
    # 0.67 V lowest toggled less 0.40 V lowest, against 1.00 V highest less 0.665 V highest held
    assert results["runt_margin_pct"] == pytest.approx(22.5, abs=1e-9)
    # pass 6 held the pass flip-flop high and dipped to 1.14 V
    assert results["runt_glitch_pct"] == pytest.approx(5.0, abs=1e-9)


def test_held_glitch_reads_its_reach(tmp_path):
    # a held pass whose output fell to 0.3 V and came back, which the pass count's
    # ripple chain could count
    def dip(lines):
        k = sweep_line(lines, 0)
        lines[k] = lines[k].replace("low 1.19 johnson", "low 0.3 johnson")
        return lines
    results = runt.figures(*runt.read_log(edited(tmp_path, dip)))
    assert results["runt_glitch_pct"] == pytest.approx(75.0, abs=1e-9)


def test_bounce_after_toggle_reads_its_reach(tmp_path):
    # pass 4 toggled the output low, and it rose again to 0.5 V after the toggle
    def bounce(lines):
        k = sweep_line(lines, 1)
        lines[k] = lines[k].replace("high 0.01 low 0 johnson", "high 0.5 low 0 johnson")
        return lines
    results = runt.figures(*runt.read_log(edited(tmp_path, bounce)))
    assert results["runt_glitch_pct"] == pytest.approx(100 * 0.5 / 1.2, abs=1e-9)


def test_two_gate_miss_reads_zero(tmp_path):
    # a held pass whose johnson8 was cleared, as the former nor2 on tap16 did
    def clear_johnson8(lines):
        k = sweep_line(lines, 0)
        lines[k] = lines[k].rsplit(" ", 1)[0] + " 0"
        return lines
    results = runt.figures(*runt.read_log(edited(tmp_path, clear_johnson8)))
    assert results["runt_error_lsb"] == 15.5


def test_one_sided_sweep_has_no_margin(tmp_path):
    def hold_all(lines):
        held = "before 1.2 after 1.2 high 1.2 low 1.2 johnson 0 0 0 0 0 0 0 1.2"
        return [line.split(" before ")[0] + " " + held if " phase 2 " in line else line for line in lines]
    results = runt.figures(*runt.read_log(edited(tmp_path, hold_all)))
    assert results["runt_toggles"] == 0
    assert results["runt_margin_pct"] == 0


@pytest.mark.parametrize("change", [
    lambda lines: [line for k, line in enumerate(lines) if k != sweep_line(lines, 9)],
    lambda lines: [line for k, line in enumerate(lines) if k != sweep_line(lines, 9)] + [lines[sweep_line(lines, 8)]],
    lambda lines: [line.replace("tap16 0.8 ", "tap16 nonsense ") for line in lines],
    lambda lines: [line.replace(" back ", " ") for line in lines],
    lambda lines: [line.replace(" low 1.19 ", " ") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("runt supply")],
    lambda lines: lines[:6] + ["Error: the transient stopped at 2.1e-07 s, before the end of pass 4"],
    lambda lines: [line.replace("tap15 1.05 tap16 0.4 ", "tap15 0.6 tap16 0.4 ") for line in lines],
    lambda lines: [line.replace("tap16 0.7 back 3.2e-05", "tap16 0.7 back 1.1") for line in lines],
])
def test_broken_log_fails(tmp_path, change):
    with pytest.raises(runt.RuntError):
        runt.figures(*runt.read_log(edited(tmp_path, change)))


def test_level_between_rails_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("before 1.2 after 0 high", "before 1.2 after 0.6 high")
                                           for line in lines])
    assert runt.main(["runt", str(path)]) == 1


def test_missing_log_fails(tmp_path):
    assert runt.main(["runt", str(tmp_path / "absent.log")]) == 1
