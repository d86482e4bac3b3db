# Simulation time by bench from signoff's run folders

import argparse
import sys
from pathlib import Path


class BudgetError(Exception):
    pass


def run_minutes(folder):
    # A run lasts from its deck or command line to the last file it wrote
    files = [path for path in folder.iterdir() if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name in ("run.sp", "command.log.cmd")]
    if not starts:
        raise BudgetError(f"{folder}: no run.sp or command.log.cmd, so the run's start is unknown")
    end = max(path.stat().st_mtime for path in files)
    return (end - min(starts)) / 60


def bench_minutes(spec):
    # Every folder below spec that holds a deck or a command line is one run of its parent's bench
    spec = Path(spec)
    if not spec.is_dir():
        raise BudgetError(f"{spec}: no such folder")
    table = {}
    for start in sorted(spec.rglob("*")):
        if start.name not in ("run.sp", "command.log.cmd") or not start.is_file():
            continue
        run = start.parent
        if start.name == "run.sp" and (run / "command.log.cmd").is_file():
            continue
        bench = run.parent.name
        count, minutes = table.get(bench, (0, 0.0))
        table[bench] = (count + 1, minutes + run_minutes(run))
    if not table:
        raise BudgetError(f"{spec}: no run folders")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="core-minutes by bench, summed from run folders")
    parser.add_argument("spec", nargs="+", help="spec folders of signoff runs, such as build/signoff/tac/spec")
    args = parser.parse_args(argv)

    # Add up every folder given, bench by bench
    total = {}
    try:
        for spec in args.spec:
            print(f"budget: reading {spec}", file=sys.stderr)
            for bench, (runs, minutes) in bench_minutes(spec).items():
                count, summed = total.get(bench, (0, 0.0))
                total[bench] = (count + runs, summed + minutes)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    # Print the largest first
    print(f"{'bench':12s} {'runs':>5s} {'core-minutes':>13s}")
    for bench, (runs, minutes) in sorted(total.items(), key=lambda item: -item[1][1]):
        print(f"{bench:12s} {runs:5d} {minutes:13.1f}")
    print(f"{'total':12s} {sum(runs for runs, _ in total.values()):5d} "
          f"{sum(minutes for _, minutes in total.values()):13.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
