# Output buffers: quadrature and duty under mismatch

## What failed

The phases bench gives every device of the ring stages, the output buffers, the samplers and the divider's clock stage its own threshold offset (sigma `vt_sigma`, 15 mV). With each device of the ring stage and of the buffer drawn as one instance, six seeds (2600 to 2605) at tt_0p70v_25c with wire 1 read these spreads, one sigma over the seeds and averaged over the four spacings or duties:

| Offsets drawn on | Spacing | Duty |
|---|---|---|
| ring stages only | 3.81° | 1.06% |
| buffers only | 4.43° | 1.45% |

Against the rows (5° and 2% at mean plus 3 sigma) both parts were several times too wide. The samplers and the divider's clock stage moved no spacing by more than 0.4° and no duty by more than 0.05% in seed 2600.

## Attempts

Hand runs on branch issue26-phases, six seeds each at tt with wire 1 unless named, with offsets drawn on the part named only.

| Attempt | Change | Spacing, duty (one sigma) | Kept |
|---|---|---|---|
| 1 | Ring stage: the 24-fin inverters and 6-fin keepers as one-fin instances. Buffer: the first stage, the output inverters and the output pair as one-fin instances, the 1-fin keepers as drawn. Total fins unchanged, so the merged decks see the same circuit. | ring 0.91°, 0.27%; buffers 1.74°, 0.67%; both 2.03°, 0.88% | yes |
| 2 | Buffer keepers removed, or two or three in parallel | removed: nominal duty 44.4%; two: 2.57°, 0.85%; three: 9.95°, 2.88% | no |
| 3 | Buffer first stage skewed to 2 PMOS and 3 NMOS fins a side, which lowers its trip point | at ss the nominal duty error fell from 1.83% to 0.91%, but the buffers' spread stayed at 3.17°, 1.34% against 3.02°, 1.40% as drawn; the ring ran 0.7% slower at tt | no |
| 4 | Buffer first stage as a PMOS pair (4 one-fin instances a side, gates on the phase and its antiphase) on a 4-fin tail from vdd, with the keepers as latch load and the output stage as drawn | 2.89°, 0.82% (buffers only, seeds 2600 to 2605, counted from 0.2 to 1.2 ns); nominal duty 47.7%, and the ring 0.7% slower | no |
| 5 | Buffer first stage switched at mid-swing of the ring's own levels: an inverter on vring for each input (2 PMOS and 2 NMOS one-fin instances at 20 nm, the gate fins of the first stage as drawn), restored to vdd by a cross-coupled level shifter, then the output stage as drawn (hand runs on branch issue26-outbuf, seeds 0 to 5 at tt, section "Attempt 5") | 3.55°, 0.88% (buffers only), 3.84°, 1.06% (every part), against 1.61°, 0.73% and 2.02°, 0.87% for the buffer as drawn in the same runs; the ring 2.9% slower at the same code | no |

With attempt 1 the bench reads the figures in the datasheet, section "Phases", which miss both rows at every corner.

## Attempt 5

The buffer's first stage was moved to vring, so that it switches at mid-swing of the ring's own levels, and a cross-coupled level shifter restored its outputs to vdd ahead of the output stage. The cell kept its ports (`vdd vring vss in inb out`), and the ring saw the same gate fins as before (2 PMOS and 2 NMOS fins at 20 nm on each input). A DC sweep at the lock levels of vring put the vring inverter's trip point at 0.212, 0.222 and 0.200 V at tt, ss and ff, against 0.337 V at tt for the first stage as drawn (hand DC sweeps of one inverter of each kind).

| Variant | Cell after the vring inverters |
|---|---|
| A | level shifter (NMOS pull-downs of 3 one-fin instances driven by the vring-level pair, 1-fin PMOS at 20 nm cross-coupled on vdd) straight into the output stage, without the 40 nm keepers |
| B | level shifter with 6 one-fin NMOS and 2 one-fin PMOS at 40 nm, its nodes x and xb buffered by 2-fin inverters on vdd into mid and midb, output stage as drawn |
| C | no level shifter: the first stage as drawn (inverters on vdd with the 40 nm keepers), its gates on the vring inverters' outputs instead of the ring nodes |

