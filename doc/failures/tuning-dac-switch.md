# Bias collapse when the whole DAC is switched at once

## What failed

To pay the bias start only once, one transient stepped through every coarse setting and band with the DAC toggled between zero and full scale on each band. At tt the ring current fell from 104 uA to 26 uA within 20 ns of the first DAC step and never returned to the 159 uA that an operating point gives at coarse 1 (`/tmp/runs/osc/tt/sweep.sp`). Every band then ran at 0.6 to 3.6 GHz and the bench stopped on a window with too few edges.

## Cause

The first DAC gated each unit by switching its gate between vdd and vbpf. Switching all 63 unary units together dumped their gate charge onto vbpf, which rose from 0.289 V to 0.376 V, and the bias core then needed about as long as its start-up to recover.

## Fix

The DAC now has its own mirror and gate line (`vgon`), so a DAC step leaves vbpf alone. At tt, a full-scale to zero step left vbpf at 0.2885 V and the ring frequency settled within 2 ns (`/tmp/runs/tuning2/exp/tt_0p70v_25c/startup.sp`).

The opposite step, zero to full scale, still dumps the unit gates onto `vgon`, which recovers with a time constant of tens of ns. The bench therefore runs every coarse setting at full scale first and steps the DAC to zero only once, all in one transient. Note that `vgon` is still settling when the kick is released. At tt it fell from 47.8 mV at 130 ns to 45.0 mV at 199 ns, and the full-scale frequency of band 16 rose by 0.24% over 22 ns, so the full-scale figures read slightly low.

## Since

The DAC has since been redrawn. It steers each cell's current at the cell's bottom between vring and a dump node, so a code step moves no gate onto vbpf (datasheet, section "Integral DAC").
