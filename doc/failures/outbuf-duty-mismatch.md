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

With attempt 1 the bench reads the figures in the datasheet, section "Phases", which miss both rows at every corner.

## Cause

The buffer's first stage is an inverter on vdd driven by a ring node that swings only to vring (0.42 to 0.43 V at lock). Its switching point therefore sits in the upper part of the ring's swing, where the ring's edge is slower than at mid-swing, and each offset there becomes a large shift in time. The keepers and the output pair only average the two sides. With attempt 1 in place, the buffers' spread at tt splits by device group as follows (six seeds, offsets on that group only):

| Group | Spacing | Duty |
|---|---|---|
| first stage (two one-fin instances a device) | 2.07° | 0.51% |
| keepers (one fin, 40 nm) | 0.93° | 0.34% |
| output inverters and output pair | 0.85° | 0.32% |

At ss_0p665v_125c the buffers' nominal duty error is also 1.56% at the lock level (section "Phases"), so little of the row is left for the spread there.

## Left open

The rows stay in `signoff/pending`. Splitting further cannot help the first stage, whose 2 fins a side are already two instances, and more fins there load the ring. The buffer needs a first stage that decides where a phase crosses its antiphase with a small offset (attempt 4, a plain pair on the keepers, did not) (mid-swing, where the pair's differential slope is about twice a single node's), with enough input instances to bring its offset down, or the duty and quadrature trim that the specification plans for a later step. Either one changes the ring's load, so the tuning, loop and wander benches must be run again after it.
