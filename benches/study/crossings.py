#!/usr/bin/env python3
"""usage: crossings.py [--jobs N] [--out DIR]

Runs the supply, wake and states benches of kemiq_mixer, with the extracted Gilbert cells of the
tank study in place, at the crossings of the operating range and at 3.0 and 3.6 V, and writes a
table of every figure of every run with each miss of a row of the specification marked. Needs
benches/extracted_cells.sh to have run, for its configuration. Fails on a run that printed no
figure, a figure line it cannot read, or a run whose operating point ngspice did not reach.
"""
import argparse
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
            lines.append(f"  {corner} {params}  {values}{mark}")
    return "\n".join(lines) + "\n"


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
        limits = rows(Path("signoff/kemiq.limits.toml").read_text(),
                      Path("signoff/kemiq.toml").read_text())
        benches = args.benches.split(",")
        if not benches or any(bench not in BENCHES for bench in benches):
            raise Refused(f"benches {args.benches}: each must be one of {', '.join(BENCHES)}")
        results, failures = {}, []
        for bench in benches:
            sim = args.out / bench
            log_path = args.out / f"{bench}.log"
            if not args.reread:
                done = subprocess.run(
                    ["signoff", "sim", str(config), bench, "--schematic", "--at",
                     f"vdd={SUPPLIES}", "--out", str(sim), "-j", str(args.jobs)],
                    capture_output=True, text=True)
                log_path.write_text(done.stdout + done.stderr)
            runs, failed = parse_log(log_path.read_text(), bench)
            names = {crossing[0] for crossing in CROSSINGS}
            results[bench] = {key: value for key, value in runs.items() if key[0] in names}
            failures.extend(line for line in failed if line.split()[1] in names)
            for name, *_ in CROSSINGS:
                for vdd in SUPPLIES.split(","):
                    key = (name, f"vdd={vdd}")
                    folder = sim / "spec" / bench / f"{name}_vdd_{vdd}"
                    if key not in results[bench]:
                        if not any(f.startswith(f"{bench} {name} vdd={vdd}:") for f in failures):
                            failures.append(f"{bench} {name} vdd={vdd}: no figures (see {folder})")
                        continue
                    log = folder / "run.log"
                    if not log.is_file():
                        failures.append(f"{bench} {name} vdd={vdd}: no run.log in {folder}")
                        continue
                    notes = operating_point_failures(log.read_text(errors="replace"))
                    if notes:
                        failures.append(f"{bench} {name} vdd={vdd}: {', '.join(notes)}")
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
