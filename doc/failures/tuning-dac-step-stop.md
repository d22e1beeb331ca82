# Sweep stop after the DAC's full-scale step at the fast corner

## What failed

The tuning sweep at ff_0p735v_m40c (wire 1) stopped with `Timestep too small` at 208.26 ns, 0.30 ns after the DAC stepped from full scale to zero at 207.95 ns. The log named `xdrive_en.n_m0_d`, a node inside the idle kit inverter that holds `en` high. The same deck on the merged cells stopped at the same point (hand run of the bench with `tools/devcorner.py ff_0p735v_m40c`, 375 CPU-seconds to the stop). With `reltol=1e-4` the sweep had completed in 1,420 CPU-seconds, which moved the stop without explaining it.

## Cause

All 67 code lines of the DAC were on one net, driven by one inverter, so every unit switched at once. Each unit gate rises from `vgon` (80 mV at this corner) to vdd through its 100 nm switch, and the gate-to-channel capacitance of the units (3 µm long, 189 fins in all) couples that step into vring. A rerun of the same deck that saved every node from 207.8 ns showed vring rising from 0.486 V to 0.65 V (vdd is 0.735 V) within 0.25 ns of the step, the ring at coarse 3 and band 0 speeding up far beyond its steady frequency, and the output buffers' internal nodes swinging to 0.797 V and −0.066 V between two 15 ps steps. The next point then failed to converge at every smaller step. The `en` driver did not move at any time, and it is only the node that failed the convergence test last. At tt the same step lifted vring from 0.49 V to 0.61 V for about 0.5 ns, and the sweep survived it.

The kick itself is a property of the DAC, which switches its unit gates. It goes away with a DAC that steers current and keeps its gates still.

## Fix

The bench now drives the code lines in 8 groups, each through its own kit inverter, and steps the groups 0.1 ns apart. At ff_0p735v_m40c vring now rises from 0.485 V to at most 0.538 V, at tt from 0.489 V to 0.551 V, and the sweep at ff_0p735v_m40c reached its end time with the tolerances unchanged (hand run with the kick released at 90 ns: fmin 1.846 GHz, fmax 6.912 GHz, overlap 84.9%). Both wire loads at every CI corner then reached their end times through `signoff sim` (datasheet, Tuning).

## Since

The DAC has since been redrawn. No gate moves on a code step, since each cell's current is steered at its bottom between vring and a dump node held at vring's level (datasheet, section "Integral DAC"). The sweep at ff has not been run for this stop with the new DAC; it runs in CI.
