# Filtered bias slow to settle at the slow corner

## What failed

With the filter at 200k and 1.2 pF, `benches/blocks/bias.sp` gave a bypassed `vbpf` settling time (1%) of 463 ns at ss (0.665 V, 125 C) and 170 ns at tt, against 160 ns (runs `bias_ss_a` and `bias_tt_a` under /tmp/runs/currents2/run).

## Cause

While `settle` is high the bypass ties `vbpf` to `vbp`, so the 10 uA core must also pull the filter capacitor from vdd down to its operating point. The 1.2 pF took most of the core's start-up time, and at ss the core was still short of its final current when the bypass opened.

## Fix

The capacitor was cut to 500 fF and the resistor raised to 500k, which keeps the time constant at 250 ns (pole 640 kHz nominal, 880 kHz at the low ends of both spreads). The start-up device was left as it was. The settling time is now 71 ns at tt, 82 ns at ss and 42 ns at ff (runs `bias_*_e`). A value of 400k with 600 fF settled as fast but aborted the transient at the disable edge at ff (run `bias_ff_d400k`), so it was not kept. Note that the resistor's thermal noise on `vbpf` above the pole rises by about 4 dB, since it scales with the square root of R at a fixed time constant.
