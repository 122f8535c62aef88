#!/usr/bin/env python3
"""Write a Yosys gate-level netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""
import argparse
import re
import sys
from pathlib import Path

POWER = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}


def kit_pin_orders(path):
    orders = {}
    with open(path) as kit:
        lines = kit.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


def liberty_pin_capacitance(path):
    """Each cell's input-pin capacitance in pF, keyed by (cell, pin)."""
    capacitance, cell, pin = {}, None, None
    with open(path) as liberty:
        for line in liberty:
            if found := re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line):
                cell, pin = found.group(1), None
            elif found := re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line):
                pin = found.group(1)
            elif pin and (found := re.match(r"\s*capacitance\s*:\s*([0-9.eE+-]+)", line)):
                capacitance.setdefault((cell, pin), float(found.group(1)))
                pin = None
    return capacitance


def net_name(name):
    name = name.strip().lstrip("\\").strip()
    return re.sub(r"\[(\d+)\]$", r"\1", name).replace("[", "_").replace("]", "")


class Aliases:
    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        if a in self.ports and b in self.ports:
            sys.exit(f"ports {a} and {b} are joined by an assign; a SPICE subcircuit can't alias two pins")
        if b in self.ports:
            a, b = b, a
        self.parent[b] = a


def read_netlist(path, module):
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    body = re.search(r"\bmodule\s+" + module + r"\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not body:
        sys.exit(f"no module {module} in {path}")
    ports = [net_name(p) for p in body.group(1).split(",")]
    statements = body.group(2).split(";")

    assigns, cells = [], []
    for statement in statements:
        statement = " ".join(statement.split())
        if statement.startswith("assign "):
            left, right = statement[len("assign "):].split("=")
            if "'" in right:
                sys.exit(f"constant assign '{statement}'; tie cells should have replaced it")
            assigns.append((net_name(left), net_name(right)))
            continue
        cell = re.match(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*)\)$", statement)
        if cell:
            pins = dict((pin, net_name(net) if net.strip() else None)
                        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", cell.group(3)))
            cells.append((cell.group(1), net_name(cell.group(2)), pins))
        elif statement and not re.match(r"(input|output|inout|wire)\b", statement):
            sys.exit(f"can't convert '{statement}'")
    return ports, assigns, cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("kit", help="the kit's sky130_fd_sc_hd.spice, for each cell's pin order")
    parser.add_argument("output")
    parser.add_argument("--top", default="tune_ctrl")
    parser.add_argument("--liberty", help="the kit's Liberty, for the input pins' capacitance")
    parser.add_argument("--pins", help="also write a subcircuit of each input's pin capacitance here")
    args = parser.parse_args()
    if bool(args.liberty) != bool(args.pins):
        parser.error("--liberty and --pins go together")

    orders = kit_pin_orders(args.kit)
    ports, assigns, cells = read_netlist(args.netlist, args.top)
    aliases = Aliases(ports)
    for left, right in assigns:
        aliases.join(left, right)

    lines = [f"* {args.top}, synthesised onto sky130_fd_sc_hd by synth/tune_ctrl.tcl and written",
             "* by synth/netlist_spice.py; build/ holds it, so edit the RTL instead",
             f".subckt {args.top} {' '.join(ports)} vdd vss"]
    for cell, instance, pins in cells:
        if cell not in orders:
            sys.exit(f"{cell} is not in {args.kit}")
        nodes = []
        for pin in orders[cell]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pins.get(pin):
                nodes.append(aliases.find(pins[pin]))
            elif pin in pins:
                nodes.append(f"open_{instance}_{pin}")
            else:
                sys.exit(f"{instance} ({cell}) leaves pin {pin} out")
        unknown = set(pins) - set(orders[cell])
        if unknown:
            sys.exit(f"{instance} ({cell}) has pins {sorted(unknown)} that the kit's subcircuit lacks")
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {args.top}")
    with open(args.output, "w") as out:
        out.write("\n".join(lines) + "\n")

    if args.pins:
        write_pin_loads(args, ports, aliases, cells)


def write_pin_loads(args, ports, aliases, cells):
    """The gates' input-pin capacitance on each input port, for a simulation that
    runs the RTL in their place."""
    capacitance = liberty_pin_capacitance(args.liberty)
    load = {}
    for cell, instance, pins in cells:
        for pin, net in pins.items():
            if net and (cell, pin) in capacitance:
                net = aliases.find(net)
                load[net] = load.get(net, 0.0) + capacitance[(cell, pin)]
    declared = re.findall(r"\binput\s+(?:\[[^]]*\]\s*)?([^;]+);", open(args.netlist).read())
    inputs = [port for port in ports if port in {net_name(name) for name in declared}]
    missing = [port for port in inputs if port not in load]
    if not inputs or missing:
        sys.exit(f"inputs {missing or ports} drive no pin with a capacitance in {args.liberty}")
    lines = [f"* input-pin capacitance of {args.top}'s gates, from {Path(args.liberty).name};",
             "* written by synth/netlist_spice.py",
             f".subckt {args.top}_pins {' '.join(inputs)} vss"]
    lines += [f"c{port} {port} vss {load[port] * 1e3:.3f}f" for port in inputs]
    lines.append(f".ends {args.top}_pins")
    with open(args.pins, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
