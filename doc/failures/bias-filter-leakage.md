# Filtered bias pulled up by leakage at the slow corner

## What failed

In the ten-cycle transistor run at ss_0p665v_125c, vbpf rose 0.065 mV a cycle from the first cycle with both wire loads (0.58 mV over the run at wire 1), while vbp held within 0.03 mV (design review, finding 29). The run's drift grew through the run, and with doubled wire its correction check failed.

## Cause

It was the filter's leakage, not the running ring. The operating point of the current blocks, which the loop run starts from, is solved with the filter bypassed, so vbpf starts equal to vbp. Through the filter, leakage into vbpf holds it above vbp, and vbpf relaxes there on the filter's time constant. Operating points of the bias, ring source and DAC at coarse 1 (hand runs, `.op` with `settle` high and low) gave:

| Source of the current into vbpf at ss_0p665v_125c | Current | vbpf above vbp across 600 kΩ |
|---|---|---|
| vbpf's own pull-up in the bias cell, 2 fins, off | 10.1 nA | 6.07 mV |
| pull-up of the fixed slice's coarse 0 group gates, 1 fin, off while the group is on | 5.1 nA | 3.03 mV |
| gate leakage of the DAC's reference mirror (32 gates, 500 nm long) and the slices' gates | 0.37 nA | 0.22 mV |
| all of them | 15.5 nA | 9.32 mV |

The slope it predicts, 9.32 mV over a time constant of 360 ns (600 kΩ on about 0.6 pF), is 0.065 mV a cycle, which is the drift that the run showed. At tt the same sources put vbpf 0.13 mV above vbp. A 20 nm LVT PMOS leaks 5 nA a fin at ss with 0.42 V across it, and its leakage falls about as one over its length.

To separate the running ring, the gate run's deck was started at ss with vbpf at the filter's own operating point (9.42 mV above the bypassed level, old cells). vbpf held within 0.03 mV of that point over 3.3 ns and moved 0.21 µV/ns, which at 360 ns is 0.08 mV. The ring's ripple through the slices' gates and the bypass switch therefore move vbpf by less than 0.1 mV. The same run put the ring at 3.1306 GHz against 3.1971 GHz at the bypassed level, 2.1% slower, so d ln f/d vbpf is about −2.2 per volt at ss. In operation the bypass opens at the end of the bias settle, and at ss the ring would then slow by 2% over the first microsecond of the searches and acquisition.

## Fix

- vbpf's disable pull-up (M13) takes its source from vbp in place of vdd. While the bias is disabled, vbp's own pull-up lifts vbp to vdd and M13 passes it on, and while enabled M13 has only the filter's drop across it.
- The coarse groups' gate pull-ups in the ring source (M32, M34) are 1 µm long in place of 20 nm, and leak 0.1 nA at ss.

A first version closed the bypass while disabled through a NOR of `settle` and the enable's complement. Its PMOS stack stopped `benches/blocks/bias.sp` at ff with "timestep too small" at the settle edge, so it was replaced.

With these, vbpf sits above vbp by (hand runs, `.op` of the bias, ring source and DAC at the loop's code, vring held at the gate run's level):

| Corner | coarse 0 | coarse 1 | coarse 3 |
|---|---|---|---|
| tt_0p70v_25c | 0.107 mV | 0.106 mV | 0.104 mV |
| ss_0p665v_125c | 0.240 mV | 0.309 mV | 0.389 mV |
| ff_0p735v_m40c | 0.045 mV | 0.042 mV | 0.037 mV |

`benches/bias_filter.py` (hand runs with `tools/devcorner.py` corners, wire 1) runs the wander bench's deck, ring running and samplers clocked, twice, with vbpf started at the filter's operating point and 1 mV below it, and finds the level that vbpf settles to and the filter's time constant from the two slopes:

| Corner | vbpf above vbp through the filter | Level with the ring running, against the filter's operating point | Filter time constant |
|---|---|---|---|
| tt_0p70v_25c | 0.105 mV | +0.002 mV | 270 ns |
| ss_0p665v_125c | 0.310 mV | −0.027 mV | 353 ns |
| ff_0p735v_m40c | 0.042 mV | −0.006 mV | 197 ns |

So the running ring moves vbpf by less than 0.03 mV at every corner. With the bypass closed, the bias cell sits at vbp 0.28850 V and vbn 0.36798 V at tt, 0.23900 V and 0.37557 V at ss, and 0.33366 V and 0.35697 V at ff, and vbpf equals vbp.

The bias start deck of the tuning bench at ss read 114.0 ns (limit 120 ns) against 114.2 ns before, and 41.1 ns at ff against 41.0 ns (hand runs, vring held at 0.427 V and 0.413 V), because its bypass is closed throughout. `benches/blocks/bias.sp` reads vbpf's settling with the bypass at 72.1 ns (tt), 104.5 ns (ss) and 41.8 ns (ff), against 71, 82 and 42 ns in the datasheet's table. The old cell gives 81.7 ns at ss in the same deck today, and both cells settle 105 ns after en against the probe current just before the bypass opens: the deck takes its final value after the bypass has opened, and the old cell's vbpf had drifted 5.7 mV by then with the leakage. At ff the deck now stops with "timestep too small" at the disable edge with its 20 ps maximum step, and runs to its end with 5 ps (settling with the filter 1.19 µs, as before).

The wander bench, rerun at every corner with wire 1 (`signoff sim signoff/qclk.toml wander --corner CORNER --at wire=1`), read 0.732 ps at tt, 0.974 ps at ss and 0.962 ps at ff against 0.734, 0.930 and 0.962 ps in the clean-clone CI run of the previous version. Its ring supply sat +0.53, +0.60 and −0.28 mV from the starting levels of its table (0.425, 0.432 and 0.413 V; it read 0.4256, 0.4326 and 0.4127 V), within its 1 mV, so the table stands. The same bench with the previous cells at ss read 0.930 ps again, so the 0.044 ps is the cell change. The run starts vbpf at the bypassed level, and with the old cell vbpf rose by leakage through its record. Which part of the wander moved has not been isolated.

## What remains

The DAC reference's gate leakage is left, 0.24 to 0.39 mV across the filter at ss and 0.1 mV at tt. That is 0.05 to 0.09% of the ring's frequency at ss, which the preset runs, fitted with the bypass closed, do not see, so the loop runs still start vbpf at the bypassed level (pending `bias-filter-offset`). A filter resistor of about 100 kΩ would bring it under 0.1 mV at every corner. With the 500 fF kept, the resistor's noise above the pole would rise fivefold in power. With the capacitor raised to keep the pole, the core would have to pull five times the charge through the bypass at start, and the bias start at ss, already 114 ns against 120 ns, would not fit (failure note "Filtered bias slow to settle at the slow corner"). The filter therefore waits for a precharge that leaves the settled bias alone, with the resize of design review finding 31.
