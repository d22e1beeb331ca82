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

## Tail held in reset

The loop bench now measures the static phase error at its corner (datasheet, section "Static phase error and the PFD null"). With the cell above it read 5.86 ps at tt and 6.50 ps at ss with doubled wire, where the decision came 3.96 and 4.35 ps after the clock pin. The row failed at ss and held less than 10% margin at tt.

The waveforms at tt with doubled wire show why. In reset the input pair drains the floating tail into `dinp` and `dinn`, which the reset devices hold at ground, and the tail sinks to 0.1 V over the 1.25 ns. When the clock falls the tail only reaches the pair's threshold 1 ps after the clock pin, and `dinp` and `dinn` start to rise 1.5 to 2 ps after it.

Each variant below was tried in the loop bench's decision run (the part alone, preset figures of that corner's preset search, 0.5 ps steps). The step test is the block deck's (`benches/blocks/sampler.sp`, tt, wire 1), which gives the width between 10% and 90% of the sampling weight and where those points lie against the clock pin.

| Sampler | Decision, tt, wire 2 | Decision, ss, wire 2 | Aperture | 10% and 50% of the weight |
|---|---|---|---|---|
| as before | 3.93 ps | 4.35 ps | 3.75 ps | +0.55 ps, +2.11 ps |
| resets of `dinp` and `dinn` at 40 nm | 3.92 ps | | | |
| 48-fin tail | 3.53 ps | | | |
| 1-fin NMOS follower from vdd to the tail, gate on the clock | 3.18 ps | | | |
| 2-fin follower (kept) | 3.07 ps | 2.96 ps | 4.06 ps | −0.55 ps, +1.48 ps |
| 4-fin follower | 2.99 ps | | | |
| 1-fin follower and 48-fin tail | 2.82 ps | | | |
| 2-fin follower, resets of `dinp` and `dinn` at 2 fins | 3.30 ps | | 4.06 ps | −0.08 ps, +1.80 ps |

The follower holds the tail near the clock less a threshold through reset (0.43 V at tt with both inputs at mid-swing, operating point), so the pair conducts as soon as the clock falls. The 48-fin tail was not taken, because it adds 30% to the clock pin's load. With the follower the clock pin draws the same charge as before (2.15 fF against 2.16 to 2.20 fF, a 50 ps edge at tt), since the tail swings less.

With the follower the loop bench's part reads a decision delay of 2.23, 1.45 and 1.73 ps at tt, ss and ff with wire 1 and 3.07, 2.97 and 2.26 ps with doubled wire, and a static phase error of 3.66 to 5.07 ps, so the row holds 0.93 ps of margin at the least (datasheet, section "Static phase error and the PFD null"). The 2 ps budget of the decision is still missed at tt and with doubled wire. The block deck at tt with wire 1 reads 2.23 ps in place of 3.09 ps.

The follower has costs, which were measured and accepted:

- In reset the pair conducts into `dinp` and `dinn`, which the 1-fin resets then hold up to 50 mV above ground. The decision therefore takes in the last few picoseconds before the clock edge, and 10% of the sampling weight now lies 0.55 ps before it. The earlier rule (at most 10% before the edge) was set against floating `dinp` and `dinn`, which take up the input over the whole reset phase; here they stay held, so the memory is a few picoseconds. Stronger resets put the 10% point back at the edge but gave 0.23 ps of the gain away.
- Each sampler draws up to 18 µA more from vdd in reset when one input sits low, and 2.6 µA with both at mid-swing (operating point, tt).
- Each input loads its ring node with 0.21 fF in reset in place of 0.14 fF, so a pair presents 0.69 fF in both halves of the reference cycle in place of 0.66 and 0.62 fF. The ring at ff with doubled wire runs 0.6% slower in the wander bench, and its wander fell from 0.87 to 0.56 ps.
- The decision comes 0.9 to 1.4 ps sooner, so in lock the ring sits that much further from the PFD's null (`pfd_null_ps`, 4.3 to 5.9 ps before the clock pin in the CI run), and the standing PFD error grows by the same amount.

## Runs with the follower

- The loop bench's decision run by hand (`python3 benches/sampler_phase.py` and a driver of its decision search alone), with each variant's netlist, at tt_0p70v_25c and ss_0p665v_125c with doubled wire.
- Cut-down copies of `benches/blocks/sampler.sp` (its centring run, static levels and step test) at tt_0p70v_25c, wire 1, for the cell as before, the 2-fin follower and the follower with 2-fin resets, 3.2 CPU-minutes each.
- `benches/blocks/sampler.sp` whole at tt_0p70v_25c, wire 1, with the follower (datasheet, section "Samplers").
- A sampler alone with a 50 ps clock edge (clock pin charge) and at its operating point in reset (supply current, tail level), tt.
- `signoff sim signoff/qclk.toml wander --corner ff_0p735v_m40c --at wire=2` and `--corner tt_0p70v_25c --at wire=1` with the follower.
