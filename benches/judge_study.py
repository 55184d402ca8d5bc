#!/usr/bin/env python3
"""usage: judge_study.py OUT LIMITS PENDING HAND

Judges the states bench of the extracted-cell study, run by signoff sim into OUT at lscale 0.93,
1 and 1.07, against the tank and pout rows of the limits file LIMITS at each of its corners and
lscale, pout at slow_hot and lscale 1 against the output-power margin, and the tank at tt and
lscale 1 against the hand figure of HAND, the tank_hand.txt that kemiq mixer writes. A miss
passes only where PENDING holds the row own:study:FIGURE; a missing run, figure, row, key or file
fails.
"""
import collections
import math
import re
import sys
import tomllib
from pathlib import Path

# pout at slow_hot and lscale 1 must keep this much above the pout row's minimum, in dB
MARGIN_DB = 1.5
MARGIN_CORNER = "slow_hot"
VDD = 3.3
LSCALES = (0.93, 1.0, 1.07)
NOMINAL_LSCALE = 1.0
HAND_CORNER = "tt"
# the study's tank against the hand figure, either way
HAND_PERCENT = 3.0
# the hand file's tank_hz against its own inductance and capacitance
HAND_AGREEMENT_PERCENT = 0.1
HAND_KEYS = ("differential_inductance_h", "node_capacitance_f", "tank_hz")
PENDING_PREFIX = "own:study:"

LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")

Row = collections.namedtuple("Row", "figure at value low high note", defaults=("",))


class Refused(Exception):
    pass


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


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


def hand_tank(path):
    """The tank of a hand file in GHz, from its differential inductance and node capacitance,
    once its own tank_hz agrees with them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Refused(f"hand file {path}: {error}") from None
    values = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        value = number(match[2]) if match else None
        if value is None:
            raise Refused(f"{path}:{line_number}: '{line}' is not key = number")
        if not math.isfinite(value) or value <= 0:
            raise Refused(f"{path}:{line_number}: '{line}' is not a positive number")
        if match[1] in values:
            raise Refused(f"{path}:{line_number}: {match[1]} is given twice")
        values[match[1]] = value
    missing = [key for key in HAND_KEYS if key not in values]
    if missing:
        raise Refused(f"{path}: no {' and no '.join(missing)}")
    per_side = values["differential_inductance_h"] / 2
    tank_hz = 1 / (2 * math.pi * math.sqrt(per_side * values["node_capacitance_f"]))
    if abs(values["tank_hz"] / tank_hz - 1) * 100 > HAND_AGREEMENT_PERCENT:
        raise Refused(f"{path}: tank_hz = {values['tank_hz']:g} disagrees with {tank_hz:g} Hz "
                      "from its differential_inductance_h and node_capacitance_f")
    return tank_hz / 1e9


def point(name, corners):
    """(corner, {parameter: value}) of a run folder named CORNER then _NAME_VALUE pairs, or None
    where the name starts with none of the corners."""
    started = False
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, {}
        if not name.startswith(corner + "_"):
            continue
        started = True
        words = name[len(corner) + 1:].split("_")
        names, values = words[0::2], [number(word) for word in words[1::2]]
        if (len(names) == len(values)
                and all(re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", word) for word in names)
                and all(value is not None and math.isfinite(value) for value in values)):
            return corner, dict(zip(names, values))
    if started:
        raise Refused(f"states run {name} is not a corner then _NAME_VALUE pairs")
    return None


def runs(out, corners, lscales=LSCALES, pass_over_others=False):
    """{(corner, lscale): [run folders]} of the states runs in OUT at each corner and each of
    lscales. A run at another lscale fails, or with pass_over_others is passed over."""
    states = Path(out) / "spec" / "states"
    if not states.is_dir():
        raise Refused(f"{states} is missing")
    found = {(corner, lscale): [] for corner in corners for lscale in lscales}
    for path in sorted(states.iterdir()):
        at = point(path.name, corners) if path.is_dir() else None
        if at is None:
            continue
        parameters = at[1]
        if parameters.get("vdd") is None or not math.isclose(parameters["vdd"], VDD):
            raise Refused(f"{path} is not a run at {VDD} V")
        if "lscale" not in parameters:
            raise Refused(f"{path} names no lscale")
        lscale = [value for value in lscales if math.isclose(parameters["lscale"], value)]
        if not lscale and pass_over_others:
            continue
        if not lscale:
            raise Refused(f"{path} is at lscale {parameters['lscale']:g}, not one of "
                          f"{', '.join(f'{value:g}' for value in lscales)}")
        found[at[0], lscale[0]].append(path)
    return found


def figures(run):
    """{name: [values]} of the lines name = number of a run's run.log and post.log."""
    found = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if not path.is_file():
            raise Refused(f"{path} is missing")
        for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = LINE.match(line)
            if not match or match[1] not in ("f_tank_ghz", "pout_dbm"):
                continue
            value = number(match[2])
            if value is None:
                raise Refused(f"{path}:{line_number}: '{line}' is not name = number")
            if value != value:
                raise Refused(f"{path}:{line_number}: '{line}' is not a number")
            found.setdefault(match[1], []).append(value)
    return found


