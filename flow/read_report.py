import argparse
import pathlib
import re
import sys

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^slack (\S+) (setup|hold) ({NUMBER})$")
COUNT = re.compile(r"^(unrouted|antenna) (\d+)$")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def read_lines(path):
    try:
        return pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_flow_report(path, corners):
    """Slack for each corner and check, and the routing counts, from the report that flow/report.tcl writes."""
    slacks = {}
    counts = {}
    for number, line in enumerate(read_lines(path), 1):
        line = line.strip()
        if not line:
            continue
        slack = SLACK.match(line)
        count = COUNT.match(line)
        if slack:
            key = (slack[1], slack[2])
            if key in slacks:
                raise ReportError(f"{path}:{number}: second {slack[2]} slack at corner {slack[1]}")
            if slack[1] not in corners:
                raise ReportError(f"{path}:{number}: corner {slack[1]} is not one of {' '.join(corners)}")
            slacks[key] = float(slack[3])
        elif count:
            if count[1] in counts:
                raise ReportError(f"{path}:{number}: second {count[1]} count")
            counts[count[1]] = int(count[2])
        else:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")

    for corner in corners:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise ReportError(f"{path}: no {check} slack at corner {corner}")
    for name in ("unrouted", "antenna"):
        if name not in counts:
            raise ReportError(f"{path}: no {name} count")
    return slacks, counts


def read_drc_report(path):
    """Number of violations in the detailed router's DRC report, which is empty when there are none."""
    violations = 0
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            violations += 1
        elif line[0] in " \t" and violations:
            continue
        else:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--flow-report", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)

    try:
        slacks, counts = read_flow_report(args.flow_report, args.corners)
        drc = read_drc_report(args.drc_report)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # PER CORNER
    for corner in args.corners:
        print(f"corner {corner}: setup slack {slacks[corner, 'setup']:.4f} ns, "
              f"hold slack {slacks[corner, 'hold']:.4f} ns")
    print(f"routing: {drc} DRC violations, {counts['unrouted']} unrouted nets, "
          f"{counts['antenna']} antenna violations")

    # FIGURES
    print(f"setup_slack_ns = {min(slacks[corner, 'setup'] for corner in args.corners):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in args.corners):.4f}")
    print(f"violations = {drc + counts['unrouted'] + counts['antenna']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
