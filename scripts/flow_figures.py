"""Sequencer flow figures"""
import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the flow's final report rounds to 4 digits and its metrics keep 6
AGREEMENT_NS = 0.001

HEADER = re.compile(r"^(setup|hold) at (\S+)$")
GROUP = re.compile(r"^(\S.*?)\s+([+-]?\d+\.\d+)$")


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def read_corner_slack(path):
    """The slack of each path group, by (check, corner), from the final step's own report."""
    slacks = {}
    current = None
    for number, raw in enumerate(read_text(path).splitlines(), 1):
        line = raw.strip()
        if not line or set(line) == {"-"} or line.split() == ["Group", "Slack"]:
            continue
        header = HEADER.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in slacks:
                raise FlowError(f"{path}:{number}: {line!r} appears twice")
            slacks[current] = {}
            continue
        group = GROUP.match(line)
        if not group or current is None:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        slacks[current][group.group(1)] = float(group.group(2))

    for check in CHECKS:
        for corner in CORNERS:
            if not slacks.get((check, corner)):
                raise FlowError(f"{path}: no {check} slack at the {corner} corner")
    extra = sorted(corner for _, corner in slacks if corner not in CORNERS)
    if extra:
        raise FlowError(f"{path}: unexpected corner {extra[0]}")
    return slacks


def worst_slack(slacks, check):
    """The smallest slack of a check over every corner and path group, with its corner."""
    worst = None
    for corner in CORNERS:
        for value in slacks[(check, corner)].values():
            if worst is None or value < worst[0]:
                worst = (value, corner)
    return worst


def read_metrics(path, names):
    """Named numbers from one of the flow's metrics files."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable metrics ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: metrics are not a table")
    values = {}
    for name in names:
        if name not in metrics:
            raise FlowError(f"{path}: no metric {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: metric {name} is {value!r}, not a number")
        values[name] = value
    return values


def count(values, name, path):
    value = values[name]
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: metric {name} is {value!r}, not a count")
    return int(value)


def read_drc_items(path):
    """Markers in KLayout's report database of the final GDS."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: unreadable report database ({error})") from None
    if root.tag != "report-database":
        raise FlowError(f"{path}: not a KLayout report database")
    top = root.findtext("top-cell")
    if top != DESIGN:
        raise FlowError(f"{path}: top cell is {top!r}, not {DESIGN}")
    items = root.find("items")
    if items is None:
        raise FlowError(f"{path}: no items section")
    return len(items.findall("item"))


def figures(work):
    """Every figure of the flow, read from the reports under its work folder."""
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT

    # Routing and DRC
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path, ["detailedroute__flow__errors__count", "detailedroute__route__drc_errors",
                                      "detailedroute__antenna__violating__nets"])
    if count(route, "detailedroute__flow__errors__count", route_path):
        raise FlowError(f"{route_path}: the routing step logged errors")
    final_path = logs / "6_report.json"
    final = read_metrics(final_path, ["finish__flow__errors__count", "finish__timing__setup__ws",
                                      "finish__timing__hold__ws", "finish__timing__drv__max_slew",
                                      "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"])
    if count(final, "finish__flow__errors__count", final_path):
        raise FlowError(f"{final_path}: the final step logged errors")

    result = {
        "route_drc": count(route, "detailedroute__route__drc_errors", route_path),
        "antenna": count(route, "detailedroute__antenna__violating__nets", route_path),
        "klayout_drc": read_drc_items(reports / "6_drc.lyrdb"),
        "electrical": sum(count(final, f"finish__timing__drv__{name}", final_path)
                          for name in ("max_slew", "max_cap", "max_fanout")),
    }
    result["violations"] = sum(result.values())

    # Slack at each corner
    slack_path = reports / "6_corner_slack.rpt"
    slacks = read_corner_slack(slack_path)
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = min(slacks[(check, corner)].values())
        worst, corner = worst_slack(slacks, check)
        stock = final[f"finish__timing__{check}__ws"]
        if abs(worst - stock) > AGREEMENT_NS:
            raise FlowError(f"{slack_path}: worst {check} slack {worst} ns at {corner} differs from "
                            f"the final report's {stock} ns")
        result[f"{check}_slack_ns"] = worst
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, nargs="?", default=Path("build/flow"),
                        help="the flow's WORK_HOME")
    arguments = parser.parse_args()
    print(f"flow figures: reading {arguments.work}", file=sys.stderr, flush=True)
    try:
        values = figures(arguments.work)
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
