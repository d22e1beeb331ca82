# Bias filter's own resistor and the pump reference's vbn dominating the ring's jitter

## What failed

The filter on vbpf was 500 kΩ with 500 fF (pole near 0.64 MHz), and the pump reference's five sinks took vbn straight from the core. Design review findings 31 and 32 estimated 1.5 to 2.3 ps rms on the ring from the filter resistor alone and about 1 ps from the reference's bias line, against 0.5 ps for each line in the architecture's jitter budget (architecture, Budgets).

The ring's sensitivity to each line was measured with a 1 mV step in static ring runs at the preset's first codes (`python3 benches/bias_filter.py sensitivity`, hand runs with `tools/devcorner.py` corners, wire 1). The vp line's figure is scaled from the vbpf line's by the ratio of their ring-current gains in `benches/blocks/bias_noise.sp`. The figures below are the new cell's. The old cell read vbpf's and vbn's within 0.7% of them, and vp's 3% higher.

| Corner | Codes (coarse, band, DAC) | d ln f / d vbpf | d ln f / d vbn | d ln f / d vp |
|---|---|---|---|---|
| tt_0p70v_25c | 1, 11, 504 | −4.53 per volt | +1.58 per volt | −2.36 per volt |
| ss_0p665v_125c | 1, 1, 363 | −2.47 per volt | +1.06 per volt | −1.46 per volt |
| ff_0p735v_m40c | 1, 22, 658 | −7.28 per volt | +2.14 per volt | −3.54 per volt |

With those and the loop's high-pass 1 − H at the model bench's g (0.274, 0.200 and 0.311), `python3 benches/bias_filter.py noise` on the old cell gave, from 1 to 200 MHz:

| Corner | vbpf at 1, 5, 20, 100 MHz | Jitter from vbpf (filter resistor alone) | vp at 1, 5, 20, 100 MHz | Jitter from vp |
|---|---|---|---|---|
| tt_0p70v_25c | 51.7, 11.6, 2.90, 0.60 nV/√Hz | 2.22 ps (2.00 ps) | 29.3, 24.9, 24.0, 23.2 nV/√Hz | 2.89 ps |
| ss_0p665v_125c | 52.1, 11.1, 2.78, 0.57 nV/√Hz | 1.58 ps (1.45 ps) | 32.1, 27.1, 26.0, 24.4 nV/√Hz | 2.21 ps |

## Cause

Above its pole the filter's output noise is its resistor's, and it falls as 1/(C √R). The 500 fF had been chosen so that the core could pull the capacitor down within the bias settle (failure note "Filtered bias slow to settle at the slow corner"), which left the resistor's jitter about 7 times over the 0.3 ps that the plan gives it at tt. On vp, the core's unfiltered vbn (35 nV/√Hz, flat) reached the reference diode through the sinks' gm and set most of vp's noise: with the line filtered, vp's density at 20 MHz and tt fell from 24.0 to 6.2 nV/√Hz.

## Fix

- vbpf takes 400 kΩ with 7 pF (pole near 57 kHz at tt), which is 12.5 times the old C √R.
- The cell's vbn port is now a filtered line, 400 kΩ with 3 pF to vss, from the core's own vbn (`vbn_core`). Only the charge pump and its reference take vbn, so no instance changed.
- Both filters are precharged while `settle` is high by copies of the core's two branches: 24 times the right branch (M25, M26, R4) for vbpf and 16 times the left branch (M30, M31) for vbn. Each copy carries the core's current density at the core's own node voltages, so its node equals vbp or vbn_core, and it drives its filter capacitor through a tee of switches. The core itself sees only the copies' gates.
- After the settle, the middle of each tee is held at the core's line, so its first switch sees only the filter's drop. The second switch is one flavour only (an nmos for vbpf, a pmos for vbn), which is off with its gate beyond its source. A first version with transmission gates there leaked from the idle copy into the core, and vbp moved 0.9 mV at ss as the bypass opened.
- vbpf's disable pull-ups are larger (M12 2 fins, M13 4 fins) for the larger capacitor.
- In the charge pump, the tail gates' pull-down (M2) is 500 nm long. At 20 nm its leakage, about 2 nA at ss through the enable switch M1, held the filtered vbn 0.9 mV below its bypassed level, and vp 0.6 mV above. The pump's currents, mismatch, loop gain and vp pole stay within 0.1% at every corner.

A first sizing with 5 pF met the 0.3 ps line at tt and ss but gave 0.38 ps at ff, where the ring is most sensitive to vbpf, so the capacitor went to 7 pF.

## Figures after the fix

`python3 benches/bias_filter.py noise` at each corner (hand runs, wire 1, at the last commit of this fix):

| Corner | vbpf at 1, 5, 20, 100 MHz | Jitter from vbpf (filter resistor alone) | vbn at 1, 5, 20, 100 MHz | Jitter from vbn (its resistor alone) | vp at 1, 5, 20, 100 MHz | Jitter from vp |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 5.01, 0.974, 0.242, 0.050 nV/√Hz | 0.196 ps (0.174 ps) | 11.6, 2.26, 0.562, 0.112 nV/√Hz | 0.158 ps (0.143 ps) | 10.4, 6.52, 6.22, 6.04 nV/√Hz | 0.740 ps |
| ss_0p665v_125c | 4.74, 0.922, 0.229, 0.047 nV/√Hz | 0.137 ps (0.123 ps) | 10.8, 2.11, 0.526, 0.105 nV/√Hz | 0.133 ps (0.124 ps) | 12.5, 9.07, 8.73, 8.23 nV/√Hz | 0.734 ps |
| ff_0p735v_m40c | 5.43, 1.07, 0.265, 0.054 nV/√Hz | 0.304 ps (0.271 ps) | 12.7, 2.51, 0.625, 0.125 nV/√Hz | 0.211 ps (0.188 ps) | 9.62, 5.04, 4.71, 4.63 nV/√Hz | 0.806 ps |

The vp jitter contains the vbn line's. What remains on vp is the reference's own channel noise: at 5 MHz and tt the four diodes give 4.5 nV/√Hz, the five sinks 4.1 nV/√Hz and R1 1.7 nV/√Hz of the 6.5 nV/√Hz.

`benches/blocks/bias.sp` with the logic's 160 ns settle (hand runs) reads vbpf within 1 mV 75.2 ns after en at ss and 38.1 ns at ff, against 104.5 ns and 41.8 ns for the old cell's settling to 1% (the tuning bench's bias start allows 120 ns). As the bypass opens, vbpf steps by −0.06 mV at ss and −0.08 mV at ff, and vbn by −0.08 and −0.06 mV. The charge pump deck reads the same currents, mismatch, loop gain and vp pole as with the old cell within 0.2% at every corner. The loop bench at ss with wire 1 still locks, and its model error moved from 9.42% to 13.50% (limit 20%), with the transistor run's per-cycle gain at 0.2427 against 0.2276 before (datasheet, section "Bias"). Which part of the change raised it has not been isolated.

## What remains

The reference's own devices put 0.73 to 0.81 ps on the ring after the loop's high-pass, over the 0.5 ps line (pending `pump-reference-noise`). The leakage into vbpf still holds it above its bypassed level through the filter, now with a 2.1 to 3.9 µs time constant: 0.09, 0.28 and 0.03 mV at tt, ss and ff, while vbn stays within 0.01 mV (pending `bias-filter-offset`). While the bias settles, the copies draw about 0.4 mA.
