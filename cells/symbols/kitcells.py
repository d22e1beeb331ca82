#!/usr/bin/env python3
"""Kit cell symbols"""
# Writes one xschem symbol per ASAP7 standard cell that the schematics use.
# Pin order follows the kit netlist, so the symbol prints the subcircuit call as it is.
import re
import sys
from pathlib import Path

CELLS = ["INVx1", "INVx2", "INVx3", "INVx4", "INVxp67", "BUFx2", "BUFx4", "NAND2xp5", "NAND2x1",
         "AND2x2", "NOR2xp33", "XOR2xp5", "DFFHQNx1", "DFFASRHQNx1", "TIEHIx1", "TIELOx1",
         "HB1xp67"]


def pins(kit, cell):
    match = re.search(rf"^\.subckt {cell}_ASAP7_75t_L (.*)$", kit, re.M)
    if not match:
        sys.exit(f"kitcells: {cell} not in the kit netlist")
    return match.group(1).split()


def symbol(cell, names):
    signals = [name for name in names if name not in ("VSS", "VDD")]
    height = 20 * max(len(signals), 2) + 20
    lines = ["v {xschem version=3.4.4 file_version=1.2}",
             "G {}",
             "K {type=primitive",
             f'format="@name @pinlist {cell}_ASAP7_75t_L"',
             'template="name=X1"',
             "}", "V {}", "S {}", "E {}",
             f"B 4 -40 -20 40 {height} {{}}",
             f"T {{{cell}}} -35 -15 0 0 0.2 0.2 {{}}",
             f"T {{@name}} -35 {height + 5} 0 0 0.2 0.2 {{}}"]
    left = right = 0
    for name in names:
        if name == "VSS":
            x, y = 0, height + 20
            lines.append(f"L 4 0 {height} 0 {y} {{}}")
        elif name == "VDD":
            x, y = 0, -40
            lines.append(f"L 4 0 -20 0 {y} {{}}")
        elif name in ("Y", "QN", "H", "L"):
            right += 1
            x, y = 60, 20 * right
            lines.append(f"L 4 40 {y} {x} {y} {{}}")
        else:
            left += 1
            x, y = -60, 20 * left
            lines.append(f"L 4 {x} {y} -40 {y} {{}}")
        direction = "out" if name in ("Y", "QN", "H", "L") else "in"
        if name in ("VSS", "VDD"):
            direction = "inout"
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"T {{{name}}} {x + 3} {y - 12} 0 0 0.12 0.12 {{}}")
    return "\n".join(lines) + "\n"


def main():
    kit = Path(sys.argv[1]).read_text()
    here = Path(__file__).parent
    for cell in CELLS:
        (here / f"{cell}.sym").write_text(symbol(cell, pins(kit, cell)))
        print(f"kitcells: {cell}.sym")


if __name__ == "__main__":
    main()
