# Tuning bench over its CPU budget

## What failed

The first bench took 19 CPU-minutes per corner with a 20 ps maximum step, in eight transients that each held the kick for 200 ns. The budget is 6 CPU-minutes per corner.

## Cause

Every run is limited by the maximum step, while the ring is held as much as while it oscillates. The tt deck took one point per 20 ps over its whole length, at about 20 ms of CPU per point, so the cost follows the simulated time.

## Fix

The bench now runs one sweep transient with a 120 ns hold, and every band window is sized from the band's tt frequency (1.8 periods, so slow and cold still holds one whole period). This cut the simulated time from about 1830 ns to 314 ns. The first one-transient version (300 ns, `/tmp/runs/tuning2/run/tt_v1`) still took 422 CPU-seconds at tt, so the budget is not met yet.

A larger maximum step is not available. At 40 ps every run stopped right after the kick release with `Timestep too small` (`/tmp/runs/tuning2/exp/step_40p`), with or without `rshunt`, a smaller `xmu`, a smaller print step or a slower kick edge. A 20 ps step is also less accurate than the 0.3% that the figures need. On the same short sweep (kick released at 40 ns, bands 0, 1, 15, 16, 30 and 31 at coarse 0 and 3), 20 ps read up to 3.5% low at 5.5 GHz and 0.3% to 1.3% low near 2.5 GHz against a 2 ps run (`/tmp/runs/tuning2/exp/step_2p`, `step_20p`). With `trtol=1` the error at 5.5 GHz fell to about 1%, for 31% more points. Meeting both the budget and the accuracy needs a hold that is not paid at the small step, for example a shorter bias start or a sweep restarted from the state at the kick release.

Even 20 ps is not safe. The tt run with the band fault applied stopped at 208 ns with the same `Timestep too small` on node `xdrive_en.n_m0_d` (`/tmp/runs/tuning2/run/fault_tt/sweep.log`), and so did one slow and cold run at 201 ns. The fault run and the ff run were repeated with `TUNING_MAX_STEP=15p` and passed, at about the same CPU time, so 15 ps is now the default. At fast and hot with low supply (ff models, 125 C, 0.665 V), coarse 3 runs above 6 GHz, only about 8 steps a period at 20 ps, and band 0 read 6.219 GHz at DAC full scale against 6.232 GHz at zero although the ring current rose from 332 uA to 378 uA. The bench then counts that band as 0% overlap, which is a fault of the bench and not of the ring (`/tmp/runs/tuning2/run/ffh_w1`).

## Second pass

One sweep still cost about 11 CPU-minutes (647 s at ff_0p735v_m40c with doubled wire), against a budget of 5 per corner and wire load. An accounting run of the typical sweep with ngspice's `rusage` showed that device evaluation takes about 90% of the time, that a point costs about two Newton iterations while the ring is held and five to six while it runs, and that the band windows therefore take about 80% of the CPU against 15% for the bias wait. The bench now takes these levers:

| Lever | Effect |
|---|---|
| identical parallel devices merged (`tools/mergedevices.py`), and the DAC's units that share a code net merged into one unit | 654 to 325 devices in the sweep's deck (its 8 DAC drivers included); on the short sweep below, the same frequencies to five digits and 59 to 47 CPU-seconds for the unit merge alone |
| DAC stepped in 8 groups (failure note "Sweep stop after the DAC's full-scale step at the fast corner") | the fast corner reaches its end time |
| windows of 1.5 periods at the corner's own speed, which the latched-start run measures, in place of 1.8 periods at tt's | 9% less simulated time in the windows at tt and 16% at ff, 3% more at ss |
| bias wait | 130 ns in place of 120 ns, see below |

The wait could not be shortened. At ss_0p665v_125c vbpf was still 0.94 mV off its final value at 120 ns and 0.57 mV at 150 ns (hand run with the kick released at 90 ns, which failed the 1 mV check with vbn 2.1 mV off), against 0.23 mV at 90 ns at tt and under 0.1 mV at ff. The wait is now 130 ns, which leaves vbpf 0.2 mV off at ss.

The step stays at 15 ps. A short sweep at tt (kick released at 40 ns, ten bands at coarse 0, 1 and 3) against a 2 ps run read as follows:

