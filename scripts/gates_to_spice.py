#!/usr/bin/env python3

import argparse
import re
import sys

MODULE = "julbar_wake"

# The subcircuit keeps the pins of the d_cosim view, so the macro netlist takes either.
PINS = {"clk": "CLK_DIV8", "pd": "PD", "det": "DET"}
DRIVEN = {"clk_ok": ("xok", "CLK_OK"), "sleep": ("xsleep", "SLEEP")}
DRIVER = "sky130_fd_sc_hd__buf_2"
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
CONSTANTS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VDD", "1'h1": "VDD"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"


def fail(message):
    sys.exit(f"gates_to_spice: {message}")


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(name):
    name = name.strip()
    if name in CONSTANTS:
        return CONSTANTS[name]
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"[\[\]]", "_", name).strip("_")
    name = re.sub(r"[^\w]", "_", name)
    if not name:
        fail("empty net name")
    # Yosys names such as _0_ would otherwise become node 0, the ground.
    if name[0].isdigit():
        name = "n" + name
    return name


def read_module(path):
    text = strip_comments(open(path).read())
    match = re.search(rf"\bmodule\s+{MODULE}\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not match:
        fail(f"no module {MODULE} in {path}")
    body = match.group(2)

    aliases = {}
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "wire"):
            if statement[len(keyword):].lstrip().startswith("["):
                fail(f"bus declaration not handled: {statement}")
            continue
        if keyword == "assign":
            left, right = statement[len("assign"):].split("=")
            aliases[net_name(left)] = net_name(right)
            continue
        cell = re.match(rf"(sky130_fd_sc_hd__\w+)\s+({IDENTIFIER})\s*\((.*)\)\s*$", statement, re.S)
        if not cell:
            fail(f"statement not understood: {statement[:80]}")
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", cell.group(3)):
            connections[pin] = net_name(net) if net else None
        instances.append((cell.group(1), net_name(cell.group(2)), connections))
    if not instances:
        fail("no cells in the netlist")
    return aliases, instances


def resolve(net, aliases):
    seen = set()
    while net in aliases and net not in seen:
        seen.add(net)
        net = aliases[net]
    return net


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="gate-level Verilog from synthesis")
    parser.add_argument("cells", help="the kit's sky130_fd_sc_hd SPICE")
    parser.add_argument("output")
    args = parser.parse_args()

    cell_pins = read_cell_pins(args.cells)
    aliases, instances = read_module(args.netlist)

    # PORT NETS
    # Module ports take the pin names, and the two outputs go through the kit buffers.
    port_nets = dict(PINS)
    for port in DRIVEN:
        port_nets[port] = f"{port}_int"

    def node(net):
        net = resolve(net, aliases)
        return port_nets.get(net, net)

    # OUTPUT
    lines = [
        f"* {MODULE} from synthesis as sky130_fd_sc_hd cells, written by scripts/gates_to_spice.py",
        f"* from {args.netlist}",
        f".subckt {MODULE} VDD VSS PD DET CLK_DIV8 CLK_OK SLEEP vsup={{vdd}}",
    ]
    used = {}
    open_pins = 0
    for master, name, connections in instances:
        if master not in cell_pins:
            fail(f"{master} is not in {args.cells}")
        nodes = []
        for pin in cell_pins[master]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                nodes.append(node(connections[pin]))
            else:
                open_pins += 1
                nodes.append(f"open_{name}_{pin}")
        unknown = set(connections) - set(cell_pins[master])
        if unknown:
            fail(f"{name} connects pins {sorted(unknown)} that {master} lacks")
        lines.append(f"x{name} {' '.join(nodes)} {master}")
        used[master] = used.get(master, 0) + 1

    for port, (instance, pin) in DRIVEN.items():
        lines.append(f"{instance} {port_nets[port]} VSS VSS VDD VDD {pin} {DRIVER}")
    lines.append(f".ends {MODULE}")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    summary = ", ".join(f"{count} {master}" for master, count in sorted(used.items()))
    print(f"{args.output}: {summary}, {open_pins} open pins")


if __name__ == "__main__":
    main()
