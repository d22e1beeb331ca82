# CI over the built benches' CPU share

## What failed

The plan's table (architecture, Verification) leaves the benches built so far 132 CPU-minutes of CI with their faults, build and tests, 50 less than its 182 in all. The clean-clone CI run at aaaec52 took 211.3. After four rounds of cuts the clean-clone runs still print more than 132.

## Attempts

| Attempt | Cuts | Clean-clone CI run | Built benches, CPU-minutes |
|---|---|---|---|
| 1 | preset search from the process's usual band and code, ff loop decks at 3 ps with a short step only around the reference edges, settling run 4 cycles past the model's descent, tuning sweep settling by the band bit that flips and shorter waits at DAC zero, wander bench started with the band bank's off nodes at their running level (failure notes "Preset search over its CPU share", "Loop runs stopped with timestep too small", "Loop bench over 13 CPU-minutes a run after the merge", "Tuning sweep over its CPU share, and full-scale passes read before the DAC recovered", "Wander bench over its CPU share") | fab3dd4 | 141.99 |
| 2 | the tuning sweep takes the sampler without its output latch while its clock is held; the sweep and the preset runs solve with KLU and keep only the read vectors; the preset logic libraries compile without optimisation (failure note "Tuning bench over its CPU budget", section "Third pass") | b7a12fa | 133.80 |
| 3 | the held sampler and read vectors in the model's and the dac's ring runs, with KLU in the model's; KLU and read vectors in the wander bench; KLU in the gate run | 472465b | 135.20 |
| 4 | the tuning sweep takes the output buffers' first stage with the second stage's load (same note, section "Output buffers' second stage") | 3298fa0, and 0ea3b73 with documents only | 146.11, 135.55 |

Every cut kept its figures: the loop, model, dac and wander benches printed the same figures to the last digit in the runs at 472465b and 3298fa0, and the tuning bench's rows moved within the 15 ps step's window noise.

## Cause

Two things are left. The tuning bench takes 3.5 to 5.1 CPU-minutes a run in CI against its 3, and the fast corner's loop runs 18 to 21 against 16, where the transistor run (418 to 555 CPU-seconds) and the settling run (7.1 to 7.7 CPU-seconds a cycle) are held to short steps by the kit's flip-flops. The tuning sweep counts one whole period of every band at both DAC ends at every coarse setting, which sets its simulated time, and its step is already at the 15 ps above which it stops or reads more than 2% low.

And a CI run keeps every core busy. Thirty nanoseconds of the tuning sweep took 35 CPU-seconds alone on this machine, 48 on average with four copies side by side and 55 with eight. The loop bench took 96.82 and 109.78 CPU-minutes for the same work in the runs at 472465b and 3298fa0, so the total moves by about 10% between runs of one version, more than the last three attempts took off.

## Left open

`ci-cpu` stays in `signoff/pending` with these figures. Meeting 132 with margin needs either fewer tuning windows than every band at both DAC ends at every coarse setting, a shorter loop run at ff, or the plan's shares re-costed for a machine whose load moves a run by 10%; none of these is taken here.
