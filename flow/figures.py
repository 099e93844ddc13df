#============================================================================
# figures.py  slack and route figures of the sequencer flow
#============================================================================
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read_slacks(path):
    """Worst slack over the path groups of each corner and check in a slack report."""
    slacks = {}
    section = None
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not line.strip().strip("-") or words == ["Group", "Slack"]:
                continue
            if words[0] == "corner":
                if len(words) != 3 or words[2] not in CHECKS:
                    raise ReportError(f"{path}:{number}: unparsed section line")
                section = (words[1], words[2])
                if section in slacks:
                    raise ReportError(f"{path}:{number}: section {' '.join(section)} given twice")
                slacks[section] = []
                continue
            if section is None or len(words) != 2:
                raise ReportError(f"{path}:{number}: unparsed line")
            try:
                value = float(words[1])
            except ValueError:
                raise ReportError(f"{path}:{number}: no slack in this line") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}:{number}: slack is {words[1]}")
            slacks[section].append(value)

    for corner in CORNERS:
        for check in CHECKS:
            if not slacks.get((corner, check)):
                raise ReportError(f"{path}: no {check} slack at the {corner} corner")
    return {section: min(values) for section, values in slacks.items()}


def worst_slack(slacks, check):
    return min(value for (corner, kind), value in slacks.items() if kind == check)


def read_route_violations(path):
    """The detailed router's last violation count in its log."""
    counts = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if "DRT-0199" not in line:
                continue
            match = ROUTE_COUNT.fullmatch(line.strip())
            if not match:
                raise ReportError(f"{path}:{number}: unparsed violation count")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"{path}: no violation count from the detailed router")
    return counts[-1]


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py SLACK_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        slacks = read_slacks(argv[1])
        violations = read_route_violations(argv[2])
    except (OSError, ReportError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
