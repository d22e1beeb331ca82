# Phases bench over its CPU share

## What failed

The phases bench took 3.38, 4.40 and 4.10 CPU-minutes at tt, ss and ff with wire 1, and 3.26, 4.06 and 3.43 with wire 2, against the plan's 3 a run (hand runs of `signoff sim signoff/qclk.toml phases --corner CORNER --at wire=W -j 1` at a07cce6). A seed took 0.10 to 0.14 CPU-minutes and the nominal run 0.21 to 0.55.

## Cause

Every seed started from the held start (the ring in mid-swing) and paid the whole fade from it, 0.35 ns at tt and ff and 0.8 ns at ss, before a count of 0.41 ns. At ss that was two thirds of each run. At ff with wire 1 the nominal run's operating point alone took about half a CPU-minute of gmin stepping.

## Fix

Each seed now starts from the nominal run's running state: every node voltage outside the devices (1,892 nodes) at the stored point just before the nominal run's last rise of ph0 against ph180. The operating point holds them all, so it needs no gmin stepping, and the seed only fades from the nominal ring to its own. The seed's count then starts at `SEED_SETTLE` (0.25 ns at tt and ff, 0.45 ns at ss) in place of 0.35 and 0.8 ns. Every count covers 1.2 periods in place of 1.3, the maximum step at ss is 6 ps in place of 5 ps, and the nominal run's operating point at ff takes gmin steps of 100 in place of 10. The nominal run's held start and its count's start are unchanged, and the seeds, the devices drawn, the loads and the figures read are those of the bench before.

## Attempts

Hand runs on branch issue26-phases. The single-seed runs were made from a copy of the bench's own seed deck with its start replaced, and every window below is the bench's count, started at the time given after the seed's start.

