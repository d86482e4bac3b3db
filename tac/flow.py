# Flow report reading

import math
import re
import sys
from pathlib import Path

from tac.waves import MeasurementError

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
PATH_TYPES = {"setup_slack_ns": "max", "hold_slack_ns": "min"}
PATH_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")

# The figures are printed to 0.1 ps, as are the paths
ROUNDING_NS = 1e-4

# OpenSTA gives a slack of about 1e30 where no path is constrained
UNCONSTRAINED_NS = 1e6


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    return path, path.read_text().splitlines()


def path_slacks(path, lines):
    found = {"max": [], "min": []}
    kind = None
    for number, line in enumerate(lines, 1):
        if line.startswith("Path Type:"):
            kind = line.partition(":")[2].strip()
            if kind not in found:
                raise MeasurementError(f"{path}:{number}: unknown path type {kind!r}")
            continue
        match = PATH_SLACK.match(line)
        if match:
            if kind is None:
                raise MeasurementError(f"{path}:{number}: slack before any path type")
            found[kind].append(float(match.group(1)))
            kind = None
    return found


def read_slacks(path, corner):
    path, lines = read_text(path)
    if not any(line.startswith(f"corner {corner}:") for line in lines):
        raise MeasurementError(f"{path}: not a report of the {corner} corner")
    if not any(line.strip() == "time 1ns" for line in lines):
        raise MeasurementError(f"{path}: the time unit is not 1ns")

    # Take each slack from its own 'name = number' line
    found = {}
    for number, line in enumerate(lines, 1):
        name, _, text = line.partition("=")
        name = name.strip()
        if name not in SLACKS:
            continue
        if name in found:
            raise MeasurementError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {line!r} is not 'name = number'") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise MeasurementError(f"{path}:{number}: {name} is {text.strip()}, so no path was timed")
        found[name] = value
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")

    # Check each against the worst path reported above it
    paths = path_slacks(path, lines)
    for name, kind in PATH_TYPES.items():
        if not paths[kind]:
            raise MeasurementError(f"{path}: no {kind} path is reported")
        worst = min(paths[kind])
        if abs(worst - found[name]) > ROUNDING_NS:
            raise MeasurementError(f"{path}: {name} is {found[name]}, the worst {kind} path {worst}")
    return found


def worst_slacks(reports):
    if not reports:
        raise MeasurementError("no corner was timed")
    return {name: min(slacks[name] for slacks in reports.values()) for name in SLACKS}


def count_violations(path):
    path, lines = read_text(path)

    # Count the entries, each a 'violation type' line and its indented details
    count = 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif count == 0 or line == text:
            raise MeasurementError(f"{path}:{number}: {line!r} is not part of a violation")
    return count


def figures(folder, drc_report, log, libraries=()):
    """The worst slacks of the flow's two corners, and the routing violations

    Each of libraries, a further corner timed into sta_LIBRARY.rpt, is logged and gives no figure,
    but a negative slack there is an error.
    """
    folder = Path(folder)
    reports = {}
    for corner in CORNERS:
        reports[corner] = read_slacks(folder / f"sta_{corner}.rpt", corner)
        log(f"{corner}: setup {reports[corner]['setup_slack_ns']:.4f} ns, "
            f"hold {reports[corner]['hold_slack_ns']:.4f} ns")
    negative = []
    for library in libraries:
        if library in CORNERS:
            raise MeasurementError(f"{library} is one of the flow's own corners")
        slacks = read_slacks(folder / f"sta_{library}.rpt", library)
        log(f"{library}: setup {slacks['setup_slack_ns']:.4f} ns, hold {slacks['hold_slack_ns']:.4f} ns")
        negative += [f"{library} {name} {value:.4f}" for name, value in slacks.items() if value < 0]
    if negative:
        raise MeasurementError(f"negative slack at a further library: {', '.join(negative)}")
    worst = worst_slacks(reports)
    violations = count_violations(drc_report)
    log(f"{violations} violations after detailed routing")
    return [
        ("setup_slack_ns", worst["setup_slack_ns"]),
        ("hold_slack_ns", worst["hold_slack_ns"]),
        ("drc_violations", violations),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m tac.flow WORK_FOLDER DRC_REPORT [LIBRARY ...]", file=sys.stderr)
        return 2

    def log(message):
        print(f"tac.flow: {message}", file=sys.stderr)

    try:
        results = figures(argv[0], argv[1], log, argv[2:])
    except MeasurementError as error:
        print(f"tac.flow: error: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
