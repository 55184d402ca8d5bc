#!/usr/bin/env python3
"""usage: crossings.py [--jobs N] [--out DIR]

Runs the supply, wake and states benches of kemiq_mixer, with the extracted Gilbert cells of the
tank study in place, at the crossings of the operating range and at 3.0 and 3.6 V, and writes a
table of every figure of every run with each miss of a row of the specification marked. Needs
benches/extracted_cells.sh to have run, for its configuration. Fails on a run of a crossing that
is missing or printed no figure, a figure that a row of the bench needs and a run did not print, a
figure line it cannot read, or a run whose operating point ngspice did not reach.
"""
import argparse
import itertools
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# name, MOS process, res, cap, HBT, temperature
CROSSINGS = [
    ("slow_cold", "ss", "wcs", "wcs", "wcs", -40),
    ("fast_hot", "ff", "bcs", "bcs", "bcs", 125),
    ("rc_slow_devices_fast_cold", "ff", "wcs", "wcs", "bcs", -40),
    ("rc_slow_devices_fast_hot", "ff", "wcs", "wcs", "bcs", 125),
    ("rc_fast_devices_slow_cold", "ss", "bcs", "bcs", "wcs", -40),
    ("rc_fast_devices_slow_hot", "ss", "bcs", "bcs", "wcs", 125),
]
BENCHES = ["supply", "wake", "states"]
SUPPLIES = "3.0,3.6"
STUDY_CONFIG = Path("build/study/extracted_cells/config.toml")

RUN_LINE = re.compile(r"^(\w+) ([a-z_]+)((?: \w+=[-\d.e+]+)*): (.*)$")
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")
# ngspice's own words where an operating point was not reached
NO_OPERATING_POINT = ("operating point could not be simulated", "transient op failed",
                      "no convergence", "timestep too small")


class Refused(Exception):
    pass


def config_text(study, crossings):
    """The study configuration with the crossings added as corners."""
    text = study.replace('name = "kemiq_extracted_cells"', 'name = "kemiq_crossings"', 1)
    if text == study:
        raise Refused("the study configuration names no kemiq_extracted_cells")
    for name, process, res, cap, hbt, temp in crossings:
        text += (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nres = "{res}"\n'
                 f'cap = "{cap}"\nhbt = "{hbt}"\nvdd = 3.3\ntemp = {temp}\n')
    return text


def parse_log(text, bench):
    """({(corner, params): {figure: (low, high)}}, [failed run lines]) of the run lines of one
    bench. A run line whose figures cannot all be read, or that holds none, is a failed run."""
    runs, failed = {}, []
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        match = RUN_LINE.match(line)
        if not match:
            failed.append(line)
            continue
        corner, params, rest = match[2], match[3].strip(), match[4]
        if parameters(params) is None:
            failed.append(line)
            continue
        figures = {}
        for item in rest.split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                figures = None
                break
            low = float(figure[2])
            high = float(figure[3]) if figure[3] else low
            figures[figure[1]] = (low, high)
        if not figures:
            failed.append(line)
            continue
        runs[(corner, params)] = figures
    return runs, failed


def parameters(text):
    """{name: value} of a run's parameters, NAME=VALUE with spaces between, or None where a
    value is not a number."""
    found = {}
    for word in text.split():
        name, _, value = word.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            return None
    return found


def same_point(text, point):
    """Whether a run's parameters are exactly those of a point, values compared as numbers."""
    found = parameters(text)
    return (found is not None and found.keys() == point.keys()
            and all(math.isclose(found[name], value) for name, value in point.items()))


def operating_point_failures(log_text):
    """ngspice's notes of an operating point not reached, in one run's log."""
    lower = log_text.lower()
    return [note for note in NO_OPERATING_POINT if note in lower]


def rows(*tables):
    """{figure: [(row, low, high, stretch)]} of the spec rows of the given TOML texts."""
    found = {}
    for text in tables:
        for row in tomllib.loads(text).get("spec", []):
            figure = row.get("figure", "")
            if "." not in figure:
                continue
            found.setdefault(figure, []).append(
                (row["name"], row.get("min"), row.get("max"), bool(row.get("stretch"))))
    return found


def points(bench, supplies, *tables):
    """[{parameter: value}] of every run that signoff sim makes of a bench at one corner at the
    given supplies: each combination of the at values, other than vdd, of each row of the bench
    at each supply, since the command line sets vdd."""
    sweeps = set()
    for text in tables:
        for row in tomllib.loads(text).get("spec", []):
            if not row.get("figure", "").startswith(bench + "."):
                continue
            at = {name: values if isinstance(values, list) else [values]
                  for name, values in row.get("at", {}).items() if name != "vdd"}
            for name, values in at.items():
                if not all(isinstance(value, (int, float)) for value in values):
                    raise Refused(f"row {row.get('name')}: at {name} is not a list of numbers")
            sweeps.update(tuple(sorted(zip(at, combination)))
                          for combination in itertools.product(*at.values()))
    if not sweeps:
        raise Refused(f"no row of the specification is judged on the {bench} bench")
    return [dict(sweep, vdd=float(vdd)) for sweep in sorted(sweeps) for vdd in supplies]


