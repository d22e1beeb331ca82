#!/usr/bin/env python3
"""Corner headers for local runs"""
# Writes build/dev/CORNER/header.spice and .spiceinit from the corners of the limits file,
# so a block deck can be run by hand at any corner or crossing while it is designed.
import os
import sys
import tomllib
from pathlib import Path

MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def header(corner, overrides):
    params = dict(corner["params"])
    params.update(overrides)
    pdk = os.environ["PDK_ROOT"]
    options = tomllib.loads(Path("signoff/qclk.toml").read_text()).get("spice", {}).get("options", "")
    lines = [f"* {corner['name']}",
             f".include {pdk}/asap7/models/ngspice/{MODELS[corner['process']]}",
             f".option seed=1 {options}",
             f".temp {params.pop('temp', corner['temp'])}",
             f".param vdd={params.pop('vdd', corner['vdd'])}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def main():
    limits = tomllib.loads(Path("signoff/qclk.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    name = sys.argv[1]
    overrides = dict(item.split("=") for item in sys.argv[2:])
    folder = Path("build/dev") / "_".join([name] + [f"{k}{v}" for k, v in overrides.items()])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corners[name], overrides))
    pdk = os.environ["PDK_ROOT"]
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    cells = ["* leaf cells for hand runs, M devices renamed for OSDI"]
    for path in sorted(Path("build/netlists").glob("*.spice")):
        for line in path.read_text().splitlines():
            cells.append("N" + line if line[:1] in ("M", "m") else line)
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    corner = corners[name]
    params = dict(corner["params"], vdd=corner["vdd"], temp=corner["temp"])
    params.update(overrides)
    exports = [f"export SIGNOFF_CORNER={name}", f"export SIGNOFF_PROCESS={corner['process']}",
               f"export SIGNOFF_HEADER={folder.resolve()}/header.spice",
               f"export SIGNOFF_NETLIST={folder.resolve()}/cells.spice"]
    exports += [f"export SIGNOFF_{key.upper()}={value}" for key, value in params.items()]
    (folder / "env.sh").write_text("\n".join(exports) + "\n")
    print(folder)


if __name__ == "__main__":
    main()
