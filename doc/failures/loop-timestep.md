# Loop runs stopped with "timestep too small"

## What was seen

The settling run at tt_0p70v_25c with wire 1 (`signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c`) stopped at 21.0234 ns with `Timestep too small; time = 2.10234e-08, timestep = 5e-24: cause unrecorded`, 36.8 ps after a reference edge. The reported step is the minimum step divided by 8 (1e-11 times the 4 ps maximum step), so ngspice had cut the step by 8 for non-convergence all the way down: from the last accepted point no step length converged. Earlier versions of the loop decks stopped the same way at 24.6 ns, 30.8 ns and 3.096 ns, and the hysteresis on the logic's bridges and the relaxed absolute tolerances that came from those stops only moved it.

A run of the same deck that saved every node from 20.95 ns showed that at the stop the ring was in mid-cycle (ph0 at 0.43 V, ph180 at 0.004 V), so the in-phase sampler was far from a balanced input, and the divider's `adc_bridge` had no edge to convert. The reference buffer, the samplers' clock inverters, the replica's output stage and the PFD's DN output were switching, and the last two accepted steps were 3.7 and 3.6 ps long.

## Cut-down runs

Runs 1 to 4 use the settling deck of the first loop at tt. Runs 5 to 14 use the first 2 ns of the new settling deck at tt (phase-integrating stand-in, 50 ps maximum step, gear off), which stops at 1.2865 ns, 36.5 ps after its first reference edge, in 14 CPU-seconds.

| Run | Change | Result | CPU |
|---|---|---|---|
| 1 | none, every node saved from 20.95 ns | stops at 21.0234 ns | 191 s |
| 2 | the analog blocks alone, started from the saved state, ring and divider replayed as PWL, no logic, with and without `uic` and `trtol=1` | reach 21.03 ns | 9 s |
| 3 | stand-in's frequency node scaled to 3.2e12 V and to 3.2 V | stop at 21.0234 ns, unchanged | 202 s |
| 4 | 1 ohm in series with the inputs of the samplers, replica, PFD and pump, or a pause near 21.02 ns and resume | reach 21.1 ns | 170 s |
| 5 | new deck | stops at 1.2865 ns | 14 s |
| 6 | ring phase moved by a quarter cycle, in-phase sampler far from balance | stops at 1.2865 ns | 14 s |
| 7 | `itl4=500`, `xmu=0.45`, `set xtrtol=7`, or the logic's clock held low | each stops | 5 to 51 s |
| 8 | only the samplers, only the replica, or only the PFD left in | stop at 1.42, 1.38 and 1.37 ns | 3 to 8 s |
| 9 | samplers, replica and PFD all taken out | reaches 2 ns | 0.4 s |
| 10 | gear, maxord 2 | reaches 2 ns | 7 s |
| 11 | `chgtol=1e-18`, trap or gear, 4.75 reference cycles | complete | 41 s a cycle |
| 12 | 4 ps maximum step, trap or gear, 8 ns | complete | 12 to 13 s a cycle |
| 13 | 6 ps or 10 ps maximum step | stop at 1.287 ns | 10 to 12 s |
| 14 | gear with `chgtol=1e-16`, 50 ps maximum step, the whole settling run | stops at 6.13 ns | 10.6 s a cycle |

At the stop of run 5, 499 nodes changed sign from step to step over the last five points. Among them are the input network of the first reference inverter (0.6998, 0.7001, 0.6999, 0.7001 V) and an internal node of the replica whose swing grew eightfold per step.

## Cause

The kit's standard cells carry their extracted RC networks. Their internal nodes hold charges of about 1e-18 to 1e-17 C, far below `chgtol` (1e-15 C), so the truncation-error control does not see them and lengthens the step to 3.6 to 5 ps across edges that these nodes follow in well under a picosecond. Under the trapezoidal rule the stiff nodes then ring, and from such a point Newton does not converge at any step length. Which cell switches does not matter (run 8), nor does the sampler's balance (run 6), the stand-in's divider or the frequency node's scale (run 3). The stop depends on the exact step sequence, which is why a change of any tolerance moved it by a reference period or hid it.

Note that ngspice sets `trtol` to 1 whenever XSPICE devices are present (the log says `Reducing trtol to 1 for xspice 'A' devices`), so `trtol` in `.options` has no effect on the loop decks; only `set xtrtol` overrides it.

## Fix

The settling run integrates with gear (maxord 2), which damps the stiff nodes, keeps the 4 ps maximum step (6 ps and above still stop it, runs 13 and 14) and solves with KLU, which gave the same trajectory for 28% less CPU. Gear could not be used with the first stand-in, whose ring was a quadrature oscillator that gear would have damped. The new stand-in integrates the ring's phase, so the damping does not act on the ring.

