# Transistor loop run started away from its lock state

The transistor run at tt_0p70v_25c with doubled wire started its ring at 2.922 GHz against 3.201 GHz in the preset run at the same codes, and showed no lock. With `uic`, the first point had vring at −0.229 V (given 0.429 V), the DAC's gate line at 0.128 V (operating point 0.044 V) and the DAC mirror node at −13.7 V, and the gate line then stayed near 0.21 V.

## Causes

The kit devices load through OSDI with internal nodes (drain and thermal nodes named `device#di` and `device#t`) that `.ic` cannot name ("IC on non-existent node ... ignored"). With `uic` they start from zero and the first point is solved from them. Even the bias cell alone, started with `uic` from its own operating point at ss_0p665v_125c, moved its enable complement from 0 V to 0.305 V and vbn from 0.375 V to 0.453 V at the first point. So `.ic` with `uic` cannot give a consistent start, however complete the list.

Without `uic`, the operating point of the whole analog top does not converge from scratch. Runs of the gate deck's operating point with one change at a time gave:

| Held while solving | Result |
|---|---|
| nothing, or `.nodeset` of every block node | singular matrix at the DAC, then a failed transient operating point |
| bias nodes | singular matrix in the PFD's flip-flops |
| bias, PFD, replica and divider from their rest run | singular matrix in the samplers and the PFD |
| every node of the preset ring deck, from its own operating point | converged, 2.1 CPU-seconds against 8.7 for the free operating point |

Note that `.ic` holds nodes only in a transient's operating point, never in `op`. The divider enabled in the operating point also left it without a solution, because its dynamic nodes have no DC path.

A ring started by its kick moves vring at the release, and the DAC's unit gates carry that step onto the gate line, which recovers with a time constant of about 17 ns. The preset runs count from 2.5 ns, when the gate line was still 4.3 mV (tt) and 5.3 mV (ss) above its operating point, so the behavioural ring was fitted to a ring that was 0.2% away from its settled frequency.

## Fix

- The preset runs and the gate run start the ring running: the operating point is solved with the phases held in mid-swing, vring at its running level and the bias nodes held, and no kick is given. The gate line then starts within 0.02 mV of its operating point (tt and ss, wire 1).
- The gate run is the preset runs' ring deck at the lock code, with the divider released at 1 ns. Its ring frequency is compared with the behavioural ring's at the same code and vp, within 0.05%.
- The loop run solves its operating point with every node held: the gate run's state at a point 0.7 ns before an aligned ring edge with the divider output low, the pump from the operating point of the current blocks at the lock code, the PFD, replica and window sampler at rest, and the logic lines at the lock code. The reference edges are placed from the gate run's own divider edges, so the separate 3.5 ns start run and the clearing edge are gone.
- The bias nodes and the ring period at the first and last counted cycles are compared with the operating point of the current blocks at the lock code and printed.

## What remains

The co-simulated logic reads 0 in the operating point and gives its codes 1 ps into the transient, so for about 2 ps every line that should be high is pulled down by its kit inverter. In the typical run the thermometer line t1 dipped to 0.20 V, vring by 19 mV and the gate line by 2.1 mV, and all had recovered within about 4 ps. The first counted cycle still read every bias node within 1 mV of its operating point, but the ring's period before the first reference edge was 0.10% longer than in the gate run at tt_0p70v_25c (0.02% at ss_0p665v_125c), against a limit of 0.05%.

From a consistent start the error still moves away from the start offset. At tt_0p70v_25c, wire 1, DAC code 472 (the gate run's ring within 0.002% of the behavioural ring and 0.006% of 3.2 GHz), the error went from +34.4 ps to −66.0 ps over the ten cycles, settling towards about −75 ps, so the PFD nulls far from the in-phase sampler's decision. Once the error had passed −45 ps the logic stepped the DAC code, and each step lifted the DAC's gate line by about 4 mV (9 mV over the last three cycles), because the unit gates switch onto it. These belong to the replica's timing and the DAC, not to the start.

## CPU of the transistor part

At tt_0p70v_25c, wire 1, the gate run took 96 CPU-seconds and the loop run about 855, of which about 100 went to its operating point. At ss_0p665v_125c the whole transistor part took 742 CPU-seconds, and in the clean-clone CI run of the same version it took 750 to 865 at tt and ss. Its share is 7 CPU-minutes.

### Where the time went

A copy of that CI run's loop deck at tt_0p70v_25c, wire 1, cut to 2.5 ns and given `rusage all`, took 309 CPU-seconds. The operating point took 262 of them in 154 Newton iterations. About 100 of those were the direct solve, which never converged, and the rest were dynamic gmin stepping. Each operating-point iteration cost 1.7 s against 11 ms for a transient one, because ngspice applies every node held by `.ic` in every load, and for each held node it clears the node's row by looking up every node of the circuit. The cost therefore grows with the held nodes (4,282) times the equations (10,041).

The transient's 889 time points took 47 CPU-seconds, 80% of it in device load. The deck has 1,131 BSIM-CMG devices (963 in the analog top, 168 in the logic's kit-inverter drivers), 7,016 resistors and 5,201 capacitors, nearly all of them the kit cells' extracted networks. Of the analog top's 4,484 nodes, 1,750 join exactly two resistors and nothing else. One time point in six was rejected, because the XSPICE devices make ngspice cut `trtol` from 7 to 1.

