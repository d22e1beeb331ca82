# Sampler decision late on its clock pin

## What failed

The loop's integral path puts the ring's 0° crossing where the in-phase sampler decides, so the sampler's delay from its clock pin to its decision is static phase error. The first sampler clocked its PMOS tail through its own INVx2, and the settling run read a static phase error of 14.4 ps at tt with doubled wire against 6 ps. The budget for the decision delay is 2 ps.

## Cause

Two delays added up. The clock inverter sat between the pin and the tail. Behind it, the tail node discharges to near 0 V during reset, because the input pair leaks it into the reset drains, and the pair conducts only once the tail has climbed back to the input level plus a threshold. With 6 fins that took several picoseconds.

## Fix

The tail is now driven by the clock pin itself, so the sampler evaluates while its clock is low, and the reference distribution ends in one INVx8 so that `refs` falls on the rising edge of the reference. The tail has 36 fins, so the tail node recovers sooner. The latch PMOS went from 6 to 4 a side to lighten `dinp` and `dinn`.

Decision delay at each step, from `benches/blocks/sampler.sp` (ring crossing where q flips, less the 50% crossing of the clock pin):

| Sampler | tt | ss |
|---|---|---|
| tail on the pin, 6 fins, INVx4 driving refs | 4.2 ps | |
| 12 fins, no reset on `dinp` and `dinn` | 2.5 ps | 4.1 ps |
| 24 fins, no reset on `dinp` and `dinn`, INVx8 | | 2.2 ps |
| 36 fins, no reset on `dinp` and `dinn`, INVx8 | 1.0 ps | 0.8 ps |
| 36 fins, INVx8 (kept) | 1.9 ps | 1.3 ps |

With doubled wire the kept sampler reads 2.49 ps at tt and 2.32 ps at ss, which miss the 2 ps budget. The wire load on `dinp` and `dinn` slows the integration. A 48-fin tail read 2.11 ps there, still over, for 30% more clock load on `refs`, so it was not taken.

## Tried and dropped

- An INVx8 in place of the INVx4 with the 12-fin tail, alone: no change at ss (flip between 2.3 and 4.2 ps either way).
- 40 nm reset devices on the latch outputs, so that they let go earlier: no change.
- Two latch devices a side in place of four: no change at tt.
- No reset devices on `dinp` and `dinn`: the decision moved about 0.5 to 1 ps earlier, but the two nodes float through reset and take up input steps through the pair's gate-drain capacitance. The step test then put more than 10% of the sampling weight before the clock edge, so the reset devices stay.

## Runs

Cut-down copies of the sampler deck's decision sweep at tt_0p70v_25c and ss_0p665v_125c with each variant (the dropped variants at ss with `vring` at 0.46 V), then the whole deck at every corner (see the datasheet).

## Simulator note

Dummy samplers whose two inputs were tied to one node resolve a perfectly balanced input. In the first version of the deck, four of them made each 1.1 ns run take 30 to 70 CPU-seconds in place of 3, and with `reltol=1e-4` the run stopped with "timestep too small" at the node of a series input source. Dummy samplers now always see an unbalanced input, and the other samplers on `refs` are capacitors in the sampler deck.

## With the ring-stage drive and the antiphase partners

The sampler deck now drives its inputs from three ring stages, as the PFD null deck does, and carries the antiphase partner on the same nodes. There the decision comes 3.09 ps after the clock pin at tt, 2.26 ps at ff and 4.08 ps at tt with doubled wire, so the 2 ps budget is missed at every corner (datasheet, section "Samplers", for the runs and ss). The partner did not move the figure (3.15 ps at tt before it). The budget stays open, and the static phase error carries the excess: decision delay plus three times the offset comes to 4.4 ps at tt and 5.3 ps at tt with doubled wire, against the 6 ps limit.
