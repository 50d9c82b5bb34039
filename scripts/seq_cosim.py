#!/usr/bin/env python3
# The sequencer for co-simulation: its gate netlist and clock in Icarus, behind the output
# stages that drive its pins as transistors

import argparse
import sys
from pathlib import Path

import seq_netlist

TOP = "healm_seq"
CELL_OUTPUTS = {"Q", "Q_N", "Y", "X", "GCLK", "HI", "LO"}
CELL_CLOCKS = {"CLK", "CLK_N"}
SUPPLY_PINS = {"VGND", "VNB", "VPB", "VPWR"}
INVERTER_FAMILIES = ("sky130_fd_sc_hd__inv_", "sky130_fd_sc_hd__clkinv_")


class CosimError(Exception):
    pass


def read_cells(path):
    """Every subcircuit of a SPICE file: its pins and its body lines."""
    cells, current = {}, None
    for line in seq_netlist.spice_lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = {"pins": fields[2:], "lines": [line]}
        elif keyword == ".ends":
            if current in cells:
                cells[current]["lines"].append(".ends")
            current = None
        elif current in cells:
            cells[current]["lines"].append(line)
    return cells


def read_spice(path):
    """The top subcircuit's pins and instances, and every kit cell's pins and body."""
    cells = read_cells(path)
    if TOP not in cells:
        raise CosimError(f"no subcircuit {TOP} in {path}")
    top = cells.pop(TOP)
    instances = []
    for line in top["lines"][1:-1]:
        fields = line.split()
        if fields[0].lower().startswith("x"):
            instances.append({"name": fields[0], "cell": fields[-1], "nodes": fields[1:-1], "line": line})
    for instance in instances:
        if instance["cell"] not in cells:
            raise CosimError(f"{instance['name']}: no definition of {instance['cell']} in {path}")
        pins = cells[instance["cell"]]["pins"]
        if len(pins) != len(instance["nodes"]):
            raise CosimError(f"{instance['name']}: {len(instance['nodes'])} nodes for {len(pins)} pins")
        instance["pins"] = dict(zip(pins, instance["nodes"]))
    return top["pins"], instances, cells


def pin_drivers(top_pins, instances):
    """The cell that drives each output pin, in the order of the pins."""
    drivers = {}
    for instance in instances:
        for pin, net in instance["pins"].items():
            if pin in CELL_OUTPUTS:
                drivers[net] = instance
    outputs = [pin for pin in top_pins if pin not in ("VDD", "VSS", "CLK", "PD")]
    missing = [net for net in outputs if net not in drivers]
    if missing:
        raise CosimError(f"output {', '.join(missing)} has no driving cell")
    return [(net, drivers[net]) for net in outputs]


def is_flop(instance):
    return any(pin in CELL_CLOCKS for pin in instance["pins"])


def output_stage(cell, pin):
    """The devices of a cell whose drain or source is its output pin, as (model, w, l) sorted,
    and the one net that drives their gates."""
    devices, gates = [], set()
    for line in cell["lines"][1:-1]:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        drain, gate, source = fields[1:4]
        if pin not in (drain, source):
            continue
        size = {key.lower(): value for key, value in (field.split("=", 1) for field in fields[6:] if "=" in field)}
        devices.append((fields[5], size.get("w"), size.get("l")))
        gates.add(gate)
    if not devices or len(gates) != 1:
        raise CosimError(f"{cell['lines'][0].split()[1]}: no single-gate output stage on {pin}")
    return sorted(devices)


def matching_inverter(flop_cell, pin, library):
    """The kit inverter whose devices on Y are the flop's output stage on its Q pin."""
    stage = output_stage(flop_cell, pin)
    for family in INVERTER_FAMILIES:
        for name in sorted(cell for cell in library if cell.startswith(family)):
            cell = library[name]
            if cell["pins"] != ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]:
                continue
            if output_stage(cell, "Y") == stage:
                return name
    raise CosimError(f"no kit inverter has the output stage of {flop_cell['lines'][0].split()[1]} on {pin}")


