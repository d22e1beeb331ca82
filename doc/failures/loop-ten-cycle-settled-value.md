# Static phase error and model agreement on the ten-cycle transistor run

## What failed

The static phase error is the settled value of a fit e[n] = e∞ + a·rⁿ to the ten-cycle transistor run, and the model agreement compares that run with the loop model started from the same offset. Up to attempt 4 neither row was met: the run started in lock at the tracking gear, 25 ps early, and its error decayed with the proportional path as the model predicted in shape, but it settled 7 to 35 ps below zero, and its per-cycle gain read 23 to 44% below the model's. From attempt 5 the model agreement is met at every corner and wire load, and the static phase error only at ff with wire 1.

## Cause

Over ten cycles the integral path at the tracking gear moves the code by at most one LSB, so the run settles where the proportional path alone holds the ring on frequency, e∞ = e_PFD + d/g. Here e_PFD is the sampler error at which the PFD balances, which the run fits cycle by cycle (`pfd_null_ps`, −4.3 to −4.8 ps at wire 1), and d is the ring's drift a cycle at the start code with vp at the pump's quiet level. In the settling run the loop locked with vp 0.3 to 0.45 mV below its quiet level (it reads `vp over the last 32 cycles`), because the pump carries a standing current there, so at the same code and the quiet vp the ring runs 0.07 to 0.11% slow, and d/g adds −6 to −9 ps. The start gate holds the transistor ring within 0.05% of the stand-in, which alone allows up to ±6 ps of d/g at g = 0.2. At ss vbpf rose at a steady 0.065 mV a cycle through the whole run (CI run, both wire loads), which added to d: the run started vbpf at the bypassed filter's level, and leakage through the filter held it 9.3 mV higher (failure note "Filtered bias pulled up by leakage at the slow corner").

The loop model's g is the product of the pump's DC current, the effective resistance on vp and the ring's static response to vp, all from block runs. Up to attempt 4 the transistor run's own per-cycle gain, fitted with a constant term over all ten cycles, read 0.72 to 0.80 of it at tt and ff. That was the run's first pump pulse: the replica, PFD and pump started from an operating point, UP rose 13 to 23 ps earlier at the first reference edge than at every later one, and that pulse carried about half its charge (design review, finding 27). From the second cycle on, with the drift taken out, the run followed the model's g. With one uncounted reference edge before the count (attempt 5), the gain fitted from the first counted cycle reads within 2.8 to 18.0% of the model's, and the model is below the run at ss.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | Static phase error from the settling run's last 32 cycles (versions before the loop model) | No figure: the run ended in the acquisition gear's limit cycle (design review, finding 17) |
| 2 | Ten-cycle run from the gate run's state at the settling run's code, vp at the pump's quiet level (loop bench hand runs at wire 1 before the proportional path change) | Errors end at −9.5 ps (tt), −16.5 ps (ss) and −3.9 ps (ff), still falling; no fit was made in that version |
| 3 | As 2, with vp and the pump's reference started at the settling run's locked level and the gate run's slice gate moved with them (hand runs at wire 1, this version's cells) | e∞ = −12.0 ps (tt), −35.0 ps (ss), −6.8 ps (ff), fit residual 1.05 to 1.10 ps. vp returned to its quiet level within the run's lead, so the start period moved 0.04 to 0.07% from the gate run's (the ff run failed the start gate). Model error 38.7, 77.2 and 29.9% |
| 4 | As 2 with this version's cells (clean-clone CI run) | e∞ = −12.6, −33.2 and −6.7 ps at tt, ss and ff, and −14.3, −31.9 and −7.9 ps with doubled wire, fit residual 0.99 to 1.22 ps. The start period lies within 0.008 to 0.020% of the gate run's. Model error 28.7, 79.1 and 27.8% (29.9, 60.4 and 24.7% with doubled wire), where the RMS part is 7.9 to 19.8% of the start offset and the per-cycle gain reads 0.210, 0.114 and 0.245 against the model's 0.270, 0.204 and 0.313 |
| 5 | One uncounted reference edge at the lock phase before the counted cycles; the settling run's accumulator fraction and sigma-delta state in the logic's preset; the gate run's drift with the samplers clocked; the model from the first counted cycle with the run's PFD null; vbpf's leakage cut in the bias cell and the ring source (hand runs at every corner and wire load) | UP at the first counted edge lies within 0.29 to 0.50 ps of the later edges. e∞ = −10.0, −10.7 and −5.8 ps at tt, ss and ff, and −11.6, −12.0 and −6.4 ps with doubled wire, fit residual 0.16 to 0.51 ps. Model error 7.2, 18.0 and 6.6% (5.6, 18.0 and 2.8% with doubled wire), RMS part 1.1 to 4.1%, per-cycle gain 0.289, 0.247 and 0.301 against the model's 0.268, 0.203 and 0.321. `locked` is 1 at every corner and wire load |
| 6 | The static phase error row no longer reads this run. The loop bench measures the in-phase sampler's decision delay, three sigma of its offset over 30 seeds and the loop model's mean in lock, and prints the settled value as `proportional_null_ps` (hand runs of that part at every corner and wire load, datasheet, section "Static phase error and the PFD null") | 4.14 to 6.50 ps with the sampler as it was, the most at ss with doubled wire, so the sampler's tail is now held in reset (failure note "Sampler decision late on its clock pin"); then 3.66 to 5.07 ps. Model agreement is unchanged |

Attempt 3 was taken out again. In attempt 5 the run still settles where the PFD's null and the drift at the integer code over g put it: e∞ = −4.6 + (−1.95 ps)/0.29 = −11.4 ps at tt against the fitted −10.0 ps. The drift stays because the transistor run's PFD balances at −4.2 to −6.0 ps of sampler error, while the settling run, whose code it starts from, held its lock at a standing PFD error of −0.3 to −2.6 ps. The static phase error of the locked loop needs the run to reach the tracking gear's own balance (design review, finding 26), which ten cycles cannot. At ss the model's g is 18% below the run's fitted gain at both wire loads, which the model bench's static d ln f/d vp at code 512 may set. It has not been separated.

## Runs

- Attempt 2: `signoff sim signoff/qclk.toml loop --corner C --at wire=1` before the proportional path change (failure note "Standing PFD error of the ten-cycle transistor run").
- Attempt 3: `signoff sim signoff/qclk.toml loop --corner C --at wire=1 --out build/signoff/run_C` at tt, ss and ff.
- Attempt 4: the clean-clone CI run of the previous version, every corner and wire load.
- Attempt 5: `signoff sim signoff/qclk.toml loop --corner C --at wire=W -j 1 --out build/signoff/final_C_wW`, every corner and wire load, one at a time on this machine (datasheet, section "Closed loop").
