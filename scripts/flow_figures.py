# Kit cells of the sequencer's SPICE and gate netlists, and the figures of an OpenROAD flow run

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

import seq_netlist

TOP = "healm_seq"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def spice_cells(path, top=TOP):
    subckts = seq_netlist.spice_subckts(path)
    if top not in subckts:
        raise FlowError(f"no subcircuit {top} in {path}")
    return Counter(cell for cell, _ in subckts[top]["instances"])


def verilog_cells(path, top=TOP):
    _, instances = seq_netlist.verilog_module(path, top)
    return Counter(cell for cell, _ in instances)


def compare_cells(spice, verilog):
    spice_count = spice_cells(spice)
    verilog_count = verilog_cells(verilog)
    if spice_count == verilog_count:
        return sum(spice_count.values())
    lines = [f"{cell}: {spice_count[cell]} in the SPICE netlist, {verilog_count[cell]} in the gate netlist"
             for cell in sorted(set(spice_count) | set(verilog_count))
             if spice_count[cell] != verilog_count[cell]]
    raise FlowError(f"{spice} and {verilog} differ in their kit cells:\n  " + "\n  ".join(lines))


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text()


def metric(metrics, key):
    values = json.loads(read_text(metrics))
    if key not in values:
        raise FlowError(f"{metrics} has no {key}")
    return float(values[key])


def drc_violations(report, metrics):
    """Markers of the detailed router's report, or its own count where that is higher."""
    markers = sum(1 for line in read_text(report).splitlines()
                  if line.strip().startswith("violation type"))
    return max(markers, int(metric(metrics, "detailedroute__route__drc_errors")))


def antenna_nets(report, metrics):
    read_text(report)
    return int(metric(metrics, "detailedroute__antenna__violating__nets"))


def unrouted_nets(def_file):
    """Signal nets of a routed DEF that join two or more pins and carry no routing."""
    text = read_text(def_file)
    match = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.S | re.M)
    if not match:
        raise FlowError(f"{def_file} has no NETS section")
    count = 0
    for net in match.group(1).split(";"):
        if not net.strip().startswith("-"):
            continue
        pins = len(re.findall(r"\(\s*\S+\s+\S+\s*\)", net.split("+", 1)[0]))
        if pins >= 2 and "ROUTED" not in net:
            count += 1
    return count


def corner_slack(report):
    slack = {}
    for line in read_text(report).splitlines():
        fields = line.split()
        if len(fields) == 3:
            slack[fields[0], fields[1]] = float(fields[2])
    missing = [f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slack]
    if missing:
        raise FlowError(f"{report} lacks {', '.join(missing)}")
    return (min(slack["setup", corner] for corner in CORNERS),
            min(slack["hold", corner] for corner in CORNERS))


def check_final_metrics(metrics, setup, hold):
    for key, slack in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        value = metric(metrics, key)
        if abs(value - slack) > 1e-3:
            raise FlowError(f"{key} is {value} ns in {metrics}, against {slack} ns over both corners")


def figures(reports, logs, results):
    reports, logs, results = Path(reports), Path(logs), Path(results)
    route = logs / "5_2_route.json"
    violations = (drc_violations(reports / "5_route_drc.rpt", route)
                  + antenna_nets(reports / "drt_antennas.log", route)
                  + unrouted_nets(results / "6_final.def"))
    setup, hold = corner_slack(reports / "6_corner_slack.rpt")
    check_final_metrics(logs / "6_report.json", setup, hold)
    return violations, setup, hold


def main():
    parser = argparse.ArgumentParser(description="Netlist cells and figures of the sequencer's OpenROAD flow run.")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="demand the same kit cells in a SPICE and a gate netlist")
    cells.add_argument("spice", help="SPICE netlist holding (or including) the subcircuit healm_seq")
    cells.add_argument("verilog", help="gate netlist holding the module healm_seq")
    run = commands.add_parser("figures", help="violations and worst slack of a finished flow run")
    run.add_argument("reports")
    run.add_argument("logs")
    run.add_argument("results")
    args = parser.parse_args()

    try:
        if args.command == "cells":
            count = compare_cells(args.spice, args.verilog)
            print(f"flow_figures: both netlists hold the same {count} kit cell instances")
        else:
            violations, setup, hold = figures(args.reports, args.logs, args.results)
            print(f"violations = {violations}")
            print(f"setup_slack_ns = {setup:.4f}")
            print(f"hold_slack_ns = {hold:.4f}")
    except (FlowError, seq_netlist.NetlistError) as error:
        sys.exit(f"flow_figures: {error}")


if __name__ == "__main__":
    main()