def verilog_names(flops, verilog_path, top_pins):
    """The gate netlist's name of the net that each flop drives, found through the matching cell."""
    ports, instances = seq_netlist.verilog_module(verilog_path, TOP)
    names = []
    for net, spice_instance in flops:
        cell = spice_instance["cell"].lower()
        matches = []
        for verilog_cell, pins in instances:
            if verilog_cell != cell:
                continue
            verilog_pins = dict(pins)
            if all(verilog_pins.get(pin) == node for pin, node in spice_instance["pins"].items()
                   if node in top_pins and pin not in SUPPLY_PINS):
                matches.append(verilog_pins)
        if len(matches) != 1:
            raise CosimError(f"{spice_instance['name']} ({cell}): {len(matches)} matching cells in {verilog_path}")
        output = next(pin for pin, node in spice_instance["pins"].items() if node == net)
        if output not in matches[0]:
            raise CosimError(f"{spice_instance['name']}: pin {output} missing in {verilog_path}")
        names.append(matches[0][output])
    return names


def plan(top_pins, instances, cells, library):
    """Cells kept as transistors: each pin's driver, a flop replaced by the kit inverter of its
    output stage. Every other input of a kept cell must be a pin driven by another kept cell."""
    kept, flops = [], []
    driven = set()
    for net, instance in pin_drivers(top_pins, instances):
        driven.add(net)
        if is_flop(instance):
            inverter = matching_inverter(cells[instance["cell"]], next(
                pin for pin, node in instance["pins"].items() if node == net), library)
            supplies = {pin: instance["pins"][pin] for pin in SUPPLY_PINS}
            nodes = [f"{net}_stage", supplies["VGND"], supplies["VNB"], supplies["VPB"], supplies["VPWR"], net]
            kept.append({"name": instance["name"], "cell": inverter,
                         "line": f"{instance['name']} {' '.join(nodes)} {inverter}"})
            flops.append((net, instance))
        else:
            kept.append(instance)
    for instance in kept:
        for pin, net in instance.get("pins", {}).items():
            if pin in SUPPLY_PINS or pin in CELL_OUTPUTS:
                continue
            if net not in driven:
                raise CosimError(f"{instance['name']}: input {pin} on {net}, which no kept cell drives")
    return kept, flops


def hierarchical(name):
    if name.startswith("\\"):
        return f"sequencer.{name} "
    return f"sequencer.{name}"


def write_verilog(path, nets, names, period, first_rise, output_delay):
    ports = [f"    output reg  to_{net}" for net in nets]
    lines = [
        "// Generated by scripts/seq_cosim.py from the sequencer's gate netlist; do not edit",
        "`timescale 1ns / 1ps",
        "",
        f"module {TOP}_cosim (",
        "    input  wire PD,",
        ",\n".join(ports),
        ");",
        "    // the bench clock, made here so that no clock edge enters the analog matrix; it leads",
        f"    // the bench clock by d_cosim's output delay ({output_delay} ns), so that the pins switch",
        "    // when the transistor sequencer's would",
        f"    localparam real PERIOD = {period};",
        f"    localparam real FIRST_RISE = {first_rise - output_delay};",
        "    reg CLK = 1'b0;",
        "    initial begin",
        "        #(FIRST_RISE);",
        "        forever begin",
        "            CLK = 1'b1;",
        "            #(PERIOD / 2);",
        "            CLK = 1'b0;",
        "            #(PERIOD / 2);",
        "        end",
        "    end",
        "",
        f"    {TOP} sequencer (.CLK(CLK), .PD(PD));",
        "",
        "    // d_cosim passes on changes of output regs only (a wire output never moved), and",
        "    // scalar ports keep the order of the SPICE instance's output list",
    ]
    for net, name in zip(nets, names):
        source = hierarchical(name)
        lines.append(f"    always @({source}) to_{net} = {source};")
    lines += ["endmodule", ""]
    Path(path).write_text("\n".join(lines))


