# Preset search and settling run over their CPU share

## What was seen

In the last clean-clone CI run the loop bench's preset search took 5.4 to 8.3 CPU-minutes per corner and wire load, and the settling run with its short start run 9 to 10.3. The loop bench has 18 CPU-minutes per corner and wire load, and the transistor part needs about 7 of them, so these two parts must come to 10 or less.

## Where the CPU goes

Hand runs of both parts at wire 1, with every ngspice run timed on its own (a script that calls `presets.characterise` and `loop.settle` with the corner variables that signoff sets, and the CI run's netlist and corner headers). The machine carried 4 to 8 other ngspice runs, which moved the CPU of one deck by up to 35% from run to run.

| Run | tt_0p70v_25c, before | tt_0p70v_25c, after | ss_0p665v_125c, before | ss_0p665v_125c, after | ff_0p735v_m40c, after |
|---|---|---|---|---|---|
| preset ring runs, 4 ns each | 7 runs, 191 s | 7 runs, 227 s | 7 runs, 172 s | 7 runs, 227 s | 9 runs, 342 s |
| divider timing | 139 s (8.5 ns) | 65 s (3.5 ns) | 50 s (3.5 ns) | 73 s (3.5 ns) | 66 s (3.5 ns) |
| bias and start operating points | 4.5 s | 4.9 s | 4.6 s | 7.8 s | 5.6 s |
| logic library build | 13 s | 13 s | 13 s | 13 s | 13 s |
| settling start run, 4 cycles | 51 s | none | 50 s | none | not run |
| settling run, 48 cycles | 510 s | 629 s | 571 s | 609 s | not run |
| sum | 908 s | 939 s | 859 s | 929 s | |

The "before" column at ss already had the short divider timing run. The machine carried more runs during the "after" runs, so their decks, which are the same as before for the ring runs and the settling run, read 10 to 30% more CPU. What the changes save is what they leave out: 5 ns of divider timing run (139 against 60 CPU-seconds at tt in back-to-back runs), the 4-cycle start run (about 50 CPU-seconds), and two ring runs at ff (about 55 CPU-seconds). The logic library is built again at the lock code for the transistor run, so it costs 26 CPU-seconds a corner.

The settling run takes one point per 4 ps (its maximum step) and three Newton iterations per point, with 4,210 equations. An accounting run of its first 10 ns with `rusage` gave 47.8 s, of which 34.4 s were spent loading the matrix and 6.5 s factoring it. With the PFD taken out (its outputs held, for the accounting only) the same 10 ns took 17.0 s with the same number of points and 1,571 equations. The PFD's kit cells, four of them flip-flops, carry about 2,200 extracted capacitors and 2,300 resistors. The PFD costs 60 to 65% of the settling run (the same comparison at a higher load gave 25.3 against 58.9 s). With the replica taken out the run took 36.8 s, so the replica costs about a quarter.

## Fix

| Lever | Effect |
|---|---|
| Divider timing read on the first count after the divider's release, the run ending one divided cycle after the first reference edge (3.5 ns in place of 8.5 ns) | the same divider and window delays to 0.003 ps and the reference delay within 0.07 ps at every corner (the three counts of the CI run's decks); 139 to 60 CPU-seconds at tt in back-to-back runs |
| Coarse search stepping from coarse 1 towards the target, in place of the fixed order 1, 2, 0, 3 | the same coarse setting wherever the old order found one; at ff_0p735v_m40c (both wire loads) two ring runs fewer, about 55 CPU-seconds |
| Settling start run left out, the reference moved by exactly 1.25 ring periods at the fit's frequency | one 4-cycle run (about 50 CPU-seconds) less at every corner; see below for the step |

The start run measured the error at its fifth reference edge and moved the reference by 1.25 periods less that error. The step itself acts at the third edge, where the error had already changed, so the error after the step read 3.6 ps (tt), 4.2 ps (ss) and 2.6 ps (ss with doubled wire) off 1.25 periods in the CI run. Without the start run it reads 2.2 ps (tt) and 2.4 ps (ss) off, and 2.1 and 2.3 ps with doubled wire. The bench now checks this error and fails beyond 10 ps. The trajectory differs from the old one by the difference of the two steps (5.8 ps at tt, 6.6 ps at ss), which decays to under 1 ps from the 11th sampled edge at tt and the 15th at ss, and to under 0.1 ps for the last 29 (tt) and 24 (ss) of the 48 edges. Every sampler bit of both runs is unchanged, both lock at the same final code (477 at tt, 456 at ss), and `pfd_error_ps` reads −31.72 against −31.76 ps (tt) and −36.23 against −36.33 ps (ss). With doubled wire the runs against the CI run's gave the same bits, final codes (462 and 371) and last five errors, and `pfd_error_ps` −33.74 against −33.77 ps (tt) and −35.38 against −35.39 ps (ss). Their settling runs took 511 and 528 CPU-seconds and their preset searches 196 and 205, on a less loaded machine.

