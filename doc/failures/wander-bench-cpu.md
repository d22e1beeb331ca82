# Wander bench over its CPU share

## What was seen

The wander bench took 1.5 to 3.0 CPU-minutes a run in the last clean-clone CI run, against the plan's 1, and 0.88 (tt), 0.79 (ss) and 1.52 (ff) in hand runs with wire 1. It runs 9.5 ns of the ring with its loads, divider and replica at a 4 ps step (2 ps at ff): 2.7 ns with the samplers' clock held high, two reference cycles with the samplers clocked, and 1.8 ns held low. Its row is the peak-to-peak phase over the clocked cycles, so the step there must stay as it is.

## Fix

The count with the clock held low lasts 1.2 ns in place of 1.5 ns, which still holds three ring edges at ss (380 ps a period). The run ends at 9.2 ns, 3% shorter. `ring_wander_ps` read the same to the printed 0.001 ps at every corner (0.734, 0.930 and 0.962 ps).

## Attempts that did not work

| Attempt | Run | Result |
|---|---|---|
| At ff, a 3 ps step until 0.1 ns before the first reference edge and the transistor run's pacer holding about 2 ps from there to the end, so that the clocked cycles keep one step throughout | ff, wire 1 | stopped at 2.7265 ns, 27 ps after the first reference edge, as the samplers decided; the pacer, aimed at 1.9 ps, lands a little above 2 ps at this deck's truncation-error tolerance of 7. Aiming lower would put the clocked cycles at a shorter step than the bench has measured them at, for about 4% less CPU |

## What is left

