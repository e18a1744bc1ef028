import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
POWER_CORNER = "fast"
SLACK_AGREEMENT = 0.002
STAGE = Path("ihp-sg13g2/controller/base")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def corner_slack(text):
    """{(corner, check): worst slack in ns} and the unrouted net count from 6_corners.rpt."""
    slack = {}
    unrouted = None
    key = None
    for line in text.splitlines():
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "corner" and len(words) == 3:
            key = (words[1], words[2])
            if key in slack:
                raise ReportError(f"corner report: {words[1]} {words[2]} appears twice")
            slack[key] = []
        elif line.startswith("unrouted nets "):
            if len(words) != 3 or not words[2].isdigit():
                raise ReportError(f"corner report: unparsed line {line!r}")
            unrouted = int(words[2])
        elif key is not None and len(words) >= 2:
            slack[key].append(number(words[-1], line))
        else:
            raise ReportError(f"corner report: unparsed line {line!r}")

    worst = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            values = slack.get((corner, check))
            if not values:
                raise ReportError(f"corner report: no {check} slack at the {corner} corner")
            worst[corner, check] = min(values)
    if unrouted is None:
        raise ReportError("corner report: no count of unrouted nets")
    return worst, unrouted


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"not a number in {line!r}")
    return value


def drc_count(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def route_log(text):
    """The router's last violation count and the last antenna check's violating nets."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("route log: detailed routing did not complete")
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc:
        raise ReportError("route log: no violation count from the router")
    if not antenna:
        raise ReportError("route log: no antenna check")
    return int(drc[-1]), int(antenna[-1])


def power_watts(text, corner):
    """Total power of one corner from the report_power section of 6_finish.rpt."""
    section = text.split("finish report_power", 1)
    if len(section) != 2:
        raise ReportError("finish report: no report_power section")
    found = None
    current = None
    for line in section[1].splitlines():
        if line.startswith("Corner: "):
            current = line.split()[1]
        elif line.startswith("Total") and current == corner:
            words = line.split()
            if len(words) < 5:
                raise ReportError(f"finish report: unparsed power line {line!r}")
            found = number(words[4], line)
            current = None
    if found is None:
        raise ReportError(f"finish report: no total power at the {corner} corner")
    return found


def metrics(text):
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"final metrics: {error}") from None
    names = {
        "cell_count": "finish__design__instance__count__stdcell",
        "core_area_um2": "finish__design__core__area",
        "utilization": "finish__design__instance__utilization",
        "setup": "finish__timing__setup__ws",
        "hold": "finish__timing__hold__ws",
    }
    found = {}
    for figure, key in names.items():
        value = values.get(key)
        if not isinstance(value, (int, float)):
            raise ReportError(f"final metrics: no {key}")
        found[figure] = value
    return found


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    worst, unrouted = corner_slack(read(reports / "6_corners.rpt"))
    drc = drc_count(read(reports / "5_route_drc.rpt"))
    logged_drc, antenna = route_log(read(logs / "5_2_route.log"))
    if logged_drc != drc:
        raise ReportError(f"the DRC report lists {drc} violations and the route log counts {logged_drc}")
    read(reports / "drt_antennas.log")
    design = metrics(read(logs / "6_report.json"))
    power = power_watts(read(reports / "6_finish.rpt"), POWER_CORNER)

    result = {
        "setup_slack_ns": min(worst[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(worst[corner, "hold"] for corner in CORNERS),
        "violations": drc + antenna + unrouted,
    }

    # the corner report is printed to 1 ps, so it must agree with the flow's own worst slack to that
    for check in ("setup", "hold"):
        if abs(result[f"{check}_slack_ns"] - design[check]) > SLACK_AGREEMENT:
            raise ReportError(f"worst {check} slack {result[f'{check}_slack_ns']} ns over the corners "
                              f"and {design[check]} ns in the final metrics disagree")
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = worst[corner, "setup"]
        result[f"hold_slack_{corner}_ns"] = worst[corner, "hold"]
    result.update({
        "drc_violations": drc,
        "antenna_violations": antenna,
        "unrouted_nets": unrouted,
        "cell_count": int(design["cell_count"]),
        "core_area_um2": design["core_area_um2"],
        "utilization_pct": 100 * design["utilization"],
        "power_mw": 1e3 * power,
    })
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
