# Tuning sweep over its CPU share, and full-scale passes read before the DAC recovered

## What was seen

The tuning bench took 7.5 to 8.3 CPU-minutes a run in the last clean-clone CI run, against the plan's 3, and 4.25 at tt with wire 1 in a hand run alone on the machine. Its sweep ran 179 ns at the 15 ps step (13,865 points at tt), its bias start deck 400 ns at 50 ps (8,017 points, 9.3 CPU-seconds) and its latched start 4 ns (5.6 CPU-seconds).

## Where the CPU goes

On the first 20 ns of the tt sweep, device evaluation took 22 of 24 CPU-seconds, at 4.2 Newton iterations a point. Taking the eight samplers out, or the eight output buffers, cut the piece from 27.4 to 17.1 CPU-seconds each, for the accounting only: the ring's loads cost more than the ring. The sweep's time went to the band windows' counts (128 ns, 1.5 periods each), their 150 ps settling after each band switch (38 ns) and the 1.5 ns settling after each pass switch (12 ns). A fifth of the points fall within 60 ps after a band switch, where the band lines' PWL corners are breakpoints after which ngspice restarts at a tenth of its step.

## Fix

| Lever | Effect |
|---|---|
| Each window takes the period from eight successive crossings of the four phase pairs, every stage's rising and falling delay once, over 1.3 periods, in place of the half periods of ph0 and ph180 over 1.5 periods, with the table of band ends that sizes the windows refreshed from this bench at tt | the sweep runs 170, 186 and 160 ns at tt, ss and ff in place of 179, 198 and 167 ns; a window must hold a whole period or the bench fails. At ss the windows' estimate of the period was up to 14% short, which 1.3 periods still covers |
| Bias start deck at a 200 ps maximum step | 2,020 points and 2.6 CPU-seconds; both settling times within 0.02 ns of the 50 ps deck at tt (69.47 and 74.76 ns) |
| The DAC at zero whenever the coarse setting changes, and 3.5 ns of settling after the DAC steps to full scale | see below |

A coarse switch at DAC full scale moves the DAC's reference, and its replica loop (`xdac.rep`, `xdac.reptop`, `xdac.ad`) and the dump node's hold took about 15 ns to recover. In a deck that switched coarse 0 to 1 at full scale at 3 ns (band 16, tt), the ring read 2.964 GHz 0.5 ns after the switch and settled at 3.172 GHz after about 15 ns. The old order switched the coarse setting at full scale three times and counted the next pass after 1.5 ns, so the first bands of each full-scale pass read low, by up to several percent. A step of the DAC alone at coarse 1 settled within 0.1% 2 to 3 ns after its last group switched (3.1615 GHz 1 ns after the switch, 3.172 GHz from 3 ns), a step down within 1 ns, and a coarse switch at DAC zero within 0.5 ns. The passes now run coarse 0 at full scale (from the operating point, as before, so the bias start deck is unchanged), then coarse 0 at zero, and at coarse 1, 2 and 3 zero then full scale.

Steady runs of one setting, started from the operating point and counted over 40 ns, give the readings that the sweep should approach. At tt, coarse 0, band 31 and DAC zero ran at 1.6283 GHz throughout, where the old sweep read 1.6235 GHz (fmin). Coarse 3, band 0 and full scale rose from 5.556 to about 5.615 GHz over 30 ns, where the old sweep read 5.5893 GHz (fmax).

## Readings before and after

Runs of the bench with wire 1 (`signoff sim signoff/qclk.toml tuning --corner CORNER --at wire=1 -j 1`, `TUNING_JOBS=1`), the old bench at this branch's first commit:

| Corner | fmin, old and new | fmax, old and new | overlap, old and new |
|---|---|---|---|
| tt_0p70v_25c | 1.6235, 1.6284 GHz | 5.5893, 5.6023 GHz | 74.83, 78.28% |
| ss_0p665v_125c | 1.4200, 1.4230 GHz | 4.4037, 4.4206 GHz | 71.17, 71.47% |
| ff_0p735v_m40c | 1.8252, 1.8330 GHz | 6.6018, 6.5723 GHz | 79.38, 81.60% |

The old bench itself, with the band settling at 155 ps in place of 150 ps at tt, read fmin 1.6234 GHz, fmax 5.5882 GHz and an overlap of 73.00% in place of 74.83%, and moved its 256 band readings by 0.29% rms and up to 1.8%. Half-period windows of 0.9 of a period, before the passes were reordered, moved the readings at tt by −0.13% on average (0.46% rms) against the old bench, and the full-scale passes after a coarse switch by −0.3 to −0.6%, which is how the DAC's recovery was found. The new fmin at tt matches the steady run's 1.6283 GHz within 0.01%, and the new fmax lies 0.2% below the steady 5.615 GHz, where the old one lay 0.5% below it.

## Attempts that did not work

| Attempt | Run | Result |
|---|---|---|
| Windows of 0.75 of a period with the old table of band ends, which overestimated the frequency by up to 28% at coarse 0 and full scale | tt | the first window held one half period, and the bench stopped with "1 half periods in the window"; the table now comes from this bench |
| Half periods of the four pairs over 0.9 of a period | tt, ss and ff | the sweep ran 129 to 147 ns, but a pair's rising half period read 0.37% shorter than its falling one on average and up to several percent, so a window that held more of one kind read high or low: fmin read 1.6339 GHz at tt, against 1.6283 GHz in the steady run. The windows now take whole periods |
| Passes starting at coarse 0 and DAC zero | ff | the sweep's operating point then gave vring at DAC zero, and the bias start deck, which starts the bias with the DAC at full scale and vring held at that level, failed its operating point ("Transient op failed"); the sweep now starts at full scale as before |
| Band lines driven from sources with tanh edges in place of PWL corners, which set no breakpoints | tt, 30 ns of the sweep | 2,080 against 2,353 points and 25% less CPU, with the readings within 0.13% rms of the PWL run, but the whole sweep stopped at 33.5 ns ("timestep too small") at tt, ss and ff: without a breakpoint the step runs onto the band driver's edge at 15 ps, and Newton reaches NaN in the kit cells |
| PWL band edges of 40 ps in place of 10 ps | tt, 30 ns | 2,324 against 2,353 points and no less CPU |
| Shorter settling after a band switch | tt and ss, the half periods of every window by their start after the switch | half periods that start 100 to 150 ps after the switch read 0.24% (tt) and 0.13% (ss) long, those from 150 ps within 0.04%; the settling stays 150 ps |
| The header's `reltol` of 1e-3 raised to 2e-3 in the sweep deck | tt | 16% less CPU, band readings 0.34% rms and up to 1.7% off; not taken, since it loosens every deck's accuracy to buy CPU |

## What is left

The sweep's points fell by 2 to 3% and the bias start's by three quarters, so the bench's CPU is within a few percent of what it was, above the plan's 3 a run. Its 256 windows need 150 ps of settling and a whole period each, a fifth of the points follow the band switches' breakpoints, and the samplers and output buffers on the ring cost more than the ring. A window sized from each corner's own band ends would save about another tenth of the sweep.