Variant B is the level-shifting buffer as proposed. Its runs held x and xb of the ph0 and ph180 buffers as the bench holds mid and midb (a hand change to the bench's start state, not kept), because without them a seed's operating point failed gmin and source stepping at tt with 4 NMOS and 1 PMOS fins, and took 0.9 to 1.2 CPU-minutes with 6 and 2. Every run is a hand run of `benches/phases.py` on branch issue26-outbuf with wire 1 and seeds 0 to 5 (2600 to 2605), with offsets drawn on the buffers only (a hand option of that branch's bench that zeroes the other parts' offsets, not landed) or on every part, and the buffer as drawn was run in the same way for the comparison. Each figure is one sigma over the seeds, averaged over the four spacings or duties, followed by the bench's mean + 3σ.

| Buffer | Offsets on | tt spacing | tt duty | ss spacing | ss duty |
|---|---|---|---|---|---|
| as drawn | buffers | 1.61° (7.61°) | 0.73% (3.53%) | 2.68° (13.11°) | 1.29% (7.71%) |
| as drawn | every part | 2.02° (9.36°) | 0.87% (3.94%) | 3.02° (14.69°) | 1.43% (8.16%) |
| B | buffers | 3.55° (14.89°) | 0.88% (4.44%) | 3.03° (13.37°) | 0.93% (4.13%) |
| B | every part | 3.84° (17.17°) | 1.06% (5.28%) | 3.17° (13.51°) | 1.12% (4.93%) |
| C | buffers | 2.37° (9.46°) | 0.71% (4.39%) | 3.17° (11.83°) | 1.17% (5.97%) |
| C | every part | 2.52° (8.85°) | 0.78% (4.49%) | 3.29° (11.29°) | 1.23% (5.99%) |

Variant A was dropped after two seeds at tt and ss. Its output stayed high 4.3 to 6.2% longer than half a period in the nominal runs, because the level shifter pulls each node down directly but pulls it up only after the other node has fallen, and its two seeds spread 3.8° and 1.5% one sigma at tt. Variant B with 4 NMOS and 1 PMOS fin spread 5.1° and 0.96% over two seeds at tt.

The nominal runs, without offsets, read as follows. At the code of the loop's lock state the ring ran slower with every variant, so the bench moved the code once and ran again at 3.2 GHz. vring at that code fell by as much, and the loop's lock codes would move by the same steps.

| Buffer | Corner | Ring at the lock code | vring at the lock code | Code for 3.2 GHz | Spacing, duty error there |
|---|---|---|---|---|---|
| as drawn | tt | 3.1961 GHz | 0.4259 V | 516 | 0.58°, 0.28% |
| as drawn | ss | 3.1954 GHz | 0.4283 V | 383 | 0.89°, 1.56% |
| as drawn | ff | 3.1977 GHz | 0.4165 V | 667 | 0.62°, 0.58% |
| B | tt | 3.1045 GHz (−2.9%) | 0.4202 V | 690 | 1.07°, 0.81% |
| B | ss | 3.1010 GHz (−3.0%) | 0.4212 V | 577 | 0.91°, 0.97% |
| B | ff | operating point failed gmin and source stepping | | | |
| C | tt | 3.1160 GHz (−2.5%) | 0.4208 V | 669 | 0.82°, 1.04% |
| C | ss | 3.1126 GHz (−2.6%) | 0.4220 V | 554 | 1.00°, 0.30% |
| C | ff | 3.1193 GHz (−2.5%) | 0.4123 V | 806 | 0.93°, 0.90% |

The vring inverters draw 1.4 µA (B, at code 516) and 1.2 µA (C, at code 669) from vring a buffer on average, 10 to 12 µA for the eight buffers (tt, nominal deck with a 10 Ω sense resistor in the ph0 buffer's vring pin, hand run). The buffer as drawn draws nothing from vring. That current is taken from the ring, which is why the ring slows by 2.5 to 3% at a fixed code.

The attempt failed for two reasons. First, the ring's edge is nearly linear over its swing. In the nominal run at tt (read from the run's 5 ps output points) the ph0 node rises at 9.0 V/ns and falls at 12.3 V/ns at mid-swing, against 6.5 and 9.0 V/ns at 0.34 V, where the first stage as drawn trips. Moving the trip point therefore gains at most a factor of 1.4 in time per millivolt of offset. Second, the vring inverter adds a stage of its own offsets ahead of the restoring stage, and the level shifter in B decides through NMOS devices whose gates reach only vring, fighting PMOS devices on vdd, so its offsets and its single-instance PMOS move the edges further. Variant C improved the nominal duty at ss (1.56 to 0.30%) and the mean + 3σ at ss, but it widened the one-sigma spacing at both corners and the duty at tt. No variant improves both rows at tt and ss, so the cell as drawn was kept.

Variant C was also run over the bench's 30 seeds with offsets on every part (hand runs on branch issue26-outbuf with the bench of ed9c6c2, wire 1, after the code move to 669 and 554). Against the cell as drawn (datasheet, section "Phases") it reads:

| Corner | `quad_error_deg`, C | as drawn | `duty_error_pct`, C | as drawn | CPU, C |
|---|---|---|---|---|---|
| tt_0p70v_25c | 10.064 | 7.703 | 3.762 | 2.833 | 3.61 min |
| ss_0p665v_125c | 12.822 | 12.581 | 4.571 | 5.892 | 5.47 min |

Only the duty at ss improves, by its smaller nominal error.

## Cause

The buffer's first stage is an inverter on vdd driven by a ring node that swings only to vring (0.42 to 0.43 V at lock). Its switching point therefore sits in the upper part of the ring's swing, where the ring's edge is slower than at mid-swing, and each offset there becomes a large shift in time. The keepers and the output pair only average the two sides. With attempt 1 in place, the buffers' spread at tt splits by device group as follows (six seeds, offsets on that group only):

| Group | Spacing | Duty |
|---|---|---|
| first stage (two one-fin instances a device) | 2.07° | 0.51% |
| keepers (one fin, 40 nm) | 0.93° | 0.34% |
| output inverters and output pair | 0.85° | 0.32% |

At ss_0p665v_125c the buffers' nominal duty error is also 1.56% at the lock level (section "Phases"), so little of the row is left for the spread there.

## Left open

The rows stay in `signoff/pending`. Splitting further cannot help the first stage, whose 2 fins a side are already two instances, and more fins there load the ring. The buffer needs a first stage that decides where a phase crosses its antiphase with a small offset (attempt 4, a plain pair on the keepers, did not), with enough input instances to bring its offset down, or the duty and quadrature trim that the specification plans for a later step. Either one changes the ring's load, so the tuning, loop and wander benches must be run again after it. A first stage on vring that switches at mid-swing (attempt 5) does not help, because the ring's edge is only about 1.4 times steeper there, and it takes 10 to 12 µA from vring.