def state_figures(run):
    """(f_tank_ghz, least pout_dbm of the four states) of one states run."""
    found = figures(run)
    tanks, pouts = found.get("f_tank_ghz", []), found.get("pout_dbm", [])
    if len(tanks) != 1 or len(pouts) != 4:
        raise Refused(f"{run}: {len(tanks)} f_tank_ghz and {len(pouts)} pout_dbm, "
                      "expected one and four")
    return tanks[0], min(pouts)


def judge(out, corners, tank, pout_min, hand_ghz):
    """Rows of every judged figure: f_tank_ghz and the least pout_dbm of the four states at each
    corner and lscale, named f_tank_ghz_lscale and pout_dbm_lscale away from lscale 1; that
    least pout_dbm at the margin corner and lscale 1 against the minimum plus the margin; and
    last, f_tank_hand, the percent by which f_tank_ghz at tt and lscale 1 is off the hand
    figure."""
    for corner in (MARGIN_CORNER, HAND_CORNER):
        if corner not in corners:
            raise Refused(f"the limits name no corner {corner}")
    folders = runs(out, corners)
    for (corner, lscale), paths in folders.items():
        if len(paths) != 1:
            raise Refused(f"{len(paths)} states runs at {corner} lscale {lscale:g} in {out}, "
                          "expected one")
    rows = []
    for corner in corners:
        for lscale in LSCALES:
            study_tank, least_pout = state_figures(folders[corner, lscale][0])
            suffix = "" if lscale == NOMINAL_LSCALE else "_lscale"
            at = f"{corner} {lscale:g}"
            rows.append(Row("f_tank_ghz" + suffix, at, study_tank, tank[0], tank[1]))
            rows.append(Row("pout_dbm" + suffix, at, least_pout, pout_min, None))
            if lscale != NOMINAL_LSCALE:
                continue
            if corner == MARGIN_CORNER:
                rows.append(Row("pout_dbm", f"{at} margin", least_pout, pout_min + MARGIN_DB, None))
            if corner == HAND_CORNER:
                hand = Row("f_tank_hand", at, (study_tank / hand_ghz - 1) * 100, -HAND_PERCENT,
                           HAND_PERCENT,
                           f"percent, study {study_tank:.4f} GHz against hand {hand_ghz:.4f} GHz")
    return rows + [hand]


def missed(row):
    return row.value < row.low or (row.high is not None and row.value > row.high)


def pending_row(text, figure):
    key = PENDING_PREFIX + figure
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == key:
            return line.strip()
    return None


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().split("\n")[0], file=sys.stderr)
        return 2
    out, limits_path, pending_path, hand_path = argv[1:]
    try:
        corners, tank, pout_min = limits(limits_path)
        rows = judge(out, corners, tank, pout_min, hand_tank(hand_path))
        pending = Path(pending_path).read_text()
    except (Refused, OSError) as error:
        print(f"judge_study: {error}", file=sys.stderr)
        return 1

    print(f"{'figure':<17} {'at':<21} {'value':>9} {'limit':<15}")
    status = 0
    for row in rows:
        limit = f"{row.low:g} to {row.high:g}" if row.high is not None else f"at least {row.low:g}"
        note = f"  {row.note}" if row.note else ""
        print(f"{row.figure:<17} {row.at:<21} {row.value:>9.4f} {limit:<15}{note}"
              f"{'  missed' if missed(row) else ''}")
    for figure in dict.fromkeys(row.figure for row in rows):
        misses = [row for row in rows if row.figure == figure and missed(row)]
        if not misses:
            continue
        held = pending_row(pending, figure)
        where = ", ".join(f"{row.value:.4f} at {row.at}" + (f", {row.note}" if row.note else "")
                          for row in misses)
        if held:
            print(f"{figure} missed ({where}), held by the pending row: {held}")
        else:
            print(f"judge_study: {figure} missed ({where}) and no row {PENDING_PREFIX}{figure} "
                  "holds it", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
