import argparse
import re
import sys

CORNERS = ("slow", "fast")

_CORNER = re.compile(r"^corner\s+(\S+)\s*$")
_SLACK = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$")
_VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\d+)")


def slacks(text):
    """Setup and hold slack of each corner, in ns, from the report that flow/report.tcl writes."""
    result = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        match = _CORNER.match(line)
        if match:
            corner = match.group(1)
            if corner in result:
                raise ValueError(f"corner {corner} reported twice")
            result[corner] = {}
            continue
        match = _SLACK.match(line)
        if match:
            if corner is None:
                raise ValueError("slack before any corner")
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in result[corner]:
                raise ValueError(f"{kind} slack of {corner} reported twice")
            try:
                result[corner][kind] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable slack '{match.group(2)}' at {corner}") from None
    for corner in CORNERS:
        if corner not in result:
            raise ValueError(f"no report of corner {corner}")
        for kind in ("setup", "hold"):
            if kind not in result[corner]:
                raise ValueError(f"no {kind} slack at {corner}")
    return result


def worst(corners):
    """Worst setup and hold slack over the corners."""
    return {kind: min(values[kind] for values in corners.values()) for kind in ("setup", "hold")}


def violations(text):
    """Routing violations left after the last pass of the detailed router."""
    counts = _VIOLATIONS.findall(text)
    if not counts:
        raise ValueError("the route log gives no violation count")
    return int(counts[-1])


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", required=True)
    parser.add_argument("--route", required=True)
    options = parser.parse_args(arguments)
    with open(options.timing) as handle:
        corners = slacks(handle.read())
    with open(options.route) as handle:
        count = violations(handle.read())
    for corner, values in corners.items():
        print(f"# {corner}: setup {values['setup']:.4f} ns, hold {values['hold']:.4f} ns")
    slack = worst(corners)
    print(f"route_violations = {count}")
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")


if __name__ == "__main__":
    sys.exit(main())
