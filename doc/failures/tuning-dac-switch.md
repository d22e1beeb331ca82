# Bias collapse when the whole DAC is switched at once

## What failed

To pay the bias start only once, one transient stepped through every coarse setting and band with the DAC toggled between zero and full scale on each band. At tt the ring current fell from 104 uA to 26 uA within 20 ns of the first DAC step and never returned to the 159 uA that an operating point gives at coarse 1 (`/tmp/runs/osc/tt/sweep.sp`, probe in `/tmp/runs/osc/tt/probe.sp`). Every band then ran at 0.6 to 3.6 GHz and the bench stopped on a window with too few edges.

## Cause

The DAC gates each unit by switching its gate between vdd and vbpf, as the coarse groups of ring_source do. Switching all 63 unary units together dumps their gate charge onto vbpf, which rose from 0.289 V to 0.376 V, and the bias core then needs about as long as its start-up to recover. In the loop the DAC moves a few codes per reference cycle, so only the bench's full-scale step is this large.

## Fix

The bench runs one transient per coarse setting and DAC end, each started by its own enable ramp, so neither the DAC nor the coarse setting switches during a run. Note that a write to the coarse setting in operation disturbs vbpf in the same way, and the sequence restarts after it anyway.