With these settings the 64-cycle settling runs at tt_0p70v_25c and ss_0p665v_125c (wire 1) completed and locked, in 17.7 and 17.8 CPU-minutes including the short start run. Against the same run at tt with a 2 ps maximum step (48 cycles, 22.5 CPU-minutes), the phase error of each cycle agreed within 0.42 ps until the 41st cycle, where the in-phase sampler decided a near-zero error the other way. Both runs locked, and the mean error over the last 32 cycles read 5.19 ps at 4 ps and 4.81 ps at 2 ps. A whole run with a tighter `chgtol` is not affordable (run 11). The tolerances that every bench deck shares are set once in `[spice] options` of `signoff/qclk.toml`, which signoff writes into the corner header that each deck includes, and `tools/devcorner.py` writes the same line into the headers for hand runs. A deck's own `.options` line overrides the header's value of the same option, so each deck names only its integration method.

## Settling run at the fast corner with doubled wire

### What was seen

In the clean-clone CI run, the settling run at ff_0p735v_m40c with wire 2 stopped at 6.0332 ns with `Timestep too small; time = 6.03322e-09, timestep = 5e-24: cause unrecorded`, 169 ps after its third reference edge. The PFD's UP output was rising with DN low. The last accepted steps were 2.0 to 2.7 ps long and no node alternated in sign, so this was not the trapezoidal ringing of the typical corner's stop. The nodes that moved most in the last step belong to the PFD's UP driver and to the master latch of its flip-flop x14. The PFD has two DFFHQNx1 flip-flops after its outputs: x12 samples DN on the rising edge of UP to give `early`, and x14 samples UP on DN so that UP and DN carry equal loads.

### Cut-down runs

Runs 1 to 8 are copies of CI's deck stopped at 6.2 ns, with every node saved from 5.9 ns. To see what the failing attempts hold, add `set ngdebug` to the control block: ngspice then names any node whose value is NaN.

| Run | Change | Result | CPU |
|---|---|---|---|
| 1 | none | stops at 6.03322 ns, as in CI | 35 s |
| 2 | trap in place of gear | stops at 6.02131 ns, in the UP driver | 30 s |
| 3 | trap, Sparse 1.3 in place of KLU | stops at 6.02131 ns | 35 s |
| 4 | gear, Sparse 1.3 in place of KLU | reaches 6.2 ns | 40 s |
| 5 | 2 ps maximum step | reaches 6.2 ns | 49 s |
| 6 | `set ngdebug`, with gear, with trap, or with `itl4=10` | each stops where it did, and ngspice reports NaN on the first node of the matrix in every failing attempt | 35 s |
| 7 | x12, x14 or both taken out of the PFD | reaches 6.2 ns | 25 to 28 s |
| 8 | the pump's switch inputs tied to fixed levels | stops earlier, at 1.370 ns, with NaN | 13 s |

Runs 9 and 10 use one DFFHQNx1 whose clock and data come from PWL sources through an INVx1 and an INVx2, with a 200 ps supply ramp, `uic`, KLU, `chgtol=1e-15` and the corner's header. Each set of edges has eight clock edges about 250 ps apart and four data edges within 15 ps of a clock edge, drawn from fixed seeds. The table gives the sets that stopped with the same message. Each run takes 1 to 3 CPU-seconds, and the four stops whose times were printed fall 2 to 18 ps after a clock edge, with the data edge within 12 ps of it.

| Run | Corner | trap 4 ps | trap 3 ps | trap 2.5 ps | trap 2 ps | gear 4 ps | gear 3 ps | gear 2.5 ps | gear 2 ps |
|---|---|---|---|---|---|---|---|---|---|
| 9 | ff_0p735v_m40c | 8 of 10 | 7 of 10 | 5 of 30 | 1 of 30 | 8 of 10 | 4 of 10 | 16 of 30 | 0 of 30 |
| 10 | tt_0p70v_25c | 8 of 30 | 0 of 10 | | 0 of 10 | 5 of 10 | 0 of 30 | | 0 of 10 |
| 10 | ss_0p665v_125c | 0 of 20 | | | | 0 of 20 | 0 of 20 | | |

A chain of three kit inverters stops in 8 of 10 sets with trap at 4 ps at ff, and in none at 3 ps or with gear. The flip-flop deck also shows NaN in the plain Newton iterations of its operating point at every corner, which gmin stepping then recovers.

### Cause

A Newton iteration on a step across a fast flip-flop edge returns NaN. The kit's BSIM-CMG model has no voltage limiting, and ngspice's OSDI devices take their starting voltages from the last iterate rather than from the predictor that the built-in devices use. After one failed attempt, every shorter step therefore starts from NaN and fails as well, down to the minimum step. An attempt that ends on the iteration limit records no node, hence "cause unrecorded".

