# Loop run started with the pump node above the supply

The closed-loop decks start with `uic`, since ngspice finds no operating point for the whole loop. In the first transistor run (tt_0p70v_25c, `check_start`) the node vp began at 0.99 V and vbpf at 0.99 V, although both were given about 0.29 V by `.ic`, and the ring ran at 2.4 GHz.

Cause: with `uic`, a capacitor's initial voltage is taken from the `.ic` values of its two nodes, and a node missing from `.ic` counts as 0 V. The shunt capacitor on vp and the filter capacitor on vbpf go to vdd, so each started with 0.29 V across it and was lifted to 0.99 V when vdd came up.

Fix: the loop bench lists `v(vdd)` in `.ic` together with the operating points of the current blocks and the rest state of the logic-level blocks (`presets.start_point`). vp and vbpf then start at 0.294 V and 0.289 V.
