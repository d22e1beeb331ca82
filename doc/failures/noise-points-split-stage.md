# Noise points multiplied by the split ring stage

## What failed

In the first clean-clone CI run of the merged work (at ad7e412) every model bench run passed its time-out of 6 minutes. Each had printed "1464 device points (61 devices on ph0 at 24 instants)", where the noise budget's own branch had run 120.

## Cause

The noise budget took the ring stage's devices from the drawn netlist. The phases work draws the stage's inverters and keepers as one-fin instances, so the devices on one output grew from 5 to 61, and the `.noise` deck of the bias points twelve times as large.

## Fix

The noise points take the ring stage from the merged cells, whose parallel one-fin instances are one device with their fins summed. Their noise powers add, so the budget is the same. The model bench at tt with wire 1 read `rj_ps` 3.4396 as before the split, in 1.93 CPU-minutes (hand run at c85141a).