The trigger is a step that is long against the flip-flop's edge, or against its regeneration when the clock samples a data edge close to it. The internal nodes of the kit cells hold far less charge than `chgtol`, so the truncation-error control does not shorten the step there and only the maximum step bounds it. The edges are fastest at ff and −40 °C, which is why only that corner stopped in CI. Which cell and which edge meet the trigger depends on the step sequence, so taking out a cell (run 7) or changing the solver (run 4) hides the stop without removing its cause, and another change (run 8) brings it forward.

### Fix

The settling run takes a 2 ps maximum step at the fast process and keeps 4 ps at tt and ss, whose decks are unchanged. With gear and 2 ps the flip-flop deck did not stop in 30 sets at ff. In the whole loop bench at ff_0p735v_m40c with wire 2 (`signoff sim signoff/qclk.toml loop --corner ff_0p735v_m40c --at wire=2`), the settling run then reached its end at 121.49 ns and locked at code 541, with errors of 12.6 to 8.5 ps over its last five cycles and a standing PFD error of −33.91 ps. With wire 1 the settling run at 2 ps locked at code 536 (errors of 4.1 to 12.7 ps over its last five cycles, PFD error −33.52 ps), where CI's run at 4 ps locked at code 532. The first five errors of the two runs agree within 0.1 ps, and they part where the loop dithers around its null. At 2 ps the short start run and the settling run took 14.7 to 20.0 CPU-minutes in the four whole runs, against 10.3 at 4 ps in CI's run with wire 1. CPU times of identical runs on this shared machine differed by up to a third. The bench gave no static phase error at either wire load, because the error of the last 32 cycles still drifted by 25.0 ps (wire 1) and 11.6 ps (wire 2).

## Transistor run at the fast corner

### What was seen

In the same CI run, the transistor run at ff_0p735v_m40c with wire 1 stopped at 3.3603 ns with the same message, 152 ps after its second reference edge, while UP and DN rose within 3 ps of each other (the loop in lock). Its log shows `singular matrix: check node n.xtop.xbias.nm2#di` six times before the stop, on a bias node far from any edge. The nodes that moved most belong to the DN driver and to the clock inputs of x12 and x14, which at that instant sample one PFD output against the other as it switches.

### Cut-down runs

Runs 11 to 14 are copies of CI's deck stopped at 3.5 ns, and their CPU includes the operating point. Runs 16 and 17 are the whole loop bench at the fast corner.

| Run | Change | Result | CPU |
|---|---|---|---|
| 11 | none | stops at 3.36026 ns, as in CI | 385 s |
| 12 | `set ngdebug` | stops there. KLU's refactorisation reports the matrix singular (numerical rank 9279), and its full factorisation then gives a rank of 585 in every attempt | 325 s |
| 13 | 2 ps maximum step | reaches 3.5 ns | 352 s |
| 14 | 4 ps maximum step, with breakpoints every 2 ps from 23 to 223 ps after each reference edge | reaches 3.5 ns | 479 s |
| 15 | the gate run at ff with wire 1 at 2 ps in place of 4 ps | ring at 3.202065 GHz against 3.200891 GHz (+0.037%) | 67 s |
| 16 | whole bench with wire 2, settling run at 2 ps, transistor run unchanged | transistor run stops at 5.8996 ns, 191 ps after its third reference edge | 37.5 min |
| 17 | whole bench with wire 1, settling run at 2 ps, transistor run with the breakpoints of run 14 | transistor run stops at 1.99136 ns, 32 ps after the first falling reference edge, with `singular matrix` in the Q sampler | 33.2 min |

In the flip-flop deck of run 9 with trap and a 4 ps maximum step, breakpoints every 2 ps over the 60 ps after each clock source edge gave no stop in 30 sets, and so did the same with gear. Breakpoints every 3 ps gave none in 30, and every 4 ps one in 30.

### Cause

The cause is the one above. In lock, UP and DN rise together in every reference period, so x12 and x14 sample a data edge at their clock edge once a period, and a 4 ps trapezoidal step across that instant fails at ff. Here the failed attempt leaves a matrix that KLU finds singular, and since every retry starts from it, each later factorisation finds a rank of 585 and the warnings name whatever node that leaves without a pivot. The PFD is not the only cell at risk. With its edges covered by breakpoints (run 17), the run stopped instead where the samplers' latches switch on the falling reference edge.

### Fix

