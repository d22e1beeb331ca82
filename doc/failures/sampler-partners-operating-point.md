# Operating point at ff with the antiphase samplers

## What failed

With the antiphase samplers on the ring nodes, the operating point of the loop bench's first preset run at ff_0p735v_m40c (coarse 1, band 31, wire 1) failed dynamic and true gmin stepping and source stepping, and the transient's own operating point then stopped with "timestep too small". The bench stopped there after 0.83 CPU-minutes. The tuning bench at the same corner had also stopped in its latched-start deck with ngspice failing, after 0.27 CPU-minutes, in a run made before this note; that run's log was not kept, so its cause was not read.

## Cause

The preset and tuning decks hold the samplers' latches for the operating point: the output latches of the samplers in reset, and the sense latches (`outp`, `outm`) of the partners, which evaluate while `refs` is held high. The partners' own output latches were left free. Copies of the failing deck, cut to an 8 ps transient so that the operating point is solved as in the run, gave:

| Change to the deck | Operating point |
|---|---|
| none | fails |
| partners taken out | converges |
| divider taken out | fails |
| ph0 and ph180 started 90 mV apart in place of at one level | fails |
| partners' sense latches not held | fails |
| partners' sense latches held in the state their inputs drive | fails |
| partners' tail and input drains held as well | fails |
| partners' output latches held, in the state their sense latch sets | converges |

The output latch is a pair of NOR gates on the sense latch's outputs. Held or not, its state follows from `outp` and `outm`, but left free it gives Newton two more nodes to move at the start of the stepping, and at ff that was enough to lose it. Which change tips a deck this close to failing is not a cause that the runs can separate further.

## Fix

The decks now hold the partners' output latches as well (`anti`, `antib` high and low, the state that `outp` high sets), in `tuning.sampler_lines`, which the tuning, preset and wander decks share. The preset run above then converged, and the loop, tuning and wander benches at ff were rerun (datasheet, sections "Samplers" and "Tuning").

## Runs

- `signoff sim signoff/qclk.toml loop --corner ff_0p735v_m40c --at wire=1`, which stopped at its first preset run.
- The tuning bench at ff_0p735v_m40c, wire 1, run before this note, which stopped at its latched-start deck.
- Eight copies of the failing preset deck with an 8 ps transient, about 1 CPU-minute each.
