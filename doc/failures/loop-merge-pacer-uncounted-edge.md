# Transistor run's pacer refused the uncounted edge at ff

## What was seen

The loop bench of the merged main (80957f5) stopped at ff_0p735v_m40c with wire 1 after its gate run, with `loop: check: the reference edges are not periodic`, 8.1 CPU-minutes in (hand run, `signoff sim signoff/qclk.toml loop --corner ff_0p735v_m40c --at wire=1 -j 1`). No transistor run was made, so every loop row at ff went without a figure. The runs at tt and ss went through, because only the fast process paces the transistor run.

## Cause

Two branches met in `benches/loop.py`. The CPU branch gave the ff transistor run a pacer whose windows were phased on the first reference edge and which refused edges that were not periodic. The start branch put an uncounted reference edge before the counted ones and moved the counted edges 25 ps later, so the run starts with the ring early by that offset. Each branch ran at ff on its own, and neither ran with the other.

## Fix

The pacer's windows follow the uncounted first edge until a switch halfway between that edge's falling window and the second edge's rising window, and follow the counted edges after it. The counted edges must still be periodic, and a first edge too close to the second for the windows fails the run. The tests place the windows on both sets of edges with the offset of either sign, and a window phased on the counted edges alone fails them.

## Runs

The whole bench at ff with the fix (hand runs, loaded machine):

| Figure | Wire 1 | Wire 2 |
|---|---|---|
| `locked` | 1 | 1 |
| Counted errors | +31.2 to −4.4 ps, 8 ring cycles in every cycle | +30.5 to −5.9 ps, 8 in every cycle |
| First counted pulse against the later ones, UP and DN | +0.49, −0.70 ps | +0.48, −0.77 ps |
| Model error, static phase error | 8.95%, 3.66 ps | 12.26%, 4.03 ps |
| Power, reference spur | 1.172 mW, −47.7 dBc | 1.188 mW, −47.9 dBc |
| Transistor run, whole bench | 453 CPU-s, 18.2 CPU-min | 458 CPU-s, 18.3 CPU-min |
