#!/usr/bin/env python3
"""Netlist finishing"""
# Takes xschem's netlist of one leaf cell, with any subcells it places, and writes the simulated
# view: resistors and capacitors scaled by the corner spreads, and the wire load on every local net.
import re
import sys
from pathlib import Path

SUPPLIES = {"0", "vdd", "vss", "gnd"}
ARRAY = re.compile(r"^(\w+)\[(\d+)\]$")


def element_name(name):
    """Element name with an instance array index written as a suffix, since ngspice cannot probe
    a name with brackets"""
    match = ARRAY.match(name)
    return f"{match.group(1)}_{match.group(2)}" if match else name


def finish(text):
    joined = re.sub(r"\n\+", " ", text)
    lines = [line for line in joined.splitlines() if line.strip() and not line.startswith("**")]
    out, nets, ports, name, cells = [], [], [], None, 0
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            name, ports, nets = fields[1], [port.lower() for port in fields[2:] if "=" not in port], []
            cells += 1
            out.append(line)
            continue
        if head == ".ends":
            local = [net for net in dict.fromkeys(nets) if net not in ports and net not in SUPPLIES]
            out.append("* wire load on local nets")
            out += [f"Cwire{index} {net} 0 {{cwire*wire}}" for index, net in enumerate(local)]
            out.append(".ends " + name)
            name = None
            continue
        if head.startswith("*"):
            out.append(line)
            continue
        fields[0] = element_name(fields[0])
        if head[0] in "rc" and len(fields) >= 4:
            spread = "rspread" if head[0] == "r" else "cspread"
            value = fields[3]
            if "spread" in value:
                sys.exit(f"netlist: {fields[0]} is already scaled")
            fields[3] = f"{{{value}*{spread}}}"
            fields = [field for field in fields if field != "m=1"]
            out.append(" ".join(fields))
            nets += [fields[1].lower(), fields[2].lower()]
            continue
        if head[0] == "m":
            nets += [net.lower() for net in fields[1:5]]
        elif head[0] == "x":
            positional = [field for field in fields if "=" not in field]
            nets += [net.lower() for net in positional[1:-1]]
        else:
            sys.exit(f"netlist: unexpected element {fields[0]}")
        out.append(" ".join(fields))
    if not cells:
        sys.exit("netlist: no subcircuit in the xschem output")
    return "\n".join(out) + "\n"


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.write_text(finish(source.read_text()))


if __name__ == "__main__":
    main()
