"""Figures of a finished run of the stock flow, read from its reports after routing."""

import json
import re
import sys
from pathlib import Path

DESIGN = "sky130hd/farspan_sequencer/base"
CORNERS = ("slow", "fast")


def fail(message):
    sys.exit(f"flow figures: {message}")


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text()


def metrics(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        fail(f"{path} does not parse: {error}")


def metric(table, key, path):
    if key not in table:
        fail(f"{key} missing from {path}")
    return float(table[key])


def single(pattern, text, path, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{what}: expected one match in {path}, found {len(found)}")
    return found[0]


def main():
    work = Path(sys.argv[1])
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    results = work / "results" / DESIGN

    # derate, both libraries and extracted parasitics in the final timing
    sdc_path = results / "6_final.sdc"
    sdc = read(sdc_path)
    for edge, factor in (("early", 0.95), ("late", 1.05)):
        value = single(rf"^set_timing_derate -{edge} ([\d.]+)$", sdc, sdc_path, f"{edge} derate")
        if abs(float(value) - factor) > 1e-6:
            fail(f"{edge} derate is {value} in {sdc_path}")
    log_path = logs / "6_report.log"
    log = read(log_path)
    for corner in CORNERS:
        single(rf"^read_liberty -corner {corner} ", log, log_path, f"{corner} library")
    single(r"^\[INFO RCX-0045\] Extract ", log, log_path, "parasitic extraction")

    # routing
    drc_path = reports / "5_route_drc.rpt"
    violations = len(re.findall(r"^violation type:", read(drc_path), re.MULTILINE))
    route_path = logs / "5_2_route.json"
    counted = metric(metrics(route_path), "detailedroute__route__drc_errors", route_path)
    if counted != violations:
        fail(f"{drc_path} lists {violations} violations, {route_path} counts {counted:g}")

    # slack over both corners; the report's two decimals against the metrics
    finish_path = reports / "6_finish.rpt"
    finish = read(finish_path)
    report_json = logs / "6_report.json"
    final = metrics(report_json)
    setup = metric(final, "finish__timing__setup__ws", report_json)
    hold = metric(final, "finish__timing__hold__ws", report_json)
    setup_report = float(single(r"^worst slack max (-?[\d.]+)$", finish, finish_path, "setup slack"))
    # one path for each path group (clock and asynchronous), so the worst of them
    hold_section = finish.split("finish report_checks -path_delay min\n", 1)
    if len(hold_section) != 2:
        fail(f"no hold paths in {finish_path}")
    hold_section = hold_section[1].split("\n=====", 1)[0]
    hold_paths = re.findall(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", hold_section, re.MULTILINE)
    if not hold_paths:
        fail(f"no hold slack in {finish_path}")
    hold_report = min(float(slack) for slack in hold_paths)
    for name, value, printed in (("setup", setup, setup_report), ("hold", hold, hold_report)):
        if abs(value - printed) > 0.006:
            fail(f"{name} slack {value} in {report_json} against {printed} in {finish_path}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")

    # size and power, reported without a limit; taps and fill are not logic
    cells = metric(final, "finish__design__instance__count__stdcell", report_json)
    area = metric(final, "finish__design__instance__area__stdcell", report_json)
    cells -= metric(final, "finish__design__instance__count__class:tap_cell", report_json)
    area -= metric(final, "finish__design__instance__area__class:tap_cell", report_json)
    die = metric(final, "finish__design__die__area", report_json)
    print(f"logic_cells = {cells:.0f}")
    print(f"logic_area_um2 = {area:.0f}")
    print(f"die_area_um2 = {die:.0f}")
    power = finish.split("finish report_power", 1)
    if len(power) != 2:
        fail(f"no power report in {finish_path}")
    totals = re.findall(r"^Corner: (\w+)\n(?:.*\n){1,12}?Total\s+\S+\s+\S+\s+\S+\s+(\S+)", power[1], re.MULTILINE)
    if sorted(corner for corner, _ in totals) != sorted(CORNERS):
        fail(f"power totals of {CORNERS} not found in {finish_path}")
    for corner, watts in totals:
        print(f"power_{corner}_uw = {float(watts) * 1e6:.2f}")


if __name__ == "__main__":
    main()