### Changes kept

| Change | Where | Effect at tt_0p70v_25c, wire 1 |
|---|---|---|
| every node of a kit cell that only joins two resistors is taken out, the two resistors summed | `tools/mergedevices.py`, with the merged cells and the loop run's kit cells | 10,041 equations become 6,997, and 1,701 of the 4,282 held nodes go. The loop run's errors stay within 0.11 ps of the CI run's, and the gate run's ring frequency within 8e-8 of it |
| `noopiter`, straight to gmin stepping | loop run | 53 operating-point iterations in place of 154, 91 CPU-seconds in place of 267, the same start to the printed digits |
| only the nodes that a device or a source touches are held, and nodes of resistors and capacitors alone are solved | loop run | 905 held nodes in place of 2,581, operating point 15 CPU-seconds in place of 37.5, the start within 43 µV (set lines inside the PFD's flip-flops) |

Note that a node of resistors and capacitors alone settles within femtoseconds of its neighbours, so solving it at the operating point in place of holding it at the gate run's value does not move the run.

With all three, the loop run from the whole bench's own start at tt_0p70v_25c, wire 1, took 483 CPU-seconds, 14 of them in the operating point. Its per-cycle errors (ps) were 31.81, 0.88, −27.39, −48.75, −64.53, −76.58, −85.60, −92.57, −97.82, −96.88 and −110.83, against 31.81, 0.88, −27.39, −48.75, −64.52, −76.57, −85.53, −92.55, −97.81, −96.90 and −110.78 in the CI run, and every count read 8. The transient alone still takes about 470 CPU-seconds, so the transistor part stays above its share of 420.

Whole runs of the loop bench with these changes (`signoff sim signoff/qclk.toml loop --corner CORNER --at wire=1 -j 1`, TUNING_JOBS=1) gave:

| Corner, wire 1 | Transistor part | Gate run | Whole bench | Errors against the CI run |
|---|---|---|---|---|
| tt_0p70v_25c | 447 CPU-s | 30 CPU-s | 20.4 CPU-min | within 0.1 ps, counts 8, gate error +0.0015% as before |
| ss_0p665v_125c | 402 CPU-s | 38 CPU-s | 20.2 CPU-min | within 0.1 ps, counts 8, gate error −0.0206% as before |

The CI run of the same version took 829 and 865 CPU-seconds for the transistor part at these corners.

Restoring `trtol` to its default of 7 (`set xtrtol=7`), which the gate run's ring integrates with, cut the rejected time points from 1,661 to 4 and the loop run to 372 CPU-seconds from the CI run's start at tt, with errors within 0.70 ps, and to 404 at ss_0p665v_125c within 0.21 ps. From the whole bench's own start at tt, which differs only in the nodes that the series join takes out, the same setting stopped with "timestep too small" at 5.737 ns, 32 ps after the third reference edge, and so did `xtrtol=3`. `xtrtol=2` stopped at 0.736 ns. Longer steps across the kit cells' stiff nodes are the cause described in the timestep note, so the loop run keeps the `trtol` of 1 that ngspice sets for XSPICE devices.

### Attempts

| Change | Result |
|---|---|
| default sparse solver in place of KLU | the loop run had not finished after 17 CPU-minutes and was stopped |
| maximum step 6 ps in place of 4 ps | "timestep too small" at 0.839 ns, 0.1 ns after the first reference edge reached the samplers |
| only the ring phases, the divider's nets and the logic lines held, every other node as a nodeset | singular matrix in the PFD's flip-flops and the dummy buffers, no operating point |
| `gminfactor=100` | 135 operating-point iterations in place of 61, 76 CPU-seconds in place of 37.5 |
| `gminsteps=4` or `gminsteps=10` (fixed gmin ladder) with 904 nodes held | the ladder failed and the operating point took 259 or 279 iterations, 65 or 70 CPU-seconds against 15 |
| the direct solve left on, with 904 nodes held | it still failed, 139 operating-point iterations, 34 CPU-seconds against 15 |
| gear, maxord 2, over the first 5 ns | 3.9 iterations a time point as with trap, 73.7 CPU-seconds against 75.5 |
| gear, maxord 2, with `xtrtol=7`, the whole run | reached its end in 325 CPU-seconds, but the ring ran 0.19% slower than under trap and the errors moved by up to 16 ps |
| `xtrtol=7` with the reference's PWL given extra points of unchanged value every 10 ps for 80 ps after each rising edge, so that ngspice restarts with a first-order step there | reached its end in 387 CPU-seconds with errors within 0.93 ps, one run only, so not kept |
| the gate run saving three vectors in place of every node | no saving within the machine's spread (36.5 against 28.2 CPU-seconds) |

With `trtol` at 1 the time points average 3.5 ps against the 4 ps maximum step, one in six is rejected, and each takes 3.7 Newton iterations, 11.6 ms of device load apiece. The transient's cost is therefore set by the step control and by the load of the 1,131 devices, and no option tried lowers it without stopping the run or moving the ring.

The logic's output delay was also set to 1 fs in place of 1 ps to shorten the dip of its lines at the start. The run's figures did not change in any digit, so the dip is not set by that delay.

## First pump pulse and lock state

The design review (findings 27 to 29) read the clean-clone CI run's transistor runs edge by edge. UP rose 102.2 ps after the first `refs` edge at tt and 119.4 to 119.7 ps after the next three (ss 136.6 against 159.0 ps, ff 78.8 against 91.7 ps), because the replica, PFD and pump started from an operating point and not from their running state, so the first pump pulse carried about half its charge. The run also started at the integer part of the settling run's code, with neither the accumulator's fraction nor the sigma-delta's state, and the gate run, which gives the model the ring's frequency at that code, held the samplers' clock high, while in the loop it runs.

### Changes

- One reference edge at the lock phase precedes the counted cycles and is not counted. The reference then moves by the 25 ps start offset before the first counted edge. The bench prints the rise of UP after `refs` and of DN after the ring's aligned edge at every edge, and the first counted cycle's must lie within 2 ps of every later one's.
- The logic's integral path is replayed from the settling run's own bits (`compare.lock_state`), and the replay must give every code of the run. The accumulator's fraction and the sigma-delta's state at its end are built into the transistor run's logic (`PRESET_FRACTION`, `PRESET_SIGMA`), whose locked preset leaves reset at the first edge. The run records its code, and the replay from its own bits must give that too.
- The gate run clocks the samplers and their partners for two reference cycles and counts the second, and the model takes its drift from that count. The stand-in comparison and the start period still use a count with the clock held high, which is the state the loop run starts from.
- vbpf's leakage across the filter was cut in the circuit (failure note "Filtered bias pulled up by leakage at the slow corner"), and the run starts it at the bypassed level, within 0.04 to 0.11 mV of its running level at ff and tt and 0.28 mV at ss.

vp is not started away from its quiet level. Its pole is 0.34 ns, so a start at the settling run's locked level returns to the quiet level within the lead and only moves the ring's free-running period, which failed the start gate at ff in attempt 3 of the failure note "Static phase error and model agreement on the ten-cycle transistor run". The uncounted edge gives vp the pump's running pulse before the count.

### Result

Hand runs of the loop bench at every corner and wire load (datasheet, section "Closed loop"):

| Run | UP after `refs`: uncounted edge, counted edges | First counted cycle: UP, DN after the ring | Start and end period against the gate run | vbpf at the first and last counted cycles against the operating point | Gate run, transistor run |
|---|---|---|---|---|---|
| tt, wire 1 | 102.2, 119.3 to 119.8 ps | +0.50, −1.19 ps | −0.003%, −0.089% | 0.00, +0.01 mV | 48 s, 344 s |
| ss, wire 1 | 136.6, 158.8 to 159.2 ps | +0.36, −1.59 ps | −0.002%, −0.076% | +0.01, +0.03 mV | 45 s, 323 s |
| ff, wire 1 | 78.5, 91.6 to 92.1 ps | +0.50, −0.73 ps | −0.002%, −0.057% | +0.04, +0.04 mV | 81 s, 583 s |
| tt, wire 2 | 112.7, 129.0 to 129.3 ps | +0.37, −1.31 ps | −0.002%, −0.100% | 0.00, +0.01 mV | 54 s, 334 s |
| ss, wire 2 | 151.0, 172.6 to 172.9 ps | +0.29, −1.53 ps | −0.004%, −0.088% | +0.01, +0.03 mV | 56 s, 325 s |
| ff, wire 2 | 85.8, 98.2 to 98.7 ps | +0.45, −0.72 ps | −0.002%, −0.044% | +0.04, +0.04 mV | 103 s, 541 s |

The uncounted edge still shows the short pulse, and every counted edge lies within 0.5 ps of the others. DN after the ring's aligned edge moves by about 1.5 ps as the error crosses zero, which follows the PFD's response to the sign of the lead, so the first counted cycle reads 0.7 to 1.6 ps below the later ones. The end period is shorter than the gate run's because the proportional path holds vp below its quiet level at the run's end. The replay of the logic from each run's own bits gave every code of both runs. The stand-in comparison of the gate run read −0.009 to +0.027%, and the samplers' clock moved the ring by +0.007 to +0.014% against its held count.

The uncounted edge adds 2.5 ns to a run of 29.7 ns, which at the transistor runs' measured rate is about 29 CPU-seconds at tt, 27 at ss and 49 at ff. The longer gate run (8.6 ns in place of 5.8 ns) took 48, 45 and 81 CPU-seconds at tt, ss and ff with wire 1, against 30, 29 and 49 in the baseline hand runs of the previous version on the same machine. A start from a saved running state would cost no extra cycle, but its state would have to come from a transistor run at the same phase and code, which the bench does not have.
