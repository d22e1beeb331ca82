# Sampler phase runs in the loop bench

## What failed

The loop bench's own measurement of the in-phase sampler (`benches/sampler_phase.py`) stopped or misled in five ways while it was built, in hand runs of the part alone at each corner with the preset figures of the corner's preset search.

1. The offset run's operating point failed dynamic and true gmin stepping and source stepping at ff_0p735v_m40c, with 31 samplers in reset and again with all of them evaluating. Each sampler alone solved, and so did one set of five, but another set of five failed.
2. The step pacer held no step. Inside its windows the step stayed at the 5 ps ceiling.
3. With a 2 ps step across the partner's decision the decision run stopped with "timestep too small" at ff, and with a 10 ps ceiling it stopped on the drive's edges at ff with doubled wire.
4. The offsets of the kit's output gates were not applied.
5. The first decision run missed its lag by 7 ps at ss and 5 ps at ff, and the reference reached `refs` 10 ps later at ss than at tt, so the record ended before the read span.

## Cause

1. In reset the tail of every sampler floats, and at −40 °C its leakage is tiny. With many samplers the solver found no path even with every latch given a starting state.
2. The pacer's sine had a period of 2.5 ps, and the step arrived at its windows at 5 ps, exactly two periods. Each step then sampled the sine at one phase, and the truncation error saw a constant.
3. The partner regenerates within a few picoseconds, and Newton cannot follow it, or the kit inverter's edge at ff, across a long step.
4. The offset was appended after the kit's `$X=` comment on each device line, which swallowed it.
5. The chain from the drive to the ring nodes and the reference chain both follow the corner.

## Fix

1. The offset run starts from initial conditions with no operating point: every sampler evaluating and decided high, its inputs at their sources and the clock chains in that state. The run then resets the samplers 60 ps in and evaluates them half a reference period later, as the loop clocks them, and fails if any latch has not settled high before the reset.
2. Each window is preceded by windows of twice, four times and more its step, up to the ceiling, so the sine's period always exceeds the step it meets. The runs check that the median step in the decision window is within a quarter of the pacer's.
3. The partner's window is held at 1 ps, and the ceiling outside the windows is 5 ps at ff and 10 ps at tt and ss.
4. The offset goes ahead of the comment.
5. Each decision run measures the chain's delay and the reference's delay and aims the next run with them, and a first run that misses by more than a step aims the second at the guess again.

## Runs

`python3 benches/sampler_phase.py` by hand at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c, with wire 1 and 2, each folder under `build/hand/`, and cut-down copies of the failing offset deck at ff with 1, 5 and 31 samplers (1 ps transients for the operating point).
