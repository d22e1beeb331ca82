# Bias start-up released too early

## What failed

At the slow corner (ss, 0.665 V, 125 C) the first start with the filter bypassed had not settled when `settle` fell 200 ns after the `en` edge. The start-up device let go when `vbn` was only 0.2 V, and the core then pulled the 1.2 pF of the filter capacitor down on its own current. `vbpf` was still 3.7 mV away from `vbp` when the bypass opened, so the probe current on `vbpf` needed 846 ns to come within 1% of its final value.

## Cause

The start-up pull-up (pmos_lvt l=2u nfin=1) sourced about 0.6 uA. One unit nmos on `vbn` sinks that much at about 0.25 V (tt) and 0.2 V (ss), well short of the operating point near 0.37 V, so the kick ended while the core current was below 1 uA.

## Fix

The pull-up was shortened to l=500n, which sources a few uA and keeps the start-up device on until `vbn` is close to its final value. Once running, the unit nmos on `vbn` still holds the start-up gate below 30 mV. `benches/blocks/bias.sp` shows the start time before and after the change (runs `bias_ss_k4r6` and `bias_ss_f` under /tmp/runs/currents/run).
