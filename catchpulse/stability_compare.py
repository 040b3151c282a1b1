# ==============================================================================
# stability_compare.py  closed-loop phase margins against double injection
# ==============================================================================

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from catchpulse.post import LOOPS

BENCHES = ("stability_tian", "stability")


def margins(path):
    """The three phase margins of a post log of 'name = number' lines."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        name, _, number = (part.strip() for part in line.partition("="))
        if name.endswith("_pm_deg"):
            try:
                values[name] = float(number)
            except ValueError:
                raise ValueError(f"{path}: {name} holds no number") from None
    missing = [f"{loop}_pm_deg" for loop in LOOPS if f"{loop}_pm_deg" not in values]
    if missing:
        raise ValueError(f"{path}: {', '.join(missing)} missing")
    return values


def runs(folder, bench):
    """Phase margins of every run of a bench under a `signoff sim --out` folder, by run name."""
    found = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not found:
        raise FileNotFoundError(f"{folder}: no runs of {bench}")
    return {run.name: margins(run / "post.log") for run in found}


def table(folders):
    rows = []
    for folder in folders:
        tian, closed = (runs(folder, bench) for bench in BENCHES)
        if sorted(tian) != sorted(closed):
            raise ValueError(f"{folder}: the two benches ran at different conditions: "
                             f"{', '.join(sorted(tian))} against {', '.join(sorted(closed))}")
        for name in sorted(tian):
            for loop in LOOPS:
                key = f"{loop}_pm_deg"
                rows.append((loop, name, tian[name][key], closed[name][key]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m catchpulse.stability_compare")
    parser.add_argument("folders", nargs="+", help="--out folders of signoff sim runs of both benches")
    arguments = parser.parse_args(argv)
    try:
        rows = table(arguments.folders)
    except (OSError, ValueError) as error:
        print(f"stability_compare: {error}", file=sys.stderr)
        return 1
    print(f"| {'Loop':<10} | {'Run':<24} | {'Tian (deg)':>10} | {'Closed loop (deg)':>17} | {'Difference':>10} |")
    print(f"|{'-' * 12}|{'-' * 26}|{'-' * 12}|{'-' * 19}|{'-' * 12}|")
    for loop, name, tian, closed in rows:
        print(f"| {loop:<10} | {name:<24} | {tian:>10.2f} | {closed:>17.2f} | {closed - tian:>+10.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