def write_spice(path, top_pins, kept, library, nets, vvp_path, output_delay):
    digital = [f"{net}_d" for net in nets]
    stages = [f"{net}_stage" for net in nets]
    lines = [
        "* Generated by scripts/seq_cosim.py from the sequencer's netlists; do not edit",
        "",
        f".subckt {TOP}_cosim {' '.join(top_pins)}",
        "",
        "* the logic and its clock in Icarus; CLK is left unconnected, since the clock runs inside",
        "* the logic with the bench clock's period and phase",
        "* PD enters through a comparator at mid-supply, since an X between two thresholds clocks",
        "* the kit's flop models into X",
        "Apd [PD] [pd_d] seq_adc",
        f"Alogic [pd_d] [{' '.join(digital)}] seq_logic",
        "* each flop's output becomes the input of its output stage, inverted as inside the flop;",
        "* a dac_bridge sits at out_low at the operating point, which is then a flop in reset",
        f"Abridge [{' '.join(digital)}] [{' '.join(stages)}] seq_stage",
        "* d_cosim hands an output to SPICE its delay after the logic made it; an output made more",
        "* than that delay before the end of an analog step truncates the step, and a step rejected",
        "* after that would take the logic back in time, which it cannot do, so every co-simulated",
        f"* deck's largest time step is at most this delay ({output_delay} ns)",
        ".model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})",
        ".model seq_stage dac_bridge(out_low={vdd} out_high=0 out_undef={vdd} t_rise=0.2n t_fall=0.2n)",
        f'.model seq_logic d_cosim simulation="ivlng" sim_args=["{vvp_path}"] delay={output_delay}n',
        "",
        "* the output stage of each flop that drives a pin, and the inverters that drive the other",
        "* pins, as transistors",
    ]
    lines += [instance["line"] for instance in kept]
    lines += [f".ends {TOP}_cosim", "", "* kit cells used above, copied from the kit's cell library", ""]
    for cell in sorted({instance["cell"] for instance in kept}):
        lines += library[cell]["lines"] + [""]
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spice", help="transistor netlist of the sequencer (healm_seq.sp)")
    parser.add_argument("verilog", help="gate netlist of the sequencer (healm_seq.v)")
    parser.add_argument("--cells", required=True, help="the kit's cell library in SPICE")
    parser.add_argument("--spice-out", required=True)
    parser.add_argument("--verilog-out", required=True)
    parser.add_argument("--vvp", required=True,
                        help="path, without capitals, by which the SPICE netlist loads the compiled logic")
    parser.add_argument("--clock-period", type=float, required=True, help="bench clock period, ns")
    parser.add_argument("--clock-first-rise", type=float, required=True,
                        help="time of the bench clock's first rising edge at mid-supply, ns")
    parser.add_argument("--output-delay", type=float, required=True,
                        help="d_cosim's output delay, ns: at least the largest time step of a deck")
    args = parser.parse_args()
    if args.vvp != args.vvp.lower():
        # ngspice lowercases the strings of XSPICE models
        print(f"seq_cosim: {args.vvp}: d_cosim would read this path in lower case", file=sys.stderr)
        return 1
    try:
        top_pins, instances, cells = read_spice(args.spice)
        library = read_cells(args.cells)
        kept, flops = plan(top_pins, instances, cells, library)
        nets = [net for net, _ in flops]
        names = verilog_names(flops, args.verilog, top_pins)
    except (CosimError, seq_netlist.NetlistError) as error:
        print(f"seq_cosim: {error}", file=sys.stderr)
        return 1
    if not 0 < args.output_delay < args.clock_first_rise:
        print("seq_cosim: the output delay must be positive and before the clock's first edge", file=sys.stderr)
        return 1
    write_verilog(args.verilog_out, nets, names, args.clock_period, args.clock_first_rise, args.output_delay)
    write_spice(args.spice_out, top_pins, kept, library, nets, args.vvp, args.output_delay)
    print(f"seq_cosim: {len(kept)} cells as transistors, {len(flops)} of them flop output stages; "
          f"{len(nets)} bridged nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
