# Lowest setting too fast with fast devices at 125 °C

## What failed

With the fixed slice at x0.67, x1.0, x1.33 and x1.67 of its nominal current over the coarse settings, the slowest setting (coarse 0, band 31, DAC at zero) ran at 2.615 GHz with ff models at 125 °C and 0.735 V, and at 2.400 GHz at 0.665 V, against at most 2.4 GHz (hand runs of the tuning bench at 041d8bd, fast passives, wire 1). The search for 2.4 GHz then landed on coarse 0, band 31, 8.6% and 0.01% outside its DAC range, so N = 6 could not lock there. The CI corners never showed it, because the fast corner is cold, where fast devices run slowest.

## Cause

The beta multiplier's current rises with temperature, and the ring source's mirror adds the rise of its output with supply. Coarse 0 carried 171 µA at ff, 125 °C and 0.735 V against 108 µA at ff, −40 °C (vring held at 0.42 V). At that current the ring ran 44% faster than at ff and −40 °C, and coarse 0's two thirds of the nominal current could not bring it under 2.4 GHz.

The coarse range could not simply be widened at the bottom. The coarse search keeps the largest setting whose band 16 at DAC mid-scale is slower than the target, so each coarse step must stay within what the upper half of the band bank spans (about 1.3 in frequency, a current step of about 1.5). The old binary groups gave steps of 1.5, 1.33 and 1.25, and two binary groups cannot give equal ratios over a wider range.

## Fix

The fixed slice now steps x0.5, x0.71, x1.0 and x1.5 (12, 17, 24 and 36 fins): an always-on part, a coarse0 group, a coarse1 group and a group that only coarse 3 turns on. The proportional slice follows at 1.5 times the fins (18, 26, 36 and 54), and the DAC's reference at 6, 9, 13 and 21 units. Coarse 2 carries the currents that coarse 1 carried before, so the loop, wander and phases benches keep their operating points under the new number.

Hand runs of the tuning bench at this version (wire 1): fmin 2.180 GHz at ff, 125 °C, 0.735 V and 2.000 GHz at 0.665 V; fmax 3.978 GHz at ss, −40 °C; the searches land inside the DAC range by at least 5.5% at every corner, crossing and wire load.

## Attempts on the way

1. A thermometer decode with two passes in series for the coarse 3 group and two parks in series for a coarse-1-and-up group. The sweep's operating point at ff, −40 °C and at ss, −40 °C reached NaN in every gmin and source step. The node between two off devices had no other path, and 1 GOhm from each such node to a rail made the operating point converge.
2. The coarse 3 group's gate passed from the coarse0 group's gate, with one park on each coarse line. The sweep at tt stopped with "timestep too small" at 99.855 ns, 25 ps after the switch from coarse 1 to coarse 2, at every maximum step from 10 to 15 ps. Without the park on coarse0 it passed, with that park at 100 nm it stopped, and at 200 nm or 400 nm it passed. A 1 µm park that turns on while its node already sits at vdd is the trigger that fits, but the cause inside the model was not isolated.
3. A coarse 3 line from a transmission gate and an inverter (the ring source now has a vss pin), which drives one pass and one park like the other groups. Every node has a driven path in every state, and every corner and crossing ran through. This is the version kept.
4. The group passes at 8 fins (4 on vp). The coarse1 group's 12 fins sit behind one pass at coarse 2, where 8 fins sat before, and the pass's channel noise reaches them unfiltered, so the model bench's `rj_sources_ps` at tt rose from 2.72 to 3.03 ps. With 8-fin passes it read 2.58 ps, but the sweeps at tt, ss and ff with wire 1 stopped with "timestep too small" at a coarse switch, and the bias start at ss and −40 °C failed its operating point. The passes stay at 1 fin, and the rise is listed in `signoff/pending` as `coarse-pass-noise`.
