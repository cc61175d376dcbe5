#!/usr/bin/env python3
"""Turn a Yosys gate netlist (write_verilog -noattr -noexpr) into a SPICE subcircuit on the kit's cells."""
import re
import sys


def cell_ports(spice_path):
    ports = {}
    for line in open(spice_path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def net_name(text):
    text = text.strip()
    if text in ("1'h1", "1'b1"):
        return "VDD"
    if text in ("1'h0", "1'b0"):
        return "VSS"
    match = re.fullmatch(r"\\?([A-Za-z_][\w.$]*)\s*(?:\[(\d+)\])?", text)
    if not match:
        raise SystemExit(f"vlog2spice: cannot read net '{text}'")
    name, index = match.groups()
    return f"{name}_{index}" if index is not None else name


def convert(verilog, ports):
    text = re.sub(r"/\*.*?\*/", "", verilog, flags=re.S)
    module = re.search(r"module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)endmodule", text, re.S)
    if not module:
        raise SystemExit("vlog2spice: no module")
    name, port_list, body = module.groups()
    module_ports = [p.strip() for p in port_list.split(",") if p.strip()]

    alias = {}
    for left, right in re.findall(r"assign\s+(.+?)\s*=\s*(.+?)\s*;", body):
        alias[net_name(left)] = net_name(right)

    def follow(net):
        while net in alias and alias[net] != net:
            net = alias[net]
        return net

    # an output that only renames an inner net takes that net over
    rename = {follow(port): port for port in module_ports if follow(port) != port}

    def resolve(net):
        net = follow(net)
        return rename.get(net, net)

    lines = [f".subckt {name} {' '.join(module_ports)} VDD VSS"]
    for cell, inst, pins in re.findall(r"(sg13g2_\w+)\s+(\S+)\s*\((.*?)\)\s*;", body, re.S):
        connections = {pin: resolve(net_name(net)) for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", pins)}
        if cell not in ports:
            raise SystemExit(f"vlog2spice: no subcircuit for {cell}")
        nodes = []
        for pin in ports[cell]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
            elif pin in connections:
                nodes.append(connections[pin])
            else:
                raise SystemExit(f"vlog2spice: {inst} leaves {cell}.{pin} open")
        label = re.sub(r"\W", "", inst)
        lines.append(f"X{label} {' '.join(nodes)} {cell}")

    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: vlog2spice.py NETLIST.v CELLS.spice OUT.spice")
    result = convert(open(sys.argv[1]).read(), cell_ports(sys.argv[2]))
    header = "* Written by tools/vlog2spice.py from the Yosys netlist of the same name.\n"
    open(sys.argv[3], "w").write(header + result)
