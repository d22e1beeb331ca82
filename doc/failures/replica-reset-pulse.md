# Replica output never returned low

## What failed

In the first cut of the replica, `ref_d` rose on the first edge of `ref` and then stayed high. The output flop's stage-3 node `qno` never went above 0.33 V after the first edge.

## Cause

The replica resets its output flop after each falling edge of `ref` with a pulse from a NOR of `ref` and three kit inverters. That pulse lasted about 9 ps and peaked at 0.48 V at the typical corner, which is too short for the 1-fin reset pull-up to charge `qno` through the driver's input load.

## Fix

An RC delay (20 kΩ, 5 fF) was placed after the first inverter of the pulse chain. The pulse is now about 150 ps wide, and `ref_d` returns low on every cycle. At the slow corner with a 400 MHz `ref`, `qno` held 0.664 V through the whole floating low phase, so leakage does not disturb the next edge.

## Run

A replica-only deck driven at 1 GHz at the typical corner showed the stuck output, and the same deck at the slow corner (ss, 0.665 V, 125 °C) with a 400 MHz `ref` showed the fix.
