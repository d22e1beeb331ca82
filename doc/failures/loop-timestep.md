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

## Still open

The transistor run keeps the trapezoidal rule. The preset search at ff_0p735v_m40c still stops at its first point (band 31 at DAC mid-scale, the `preset_c1_b31` deck), at the operating point: gmin stepping reports a singular matrix inside a sampler held in reset, and the transient operating point names `xdrive_en.n_m0_d`. The relaxed tolerances, `rshunt`, KLU, `pivtol=1e-18`, larger `itl1`, `itl2`, `gminsteps` and `srcsteps`, and a sampler clock held high each failed the same way. A `uic` start passed, but the same start ran band 0 at 1.65 GHz against 5.13 GHz from the operating point, so it is no start for a frequency measurement.
