# Phases bench: operating point at ff with offsets drawn

## What failed

The phases bench solves each run's operating point with the ring held in mid-swing, as the wander bench does (ph0 and ph180 at half of vring). At ff_0p735v_m40c with wire 1, seed 10 (2610) failed dynamic gmin, true gmin and source stepping, and the run stopped with "timestep too small" at its first point. The nominal run and ten seeds solved.

## Cause

With ph0 and ph180 held at one level, the buffers on those two nodes see both inputs equal, so their first-stage latch (the keepers on mid and midb) sits at its balanced point. The nominal run solved there with mid and midb at 0.578 V. With the buffers' offsets drawn that point has no easy path: the same seed solved in one Newton pass once the buffers' offsets were removed, and still failed with the offsets of the ring stages, the samplers or the divider removed.

A start held at ph45's crossing instead of ph0's was tried too. It left ph0 and ph180 apart, but the nominal run then failed at ff with singular matrices in the divider's and the replica's kit cells.

## Fix

The run holds the buffers on ph0 and ph180 in the state that they leave as ph0 rises (`BUFFER_START` in `benches/phases.py`): mid high, midb low and clk0 low for the ph0 buffer, and the mirror image for the ph180 buffer. Every seed at ff then solved in one Newton pass from the nominal run's first point, and the figures of the ten seeds that solved before did not move in the third decimal.

## Run

Hand runs of `benches/phases.py` at ff_0p735v_m40c with wire 1 and 12 seeds on branch issue26-phases, before and after the change.
