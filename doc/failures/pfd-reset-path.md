# PFD reset pulse too long

## What failed

The first PFD reset both DFFASRHQNx1 flops through RESETN from a NAND2 of `up` and `dn` followed by two inverters. At zero phase difference the `up` and `dn` pulses were 88 ps wide at the typical corner, against a reset pulse budget of 25 to 40 ps.

## Cause

The kit flop's RESETN to QN delay is 52 ps at the typical corner, more than the whole budget. Its clock to QN delay is 44 ps and its SETN to QN delay is 31 ps.

## Fix

The inverter chain was removed first, which gave 73 ps. The flops were then turned around so that they rest set (QN low), an edge loads D low and raises QN, and the NAND2 of both QN outputs drives SETN. This uses the faster set path and keeps the output inverters out of the loop. The pulse is now 56 ps at the typical corner, which still misses the budget, and the remaining delay is the kit flop's own set path.

## Run

`benches/blocks/pfd.sp` at zero lead at tt_0p70v_25c for each version, and a single-flop deck at the same corner for the three kit delays.
