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

## Second pass

### What was seen

At this branch's first commit (80957f5), with the sampler's tail follower, the bias cell and the ring source as they are now, the bench took 4.66 CPU-minutes at tt and 4.37 at ss with wire 1, and at ff it stopped at 159.26 ns with NaN (failure note "Tuning sweep stopped with NaN at the fast corner"). These were hand runs, three side by side with 3 to 5 other ngspice runs on the machine.

### Where the CPU goes

A sweep deck with its bands held still (tt, 12 ns) took 4.6 Newton iterations a point at a 15 ps step, 4.2 at 10 ps and 6.4 at 20 ps, so a nanosecond of the running ring costs about 315 iterations at 15 ps, 430 at 10 ps and 325 at 20 ps. The step cannot buy CPU in either direction. Ten times the corner's reltol cut the iterations by 7% and a hundred times its vntol by 5%, so the count is not held up by the tolerances either (diagnostic runs only). Device evaluation takes 91 to 94% of the time (ngspice's `rusage`). The sweep's CPU therefore follows its simulated time, at about 1.6 CPU-seconds a nanosecond at tt, plus the points that ngspice spends after each breakpoint.

### Fix

| Lever | Effect |
|---|---|
| Band ends by process (tt, ss, ff, from this bench's runs with wire 1) in place of tt's scaled by the latched run's speed, and windows of 1.2 periods in place of 1.3 | with tt's table the bands read 0.876 to 1.124 of their estimate over the three corners, and now 0.971 to 1.014 with wire 1; a window held at least 1.165 periods |
| Settling after a band switch by the highest band bit that it flips: 75, 125, 175, 200 and 300 ps for bits 0 to 4, in place of 150 ps for every switch | see below |
| 1 ns after a coarse switch or a step down at DAC zero in place of 1.5 ns, and the kick released at 0.5 ns in place of 1 ns | the first note found both settled within 0.5 and 1 ns |
| A step pacer holding 12 steps a period in the pass at coarse 3 and DAC full scale at ff | the ff sweep reaches its end (failure note "Tuning sweep stopped with NaN at the fast corner") |

The settling times come from a sweep piece with 300 ps of settling and 2.3-period windows (hand runs at tt and ss, the first 32 switches). A whole period counted from a given time after each switch was compared with the window's last whole period:

| Highest bit flipped, switches | Mean and worst error from 75 ps | from 150 ps | from 200 ps |
|---|---|---|---|
| bit 0, 16 and 14 | −0.025/0.16%, −0.053/0.13% | −0.015/0.18%, −0.023/0.07% | −0.007/0.11%, −0.013/0.06% |
| bit 1, 8 and 7 | −0.07/0.12%, −0.14/0.20% | −0.010/0.08%, −0.051/0.09% | +0.022/0.11%, −0.031/0.10% |
| bit 2, 4 and 4 | −0.30/0.31%, −0.32/0.48% | −0.04/0.10%, −0.08/0.13% | −0.005/0.05%, −0.028/0.09% |
| bit 3, 2 and 2 | −0.95/1.0%, −1.18/1.21% | −0.04/0.09%, −0.17/0.17% | +0.025/0.14%, −0.073/0.17% |
| bit 4, 1 and 1 | −2.3%, −2.0% | −0.26%, −0.75% | +0.03%, −0.24% |

A single period reads with about 0.1% of noise at the 15 ps step. The fixed 150 ps left the switches of bits 3 and 4 (bands 7 to 8, 15 to 16 and 23 to 24) 0.2 to 0.8% low. The new times read bits 0 to 3 within 0.07% on average. Bit 4 was measured up to 200 ps only, where it still read 0.24% low at ss, so it gets 300 ps. The sweep now runs 150, 169 and 137 ns at tt, ss and ff in place of 171, 187 and 160 ns, in 12,180 and 13,461 points at tt and ss in place of 13,574 and 14,639.

### Readings before and after

Hand runs (`signoff sim signoff/qclk.toml tuning --corner CORNER --at wire=W -j 1`, `TUNING_JOBS=1`), three side by side each time, the first commit before and b1f5b24 after:

| Corner, wire | CPU-minutes | fmin (GHz) | fmax (GHz) | overlap (%) |
|---|---|---|---|---|
| tt_0p70v_25c, 1 | 4.66, 4.14 | 1.6238, 1.6238 | 5.5861, 5.5921 | 76.22, 77.97 |
| ss_0p665v_125c, 1 | 4.37, 4.10 | 1.4199, 1.4200 | 4.4150, 4.3986 | 72.02, 71.11 |
| ff_0p735v_m40c, 1 | 4.79 to the stop at 159 ns, 4.34 | none, 1.8268 | none, 6.5319 | none, 80.34 |
| tt_0p70v_25c, 2 | 4.79, 4.11 | 1.6117, 1.6117 | 5.3510, 5.3451 | 70.88, 73.95 |
| ss_0p665v_125c, 2 | 4.76, 4.22 | 1.4100, 1.4101 | 4.2156, 4.2288 | 62.98, 62.28 |
| ff_0p735v_m40c, 2 | 4.99, 4.27 | 1.8125, 1.8124 | 6.2617, 6.2039 | 73.51, 75.81 |

Band by band, the 255 windows that both runs read at tt moved by −0.07% on average and 0.28% rms (up to 1.7% in single windows), and at ss by −0.09% and 0.17% rms (up to 0.9%). The first note saw 0.29% rms between two runs that differed only by 5 ps of settling, so that is the spread of a single window at this step. fmax at ss with wire 1 sits 0.1% below the 4.4037 to 4.4206 GHz of the earlier runs. fmax rests on one window. At ff with wire 2, windows placed from the printed, rounded speed (0.964), which moves the last ones by a few tens of ps, read the same waveform's fmax as 6.2476 GHz against the bench's 6.2039 GHz, so a fast window's one or two whole periods read with up to 0.7% of spread.

### Attempts that did not work

| Attempt | Run | Result |
|---|---|---|
| Band lines driven from sources with tanh edges, which set no breakpoints | tt, sweep piece to 40 ns | stopped at 28.85 ns with NaN, 96 ps after a band switch, as in the first note; up to there 10% fewer points than with PWL edges |
| tanh edges and a step pacer holding 3 ps from 5 ps before to 35 ps after each band switch | tt, 40 ns, side by side with the PWL deck | reached its end with 3,197 points and 14,241 iterations against 3,057 and 13,429, and 71.7 against 55.0 CPU-seconds: the pacer's points outnumber those of the breakpoints, and a source expression with 256 terms costs about 1 ms an iteration |
| tanh edges and a pacer holding 6 ps from 5 ps before to 25 ps after each switch | tt, 40 ns | stopped at 17.24 ns with NaN |
| KLU in place of Sparse | the ff deck that stopped | stopped at the same point |

### What is left

The bench's CPU follows its simulated time. Its 256 windows need at least 1.125 periods each (about 95 ns at tt), the settling after the switches about 29 ns and the DAC and coarse switches 18 ns, so a sweep on these lines cannot go far below 140 ns at tt, or about 3.9 CPU-minutes a run with the machine loaded. The plan's 3 CPU-minutes a run would need a sweep of about 100 ns, which the windows alone fill.
