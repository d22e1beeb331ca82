# Static phase error and model agreement on the ten-cycle transistor run

## What failed

The static phase error is the settled value of a fit e[n] = e∞ + a·rⁿ to the ten-cycle transistor run, and the model agreement compares that run with the loop model started from the same offset. In the runs below neither row is met. The run starts in lock at the tracking gear, 25 ps early, and its error decays with the proportional path as the model predicts in shape, but it settles 7 to 35 ps below zero, and its per-cycle gain reads 23 to 44% below the model's.

## Cause

Over ten cycles the integral path at the tracking gear moves the code by at most one LSB, so the run settles where the proportional path alone holds the ring on frequency, e∞ = e_PFD + d/g. Here e_PFD is the sampler error at which the PFD balances, which the run fits cycle by cycle (`pfd_null_ps`, −4.3 to −4.8 ps at wire 1), and d is the ring's drift a cycle at the start code with vp at the pump's quiet level. In the settling run the loop locked with vp 0.3 to 0.45 mV below its quiet level (it reads `vp over the last 32 cycles`), because the pump carries a standing current there, so at the same code and the quiet vp the ring runs 0.07 to 0.11% slow, and d/g adds −6 to −9 ps. The start gate holds the transistor ring within 0.05% of the stand-in, which alone allows up to ±6 ps of d/g at g = 0.2. At ss vbpf rises at a steady 0.065 mV a cycle through the whole run (CI run, both wire loads), which adds to d; why it starts away from its filter's settled level there is not isolated.

The loop model's g is the product of the pump's DC current, the effective resistance on vp and the ring's static response to vp, all from block runs. The transistor run's own per-cycle gain, fitted with a constant term, reads 0.72 to 0.80 of it at tt and ff (attempts 3 and 4), and the settling run's gain over its settling interval, with the same pump and PFD but the stand-in ring, reads 0.72 to 0.93 of it. The part of a short pump pulse that reaches vp, or the part of the slice's current step that the DAC and the sources take at the loop's speed (`dac-vring-load`), is not in the model. Neither has been separated.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | Static phase error from the settling run's last 32 cycles (versions before the loop model) | No figure: the run ended in the acquisition gear's limit cycle (design review, finding 17) |
| 2 | Ten-cycle run from the gate run's state at the settling run's code, vp at the pump's quiet level (loop bench hand runs at wire 1 before the proportional path change) | Errors end at −9.5 ps (tt), −16.5 ps (ss) and −3.9 ps (ff), still falling; no fit was made in that version |
| 3 | As 2, with vp and the pump's reference started at the settling run's locked level and the gate run's slice gate moved with them (hand runs at wire 1, this version's cells) | e∞ = −12.0 ps (tt), −35.0 ps (ss), −6.8 ps (ff), fit residual 1.05 to 1.10 ps. vp returned to its quiet level within the run's lead, so the start period moved 0.04 to 0.07% from the gate run's (the ff run failed the start gate). Model error 38.7, 77.2 and 29.9% |
| 4 | As 2 with this version's cells (clean-clone CI run) | e∞ = −12.6, −33.2 and −6.7 ps at tt, ss and ff, and −14.3, −31.9 and −7.9 ps with doubled wire, fit residual 0.99 to 1.22 ps. The start period lies within 0.008 to 0.020% of the gate run's. Model error 28.7, 79.1 and 27.8% (29.9, 60.4 and 24.7% with doubled wire), where the RMS part is 7.9 to 19.8% of the start offset and the per-cycle gain reads 0.210, 0.114 and 0.245 against the model's 0.270, 0.204 and 0.313 |
| 5 | The static phase error row no longer reads this run. The loop bench measures the in-phase sampler's decision delay, three sigma of its offset over 30 seeds and the loop model's mean in lock, and prints the settled value as `proportional_null_ps` (hand runs of that part at every corner and wire load, datasheet, section "Static phase error and the PFD null") | 4.14 to 6.50 ps with the sampler as it was, the most at ss with doubled wire, so the sampler's tail is now held in reset (failure note "Sampler decision late on its clock pin"); then 3.66 to SSW2 ps. Model agreement is unchanged |

Attempt 3 was taken out again. A start code that holds the fraction of the accumulator, or a start state at the settling run's locked vp that the pump itself holds, are the next candidates, and the model needs the pump's charge per picosecond of PFD lead from a dynamic run of the PFD and pump.

## Runs

- Attempt 2: `signoff sim signoff/qclk.toml loop --corner C --at wire=1` before the proportional path change (failure note "Standing PFD error of the ten-cycle transistor run").
- Attempt 3: `signoff sim signoff/qclk.toml loop --corner C --at wire=1 --out build/signoff/run_C` at tt, ss and ff.
- Attempt 4: the clean-clone CI run of this version, every corner and wire load.