| Attempt | Run | CPU | Figures |
|---|---|---|---|
| 1. Seed from the nominal run's running state, counted from every 0.05 ns | seed 2600, 1.0 ns, tt and ss, wire 1 | 7.7 s (tt) and 7.0 s (ss) for 1.0 ns | tt within 0.03° and 0.01% of the bench before from 0.1 ns on. At ss the edges walked for 0.4 to 0.5 ns (one spacing read 96.76, 97.98, 98.55 and 98.61° from 0, 0.1, 0.2 and 0.4 ns against 98.645°) |
| 2. 6 ps step at ss | seed 2600, 1.0 ns | 5.4 s against 7.0 s | no figure moved by more than 0.043° and 0.013% from 0.4 ns on. Kept |
| 3. 5 ps step at ff | seed 2600, 0.8 ns | 6.2 s against 6.5 s | figures moved by up to 0.038° and 0.026%. The run took a fifth fewer steps (168 against 208) but each cost more, so not kept |
| 4. Whole runs counted from 0.1 ns (tt) and 0.4 ns (ss), count 1.3 periods | tt and ss, wire 1 | 2.09 and 2.49 CPU-minutes | `quad_error_deg` 7.716 and 12.534, `duty_error_pct` 2.835 and 5.867, but seed 2602 at tt moved by 0.108° and 0.104% and seed 2600 at ss by 0.093°. Not kept |
| 5. Counts from every 0.05 ns of longer seed runs | seeds 2600 to 2605 at tt and ss, 2600 to 2604 at ff, wire 1 | | against the bench before, within 0.042°/0.022% from 0.15 ns at tt, 0.041°/0.030% from 0.15 ns at ff, 0.044°/0.025% from 0.45 ns at ss |
| 6. Count of 1.2 periods in place of 1.3, read again from the waveforms of attempt 7 | tt and ss, wire 1, 30 seeds | about 5% of a seed | no figure moved by more than 0.011° and 0.002% at tt and 0.003° and 0.001% at ss. Nine crossings of the pairs need 1.125 periods, so 1.2 periods at 1% slow still hold them for a ring 5% slower. Kept |
| 7. Whole runs counted from 0.15 ns at tt and ff | tt and ff, wire 1 and 2 | tt 2.38 and 2.35, ff (wire 1) 3.07 CPU-minutes | over all 30 seeds seed 2609 moved one duty by 0.050% (tt, wire 1), 0.058% (tt, wire 2) and 0.062% (ff), and seed 2622 by up to 0.047%. In longer runs of seed 2609 that duty still stepped between 0.2 and 0.25 ns, and came within 0.01% (tt) and 0.02% (ff) from 0.25 ns. The count moved to 0.25 ns |
| 8. Gmin steps of 100 for the nominal run at ff | operating point alone, wire 1 and 2 | 12 s against 29 s (wire 1), 19 s against 10 s (wire 2); steps of 30 took 19 s and 24 s | the same point within 0.4 mV (the disabled divider's flop nodes), and the nominal figures the same to the printed 0.001. Kept for the pair at first, then dropped: with the bias cell's filtered vbn (merged after these runs) the nominal run at ff with wire 1 failed its operating point with steps of 100 in the first clean-clone CI run of the merged work, and passed with the default steps of 10 in 16 to 18 CPU-seconds (wire 2 in 14) |
| 9. Fewer node voltages held at a seed's start, leaving the kit cells' inner nodes (1,570 of the 1,892) free | seed 2600 at ss, operating point and 12 ps | 6.2 s against 1.0 s | the operating point went to gmin stepping. Not kept |
| 10. KLU and saved vectors | | | both were in use already (`.options method=trap klu`, and the seeds save only the vectors read) |

A seed deck costs about 1 CPU-second before the transient gets going: a 12 ps run of the ss deck took 0.98 s, 0.69 s of it with the start's `.ic` cards removed. That is 0.5 CPU-minutes over 30 seeds and was not cut.

The walk at ss comes from the buffers and the band bank. In a 1.0 ns run of seed 2600 from the running state, the buffers' internal nodes moved by 10 to 20 mV between the ring's first two ph0 rises and by less than 1 mV after that, while the band bank's off nodes kept drifting by 1.3 to 2.2 mV a period, which their leakage at 125 °C allows.

## Result

Hand runs of `signoff sim signoff/qclk.toml phases --corner CORNER --at wire=W -j 1` on branch issue26-phases, tt and ff at fe4bec2, ss at 56608c5 (fe4bec2 changed only the tt and ff settings), at most two at a time with other simulations on the machine (load average 1.3 to 3.8):

| Run | CPU before | CPU after | Nominal run, one seed after | `quad_error_deg` before, after | `duty_error_pct` before, after |
|---|---|---|---|---|---|
| tt_0p70v_25c, wire 1 | 3.38 | 2.92 | 0.21, 0.07 to 0.13 | 7.703, 7.693 | 2.833, 2.833 |
| ss_0p665v_125c, wire 1 | 4.40 | 2.78 | 0.23, 0.07 to 0.10 | 12.581, 12.535 | 5.892, 5.885 |
| ff_0p735v_m40c, wire 1 | 4.10 | 3.29 | 0.31, 0.08 to 0.13 | 6.372, 6.356 | 2.716, 2.711 |
| tt_0p70v_25c, wire 2 | 3.26 | 3.22 | 0.28, 0.07 to 0.14 | 8.016, 8.013 | 2.961, 2.959 |
| ss_0p665v_125c, wire 2 | 4.06 | 2.86 | 0.24, 0.07 to 0.12 | 12.891, 12.845 | 5.925, 5.914 |
| ff_0p735v_m40c, wire 2 | 3.43 | 3.87 | 0.47, 0.09 to 0.16 | 6.616, 6.613 | 2.843, 2.843 |

On seeds 2600 to 2605 at tt and ss every spacing moved by 0.056° at most and every duty by 0.028% at most against the bench at a07cce6 (each count read again from both runs' waveforms), and over all 30 seeds of the six runs by 0.086° and 0.031% at most. The largest is seed 2609 at tt with wire 1, one of whose spacings still moves by about 0.07° between 0.25 and 0.35 ns.

## What is left

The same seed took 0.07 CPU-minutes with the machine quiet and up to 0.16 with it busy, so the runs spread around the share. The ss runs are within it. The tt runs sit at it, and the ff runs are over it, because ff keeps its 4 ps step and its nominal run's operating point takes gmin stepping, whose cost jumps with the wire load (0.22 to 0.56 CPU-minutes over the runs of this note). An earlier count start would save CPU, but attempt 7 shows seeds 2609 and 2622 still short of their own edges there.
