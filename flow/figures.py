"""Figures of one flow run, read from the flow's own metrics and flow/final_figures.tcl's report."""

import json
import math
import sys
from pathlib import Path


def fail(message):
    print(f"figures.py: {message}", file=sys.stderr)
    sys.exit(1)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        fail(f"{where}: not finite: {text!r}")
    return value


def metrics(path):
    if not path.is_file():
        fail(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path}: {error}")


def metric(table, key, path):
    if key not in table:
        fail(f"{path}: no {key}")
    return number(str(table[key]), f"{path} {key}")


def main():
    work = Path(sys.argv[1])
    design = sys.argv[2]
    logs = work / "logs" / "ihp-sg13g2" / design / "base"
    reports = work / "reports" / "ihp-sg13g2" / design / "base"

    # Violations: routing DRC, then timing and electrical counts of the final report
    route_path = logs / "5_2_route.json"
    route = metrics(route_path)
    drc_path = reports / "5_route_drc.rpt"
    if not drc_path.is_file():
        fail(f"missing {drc_path}")
    listed = sum("violation type:" in line for line in drc_path.read_text().splitlines())
    drc = max(listed, metric(route, "detailedroute__route__drc_errors", route_path))
    final_path = logs / "6_report.json"
    final = metrics(final_path)
    counts = {
        "drc": drc,
        "antenna": metric(route, "detailedroute__antenna__violating__nets", route_path),
        "setup": metric(final, "finish__timing__drv__setup_violation_count", final_path),
        "hold": metric(final, "finish__timing__drv__hold_violation_count", final_path),
        "slew": metric(final, "finish__timing__drv__max_slew", final_path),
        "cap": metric(final, "finish__timing__drv__max_cap", final_path),
        "fanout": metric(final, "finish__timing__drv__max_fanout", final_path),
    }

    # Slack by corner and area
    figures_path = reports / "6_figures.rpt"
    if not figures_path.is_file():
        fail(f"missing {figures_path}")
    slack = {"setup_slack_ns": {}, "hold_slack_ns": {}}
    area = {}
    for line in figures_path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in slack:
            slack[fields[0]][fields[1]] = number(fields[2], f"{figures_path} {line!r}")
        elif len(fields) == 2 and fields[0] in ("cell_area_um2", "die_area_um2", "cells"):
            area[fields[0]] = number(fields[1], f"{figures_path} {line!r}")
        else:
            fail(f"{figures_path}: unparsed line {line!r}")
    for name, corners in slack.items():
        if set(corners) != {"slow", "fast"}:
            fail(f"{figures_path}: {name} at {sorted(corners)}, not slow and fast")
    for name in ("cell_area_um2", "die_area_um2", "cells"):
        if name not in area:
            fail(f"{figures_path}: no {name}")

    for name, count in counts.items():
        print(f"violations_{name} = {count:g}")
    print(f"violations = {sum(counts.values()):g}")
    for name, corners in slack.items():
        for corner, value in sorted(corners.items()):
            print(f"{name.replace('_ns', '')}_{corner}_ns = {value:.4f}")
        print(f"{name} = {min(corners.values()):.4f}")
    print(f"cells = {area['cells']:g}")
    print(f"cell_area_um2 = {area['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {area['die_area_um2']:.1f}")


if __name__ == "__main__":
    main()