With these changes the preset search gave the same coarse, band and DAC codes and the same frequencies to the printed 0.1 MHz as the CI run at tt, ss and ff (wire 1), the same divider and window delays to 0.001 ps, and reference delays within 0.007 ps (tt and ss) and 0.021 ps (ff).

## Start run replaced by the error before the step

The divider's differential input and the replica's new null moved the natural start error to about 10 ps, so the step without the start run read 10.6 ps off 1.25 periods and the start run came back. It is now left out for good. The reference moves by exactly 1.25 ring periods at the fit's frequency, and the bench checks the error at the first moved edge against the error one edge before it less 1.25 periods, within 10 ps. The run therefore starts its acquisition from 1.25 periods less the natural error (−67.8 ps after the step at tt, −68.8 ps at ss and −70.8 ps at ff, against −78 ps). In the whole bench with wire 1 (`signoff sim signoff/qclk.toml loop --corner CORNER --at wire=1 -j 1`) the step read 0.3 ps (tt), 0.0 ps (ss) and 0.8 ps (ff) off, every settling run locked, and the start run's 0.6 to 1.5 CPU-minutes per corner were saved.

## Coarse search from the slowest band

The coarse search ran band 0 and band 31 of a setting in parallel. It now runs band 31 first and runs band 0 only when band 31 is not already faster than the target, so at ff, where coarse 1's slowest band reads 3.33 GHz, the search skips coarse 1's band 0 (one ring run, about 35 CPU-seconds, at both wire loads). The coarse, band and code found are unchanged at tt, ss and ff.

## Transistor run of six cycles

