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

First, the decks held the partners' output latches as well, in the state that `outp` high sets. The preset run above then converged, but the loop bench's gate run at ff (coarse 1, band 22, code 636, vring started at 0.416 V) failed the same way, after a settling run that locked.

The decks that hold the samplers' clock high (tuning sweep and latched start, preset runs, gate run) now drive the partners' INVx8 from a source of its own that starts low and rises 10 ps into the run (`tuning.PARTNER_RELEASE`). For the operating point the partners sit in reset like the other samplers, with their sense latch's outputs held low and their output latches held, and 10 ps later they start to evaluate and stay evaluating, as they do with the clock held. In the loop's transistor run that inverter is driven by `refs` itself, which the gate run's state maps it to. With that change the failing preset deck and the failing gate deck both solved their operating points and ran past the release (30 ps transients by hand). The wander bench clocks the samplers and keeps the partners on the INVx8 of `refs`, with their sense latches held evaluating, which converged at every corner.

## Runs

- `signoff sim signoff/qclk.toml loop --corner ff_0p735v_m40c --at wire=1`, which stopped at its first preset run.
- The tuning bench at ff_0p735v_m40c, wire 1, run before this note, which stopped at its latched-start deck.
- Eight copies of the failing preset deck with an 8 ps transient, about 1 CPU-minute each.
- `signoff sim signoff/qclk.toml loop --corner ff_0p735v_m40c --at wire=1` with the output latches held, which stopped at its gate run.
- The failing preset deck and gate deck with the partners released at 10 ps, 30 ps transients.
