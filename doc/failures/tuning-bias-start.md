# Tuning sweep started before the bias core

## What failed

With the kick released 3 ns after the enable edge, the sweep at coarse 0 and DAC zero found no edges on band 0, and the ring currents of the other settings were about half of their nominal values (`/tmp/runs/osc/tt`, first bench run with the netlisted bias cell).

## Cause

The bias core needs about 150 ns after `en` to reach 10 uA per unit at tt. A probe of the bias alone read 2.8 uA at 20 ns, 9.0 uA at 100 ns and 10.1 uA at 200 ns (`/tmp/runs/osc/biaschk/b.sp`). The first bands were therefore counted on a ring current that was still rising, and at coarse 0 the starved ring fell into its latched state once the kick let go.

## Fix

The bench holds the kick for 200 ns after the enable edge (`TUNING_BIAS_WAIT` changes this). The wait is paid in every transient and costs most of the bench's CPU time, so a faster bias start-up shortens the bench directly.