| Band | 2 ps (GHz) | 5 ps | 10 ps | 15 ps |
|---|---|---|---|---|
| coarse 3, DAC full, band 0 | 5.0829 | −0.21% | −0.94% | −1.65% |
| coarse 3, DAC full, band 16 | 3.9033 | −0.11% | −0.59% | −1.40% |
| coarse 1, DAC full, band 0 | 4.2788 | −0.20% | −0.87% | −2.10% |
| coarse 1, DAC full, band 31 | 2.6401 | −0.02% | −0.13% | −0.79% |
| coarse 0, DAC zero, band 0 | 2.5496 | −0.04% | −0.36% | −0.57% |
| coarse 0, DAC zero, band 31 | 1.5535 | −0.02% | −0.05% | −0.27% |
| CPU of the short sweep | 320 s | 133 s | 87 s | 63 s |

The error is nearly the same for neighbouring bands, so it moves fmax by about 1.7% and the overlap far less. The whole bench at ss_0p665v_125c with doubled wire and `TUNING_MAX_STEP=5p` read fmin 1.390 GHz, fmax 3.982 GHz and overlap 31.9% in 775 CPU-seconds, against 1.388 GHz, 3.925 GHz and 30.4% at 15 ps. A 10 ps step would halve it for about 1.4 times the CPU, which the budget does not allow.

Runs of the bench through `signoff sim` (both wire loads of a corner side by side, on a machine with 8 cores shared by 12 ngspice runs) took 319 and 320 CPU-seconds at tt, 342 and 330 at ss, against 651 and 627 for the previous bench at tt under the same load. The budget of 300 CPU-seconds is not met on this loaded machine.

## Third pass

The clean-clone CI run at fab3dd4 took 4.98 to 5.56 CPU-minutes a tuning run (31.5 for the six), against the plan's 3 a run, while hand runs of the same bench on a quieter machine took 4.1 to 4.3. Ngspice's own accounting (`rusage all`) of a 20 ns cut of the tt sweep, run alone, put the samplers and their partners at about 37% of the deck's CPU and the output buffers at about 25%.

With their clock held, the samplers' output latches (two NOR2xp33 each) hold q and qb and move no node that the ring drives. The sweep and the latched-start run now take the sampler without its latch (`tuning.held_sampler`), with 0.30 fF on each latch input in its place: the NOR2xp33 A input reads 0.30 fF at vss and 0.24 fF at vdd (AC at 1 GHz, tt), and outm and outp sit at a rail while the clock is held. Those two decks also solve with KLU in place of Sparse 1.3 and keep only the vectors that they read. Cuts of the sweep to 20 ns at tt, each run alone:

| Deck | CPU-seconds |
|---|---|
| as before | 27.4, 29.0 |
| samplers as 0.5 fF capacitors (not taken) | 17.1 |
| output buffers as 0.3 fF capacitors (not taken, they are the top level's load) | 20.6 |
| with KLU | 25.2, 26.5 |
| samplers without their output latch | 22.0 |

The whole bench at tt with wire 1, run alone, took 3.09 CPU-minutes against 3.75 before (5.0, 2.6 and 213.2 CPU-seconds in the latch, bias start and sweep decks, run one by one from the CI run's folder). It printed the same figures to the last digit: fmin 1.6238 GHz, fmax 5.5921 GHz, overlap 77.97%, alpha 0.6840. Over all 256 windows its frequencies differ from the CI run's by +0.0007% on average, 0.018% rms and 0.11% at the largest, against a 15 ps step that reads 0.3 to 2.1% low (section "Second pass"). With four runs on the machine, ff read fmin 1.8268 GHz, fmax 6.5312 GHz and overlap 80.34% in 3.45 CPU-minutes (CI run 1.8268, 6.5319, 80.34 in 5.56), and ss 1.4200, 4.3989 and 71.10 in 3.25 (CI run 1.4200, 4.3986, 71.11 in 5.38).

KLU failed the bias start deck's operating point at ff (singular matrix at the DAC's internal nodes with en low, then "Transient op failed"), so the bias start keeps Sparse 1.3; the deck costs 2.6 CPU-seconds. The other decks that take `tuning.deck` take each lever only where their runs at tt, ss and ff with wire 1 passed with it and printed the same figures as the CI run at b7a12fa:

| Deck | Held sampler | KLU | Only the read vectors | Runs |
|---|---|---|---|---|
| loop's preset runs | no: their partners' clock is released, which `tuning.deck` takes only with the whole cell | yes | yes | failure note "Preset search over its CPU share", section "KLU and read vectors" |
| model bench's ring run (also in the loop bench) | yes | yes | yes | model bench, same figures to the last digit, 0.22 to 0.24 CPU-minutes with six runs on the machine against 0.30 to 0.36 in the CI run |
| dac bench's ring run | yes | no: the operating point failed at ff with KLU, as the bias start's did | yes | dac bench, same figures to the last digit, 0.37 to 0.38 CPU-minutes with three runs on the machine against 0.54 to 0.70 |
| wander bench | no, it clocks the samplers | yes | yes | ring_wander 0.688, 0.620 and 0.641 ps at tt, ss and ff as in the CI run, 0.56 to 0.83 CPU-minutes with three runs on the machine against 0.79 to 1.30 |
| loop's gate run | no, it clocks the samplers and saves every node for the transistor run's start | yes | no | loop bench at ss and ff: gate errors −0.0118 and −0.0157% as in the CI run, 37.7 and 49.4 CPU-seconds with two runs on the machine against 61.1 and 67.9; model error 9.42 against 9.41% at ss and 8.53 against 8.54% at ff, every other row the same |

The machine's load moves each run's CPU more than any of these cuts. Thirty nanoseconds of the sweep took 35 CPU-seconds alone, 48 on average as four copies ran side by side and 55 as eight did, so a deck costs about 1.5 times as much CPU in a CI run, which keeps every core busy, as alone. Keeping only the read vectors took the eight-copy case from 54.9 to 51.5 CPU-seconds on average, and nothing measurable alone.

### Output buffers' second stage

The clean-clone CI runs at b7a12fa and 472465b still took 24.7 and 26.6 CPU-minutes for the six tuning runs (3.9 to 5.1 a run), and the whole CI run 133.8 and 135.2 against the 132 that the plan leaves the built benches. The output buffers' second stage (the inverters on mid and midb, their cross-coupled pair and 20 fF on the dummy side, 8 transistors a buffer) reaches the ring only through the first stage's Miller capacitance. The sweep now takes each buffer's first stage with 0.58 fF on mid and on midb (`tuning.ring_buffer`): the charge that a 20 ps swing of mid moves into the second stage as drawn, with out and dummy switching into their loads, is 0.581 fF times the swing, rising and falling (tt). In a 30 ns cut of the sweep at tt, run alone, 0.6 fF in place of the second stage took the deck from 32.4 to 26.5 CPU-seconds. The latched-start run keeps the whole buffer.

The whole bench at tt with wire 1, alone on the machine, took 2.55 CPU-minutes against 3.09 with the whole buffer. Over its 256 windows the frequencies read +0.022% against the whole buffer on average, with 0.23% rms and 1.28% at the largest. The mean is the buffer's own effect; the scatter is the 15 ps grid's, which the ring's changed waveform now falls on differently (section "Second pass": single windows read with about 0.3% of noise at this step). fmin read 1.6239 against 1.6238 GHz, fmax 5.5914 against 5.5921 GHz and the overlap 78.48 against 77.97%. With four runs on the machine, ss read fmin 1.4202 and 1.4102 GHz, fmax 4.4031 and 4.2235 GHz and overlap 71.26 and 62.20% with wire 1 and 2 (CI run at 472465b: 1.4200 and 1.4101, 4.3989 and 4.2287, 71.10 and 62.28), and ff 1.8268 and 1.8124 GHz, 6.5732 and 6.3137 GHz, 80.31 and 75.80% (CI run: 1.8268 and 1.8124, 6.5312 and 6.2105, 80.34 and 75.81), in 2.69 to 2.88 CPU-minutes a run. fmax at ff rests on one window above 6 GHz, where the step is held at 12.7 ps (12 steps a period), and it moved by 0.6 and 1.7%, as it moved by 0.9% with the second pass's cuts (README, section "Run times").
