# Sequencer logic bench: tb_logic on the RTL and on the mapped netlist, and the reset test

import argparse
import collections
import os
import re
import subprocess
import sys

import seq_netlist

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = "rtl/healm_seq.sv"
MODEL = "model/healm_gm.sv"
GATES = "build/healm_seq.v"
TOP = "healm_seq"
IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
GATE_FLAGS = ["-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
SUPPLY_PINS = {"VPWR", "VGND", "VPB", "VNB"}
RUN_SECONDS = 600


class BenchError(Exception):
    pass


def project_path(path):
    return path if os.path.isabs(path) else os.path.join(ROOT, path)


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    models = [os.path.join(folder, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in models:
        if not os.path.isfile(path):
            raise BenchError(f"cell model {path} not found")
    return models


def simulate(name, sources, flags, plusargs, folder):
    image = os.path.join(folder, f"{name}.vvp")
    log_path = os.path.join(folder, f"{name}.log")
    compiled = subprocess.run(IVERILOG + flags + ["-o", image] + sources, cwd=folder,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{compiled.stderr.strip()}")
    try:
        ran = subprocess.run(["vvp", "-n", image] + plusargs, cwd=folder, capture_output=True,
                             text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: vvp ran past {RUN_SECONDS} s")
    with open(log_path, "w") as log:
        log.write(ran.stdout + ran.stderr)
    return ran.returncode, ran.stdout + ran.stderr


def count_line(text, name, where):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{where}: expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def logic_failures(level, sources, flags, params, folder):
    status, text = simulate(f"logic_{level}", sources, flags, [f"+healm_params={params}"], folder)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    if status != 0:
        raise BenchError(f"tb_logic ({level}) exited with {status}; see logic_{level}.log")
    return count_line(text, "failures", f"tb_logic ({level})")


# The reset test ends in $fatal when a check fails, which is a result as long as it got as
# far as its count and verdict lines; anything else is a run that did not happen.
def reset_unknowns(folder):
    sources = [project_path("tests/logic/tb_reset.sv"), project_path(RTL)]
    status, text = simulate("reset", sources, [], [], folder)
    unknown = count_line(text, "unknown_outputs", "tb_reset")
    verdict = re.search(r"^\d+ passed, (\d+) failed$", text, re.MULTILINE)
    if verdict is None:
        raise BenchError(f"tb_reset exited with {status} before its verdict; see reset.log")
    failed = int(verdict.group(1))
    if (status == 0) != (failed == 0):
        raise BenchError(f"tb_reset exited with {status} after {failed} failed checks; see reset.log")
    if failed and not unknown:
        raise BenchError(f"tb_reset failed {failed} checks with no unknown output; see reset.log")
    return unknown


# Netlist agreement. The gate-level runs read build/healm_seq.v, while signoff simulates the
# SPICE subcircuit reached through the netlist it hands us. Both must hold the same cells:
# the count of every kit cell type, and for every pin tied to a macro port, the cell type,
# pin and port. Internal net names differ between the two writers, so those are not compared.
def spice_cells(path):
    subckts = seq_netlist.spice_subckts(path)
    if TOP not in subckts:
        raise BenchError(f"no .subckt {TOP} reached from {path}")
    ports = set(subckts[TOP]["pins"])
    types = collections.Counter()
    port_pins = collections.Counter()
    for cell_type, nodes in subckts[TOP]["instances"]:
        if cell_type not in subckts:
            raise BenchError(f"cell {cell_type} of {TOP} has no .subckt in {path}")
        pins = subckts[cell_type]["pins"]
        if len(pins) != len(nodes):
            raise BenchError(f"an instance of {cell_type} has {len(nodes)} nodes for {len(pins)} pins")
        types[cell_type] += 1
        for pin, node in zip(pins, nodes):
            if pin not in SUPPLY_PINS and node in ports:
                port_pins[(cell_type, pin, node)] += 1
    return types, port_pins


def verilog_cells(path):
    ports, instances = seq_netlist.verilog_module(path, TOP)
    types = collections.Counter()
    port_pins = collections.Counter()
    for cell_type, pins in instances:
        types[cell_type] += 1
        for pin, net in pins:
            if net in ports:
                port_pins[(cell_type, pin, net)] += 1
    return types, port_pins


def compare_netlists(spice_path, verilog_path):
    spice_types, spice_ports = spice_cells(spice_path)
    verilog_types, verilog_ports = verilog_cells(verilog_path)
    problems = []
    for cell_type in sorted(set(spice_types) | set(verilog_types)):
        if spice_types[cell_type] != verilog_types[cell_type]:
            problems.append(f"{cell_type}: {spice_types[cell_type]} in SPICE, {verilog_types[cell_type]} in Verilog")
    for key in sorted(set(spice_ports) | set(verilog_ports)):
        if spice_ports[key] != verilog_ports[key]:
            problems.append(f"{key[0]} pin {key[1]} on port {key[2]}: {spice_ports[key]} in SPICE, "
                            f"{verilog_ports[key]} in Verilog")
    if problems:
        raise BenchError("SPICE and gate-level netlists differ:\n  " + "\n  ".join(problems))
    print(f"netlists agree: {sum(spice_types.values())} instances of {len(spice_types)} cell types")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default="model/healm_gm_tt.params", help="model parameter file")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="SPICE netlist that reaches the sequencer (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    try:
        if not args.netlist or not args.out:
            raise BenchError("give --netlist and --out, or run under signoff")
        params = project_path(args.params)
        if not os.path.isfile(params):
            raise BenchError(f"model parameter file {params} not found")
        folder = os.path.abspath(args.out)
        os.makedirs(folder, exist_ok=True)

        gates = project_path(GATES)
        compare_netlists(args.netlist, gates)

        bench = [project_path("tests/logic/tb_logic.sv"), project_path(MODEL)]
        failures = logic_failures("rtl", bench + [project_path(RTL)], [], params, folder)
        failures += logic_failures("gates", bench + [gates] + cell_models(), GATE_FLAGS, params, folder)
        unknown = reset_unknowns(folder)
    except (BenchError, seq_netlist.NetlistError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
