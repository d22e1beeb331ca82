# Settling run too costly for a 100-cycle length

## What was seen

The settling run must grow from 46 to about 100 reference cycles, while the loop bench as a whole must come down from 137 to at most 120 CPU-minutes over its six runs. CI's settling run took 7.2 (tt) to 13.6 (ff) CPU-minutes for 46 cycles.

The run takes a point every 3.7 ps on average, because its 4 ps maximum step (2 ps at ff) binds almost everywhere, with three Newton iterations a point, and 88% of its CPU goes to loading the devices. Yet most of a reference cycle is quiet: the ring and divider are behavioural, and the transistor blocks only act around the reference edges and the divider's edges.

## Where the step must be short

With a longer step between the edges, copies of CI's tt settling deck stopped with "timestep too small" wherever the step crossed one of these with more than about 4 ps (2 ps at ff):

| Stop | Where, from the reference source's edge |
|---|---|
| 1.44 ns, 6.05 ns, 6.14 ns | the samplers' decision and the replica, up to 110 ps after a rising edge; UP rises 140 to 150 ps after it at tt and 110 to 117 ps at ff |
| 7.28 ns | 170 ps after a falling edge, as the replica's output falls, with no window on falling edges |
| 11.29 ns, 23.61 ns | the PFD's reset, UP and DN both high, with steps of 4.07 to 4.2 ps |

Between these the circuit's own truncation error lets the step grow to 15 to 20 ps. A 40 ps ceiling stopped the run at 7.3 to 7.5 ns, and 30 ps reached 14 ns, so the quiet step is 20 ps.

## Fix

ngspice has no maximum step that varies with time, so the bench paces the step through the truncation error. A small source (`pacer_lines` in `benches/loop.py`) drives four phases of a sine through 1 fF capacitors inside windows around each rising and falling edge of the reference source and of the stand-in's divider, and is zero elsewhere. Each capacitor's charge stays below `chgtol`, so its error tolerance is the fixed floor `reltol * chgtol / step`, and the step it allows depends only on the sine's third derivative. Four phases keep the largest derivative within 8%, so the step is steady at about 3% above its target and few points are rejected. The windows run from 30 ps before to 340 ps after a rising reference edge, from 20 ps before to 240 ps after a falling one, and from 40 ps before to 200 ps after (20 ps before to 100 ps after) the divider's rising (falling) edge. The divider windows follow the stand-in's own phase, so they move with the loop. The step inside them is 3.3 ps at tt and ss and 1.9 ps at ff, and the quiet step between them is 20 ps.

Because the record between the windows is sparse, the settling run now takes the ring's edges from the stand-in's own phase (`f0 * time + v(xosc.phase)` passing whole cycles, `measure.integer_crossings`) in place of the crossings of ph0 and ph180. In the 4 ps run's dense record the two agree within 0.008 ps at every edge.

The 45 and 135 degree samplers stay cells. As their clock pins' capacitance (1.77 fF each, which put the samplers' clock edge within 0.1 ps of the cells at tt and ff) they cut the CPU by about a tenth, but at ff the replica's output and with it UP came 1 ps earlier, so the phase drifted by 0.03 ps at every PFD pulse and by 0.49 ps over ten cycles against the 1 ps run.

## Runs

Every run is a copy of CI's settling deck at the corner, wire 1, one thread, on this shared machine, whose CPU times of one deck differ by up to a quarter from run to run (the tt deck at 4 ps took 98 s and 80 s).

| Run | tt, 26 ns (10.4 cycles) | tt, 116.5 ns (46.6 cycles) | ff, 26 ns | ff, 116.5 ns |
|---|---|---|---|---|
| CI's deck, 4 ps (2 ps at ff) | 80 to 98 s | 379 s, 8.1 s a cycle | 154 to 161 s | 673 s, 14.4 s a cycle |
| CI's deck, 2 ps (1 ps at ff) | 153 s | | 301 s | |
| pacer, 3.3 ps (1.9 ps at ff) | 69 s | 278 s, 6.0 s a cycle | 89 s | 372 s, 8.0 s a cycle |
| pacer with the 45 and 135 degree samplers as capacitors | 48 to 57 s | 197 s, 4.2 s a cycle | 74 s | 246 s, 5.3 s a cycle (2 ps) |

Other levers, each measured on the 14 ns or 26 ns tt deck:

