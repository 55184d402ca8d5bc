#!/usr/bin/env python3
"""usage: run_times.py [FOLDER]

Tabulates the CPU seconds of every ngspice run of a signoff run's spec check and of its fault
runs, from the total analysis time that `rusage time` writes at the end of each deck's control
section. FOLDER is the signoff run's folder (build/signoff/kemiq). Exits 1 when a run's log
lacks that line or holds a value that is no number.
"""
import re
import sys
from pathlib import Path

CPU = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


class Refused(Exception):
    pass


def seconds(log):
    """The CPU seconds of a run.log, the last total that it prints."""
    values = CPU.findall(log.read_text(errors="replace"))
    if not values:
        raise Refused(f"{log}: no line 'Total analysis time (seconds) = N'")
    try:
        value = float(values[-1])
    except ValueError:
        raise Refused(f"{log}: total analysis time '{values[-1]}' is no number") from None
    if not value >= 0.0:
        raise Refused(f"{log}: total analysis time {value} is no time")
    return value


def runs(folder):
    """(group, bench, run, cpu) of every bench run, the spec check's first, then each fault's."""
    places = [("spec", folder / "spec")]
    places += [(f"fault {path.name}", path / "run" / "spec")
               for path in sorted((folder / "faults").glob("*")) if (path / "run" / "spec").is_dir()]
    found = []
    for group, spec in places:
        if not spec.is_dir():
            continue
        for log in sorted(spec.glob("*/*/run.log")):
            found.append((group, log.parent.parent.name, log.parent.name, seconds(log)))
    if not found:
        raise Refused(f"{folder} holds no bench run")
    return found


def totals(found):
    """{(group, bench): (runs, cpu, the run of most cpu)}."""
    table = {}
    for group, bench, run, cpu in found:
        count, total, slowest = table.get((group, bench), (0, 0.0, None))
        if slowest is None or cpu > slowest[1]:
            slowest = (run, cpu)
        table[(group, bench)] = (count + 1, total + cpu, slowest)
    return table


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip().split("\n")[0], file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else "build/signoff/kemiq")
    try:
        found = runs(folder)
    except Refused as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(f"{'group':<26} {'bench':<7} {'run':<18} {'cpu_s':>8}")
    for group, bench, run, cpu in found:
        print(f"{group:<26} {bench:<7} {run:<18} {cpu:>8.1f}")
    print()
    print(f"{'group':<26} {'bench':<7} {'runs':>5} {'cpu_s':>8}  most cpu")
    for (group, bench), (count, cpu, slowest) in totals(found).items():
        print(f"{group:<26} {bench:<7} {count:>5} {cpu:>8.1f}  {slowest[0]} {slowest[1]:.1f}")
    print(f"all runs: {len(found)}, {sum(r[3] for r in found):.1f} cpu_s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