def unprinted(bench, figures, limits):
    """The figures of a bench that a row needs but a run did not print."""
    return sorted(figure.split(".", 1)[1] for figure in limits
                  if figure.startswith(bench + ".") and figure.split(".", 1)[1] not in figures)


def misses(bench, figures, limits):
    """The rows that a run's figures miss, stretch rows marked."""
    missed = []
    for name, (low, high) in figures.items():
        for row, minimum, maximum, stretch in limits.get(f"{bench}.{name}", []):
            if (minimum is not None and low < minimum) or (maximum is not None and high > maximum):
                missed.append(f"{row}{' (stretch)' if stretch else ''}")
    return sorted(set(missed))


def table(results, limits):
    """One block per bench: a line for every crossing and supply with every figure."""
    lines = []
    for bench in results:
        lines.append(f"{bench}")
        for (corner, params), figures in sorted(results[bench].items()):
            values = "  ".join(
                f"{name}={low:g}" if low == high else f"{name}={low:g}..{high:g}"
                for name, (low, high) in figures.items())
            missed = misses(bench, figures, limits)
            mark = f"  MISSED {', '.join(missed)}" if missed else ""
            absent = unprinted(bench, figures, limits)
            mark += f"  NOT PRINTED {', '.join(absent)}" if absent else ""
            lines.append(f"  {corner} {params}  {values}{mark}")
    return "\n".join(lines) + "\n"


def run_failures(bench, runs, failed, names, expected, limits, sim):
    """The faults of the runs of one bench at the crossings NAMES: a run of EXPECTED that
    printed no figures or printed twice, one without a figure that a row needs, and one
    without a run.log or whose operating point ngspice did not reach."""
    failures = []
    for name in names:
        for point in expected:
            label = " ".join(f"{key}={value}" for key, value in point.items())
            printed = [params for corner, params in runs
                       if corner == name and same_point(params, point)]
            if len(printed) > 1:
                failures.append(f"{bench} {name} {label}: printed as {' and '.join(printed)}")
                continue
            if not printed:
                reported = any((match := RUN_LINE.match(line)) and match[2] == name
                               and same_point(match[3], point) for line in failed)
                if not reported:
                    folder = "_".join([name, *label.replace("=", " ").split()])
                    failures.append(f"{bench} {name} {label}: no figures (see "
                                    f"{sim / 'spec' / bench / folder})")
                continue
            params = printed[0]
            absent = unprinted(bench, runs[name, params], limits)
            if absent:
                failures.append(f"{bench} {name} {params}: printed no {', no '.join(absent)}")
            folder = sim / "spec" / bench / "_".join([name, *params.replace("=", " ").split()])
            log = folder / "run.log"
            if not log.is_file():
                failures.append(f"{bench} {name} {params}: no run.log in {folder}")
                continue
            notes = operating_point_failures(log.read_text(errors="replace"))
            if notes:
                failures.append(f"{bench} {name} {params}: {', '.join(notes)}")
    return failures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.strip().split("\n")[0])
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", type=Path, default=Path("build/study/crossings"))
    parser.add_argument("--benches", default=",".join(BENCHES),
                        help="the benches to run, of " + ", ".join(BENCHES))
    parser.add_argument("--reread", action="store_true",
                        help="read the logs of the last run instead of running again")
    args = parser.parse_args(argv[1:])
    try:
        if not STUDY_CONFIG.is_file():
            raise Refused(f"{STUDY_CONFIG} is missing; run benches/extracted_cells.sh first")
        args.out.mkdir(parents=True, exist_ok=True)
        config = args.out / "config.toml"
        config.write_text(config_text(STUDY_CONFIG.read_text(), CROSSINGS))
        tables = (Path("signoff/kemiq.limits.toml").read_text(),
                  Path("signoff/kemiq.toml").read_text())
        limits = rows(*tables)
        benches = args.benches.split(",")
        if not benches or any(bench not in BENCHES for bench in benches):
            raise Refused(f"benches {args.benches}: each must be one of {', '.join(BENCHES)}")
        names = [crossing[0] for crossing in CROSSINGS]
        results, failures = {}, []
        for bench in benches:
            expected = points(bench, SUPPLIES.split(","), *tables)
            sim = args.out / bench
            log_path = args.out / f"{bench}.log"
            if not args.reread:
                done = subprocess.run(
                    ["signoff", "sim", str(config), bench, "--schematic", "--at",
                     f"vdd={SUPPLIES}", "--out", str(sim), "-j", str(args.jobs)],
                    capture_output=True, text=True)
                log_path.write_text(done.stdout + done.stderr)
            runs, failed = parse_log(log_path.read_text(), bench)
            results[bench] = {key: value for key, value in runs.items() if key[0] in names}
            failed = [line for line in failed
                      if len(line.split()) > 1 and line.split()[1] in names]
            failures.extend(failed)
            failures.extend(
                run_failures(bench, results[bench], failed, names, expected, limits, sim))
        text = table(results, limits)
        header = ("# written by benches/study/crossings.py: every figure of the supply, wake and "
                  "states benches of kemiq_mixer at the crossings, with the extracted Gilbert cells\n")
        (args.out / "table.txt").write_text(header + text)
        print(text, end="")
    except (Refused, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
