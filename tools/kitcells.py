#!/usr/bin/env python3
"""Kit cells for local runs"""
# Copies the ASAP7 standard cells that a netlist calls, with their parasitic subcircuits,
# out of the kit netlist, and renames M devices to N for the OSDI models.
import re
import sys
from pathlib import Path


def called(netlists):
    """Kit cells named by X lines of the given netlists"""
    names = set()
    for path in netlists:
        for line in Path(path).read_text().splitlines():
            match = re.match(r"^x\S*\s.*\s(\S+_ASAP7_75t_L)\s*$", line, re.I)
            if match:
                names.add(match.group(1))
    return names


def extract(kit, names):
    out, keep = [], False
    for line in kit.splitlines():
        if line.lower().startswith(".subckt"):
            cell = line.split()[1]
            keep = cell in names or cell.split("%")[0].removeprefix("PM_") in names
        if keep and line.strip():
            if line[:1] in "Mm":
                # OSDI BSIM-CMG takes nfin, not the layout's W
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line[1:])
            out.append(line)
        if line.lower().startswith(".ends"):
            keep = False
    return "\n".join(out) + "\n"


def main():
    kit = Path(sys.argv[1]).read_text()
    names = called(sys.argv[3:])
    Path(sys.argv[2]).write_text(extract(kit, names) if names else "* no kit cells\n")
    print(f"kitcells: {len(names)} kit cells into {sys.argv[2]}")


if __name__ == "__main__":
    main()
