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

The runs do not isolate one cause. The deck's operating point at ff is close to failing, and taking the partners out, holding their output latches, or holding the DAC's regulator nodes each made one deck or another solve (below). The partners are the change that brought the failures: the preset and tuning decks at ff solved before they were added.

## Fix

The fix took three tries, each checked on copies of the failing decks cut to a short transient.

1. The decks held the partners' output latches as well, in the state that `outp` high sets. The preset run above then converged, but the loop bench's gate run at ff (coarse 1, band 22, code 636, vring started at 0.416 V) failed the same way, after a settling run that locked.
2. The partners' INVx8 was driven from a source of its own that starts low and rises 10 ps into the run (`tuning.PARTNER_RELEASE`), so that for the operating point the partners sit in reset like the other samplers. The failing preset and gate decks then solved, but the preset run at band 0 failed its operating point, and with the DAC's regulator nodes held it solved and then stopped with "timestep too small" at 22.8 ps, as the partners regenerated across a 4 ps step. The tuning bench's latched start at tt also stopped at 74.8 ps: its ring starts with each pair at one level, so a released partner stays balanced until it regenerates within a step.
3. Kept: in the loop's preset and gate decks the partners are released at 10 ps, with breakpoints every 2 ps over the 60 ps after the release, and the DAC's regulator nodes (its replica loop, main source, dump hold and reference) are held at the operating point of the current blocks at the deck's code and starting level (`presets.dac_point`). The band 0 preset deck then solved and ran through the release. The tuning decks keep the partners evaluating from the operating point with their output latches held (try 1), which ran at tt, ss and ff. The wander bench clocks the partners from `refs`, as in the loop, with the same holds. In the loop's transistor run the partners' inverter is driven by `refs`, which the gate run's state maps it to.

## Runs

- `signoff sim signoff/qclk.toml loop --corner ff_0p735v_m40c --at wire=1`, which stopped at its first preset run.
- The tuning bench at ff_0p735v_m40c, wire 1, run before this note, which stopped at its latched-start deck.
- Eight copies of the failing preset deck with an 8 ps transient, about 1 CPU-minute each.
- `signoff sim signoff/qclk.toml loop --corner ff_0p735v_m40c --at wire=1` with the output latches held, which stopped at its gate run.
- The failing preset deck and gate deck with the partners released at 10 ps, 30 ps transients; the band 0 preset deck with the release, with the DAC's nodes held, and with both and the breakpoints (30 to 120 ps transients).
- The tuning bench at tt_0p70v_25c, wire 1, with the release (stopped at 74.8 ps), and at tt and ss (wire 1) and ff (both wires) with try 1.
- `signoff sim signoff/qclk.toml loop --corner ff_0p735v_m40c` with try 3, both wire loads.
