# Noise budget: kicks fitted against the ring's drift

## What failed

The first impulse sensitivity run put 24 kicks of 0.1 fC on ph0, three periods and 1/24 of a period apart from 2 ns, in one 27 ns transient at ss with wire 1, and fitted every zero crossing of ph0 − ph180 with a polynomial drift plus one step per kick. With a quartic drift the steps scattered from one kick to the next (−695 fs at phase 0.038, −78 fs at 0.016, −34 fs at 0.102), with an rms fit residual of 35.6 fs. An octic drift gave a smooth sensitivity and 12 fs, but the same fit on a shorter run (kicks two periods apart from 1.5 ns) read 787 fs at tt and a ring part of 13.6 ps, and a cubic fitted locally over seven kicks still left 35 to 67 fs.

## Cause

The ring's period drifts through the whole run as its supply settles: at ss it fell from 300.3 to 293.1 ps over 22 ns, and at tt from 328 ps at 1.5 ns to 305 ps at 12 ns. The early part of that drift is a decaying transient that no polynomial over a few nanoseconds follows to a few femtoseconds, and the kicks' steps are only 20 to 500 fs.

## Fix

The bench now runs the same deck twice, with the kicks and without them, and reads the kicked run's lead over the unkicked run crossing by crossing, so the drift cancels. A pair of 10 ns runs with one kick at ss showed the lead settle within one period and then hold at −23.10 fs within ±0.05 fs to the end, with no tail from the ring's supply. The kicks are therefore 1.25 periods and 1/24 of a period apart, and each step is read from 0.6 of a period after its kick. The two 12.1 ns runs at ss cost less than the single 27 ns run, and the sensitivity at ss matched the octic fit's within about 50 fs (ring part 1.77 ps both ways). The largest spread of the lead between two kicks is now 4 to 7 fs against steps up to 570 fs, and the bench fails if it exceeds a tenth of the largest step.

The 1 mV step of vbpf, read as a slope of the same lead after the kicks, moved with the drift fit from −2.1 to −3.4 per volt at tt. Against the unkicked run it reads −3.54, −1.69 and −5.31 per volt at tt, ss and ff, within 4 to 12% of the sources' part from their gm (`gain_vbpf_sources_per_v`). The DAC's part does not show in a step of 1 ns, because its reference mirror follows vbpf only up to about 10 MHz, so the budget takes vbpf's sensitivity from the gm of sources and DAC at each frequency (datasheet, section "Random jitter").
