# Kit cells' wiring networks in the loop and tuning decks

## What was seen

In the last clean-clone CI run the loop bench took 22.8 to 36.9 CPU-minutes per corner and wire load, against a share of 18, and CI as a whole 201.6 CPU-minutes, over its budget of 200. The settling run's accounting (failure note "Preset search and settling run over their CPU share") put 60 to 65% of its CPU in the PFD and about a quarter in the replica, which are built from kit cells, while their 146 and 69 transistors are about two thirds of the run's 336.

## Cause

The kit's standard cells come with their extracted wiring: every net of a cell is a subcircuit of resistors and capacitors between the transistors' terminals. In the cells that the analog top calls there are 1,747 such resistors, from 1e-5 to 112 ohm (median 8.3 ohm), and capacitors from 0.013 to 91 aF (median 2.4 aF). No RC product in them reaches 0.01 ps, yet each of their internal nodes is an equation. The settling deck at tt carried 2,807 equations, most of them in these networks, and the transistor run 6,977.

## Fix

The decks that draw no mismatch (those of `simlib.Corner(merged=True)`: the loop and tuning benches) now include the kit cells with their wiring networks shorted (`tools/mergedevices.py`, `short_networks`). Each network is flattened into its cell, each of its resistors joins its two nodes, and its capacitors stay between the joined nodes, summed where they fall in parallel. The cells' coupling capacitors stay. The fingers of a cell that then share their nodes merge into one device with their fins summed, as the other merged devices do. The tool refuses a network that would join two ports of a cell.

This is not the same circuit. The wiring resistance is in series with the drive of the cells' transistors, so the cells switch slightly faster. The block decks (`benches/blocks`) keep the extracted cells.

| Run (tt_0p70v_25c, wire 1) | Extracted cells | Networks shorted |
|---|---|---|
| Settling deck, first 10 ns, alone on the machine | 2,807 equations, 2,712 points, 45.7 CPU-s | 948 equations, 2,731 points, 29.6 CPU-s |
| Transistor run's deck, first 2.5 ns | 6,977 equations, transient 56.0 CPU-s | 2,941 equations, transient 37.5 CPU-s |
| Divider timing deck: divider, window and reference delays | 45.462, 29.168, 23.543 ps | 45.438, 29.135, 23.100 ps |
| Same deck with only the resistors below 5 ohm shorted | | 45.455, 29.162, 23.495 ps |
| Same deck with only the resistors below 15 ohm shorted | | 45.448, 29.151, 23.221 ps |

The divider's delays move by 0.03 ps. The reference's delay to the samplers moves by 0.44 ps (1.9%), because it passes three kit inverters, the last an INVx8 whose fingers join through the wiring. Keeping the larger resistors would keep most of the equations, so every resistor is shorted. The replica and the samplers take their clock from the same buffered reference, so the shift is common to both sides of the PFD's null.

Whole loop bench runs with the networks shorted (`signoff sim signoff/qclk.toml loop --corner CORNER --at wire=1 -j 1`, with three other benches on the machine) against the clean-clone CI run:

| Figure | tt, CI | tt, shorted | ff, CI | ff, shorted |
|---|---|---|---|---|
| Coarse, band and DAC code of the preset search | 1, 15, 479 | 1, 15, 479 | 0, 18, 518 | 0, 18, 518 |
| Frequency at that code | 3.2005 GHz | 3.2005 GHz | 3.1992 GHz | 3.1992 GHz |
| Divider, window and reference delays | 45.5, 29.2, 23.5 ps | 45.4, 29.1, 23.1 ps | 35.8, 22.2, 18.3 ps | 35.8, 22.2, 17.8 ps |
| Settling run's first five errors | −77.8, 5.2, 74.2, 129.6, −138.1 ps | −77.9, 5.1, 74.2, 129.6, −138.0 ps | −77.4, −2.1, 60.4, 111.7, 153.6 ps | −77.4, −2.1, 60.4, 111.7, 153.7 ps |
| Final code of the settling run | 476 | 476 | 517 | 515 |
| Standing PFD error | −7.61 ps | −7.54 ps | −9.61 ps | −8.02 ps |
| Gate error | −0.0041% | −0.0041% | +0.0334% | +0.0319% |
| Power | 0.8922 mW | 0.8923 mW | 1.0319 mW | 1.0312 mW |
| Reference spur | −32.91 dBc | −32.90 dBc | −27.48 dBc | −27.20 dBc |
| CPU of the bench | 24.4 min | 19.4 min | 36.3 min | 28.8 min |

At ss with wire 1 the bench took 18.3 CPU-minutes against 22.8 in CI, with a power of 0.7576 against 0.7571 mW. The settling runs agree with CI's within 0.1 ps until the loop dithers around its null, where a sampler decision that falls the other way moves the trajectory (at ff the final code is 515 against 517).

## Maximum step

The shorted cells leave the fast corner's 2 ps maximum step in place. The flip-flop deck of the failure note "Loop runs stopped with timestep too small" (one DFFHQNx1 with its data edge within 15 ps of its clock edge, ff_0p735v_m40c) stopped in 5 to 9 of 20 edge sets at 2.5 to 4 ps with either the extracted or the shorted cells, and in none of 20 at 2 ps with trap or gear. The settling deck at tt with the shorted cells stopped at 1.362 ns with an 8 ps maximum step, as the extracted deck does. The stop comes from the flip-flop's regeneration within one step, not from the wiring.
