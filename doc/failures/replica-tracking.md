# Replica delay short of the divider delay

## What failed

With the replica built as an exact copy of the divider's input restore, output flop and driver, `ref_d` came out 13.2 ps (typical) and 14.7 ps (slow corner) ahead of `div_out`, measured from the 50% crossing of each input. The budget for tracking is 5 ps.

## Cause

The divider's restore stage is driven by a ring node that swings only to `vring` (0.5 V in the testbench) with a slow edge, while the replica's copy is driven by a full-swing `ref`. The skewed first inverter switches later and slower on the smaller swing.

## Fix

Two 1-fin inverters were placed ahead of the replica's restore stage. The difference then fell to 3.3 ps at the typical corner and 1.1 ps at the slow corner.

## Run

`benches/blocks/divider.sp` at 3.2 GHz, ratio code 0, at tt_0p70v_25c and ss_0p665v_125c, followed by a replica-only deck with the same reference source.