The transistor run now counts six reference cycles in place of ten, which saves about 40% of its transient. Its checks read the same: eight ring cycles in every counted cycle, the mean error of the last three cycles within half the start offset (a loop that removes the plan's least fraction of 0.19 per cycle reads 0.35 of the offset there), the nodes and the period at the first and last counted cycles, and the power over the last four cycles.

The reference spur is read from the same record after its first reference edge. The Blackman-Harris window spread each tone over four bins either side, so the record needed ten reference periods before a sideband cleared the carrier's lobe, and a six-cycle run printed `no spur figure`. The spur is now taken with a Hann window, whose main lobe spans two bins either side, so six periods suffice. On the waves of the clean-clone CI run's transistor runs (ten cycles) the two windows over the whole record read:

| Run | Blackman-Harris, 10 periods | Hann, 10 periods | Hann, first 6 periods |
|---|---|---|---|
| tt_0p70v_25c, wire 1 | −32.91 dBc | −32.67 dBc | −30.19 dBc |
| tt_0p70v_25c, wire 2 | −32.95 dBc | −31.62 dBc | −30.82 dBc |
| ss_0p665v_125c, wire 1 | −30.92 dBc | −30.71 dBc | −28.53 dBc |
| ss_0p665v_125c, wire 2 | −32.11 dBc | −31.87 dBc | −29.59 dBc |
| ff_0p735v_m40c, wire 1 | −27.48 dBc | −27.05 dBc | −26.61 dBc |
| ff_0p735v_m40c, wire 2 | −27.65 dBc | −26.92 dBc | −27.06 dBc |

The window alone moves the figure by at most 1.3 dB. The first six cycles read up to 2.7 dB higher, because the transistor run's error still walks away from its start and does so fastest in its first cycles. The stretch row is missed with either record.

## Preset runs straight to gmin stepping

The direct solve of a preset ring run's operating point fails at every corner and ngspice then falls back to dynamic gmin stepping, so the preset runs now skip the direct solve (`noopiter`), as the transistor run does. The tt deck at code 479 of the clean-clone CI run took 18.4 and 15.9 against 23.1 and 20.0 CPU-seconds in back-to-back runs, the ff deck at code 518 24.6 against 27.0, and the ss deck with doubled wire at code 279 22.4 against 24.3. At tt the frequency agreed within 0.01 ppm and the mean current, vring, vp, vbpf and vbn within 2 nV or 2 pA.

## Run length after the step

In both clean-clone CI runs the quadrature and window bits last read outside at the 8th sampled edge (tt), 9th (ff) and 11th (ss), at both wire loads, so the lock figure's 32 cycles need 40, 41 and 43 edges. The settling run now gives 46 in place of 48, which leaves three spare at ss.

## CPU of identical runs

The CPU time of one deck moves a good deal from run to run on this machine. Eight copies of the tt preset deck run together took 25.0 to 28.5 CPU-seconds each, four together 26.7 to 28.9, and the same deck alone 28.0, where it had taken 20.0 to 23.1 alone an hour earlier. The CI figures of the benches carry that spread.

## Attempts that did not work

| Attempt | Run | Result |
|---|---|---|
| Preset count windows ending at 3.25, 3.5 or 3.75 ns in place of 4 ns | the CI run's preset waves at all six corners and wire loads, recounted | frequencies up to 86, 58 and 41 ppm off the 4 ns count (ff_0p735v_m40c, coarse 0), against 50 ppm allowed, because the ring still drifts after 2.5 ns; the windows stay |
| Divider timing at a 4 ps maximum step in place of 2 ps | tt, 3.5 ns deck | window delay 0.63 ps off (31.96 against 31.33 ps), against 0.2 ps allowed; 38 CPU-seconds |
| Settling run at a 6 ps maximum step | tt, first 10 ns | stops at 6.06 ns with "timestep too small" |
| Settling run at a 5 ps maximum step | tt, whole run | completes in 419 against 510 CPU-seconds and locks, but the trajectory, within 0.4 ps of the 4 ps run for 38 cycles, moves by up to 3.6 ps after the in-phase sampler decides a 3 ps error the other way at cycle 39; `pfd_error_ps` −32.33 against −31.76, final code 479 against 477 |
| Ring runs' operating point by source stepping (`.options noopiter gminsteps=0`) in place of dynamic gmin stepping, which takes about 630 iterations and 20% of each ring run | tt deck at DAC code 472, whole run, and the operating points of every preset deck at tt, ss and ff | at tt the same frequency within 0.04 ppm and means within 20 nV for 21.6 against 24.9 CPU-seconds, and every tt and ss deck converged in about 1 s, but every ff deck failed to converge, so the option would need a second, slower attempt at ff; not taken |
| Step paced by a digital source through a bridge, 4 ps near the reference edges and up to 12 ps between them | tt, first 10 ns | every bridge edge is a breakpoint, after which ngspice restarts at a tenth of the step, so the run took 4,225 points against 2,811 and 59 against 48 CPU-seconds; without the bridge the events do not limit the step and the run stops at 6.0 ns |

## Run length

The lock figure needs its last 32 sampled edges with the window bit set and the quadrature bit clear. In the CI run the quadrature bit last read 1 at the 9th sampled edge (tt, both wire loads), the 10th (ff) and the 12th (ss, both wire loads), so the run must give at least 41, 42 and 44 sampled edges. It gives 48, which leaves four edges of margin at ss. The error first enters the ±10 ps band of its settled swing at the 18th edge (tt), the 25th (ss) and the 24th (ss with doubled wire), and it then swings about ±8 ps with a period of about 20 reference cycles, so the last 32 never hold a linear drift within 2 ps, whatever the length. A shorter run would need the swing removed first.

## What remains

The two parts together still take 13 to 15.5 CPU-minutes per corner on this machine, depending on its load, against 10, and the settling run alone takes 8.5 to 10.5. In the CI run's terms the changes take about 2 CPU-minutes off tt and ss and about 3 off ff, which leaves about 13 at tt and ss and 16 at ff. What is left is set by the blocks. The PFD costs 60 to 65% of every settling cycle (the dummy flip-flop that balances the early detector about 8%), and the divider, held in reset, 43% of every preset ring run (20.3 against 35.8 CPU-seconds for the tt deck at DAC code 472 with the divider replaced by its 0.18 fF input capacitance, for the accounting only). A lighter PFD and divider input load, or a settling run that ends once the error has settled, are the remaining levers.

The settling run at ff_0p735v_m40c with wire 1 completed in the CI run, but it is not robust. With the new step it stops at 16.01 ns with "timestep too small", 149 ps after a reference edge. The old bench with its start run, given the fit of the new preset search, whose reference delay is 0.021 ps longer, moved the reference by −384.51 ps in place of −384.52 ps and stopped at 6.03 ns, where the CI run with doubled wire also stopped. The stop moves with any change of the step sequence (failure note "Loop runs stopped with timestep too small"), so the settling run at the fast corner needs its own fix before any of these runs can be compared there.

The first count after the divider's release gives the steady delays with the present divider. A divider with another release behaviour must be checked against a run of three counts again.

## Antiphase samplers in the settling run

With the antiphase samplers added as cells to the settling run, the run at tt took 9.4 CPU-minutes and at ff 15.9, against 5.3 and 9.6 before (hand runs of the loop bench, wire 1, beside other runs). The stand-in's phases are ideal sources, so the partners' load on them does nothing there, and their only effect on the run is the load on `refsb`, which the INVx8 from `refs` drives. The settling run now carries them as 2.3 fF capacitors on `refsb`, a sampler's clock pin as the PFD null deck takes it. The tt run then took 4.2 CPU-minutes, locked at the same code (454), and its first five errors moved by at most 1.3 ps (−70.3, 13.2, 82.1, 136.8 and −132.1 ps against −69.7, 13.0, 81.3, 135.7 and −133.4 ps). The transistor run and every deck that fits or checks the ring keep the partners as cells.


## Since

The coarse and band search and the divider timing deck gave way to a search from each process's usual band and code, with the divider's delays taken from the fit run's own ring (failure note "Preset search over its CPU share").
