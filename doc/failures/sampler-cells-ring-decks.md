# Ring decks with the sampler cells stopped at their start

## What failed

With the samplers as cells in place of capacitors, the tuning bench's latched-start run and its sweep stopped with "timestep too small" at 0.11 to 0.14 ns (tt, 15 ps step), before anything had switched. The first wander deck failed its operating point at tt until the antiphase samplers' latches were held, and at ff until the replica's output node was held as well. At ff the wander deck also stopped at 1.6 ns with a 4 ps step while the divider ran, and at 6.5 ns at a sampler edge with the divider held.

## Cause

A sampler in reset holds both inputs of its NOR latch low, and the operating point left that latch at its balanced point (0.352 V on both outputs at tt). In the transient the latch regenerates within a few picoseconds, which a 15 ps trapezoidal step cannot follow. The antiphase samplers evaluate while the samplers' clock is high, and where a run holds both nodes of a ring pair at one level (the latched start, the preset runs' mid-swing start) their own latch sits at its balanced point in the same way. The replica's output flop leaves its output floating while its clock is low, and at ff the operating point failed on that node.

The stops at ff with a 4 ps step are the ones that led the loop's decks to a 2 ps step at the fast process. Gear integration and a gmin of 1e-11 did not move them.

## Fix

`tuning.ring_loads` holds every output latch of the samplers resolved (q high, qb low) and the antiphase samplers' own latches resolved in the operating point. Every deck that takes the ring's loads from it carries these holds: the tuning sweep, the preset and gate runs of the loop bench and the wander bench. The wander bench also holds the replica's output node high, and runs with a 2 ps step at the fast process as the loop's gate run does.

## Runs

- `signoff sim signoff/qclk.toml tuning --corner tt_0p70v_25c --at wire=1` before and after the holds. With them it ran to its end in 4.30 CPU-minutes.
- The wander deck at ff_0p735v_m40c by hand, with a 4 ps step (divider running and held, trapezoidal and Gear, gmin 1e-12 and 1e-11) and with a 2 ps step, which ran to its end in 2.3 CPU-minutes.

Decks that take the sampler without its output latch while the clock is held (failure note "Tuning bench over its CPU budget", section "Third pass") have no output latch to hold, and hold only the partners' sense latches.
