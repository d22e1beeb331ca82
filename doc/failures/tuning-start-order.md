# Sweep start failed at slow and cold

## What failed

The one-transient sweep that started at coarse 3 with the DAC at full scale stopped at its initial time point at slow and cold (ss models, -40 C), with `Timestep too small; initial timepoint` (`/tmp/runs/tuning2/run/ssc_w1/sweep.log`, first attempt).

## Cause

The operating point with both coarse groups on did not converge. The same bench with coarse 0 and the DAC at full scale had started at this crossing.

## Fix

The sweep starts at coarse 0 and raises the coarse setting at full scale, then steps the DAC to zero and lowers the coarse setting again. The check on vbpf at the start of every pass covers the extra gate charge of turning coarse groups on.