At ff the bench stays near 1.5 CPU-minutes with the machine loaded, because the clocked cycles need the 2 ps step. Starting the clocked cycles earlier would cut the 2.7 ns before them, but the ring is still drifting then (its band bank's off capacitors charge over several nanoseconds), and that drift adds to the phase that the row measures, which at ff reads 0.962 ps against its limit of 1 ps.

## Second pass

### What was seen

At this branch's first commit (80957f5), with the sampler's tail follower, the bench took 1.03, 0.85 and 1.60 CPU-minutes at tt, ss and ff with wire 1 (hand runs, three side by side), against the plan's 1. Its 9.2 ns run spent 2.7 ns with the samplers' clock held high before the clocked cycles, because the ring was still drifting then.

### Cause of the drift

A 12 ns run of the deck with the clock held high, every node written, showed the drift in the band bank. Each capacitor behind an off switch (at band 13, bits 1 and 4: `xring.xstage*.p1`, `n1`, `p4` and `n4`) floats on its switch and follows its stage output at 0.76 (bit 1) and 0.93 (bit 4) of the output's swing at tt. The operating point leaves these nodes at 0 V whatever the held level of their output. In a running ring each node's lowest point sits near 0 V, so the nodes whose output was held low started right, and those whose output was held high or at mid-swing were driven to about −0.1 V at the output's first fall and then recharged through their switch: 50 mV over 10 ns, still rising at the end. The ring's period rose by 0.03% over the first 2 ns as they did.

### Fix

| Lever | Effect |
|---|---|
| Every off node starts at its ratio times its output's held level, with the ratios from a 200 ps ramp of one stage's outputs at the run's band (0.758 and 0.929 at tt, 1 CPU-second) | at tt the held ring's period moved by 0.003% a nanosecond from 0.3 ns on, and the off nodes by 2 mV over 7 ns |
| The divider released at 0.15 ns, the held-high count from 0.3 to 0.85 ns and the first reference edge at 0.85 ns, in place of 1.0, 1.2 to 2.6 and 2.7 ns; the held-low count 0.55 ns after 0.2 ns in place of 1.2 ns after 0.3 ns | the run ends at 6.6 ns in place of 9.2 ns |
| Both held counts over whole periods of the four pairs' crossings, as the tuning sweep counts them, in place of the ph0 pair's rising edges | a count needs 1.125 periods, not three edges |
| At ff, a 3 ps step with a step pacer holding 1.8 ps from 10 ps before to 110 ps after every reference edge, in place of 2 ps throughout | at ff with wire 1 and the first edge at 0.85 ns, 0.624 ps and 1.15 CPU-minutes against 0.629 ps and 1.37 with 2 ps throughout, side by side (hand runs before the starting levels below) |
| Starting ring levels from this version's runs: 0.4255, 0.4325 and 0.4127 V at tt, ss and ff | the runs start within 0.07 mV of their level, where 0.425, 0.432 and 0.413 V left them 0.5, 0.6 and 0.3 mV off |

At ss the off nodes still sink by about 3 mV a nanosecond from their start, which the leakage at 125 C allows (a lone stage driven by a sine settled with its nodes' lowest point near −60 mV after about 40 ns). The held period moved by 0.005% over the run there.

### Readings before and after

Hand runs (`signoff sim signoff/qclk.toml wander --corner CORNER --at wire=W -j 1`), the first commit before and 0cf8868 after:

| Corner, wire | CPU-minutes | ring_wander (ps) | Ring frequency (GHz) | Held periods high and low (ps) |
|---|---|---|---|---|
| tt_0p70v_25c, 1 | 1.03, 0.76 | 0.735, 0.688 | 3.0855, 3.0858 | 324.003 and 323.988, 323.981 and 323.985 |
| ss_0p665v_125c, 1 | 0.85, 0.70 | 0.738, 0.620 | 2.6209, 2.6209 | 381.407 and 381.455, 381.465 and 381.447 |
| ff_0p735v_m40c, 1 | 1.60, 1.22 | 0.660, 0.641 | 3.5101, 3.5089 | 284.762 and 284.856, 284.914 and 284.926 |
| tt_0p70v_25c, 2 | 1.10, 0.72 | 0.732, 0.752 | 3.0190, 3.0192 | 331.129 and 331.118, 331.107 and 331.106 |
| ss_0p665v_125c, 2 | 0.98, 0.70 | 0.709, 0.709 | 2.5652, 2.5653 | 389.658 and 389.705, 389.716 and 389.701 |
| ff_0p735v_m40c, 2 | 1.68, 1.28 | 0.558, 0.473 | 3.4347, 3.4335 | 291.015 and 291.109, 291.165 and 291.185 |

### The figure follows the ring's phase at the clock edges

The row's figure is the larger of the two cycles' peak-to-peak lag, and in every run one crossing sets it: the first one after the samplers' clock falls, which comes early by 0.1 to 0.7 ps. How early depends on how long after the clock's fall it comes. Over the runs of both versions it came 0.21 to 0.36 ps early when it fell within 10 ps of the clock's fall, 0.38 to 0.69 ps early when it fell 12 to 26 ps after it, and 0.12 to 0.55 ps early later than that. The ring is not locked in this bench (3.09 GHz at tt against 3.2), so where its crossings fall against the clock depends only on the time from the ring's start to the first edge, and the two cycles see two phases 0.29 of a period apart. With the first edge at 0.85, 0.86 and 0.87 ns at tt and wire 1 (hand runs before the starting levels changed) the figure read 0.698, 0.530 and 0.846 ps. The old first edge at 2.7 ns and the new one at 0.85 ns each sample two phases. The figures before and after lie within that spread.

### Attempts that did not work

| Attempt | Run | Result |
|---|---|---|
| 4 ps step at ff throughout | ff, wire 1, first edge 1.0 ns | stopped with NaN at 1.006 ns, at the samplers' first decision |
| 3 ps step at ff throughout | ff, wire 1 | ran to its end with the first edge at 1.0 ns (0.462 ps against 0.463 ps with 2 ps), and stopped with NaN at 0.877 ns with the first edge at 0.85 ns |
| A check that the off nodes' means move by less than 5 mV between the held counts | tt and ss, wire 1 | passed at tt (±4 mV) and failed at ss (−14 to −22 mV), where the nodes sink as they may at 125 C while the period moved by 0.005%; dropped, the held periods show the drift |
| The DAC's regulator nodes held at the operating point of the ring's current blocks, from a deck with vring held | ff, operating point alone | 298 in place of 730 iterations, 5.8 in place of 8.8 CPU-seconds; not taken, for 0.05 CPU-minutes and one more deck |

### What is left

At ff the bench takes 1.1 to 1.3 CPU-minutes with the machine loaded, above the plan's 1, because the two clocked cycles need the short step around every clock edge and 3 ps between them. The figure samples two phases of an unlocked ring, so it can read up to 0.3 ps below the worst phase, and a bench that places the clock edges on the worst phase, or on the locked one, would need the ring's phase before the run.