| Attempt | Result |
|---|---|
| 8 ps maximum step everywhere | stops at 3.9 ns, singular matrix at the PFD's early flop |
| a triangle code model setting temporary breakpoints every 4 ps inside the windows | steps fall to 0.2 ps after each breakpoint and grow by 2 a step, about 1.6 ps on average; with 20 ps outside the run stopped at 1.44 ns |
| the pacer's sine with 1 pF and 1 V (charge far above `chgtol`) | the allowed step swings with the sine's phase, 875 of 3,709 points rejected, no faster than the 4 ps run |
| the same with gear, maxord 2 | 1,524 of 5,826 points rejected, 76 s against 52 s |
| two windows after a rising edge with a gap at 80 to 110 ps | at ff UP rises in the gap's taper; no faster at tt |

## Trajectory

The phase error at each of the eleven sampler clock edges of the 26 ns runs, from the stand-in's phase, against the runs at the corner's old step and at half of it:

| Run | tt, against 4 ps | tt, against 2 ps | ff, against 2 ps | ff, against 1 ps |
|---|---|---|---|---|
| CI's deck at the old step | | 0.49 ps | | 0.23 ps |
| paced run | 0.28 ps | 0.31 ps | 0.13 ps | 0.10 ps |

## In the bench

The whole loop bench (`signoff sim signoff/qclk.toml loop --corner CORNER --at wire=W`, 100-cycle settling runs, up to four ngspice runs at once on the machine) read:

| Run | Settling run | A cycle | Step check | Locked | End errors |
|---|---|---|---|---|---|
| tt, wire 1 | 509 CPU-s | 5.09 s | −69.2 against −68.3 ps | 1 | −2.4 to −2.7 ps |
| tt, wire 2 | 461 CPU-s | 4.61 s | −66.0 against −66.0 ps | 1 | −3.8 to −4.2 ps |
| ss, wire 1 | 529 CPU-s | 5.29 s | −66.6 against −67.8 ps | 1 | −1.3 to −1.8 ps |
| ff, wire 1 | 754 CPU-s | 7.54 s | −67.2 against −67.0 ps | 1 | −1.7 to −2.1 ps |
| ss, wire 2 | 414 CPU-s | 4.14 s | −71.2 against −70.1 ps | 1 | −4.0 to −4.8 ps |
| ff, wire 2 | 652 CPU-s | 6.52 s | −66.2 against −65.7 ps | 1 | −2.4 to −2.8 ps |

CI's 46-cycle runs had taken 7.2 CPU-minutes at tt (9.4 s a cycle) and 13.6 at ff (17.7 s a cycle) beside the rest of CI.

## What is left

On the whole 46-cycle decks the settling run costs 0.74 (tt) and 0.55 (ff) of what it did a cycle, run beside three or four other ngspice runs, not the third that the budget needs. The 45 and 135 degree samplers as capacitors would take tt to about half, at the cost of the drift above. What remains is the windows: about 0.6 ns of every 2.5 ns reference period in lock, and up to 1 ns while the reference and divider edges are apart, stepped at 3.3 ps. The step there cannot be longer, because 4.1 ps already stopped the run at tt.

## Cost a cycle, second pass

Copies of the settling deck of hand runs of the loop bench (wire 1), cut at 40 ns, 16 reference cycles from the step:

| Attempt | Run | Result |
|---|---|---|
| Quiet step of 30 or 40 ps in place of 20 ps | tt, the three runs side by side | 62.9 and 81.3 against 63.1 CPU-seconds: the points between the windows fall from 63 to 46 and 42 a cycle, but each takes more Newton iterations |
| The truncation-error tolerance of 7 that the transistor run keeps (`set xtrtol=7`), with the pacer's sines scaled to hold the same step | ff | the steps between the windows grow from 13.6 to 20 ps, and the run stops at 7.478 ns, 368 ps after a falling reference edge and outside every reference window; the tighter tolerance had kept the step short across that edge |
| Rising reference window ending 250 ps after the edge in place of 340 ps at ff, where UP and DN have fallen 155 ps after the edge in lock | ff | 8,774 against 9,091 points (3.5% fewer), because in acquisition the divider windows cover much of the same time; not taken for so small a saving |

The settling run therefore keeps its windows, steps and length. Per cycle it read 4.04 CPU-seconds at tt in the old and the new bench side by side, and 5.27 at ff.
