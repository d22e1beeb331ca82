# Loop bench over 13 CPU-minutes a run after the merge

## What was seen

With the merge's two faults mended (failure notes "Transistor run's pacer refused the uncounted edge at ff" and "Preset fit drifting from its start level at ss with doubled wire"), hand runs of the loop bench took 13.0, 13.0 and 18.2 CPU-minutes at tt, ss and ff with wire 1, and 12.3, 13.3 and 18.3 with wire 2 (`signoff sim signoff/qclk.toml loop --corner CORNER --at wire=W -j 1`, `TUNING_JOBS=1`, four to seven other runs on the machine). The aim is about 13 at every corner and wire load.

## Where the CPU goes

The parts of the six runs:

| Part | tt | ss | ff |
|---|---|---|---|
| model's block runs and preset search | 1.6 min | 1.6 min | 1.8 min |
| settling run | 3.9 s a cycle, 62 cycles | 3.5 s a cycle, 78 cycles | 6.5 s a cycle, 56 cycles |
| gate run | 46 s | 43 s | 59 s |
| transistor run | 292 s | 286 s | 453 s |
| sampler's static phase part | 1.47 min | 1.05 min | 1.50 min |

Copies of the decks with `rusage all`, each alone on one core:

| Deck | Result |
|---|---|
| settling run at ff, first 30 ns | 67 CPU-s, 6,352 points and 23,644 Newton iterations, 60 s of them in device load and 2.9 s in factoring and solving |
| settling run at ff, last five cycles | 491 points a cycle, 193 of them in the rising reference window (−30 to 340 ps), 137 in the falling one (−20 to 240 ps) and 160 elsewhere |
| transistor run at tt, first 8 ns | 122 CPU-s, 14.5 of them in the operating point. 2,052 points at 3.9 iterations each, 98 s in device load and 4.8 s in factoring and solving. 7,328 of the whole run's 7,610 points sit on the 4 ps ceiling |
| sampler decision run at tt | 11.4 CPU-s, 7 of them in the operating point's 2,817 gmin-stepping iterations; the same deck of another run needed 506 iterations and 4.4 CPU-s |
| sampler offset run at tt | 9.4 CPU-s, 174 points |
| logic library for the co-simulation | 14.5 CPU-s, built twice a run (preset and locked) |

KLU already factors these decks, and factoring and solving take 4 to 5% of each transient, so no matrix setting can save more than that.

## Cuts kept

| Cut | Side by side, same machine load |
|---|---|
| Every sampler decision run after the first takes the first run's operating point as its nodeset, since the drive and the reference sit at their first levels at time zero in every run | the operating point takes 4 Newton iterations, and a decision deck at tt 3.5 to 3.7 CPU-s against 4.4 and 11.4, with the same record within 0.3 µV. In the whole bench the part read 0.97 against 1.05 CPU-minutes at tt and 1.22 against 1.26 at ff |
| Pacer windows by process. In the settling runs' last five cycles with every node saved (tt, ss and ff, wire 1), every node switched faster than 5 mV/ps up to 236, 322 and 203 ps after a rising source edge and 189, 237 and 144 ps after a falling one. The rising window now ends at 300 ps at tt and 260 ps at ff (340 before), and the falling one at 200 ps at ff (240 before) | ff settling deck, first 40 ns: 92.9 against 104.4 CPU-s, 7,701 against 8,320 points, errors within 0.06 ps. ff transistor deck, first 8.5 ns: 120.9 against 123.3 CPU-s, errors within 0.03 ps. tt settling deck, first 40 ns: 5,590 against 5,679 points and 73.5 against 71.7 CPU-s, so no gain that the machine's spread shows |
| Settling run 4 cycles past the model's descent in place of 8 | 4 cycles less (16 CPU-s at tt, 22 at ff) |

The whole bench with wire 1, the mended merge and this version run side by side: 13.19 against 12.89 CPU-minutes at tt, and 18.15 against 17.05 at ff, with the settling run at ff at 6.30 against 5.78 CPU-s a cycle over 60 against 56 cycles. At ff both locked at code 667 with a static phase error of 3.66 ps, 1.17 mW and −47.6 and −47.7 dBc, and the model error read 7.17 against 8.54%. At tt they locked at codes 517 and 516 with 4.21 and 4.23 ps, 0.999 mW, −48.0 and −47.5 dBc and model errors of 4.14 and 3.64%.

## Attempts not kept

| Attempt | Result |
|---|---|
| A longer step between the reference edges of the transistor run at tt and ss, with the pacer holding 4 ps around them | the gate deck at tt (code 516) read its held ring at 3.19619 GHz with a 5 ps step against 3.19727 GHz at 4 ps, 0.034% slower, for 42.4 against 56.2 CPU-s, and with 6 ps it stopped after 222 points. The transistor ring's frequency follows its step, so a longer step between the edges would move the run's drift against the gate run, which keeps 4 ps |
| Band bank's unused capacitor nodes started at their running level (held in the operating point at the level that puts each node's swing just above ground) | gate deck at tt: the nodes held 0.196 to 0.202 V where they had started at 0.04 V and crept to 0.10 V, and the held count read 3.19691 against 3.19727 GHz (−0.011%). The ring's frequency still moved by 0.07% between 0.3 ns and 5 ns with the divider's release and the samplers' clocking, so no count could start sooner, and no CPU was saved |
| Offset search started from a prediction of each seeded sampler's offset | a fit linear in the drawn offsets predicts the 31 offsets within 0.6 mV rms, but only because the seeds are fixed, so it would carry the answers into the search. The input pair's drawn offsets alone predicted them 7 to 10 mV rms off, and in a replay of the search on the six runs' offsets took as many runs or more |

## What is left

After these cuts the bench took 13.2, 13.0 and 16.5 CPU-minutes at tt, ss and ff with wire 1 and 12.1, 13.3 and 16.2 with wire 2 (hand runs, section "Closed loop" of the datasheet), within the spread that this machine's load gives the same deck. The fast corner stays about 3.5 CPU-minutes over 13, because its transistor run steps 3 ps (1.8 ps around the reference edges) and its settling run 1.9 ps in the windows, which are the longest steps at which the kit's flip-flops do not take Newton to NaN at ff (failure note "Loop runs stopped with timestep too small"). The two logic builds take 29 CPU-s a run in the C++ compiler, which the build in `rtl/rtl.mk` sets.
