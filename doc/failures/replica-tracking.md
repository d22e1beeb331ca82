# Replica delay short of the divider delay

## What failed

With the replica built as an exact copy of the divider's input restore, output flop and driver, `ref_d` came out 13.2 ps (typical) and 14.7 ps (slow corner) ahead of `div_out`, measured from the 50% crossing of each input. The budget for tracking is 5 ps.

## Cause

The divider's restore stage is driven by a ring node that swings only to `vring` (0.5 V in the testbench) with a slow edge, while the replica's copy is driven by a full-swing `ref`. The skewed first inverter switches later and slower on the smaller swing.

## Fix

Two 1-fin inverters were placed ahead of the replica's restore stage. The difference then fell to 3.3 ps at the typical corner and 1.1 ps at the slow corner.

## Run

`benches/blocks/divider.sp` at 3.2 GHz, ratio code 0, at tt_0p70v_25c and ss_0p665v_125c, followed by a replica-only deck with the same reference source.

## Replica clocked from the samplers' reference node

### What failed

The replica above started from `ref`, two kit inverters ahead of the samplers' node `refs`, and tracked only the divider. The loop nulls the in-phase sampler's decision, which comes after `refs` by the distribution delay and the decision delay, so the PFD and the sampler nulled at different instants and the pump fired in every locked cycle (reference spur −28 dBc at ss in CI's clean-clone run).

### Fix

The replica is now clocked by `refs` itself. Its first stage is an inverter on `vring` (4 fins up, 1 fin down) whose gate is `refs`, as the samplers' tails are, so neither has a clock inverter. A 2.4 fF capacitor on its output `rl` slows the ring-level edge to about a ring node's, and `rl` drives a copy of the divider's restore stage, clock load, output flop and driver. The reset pulse of the output flop now follows the rising edge of `refs`.

The divider's delay from the ring's 0° crossing depends strongly on the ring's edge. In the null deck it read 69.4 ps with the ring-like drive loaded by 3 fF and 81.4 ps with 5 fF at tt, because the restore inverter trips well above half the ring swing. The replica's capacitor was therefore set against the 5 fF drive, whose differential slope at the crossing (23 mV/ps at tt, 20 mV/ps at ss) is close to the ring's at 3.2 GHz (21 mV/ps in the preset run at tt). The replica delay from `refs` to `ref_d` was 57.2 ps with no capacitor and 2 fins, and rose by 11.7 ps a fF with 4 fins.

### Runs

`benches/blocks/pfd_null.sp` at tt_0p70v_25c for the divider delays, and a replica-only deck with the reference distribution and a PFD flop as load for the replica delays.

## Replica on the divider's differential restore

The ring-level edge and capacitor above could match the divider at one corner only, because the divider's restore inverter followed the ring's edge rate and level. The divider now restores at the crossing of ph0 and ph180, and the replica drives a copy of that stage from a ring-level pair made from `refs` (failure note "Standing PFD error over corners").
