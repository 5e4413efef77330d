"""Table of the agreement record (make agreement-record) from its run folders."""

import json
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def table(folder):
    lines = ["| Corner | Temperature (C) | Ramp pulse (ns) | Width at the core (ns) | Transistors | Model | Difference (LSB) |",
             "|---|---|---|---|---|---|---|"]
    missing = []
    for corner in CORNERS:
        path = Path(folder) / corner / "agreement.json"
        if not path.is_file():
            missing.append(corner)
            continue
        report = json.loads(path.read_text())
        names = [f"record_{index + 1}" for index in range(len(report.get("record_ns") or []))]
        if not names or any(name not in report for name in names):
            missing.append(corner)
            continue
        for name in names:
            item = report[name]
            lines.append(f"| {corner} | {report['temp_c']:g} | {item['ramp_ns']:g} | {item['width_ns']:.4f} | "
                         f"{item['transistors']} | {item['model']} | {item['model'] - item['transistors']:+d} |")
    return "\n".join(lines), missing


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/agreement_record/spec/agreement"
    text, missing = table(folder)
    print(text)
    if missing:
        sys.exit(f"agreement_record: no record at {', '.join(missing)} in {folder}")


if __name__ == "__main__":
    main()
