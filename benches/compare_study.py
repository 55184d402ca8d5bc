#!/usr/bin/env python3
"""usage: compare_study.py OUT STUDY LIMITS LSCALE ...

Prints f_tank_ghz and the least pout_dbm of the four states of the states runs that signoff sim
wrote into OUT beside those of the study in STUDY, at each corner of the limits file LIMITS and
each LSCALE, at 3.3 V. Nothing is judged; a missing or repeated run, figure, folder or corner
fails.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from judge_study import VDD, Refused, limits, runs, state_figures  # noqa: E402


def run_figures(out, corners, lscales):
    """{(corner, lscale): (f_tank_ghz, least pout_dbm)} of the states runs in OUT, exactly one
    run at each corner and each of LSCALES; runs at other values of lscale are passed over."""
    found = {}
    for (corner, lscale), paths in runs(out, corners, lscales, pass_over_others=True).items():
        if not paths:
            raise Refused(f"no states run at {corner} lscale {lscale:g} in {out}")
        if len(paths) > 1:
            raise Refused(f"two states runs at {corner} lscale {lscale:g} in {out}")
        found[corner, lscale] = state_figures(paths[0])
    return found


def main(argv):
    if len(argv) < 5:
        print(__doc__.strip().split("\n")[0], file=sys.stderr)
        return 2
    out, study, limits_path = argv[1:4]
    try:
        lscales = [float(word) for word in argv[4:]]
    except ValueError:
        print(f"compare_study: lscale {' '.join(argv[4:])} is not a list of numbers",
              file=sys.stderr)
        return 2
    try:
        corners = limits(limits_path)[0]
        this = run_figures(out, corners, lscales)
        other = run_figures(study, corners, lscales)
    except (Refused, OSError) as error:
        print(f"compare_study: {error}", file=sys.stderr)
        return 1

    print(f"{out} against {study}, {VDD} V")
    print(f"{'corner':<10} {'lscale':>6} {'f_tank_ghz':>10} {'study':>8} {'diff':>7} "
          f"{'pout_dbm':>8} {'study':>8} {'diff':>7}")
    for corner in corners:
        for lscale in lscales:
            tank, pout = this[corner, lscale]
            study_tank, study_pout = other[corner, lscale]
            print(f"{corner:<10} {lscale:>6g} {tank:>10.3f} {study_tank:>8.3f} "
                  f"{tank - study_tank:>+7.3f} {pout:>8.3f} {study_pout:>8.3f} "
                  f"{pout - study_pout:>+7.3f}")
    print("pout_dbm is the least of the four held states")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
