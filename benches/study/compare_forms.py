#!/usr/bin/env python3
"""usage: compare_forms.py FULL SHORT

FULL and SHORT are --out folders of signoff sim, the full and the short forms of the slow
benches. Exits 1 on a difference over its limit, a run or figure of the full form that the
short form lacks, and a line name = value whose value is no number.
"""
import re
import sys
from pathlib import Path

# figure: largest difference between the two forms, in the figure's own unit
TOLERANCES = {
    "wake": {"t_wake_ns": 0.2},
    "states": {
        "pout_dbm": 0.05,
        "f_tank_ghz": 0.05,
        "vce_min_v": 0.005,
        "vce_max_v": 0.005,
        "vce_switch_v": 0.005,
        "veb_switch_v": 0.005,
    },
    "leak": {"leak_dbc": 0.5},
}

LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class Refused(Exception):
    pass


def figures(run):
    """{name: [values]} of every line name = number of a run's logs."""
    found = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = LINE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                if match[1] in {name for bench in TOLERANCES.values() for name in bench}:
                    raise Refused(f"{path}:{number}: '{line}' is not name = number")
                continue
            if value != value:
                raise Refused(f"{path}:{number}: '{line}' is not a number")
            found.setdefault(match[1], []).append(value)
    return found


def compare(full, short):
    """Rows (bench, run, figure, index, full, short, difference, tolerance) and refusals."""
    rows, refusals = [], []
    benches = [bench for bench in TOLERANCES if (full / "spec" / bench).is_dir()]
    if not benches:
        raise Refused(f"{full} holds no run of {', '.join(TOLERANCES)}")
    for bench in benches:
        runs = sorted(p for p in (full / "spec" / bench).iterdir() if p.is_dir())
        if not runs:
            refusals.append(f"{bench}: no run in {full}")
        for run in runs:
            twin = short / "spec" / bench / run.name
            if not twin.is_dir():
                refusals.append(f"{bench} {run.name}: no run of the short form")
                continue
            try:
                long_figures, short_figures = figures(run), figures(twin)
            except Refused as error:
                refusals.append(str(error))
                continue
            for name, tolerance in TOLERANCES[bench].items():
                long_values = long_figures.get(name, [])
                short_values = short_figures.get(name, [])
                if not long_values:
                    refusals.append(f"{bench} {run.name}: the full form prints no {name}")
                    continue
                if len(short_values) != len(long_values):
                    refusals.append(
                        f"{bench} {run.name}: the short form prints {name} {len(short_values)} "
                        f"times, the full form {len(long_values)}")
                    continue
                for index, (a, b) in enumerate(zip(long_values, short_values)):
                    rows.append((bench, run.name, name, index, a, b, b - a, tolerance))
    return rows, refusals


def worst(rows):
    """{(bench, figure): the row of largest difference}; of equal ones, the first."""
    found = {}
    for row in rows:
        key = (row[0], row[2])
        if key not in found or abs(row[6]) > abs(found[key][6]):
            found[key] = row
    return found


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().split("\n")[0], file=sys.stderr)
        return 2
    full, short = Path(argv[1]), Path(argv[2])
    try:
        rows, refusals = compare(full, short)
    except Refused as error:
        print(f"compare_forms: {error}", file=sys.stderr)
        return 1

    print(f"{'bench':<7} {'run':<16} {'figure':<13} {'full':>11} {'short':>11} {'diff':>9} {'limit':>6}")
    over = 0
    for bench, run, name, index, a, b, difference, tolerance in rows:
        miss = abs(difference) > tolerance
        over += miss
        label = name if index == 0 else f"{name}[{index}]"
        print(f"{bench:<7} {run:<16} {label:<13} {a:>11.5g} {b:>11.5g} {difference:>+9.4f} "
              f"{tolerance:>6g}{'  over' if miss else ''}")
    print()
    for (bench, name), row in worst(rows).items():
        print(f"largest {bench} {name}: {row[6]:+.4f} at {row[1]} (limit {row[7]:g})")
    for refusal in refusals:
        print(f"compare_forms: {refusal}", file=sys.stderr)
    print(f"{len(rows) - over} within, {over} over, {len(refusals)} refused")
    return 1 if over or refusals else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
