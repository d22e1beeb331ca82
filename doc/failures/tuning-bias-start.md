# Tuning sweep started before the bias core

## What failed

With the kick released 3 ns after the enable edge, the sweep at coarse 0 and DAC zero found no edges on band 0, and the ring currents of the other settings were about half of their nominal values (`/tmp/runs/osc/tt`, first bench run with the netlisted bias cell).

## Cause

The first bias core needed about 150 ns after `en` to reach 10 uA per unit at tt. The first bands were therefore counted on a ring current that was still rising, and at coarse 0 the starved ring fell into its latched state once the kick let go.

## Fix

The bench holds the kick until the bias has started (`TUNING_BIAS_WAIT` changes the hold). With the faster bias cell the hold is 120 ns. In the bench deck with the kick held, vbn and vbpf come within 0.1 mV of their final values by about 100 ns at tt. At slow and cold (ss models, -40 C) vbn is 0.4 mV and vbpf 0.6 mV off at 100 ns, and both are within 0.2 mV at 120 ns (`/tmp/runs/tuning2/exp/tt_0p70v_25c/startup.sp` and `/tmp/runs/tuning2/exp/ssc_20p/startup.sp`).

The bench now fails when vbn or vbpf at the release differ by more than 1 mV from their values at the end of the sweep, so a slower bias can no longer pass unseen. It also fails when either is more than 2 mV off at the start of any coarse or DAC pass.
