# Transistor run's start offset from the logic lines

## What was seen

In the clean-clone CI run the transistor run's ring period before its first reference edge was 0.063% (tt) and 0.187% (ff) off the gate run's, against 0.05%, with vring 1.3 mV below the operating point of the current blocks over that first cycle. The bias nodes, the DAC's gate line and vring were all within 0.02 mV of the operating point in the gate run itself, so the offset came from the start of the transistor run, not from its state.

## Cause

The first 5 ns of CI's tt transistor run (`waves.txt` of `loop/tt_0p70v_25c`), read against the gate run's means:

| Time | t1 | vring | vbn | vbp |
|---|---|---|---|---|
| 0 | 0.700 V | 0.4270 V | 0.36799 V | 0.28850 V |
| 1.0 ps | 0.410 V | 0.4089 V | 0.36065 V | 0.28196 V |
| 2.4 ps | 0.421 V | 0.4221 V | 0.36581 V | 0.30816 V |
| 11.7 ps | 0.700 V | 0.4249 V | 0.36409 V | 0.29516 V |
| 103 ps | 0.700 V | 0.4195 V | 0.36741 V | 0.28903 V |
| 403 ps | 0.700 V | 0.4230 V | 0.36798 V | 0.28850 V |
| gate run mean | | 0.42369 V | 0.36798 V | 0.28851 V |

The co-simulated logic reads 0 in the operating point and gives its outputs only once its input bridges first fire, about 1 ps into the transient. The operating point holds every logic line at its lock level, and at time zero that hold is released while each bridge still drives the complement of 0. Every line that is high at the lock code (the DAC's thermometer lines, `bias_en`, `pump_en`, `div_en` and the others) then falls towards 0.1 V for 2 to 5 ps. The DAC's current drops, so vring dips by 33 mV, and `bias_en` kicks the bias: vbn moves by 15 mV and vbp by 40 mV, and both take about 300 ps to return. The pump's output vp takes a lasting shift of 0.3 mV. Over the first 0.7 ns, which the start check reads, vring then averages 0.42230 V and vbn 0.36706 V, which is the offset that CI printed.

Setting the bridges' `out_undef` level or a shorter co-simulation delay changed nothing to the printed digits (runs g1 and g2 below), which shows that the logic's outputs are a defined 0 in the operating point, not unknown.

## Fix

The transistor run writes its own copy of the logic netlist (`logic_start.spice` in the run folder). In it, each line that is high at the lock code reaches its bridge through an OR with a start signal that is high in the operating point and falls 5 ps into the run, by when the logic drives the same level. The lines that are low need nothing. The lock line is high at the start too, because the logic now leaves reset in LOCK (`PRESET_LOCKED`).

Runs of CI's tt transistor deck (`check.sp` of `loop/tt_0p70v_25c`, its own start state), cut to 1.2 ns:

| Run | Change | min t1 | vbn range, first 300 ps | Mean vring, first 0.7 ns | Free-running periods | CPU |
|---|---|---|---|---|---|---|
| g0 | none | 0.115 V | 14.9 mV | 0.42230 V | 312.97, 312.94 ps | 33 s |
| g1 | co-simulation delay 0.01 ps, bridge edges 0.1 ps | 0.115 V | 14.9 mV | 0.42230 V | 312.97, 312.94 ps | 32 s |
| g2 | bridge `out_undef` 0 | 0.115 V | | | | 36 s |
| g3 | lines held high for 5 ps | 0.700 V | 0.00 mV | 0.42385 V | 312.74, 312.75 ps | 36 s |

The gate run of the same bench read the ring at 3.19734 GHz, a period of 312.76 ps, so with the hold the free-running ring is within 0.007% of it, against 0.063% before.

In the whole loop bench at tt with wire 1 (`signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c --at wire=1`), the transistor run's first counted cycle then read every bias node within 0.07 mV of the operating point of the current blocks and `start_period_error_pct = 0.0004`, against 0.0628 in CI's run, and the bench printed `locked = 1`.
