"""The host's quadratic term c from a thermometer run at tt and 1.2 V."""

import json
import sys

from . import trim


def main(path):
    run = json.loads(open(path).read())
    if run.get("corner") != "tt":
        raise SystemExit(f"{path}: the constant is fitted at tt, not {run.get('corner')}")
    c, worst = trim.fit_curvature(run["x_unquantised"]["1.2"], run["temps_c"])
    print(f"HOST_C = {c:.1f}  (worst unquantised error after trim {worst:.2f} C)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m model.host_constant RUN/thermometer.json")
    main(sys.argv[1])
