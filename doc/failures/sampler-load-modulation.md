# Ring slowed while the samplers evaluate

## What failed

In the loop bench's transistor run the ring's period was about 313 ps while `refs` was high and 316.6 to 319.5 ps while it was low, at every corner. The gate run at tt with only the samplers' clock changed read 312.69 ps with the clock held high and 318.80 ps with it held low. The closed-loop ring therefore ran about 1.1% slower than the gate run and the behavioural stand-in assume, and the transistor run walked about 28 ps a cycle. The ring's period also carried a 400 MHz square wave of about 2%.

## Cause

The samplers are PMOS-input sense amplifiers that evaluate while their clock is low and stay evaluated for the whole low half of the reference period. While a sampler evaluates, its tail and both drains sit near vdd and the channels of its input devices are inverted. In reset the drains are pulled low, the tail floats down and the input devices are off. Each input therefore loads its ring node with 0.48 fF while the sampler evaluates and 0.14 fF in reset (sampler deck at tt). The four samplers on the ring nodes (I, Q and the dummies on the odd nodes) switched that difference onto all eight nodes at every edge of `refs`.

## Fix

Every ring node pair now carries a second sampler of the same cell, clocked from `refsb`, which one more INVx8 makes from `refs`. Its outputs are left open. One sampler of each pair always evaluates, so the load on each node is the same in both halves of the reference cycle. Two other fixes were set aside before any run. A short evaluation pulse still switches the load for the pulse's width (2% of a 40 ps pulse is 0.8 ps of phase). A ring-level buffer in front of the samplers adds its own delay to the static phase error, which would need compensation that tracks over corners.

The ring's period with the samplers' clock held and clocked, from hand runs of the wander deck at tt (coarse 1, band 16, DAC 476, 2 ps step) with the replica replaced by its clock pin's capacitance:

| Samplers | Clock held high | Clock held low | Wander over a reference cycle |
|---|---|---|---|
| Four, as before | 324.2 ps | 330.4 ps | 8.9 to 10.9 ps |
| Four pairs | 334.0 ps | 334.1 ps | 0.39 to 0.50 ps |

The pairs load the ring more, so the loop's preset search now puts the ring at band 13 in place of band 16 at tt. The reference also reaches the samplers later, 26.6 ps after its source in place of 23.1 ps, because `refs` now drives the INVx8 of `refsb`, and the divider fit of the preset search now carries the dummy samplers on `refs` as well. The figures of the final design are in the datasheet (section "Samplers").

In the loop bench's transistor run at tt with wire 1 the ring's mean period read 313.11 ps while `refs` was high and 313.02 ps while it was low, and the reference spur −47.7 dBc in place of −30.1 dBc, before the replica's regulator. With the regulator the same run reads 313.03 and 313.09 ps and −49.8 dBc (datasheet, section "Samplers").

## What is left

Each sampler still pushes 0.17 fC into its ring node when it starts to evaluate and takes 0.16 fC back when it resets. In a pair the two nearly cancel (0.009 fC at the falling edge of `refs` and 0.016 fC at the rising edge, sampler deck at tt). The pair still lengthens the ring period that holds each edge of `refs`, by 0.52 ps at the falling edge and 0.26 ps at the rising edge at ss (wander deck with the replica's supply pin on a source of its own). The reset is slower than the evaluation, because the tail only floats down, and a device that pulls the tail low shrinks both steps (below). The replica's own steps are larger (failure note "Replica draws its switching charge from the ring's supply").

## Tried and dropped

A 2-fin NMOS that pulls the tail low during reset cut those steps to 0.38 and 0.09 ps at ss (same deck). It moved the decision 0.13 ps later at tt (3.21 against 3.09 ps, decision sweep of the sampler deck), which is already over its 2 ps budget, so it was not kept.

## Runs

- The wander deck by hand at tt_0p70v_25c with wire 1, with the four samplers as before and with the pairs, both with the replica replaced by a capacitor on `refs` (about 3 CPU-minutes each).
- `benches/blocks/sampler.sp` at tt_0p70v_25c with wire 1, and its decision sweep alone with the tail device (2.3 CPU-minutes).
- The wander bench's deck at ss_0p665v_125c with wire 1 and the replica's supply pin on a source of its own, with and without the tail device (about 1 CPU-minute each).
- `signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c --at wire=1`.
