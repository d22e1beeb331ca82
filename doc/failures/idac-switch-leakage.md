# DAC mid-scale step wrong when hot

This note concerns the DAC that switched its unit gates, which the steered DAC has replaced (see the end of the note), and its block deck `benches/blocks/idac.sp`, which the dac bench has replaced.

## What failed

With minimum-length gate switches, `benches/blocks/idac.sp` at the slow corner (ss, 0.665 V, 125 C) gave a mid-scale step (code 511 to 512) of 3.5 LSB with no mismatch at all, against 0.99 LSB at tt (run `idac_ss_a` under /tmp/runs/currents2/run).

## Cause

Every cell leaks from vdd into the on-level node `vgon` through whichever of its two switch devices is off. At 125 C the l=20n nmos switch of an off cell leaks far more than the l=20n pmos of an on cell, so the load on `vgon` depended on the code. The code 511 has three more cells off than 512, which raised `vgon` and cut the current of every cell that was on.

## Fix

Both switch devices are now l=100n, which cuts the leakage and makes the two paths similar, and the on-level divider was lowered to 280k over 40k. The nominal step at ss is now 1.10 LSB (run `idac_ss_b`).

## The steered DAC

The steered DAC has no on-level line. Each cell's two switches sit between its resistor's bottom and either vring or the dump node, which the hold loop keeps within 0.2 mV of vring, so an off switch has almost no voltage across it and its leakage cannot shift the other cells. The gate line of the main source and its replica carries only gates and does not change with the code. The mid-scale carry at ss, 125 °C, coarse 2, is 0.94 LSB with no mismatch, from the cells' currents at the operating point with vring held at 0.46 V (hand run).
