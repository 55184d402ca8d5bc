#!/usr/bin/env python3
"""usage: judge_study.py OUT LIMITS PENDING

Judges the states bench of the extracted-cell study, run by signoff sim into OUT, against the
tank and pout rows of the limits file LIMITS at each of its corners, and pout at slow_hot
against the output-power margin. A miss passes only where PENDING holds the row
own:study:FIGURE; a missing run, figure, row or file fails.
"""
import re
import sys
import tomllib
from pathlib import Path

# pout at slow_hot must keep this much above the pout row's minimum, in dB
MARGIN_DB = 1.5
MARGIN_CORNER = "slow_hot"
VDD = 3.3
PENDING_PREFIX = "own:study:"

LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class Refused(Exception):
    pass


def limits(path):
    """(corner names, (tank min, tank max), pout min) of a limits file."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Refused(f"limits {path}: {error}") from None
    corners = [corner.get("name") for corner in table.get("corner", [])]
    rows = {row.get("name"): row for row in table.get("spec", [])}
    if not corners or None in corners:
        raise Refused(f"limits {path}: no named corners")
    for name, keys in [("tank", ("min", "max")), ("pout", ("min",))]:
        if name not in rows or any(not isinstance(rows[name].get(key), (int, float)) for key in keys):
            raise Refused(f"limits {path}: no row {name} with {' and '.join(keys)}")
    return corners, (rows["tank"]["min"], rows["tank"]["max"]), rows["pout"]["min"]


def figures(run):
    """{name: [values]} of the lines name = number of a run's run.log and post.log."""
    found = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if not path.is_file():
            raise Refused(f"{path} is missing")
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = LINE.match(line)
            if not match or match[1] not in ("f_tank_ghz", "pout_dbm"):
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise Refused(f"{path}:{number}: '{line}' is not name = number") from None
            if value != value:
                raise Refused(f"{path}:{number}: '{line}' is not a number")
            found.setdefault(match[1], []).append(value)
    return found


def judge(out, corners, tank, pout_min):
    """Rows (figure, corner, value, low, high) of every judged figure: f_tank_ghz at each
    corner, the least pout_dbm of the four states at each corner, and that least pout_dbm at
    the margin corner against the minimum plus the margin."""
    rows = []
    states = Path(out) / "spec" / "states"
    for corner in corners:
        runs = [path for path in states.glob(f"{corner}*")
                if path.is_dir() and re.fullmatch(rf"{re.escape(corner)}(_.*)?", path.name)]
        if len(runs) != 1:
            raise Refused(f"{len(runs)} states runs at {corner} in {out}, expected one")
        run = runs[0]
        if not re.search(rf"_vdd_{re.escape(str(VDD))}(_|$)", run.name):
            raise Refused(f"{run} is not a run at {VDD} V")
        found = figures(run)
        tanks, pouts = found.get("f_tank_ghz", []), found.get("pout_dbm", [])
        if len(tanks) != 1 or len(pouts) != 4:
            raise Refused(f"{run}: {len(tanks)} f_tank_ghz and {len(pouts)} pout_dbm, "
                          "expected one and four")
        rows.append(("f_tank_ghz", corner, tanks[0], tank[0], tank[1]))
        rows.append(("pout_dbm", corner, min(pouts), pout_min, None))
        if corner == MARGIN_CORNER:
            rows.append(("pout_dbm", f"{corner} margin", min(pouts), pout_min + MARGIN_DB, None))
    if MARGIN_CORNER not in corners:
        raise Refused(f"the limits name no corner {MARGIN_CORNER}")
    return rows


def missed(row):
    _, _, value, low, high = row
    return value < low or (high is not None and value > high)


def pending_row(text, figure):
    key = PENDING_PREFIX + figure
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == key:
            return line.strip()
    return None


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().split("\n")[0], file=sys.stderr)
        return 2
    out, limits_path, pending_path = argv[1:]
    try:
        corners, tank, pout_min = limits(limits_path)
        rows = judge(out, corners, tank, pout_min)
        pending = Path(pending_path).read_text()
    except (Refused, OSError) as error:
        print(f"judge_study: {error}", file=sys.stderr)
        return 1

    print(f"{'figure':<11} {'at':<16} {'value':>9} {'limit':<15}")
    status = 0
    for row in rows:
        figure, corner, value, low, high = row
        limit = f"{low:g} to {high:g}" if high is not None else f"at least {low:g}"
        print(f"{figure:<11} {corner:<16} {value:>9.4f} {limit:<15}{'  missed' if missed(row) else ''}")
    for figure in dict.fromkeys(row[0] for row in rows):
        misses = [row for row in rows if row[0] == figure and missed(row)]
        if not misses:
            continue
        held = pending_row(pending, figure)
        where = ", ".join(f"{row[2]:.4f} at {row[1]}" for row in misses)
        if held:
            print(f"{figure} missed ({where}), held by the pending row: {held}")
        else:
            print(f"judge_study: {figure} missed ({where}) and no row {PENDING_PREFIX}{figure} "
                  "holds it", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
