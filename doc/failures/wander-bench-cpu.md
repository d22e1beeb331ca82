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