At the fast process the gate run and the transistor run take a 2 ps maximum step, and at tt and ss their decks are unchanged. Both runs take the same step, so the gate measures the transistor ring as the transistor run sees it, and the start check compares like with like. A 2 ps step makes the transistor ring 0.037% faster than at 4 ps (run 15), and the preset runs that fit the behavioural ring keep 4 ps, so at ff the gate error carries that offset against its tolerance of 0.05%. In the whole loop bench at ff_0p735v_m40c with wire 1 and with wire 2 (`signoff sim signoff/qclk.toml loop --corner ff_0p735v_m40c --at wire=1`, then `--at wire=2`), every ngspice run then reached its end. The gate read +0.0356% and +0.0355%. The transistor runs counted 8 ring cycles in each of their 10 reference cycles, read 0.9542 and 0.9726 mW and spurs of −30.20 and −31.12 dBc, and took 996 and 1003 CPU-seconds with their gate runs. As in the transistor runs at tt and ss of the clean-clone CI run, the DAC's gate line rose by 8.9 and 8.6 mV over the run and the phase error drifted to −156 and −136 ps. They also started 0.099% and 0.104% off the gate run's period (0.075% at tt in CI), so `locked` reads 0 for the reasons recorded for the transistor run's start. The benches took 39.1 and 38.8 CPU-minutes against a budget of 18. Note that trap at 2 ps still stopped the flip-flop deck in one set of 30 (run 9), so this fix leaves a small margin.

## Still open

The transistor run keeps the trapezoidal rule. The flip-flop deck stops at tt with a 4 ps step too (run 10), and the typical runs keep that step, so they reach their end with little margin. If a typical run stops the same way, give its process a 2 ps entry in the loop bench's `SETTLE_MAX_STEP` or `MAX_STEP`.

The preset search at ff_0p735v_m40c once stopped at its first point (band 31 at DAC mid-scale, the `preset_c1_b31` deck), at the operating point: gmin stepping reported a singular matrix inside a sampler held in reset, and the transient operating point named `xdrive_en.n_m0_d`. The relaxed tolerances, `rshunt`, KLU, `pivtol=1e-18`, larger `itl1`, `itl2`, `gminsteps` and `srcsteps`, and a sampler clock held high each failed the same way. A `uic` start passed, but the same start ran band 0 at 1.65 GHz against 5.13 GHz from the operating point, so it is no start for a frequency measurement. In the clean-clone CI run the search ran through at both wire loads. The plain Newton iterations of the flip-flop deck's operating point reach NaN at every corner, which fits that stop.

## Since

The loop bench's settling run now integrates with trap and KLU (`SETTLE_METHOD`), a change made together with shorting the kit cells' wiring networks (failure note "Kit cells' wiring networks in the loop and tuning decks"). No run recorded in these notes compares trap and gear on the settling deck after that change.

## Fast corner at 3 ps with a paced transistor run

The transistor run at ff took 8.3 CPU-minutes at its 2 ps step (hand run of the whole bench, wire 1), against 4.8 at tt at 4 ps. Cut-down copies of that deck, stopped at 8.5 ns, with the step held short only near the reference edges by the settling run's pacer (`reference_pacer_lines` in `benches/loop.py`, scaled for the run's truncation-error tolerance of 7):

| Run | Change | Result | CPU |
|---|---|---|---|
| 18 | none, 2 ps | reaches 8.5 ns, 4,309 points | 160 s |
| 19 | 3 ps, no pacer | stops at 0.733 ns, 27 ps after the first reference edge, as the samplers decide | 25 s |
| 20 | 4 ps, pacer at 1.9 ps from 30 ps before to 340 ps after each rising reference edge and from 20 ps before to 240 ps after each falling one | stops at 0.243 ns, before the first reference edge, while the divider counts | 18 s |
| 21 | 3 ps, pacer as in run 20 | reaches 8.5 ns, 3,247 points, 2.0 ps inside the windows and 3.0 ps outside | 124 s |

A 4 ps step also stopped the preset search's fit run at ff at 1.41 ns once its divider ran (failure note "Preset search over its CPU share"), so at ff the preset, gate and transistor runs all take 3 ps, and the transistor run's pacer aims at 1.8 ps, which lands near 1.9 ps. The preset fit and the gate now take the same step, so the gate error at ff fell from +0.030% to −0.007%. In the whole bench at ff with wire 1 the transistor run took 370 against 497 CPU-seconds and the gate run 38 against 54, every ngspice run reached its end, and the transistor run counted 8 in every cycle with errors from +30.7 to −6.0 ps (2 ps run: +30.7 to −4.0 ps in the same hand run of the old bench, which read a static phase error of 6.73 ps against 8.64 ps now).

The wander bench keeps 2 ps at ff. Its samplers are clocked, and the same pacer with a 3 ps step elsewhere stopped its run at 2.7265 ns, 27 ps after the first reference edge, with the pacer aimed at 1.9 ps. A step that changes within a clocked cycle would also move the ring's phase with the step, which is the quantity that bench measures.
