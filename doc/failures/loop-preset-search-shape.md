# Preset search over its CPU share

## What was seen

The loop bench's preset search took 5.7 to 7.1 CPU-minutes a run in the last clean-clone CI run, against the plan's 1.5. It ran band 31 and band 0 of a coarse setting at DAC mid-scale, two codes on the chosen band, the code and vp runs, often one more code, and a 3.5 ns divider timing deck at a 2 ps step: six to eight 4 ns ring runs and 42 CPU-seconds of divider deck at tt alone on the machine.

## Fix

The search now starts from the tuning curve's shape. Each process has the coarse setting, band and code that the band search found for 3.2 GHz with the drawn wire (`presets.START`: tt 1, 11, 504; ss 1, 1, 363; ff 1, 22, 658), the preset deck's LSB share near that code and the band step. A short run 48 codes below the usual code places the code. The band moves only if that code comes within 160 codes of either end of the DAC. The fit run at the chosen code and a short run with vp 10 mV lower run side by side. The DAC's gain is the secant between the first run and the fit run over the short runs' window (0.8 to 2.0 ns), and the vp gain is taken over the same window. A fit run more than 0.2% off the target takes one more run at the code that its own gain gives. None of the runs below needed it.

The fit run releases its divider at 0.5 ns into the PFD's div input and the window sampler, as in the loop, and the divider and window delays come from its first count, against the crossings of the ring's own ph0 and ph180. The reference's delay to the samplers comes from a 0.5 ns deck of the reference buffers, the samplers and the ring-stage chain that drives their inputs (1.6 CPU-seconds). Each run starts vring at the level that the ring held at the usual code, moved by 25 uV a code.

| Run (hand runs, wire 1, `TUNING_JOBS=1`) | tt | ss | ff |
|---|---|---|---|
| Band search: coarse, band, code, frequency | 1, 11, 504, 3.2009 GHz | 1, 1, 363, 3.1987 GHz | 1, 22, 658, 3.2023 GHz |
| New search | 1, 11, 505, 3.2019 GHz | 1, 1, 366, 3.2004 GHz | 1, 22, 657, 3.2026 GHz |
| DAC gain, band search (mean over codes 256 to 768) | 0.01804% a code | 0.01610% | 0.01946% |
| DAC gain, new search (secant over 48 codes) | 0.01897% | 0.01731% | 0.02020% |
| vp gain, band search and new search | −2.512 and −2.473 /V | −1.585 and −1.574 /V | −3.604 and −3.523 /V |
| Divider and window delays, ring-stage chain deck at 2 ps | 45.4, 29.0 ps | 59.9, 39.0 ps | 35.7, 22.1 ps |
| Divider and window delays, fit run's own ring | 44.2, 29.9 ps | 58.2, 39.9 ps | 34.8, 22.3 ps |
| Reference delay, old and new deck | 26.6, 26.5 ps | 36.4, 36.2 ps | 20.4, 20.4 ps |
| Gate error of the whole bench, old and new | −0.0029%, −0.0086% | −0.0283%, −0.0275% | +0.0303%, −0.0081% |

The divider's delays now come from the ring that the transistor run uses, in place of three ring stages driven by square pulses. At ff the gate error falls from +0.030% to −0.008%, because the preset, gate and transistor runs now take one step (3 ps) where the gate and transistor runs took 2 ps against the preset runs' 4 ps. In the two tt runs side by side, every figure of the loop bench but the gate error and the preset search's own printout read the same: final code 498, static phase error 12.647 against 12.645 ps, model error 28.62 against 28.71%, power 0.9504 mW and spur −46.93 dBc in both.

## Attempts that did not work

| Attempt | Run | Result |
|---|---|---|
| Every preset run with its divider released into the PFD and the window sampler | tt deck at code 494 | the PFD's flip-flops have no defined state in the operating point, which failed both gmin steppings and took a source stepping: 55 against 20 CPU-seconds for the deck. The fit run alone carries them, with the PFD held at its rest state for the operating point (27 CPU-seconds). The ring's frequency with the divider held, released, and released and loaded agreed within 7 ppm |
| Fit run at 4 ps with its divider released | ff deck at code 650 | stopped at 1.412 ns, "timestep too small", as the divider's flip-flops counted; at 3 ps it reached 4 ns. The preset runs take 3 ps at ff, and the loop's gate and transistor runs with them |
| DAC gain over the short window from runs started at different levels | tt, first run at 0.61 vdd and later runs at its level plus 25 uV a code | 0.01523% a code, against 0.01746% with both runs at one level and 0.01900% with each at its code's level: the ring's frequency over the first 2.5 ns moves by about 0.1% a millivolt of start level. Each run now starts at its code's level, and the 4 ns count gave the same gain (0.01908% and 0.01733% at tt and ss) as the short window |
| The model bench's LSB share to place the code | tt and ff | the fit landed 0.08% low (code 498 for 3.1975 GHz at tt), because the model bench's share (0.01872% at tt, 0.02034% at ff) is the step of 64 codes at code 512 on another band and at a 15 ps step. The search now uses the preset deck's own share by process |

## CPU

The search at tt took 1.50 CPU-minutes against 4.19 for the band search, run side by side on a machine carrying 6 to 7 ngspice runs. With the first run short, the searches inside the whole bench took 1.50 (tt), 1.67 (ss) and 2.10 (ff) CPU-minutes with the machine at a load of 5 to 10. The logic library's build takes about 13 of those CPU-seconds, the operating points of the three ring runs about 15.

With the wire doubled the first run landed the code 0.16 to 0.26% off the target at 645 (tt), 633 (ss) and 750 (ff), and tt and ff took the extra fit run, at codes 631 and 738 (2.55 CPU-minutes at tt). The first run's code now follows the wire load from those codes (`START_WIRE2`), and the search at tt with the wire doubled then landed at code 634 (3.2019 GHz) with no extra run, in 1.39 CPU-minutes.

## KLU and read vectors

In the clean-clone CI run at fab3dd4 the search took 1.66 to 2.08 CPU-minutes a run, with every core of the machine busy. The ring runs now solve with KLU and keep only the vectors that they read, as the tuning sweep does (failure note "Tuning bench over its CPU budget", section "Third pass"). They keep the whole sampler cell. The change also asked them for the sampler without its output latch, but the partners' released clock is drawn with the whole cell (`tuning.ring_loads`), so those runs defined the reduced cell and never used it; every figure below comes from KLU and the read vectors alone. `tuning.deck` now refuses the reduced sampler with released partners. The gate and transistor runs keep the whole cell, since they clock the samplers.

Run one by one on an idle machine from the tt folders of the two CI runs, the three ring runs took 14.8, 25.7 and 31.0 CPU-seconds before (code 456, vp run, fit run at code 526) and 12.3, 11.1 and 24.4 after. With four or five runs on the machine the search took 1.36 (tt), 1.20 (ss) and 1.40 (ff) CPU-minutes with wire 1, and the loop bench printed the same figures as the CI run before the change: static phase error 3.852 and 3.660 ps, model error 9.41 and 8.54% at ss and ff, 4.232 ps and 3.64% at tt. In the clean-clone CI run at b7a12fa the search took 1.46 to 1.82 CPU-minutes, so under a full machine it still misses 1.5 at five of six runs. The logic library's build, 8.8 CPU-seconds of ngspice's `vlnggen` alone since it is compiled without optimisation (12.6 with it), is part of that figure.
