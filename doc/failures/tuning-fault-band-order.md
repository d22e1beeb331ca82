# Band fault that did not trip band overlap

## What failed

The planted fault for `band_overlap` swapped the band3 and band4 switches of `ring_stage`. The bench still read an overlap of 21.9% at tt with the fault applied, so the row passed and the fault went undetected.

## Cause

The swap makes band code 7 to 8 jump by 9 unit capacitors, about 15% of the frequency at tt. The integral DAC spans about 22% of the frequency, so adjacent bands still overlapped.

## Fix

The fault now wires the band bus in reversed bit order inside `ring_stage` (band0 switches the 16-unit capacitors and band4 the 1-unit ones, on both outputs). Band code 0 to 1 then jumps by 16 units, far more than the DAC span. On a copy of the repository with the patch applied and the netlists rebuilt, the bench at tt read an overlap of -107.4% (coarse 3, `/tmp/runs/tuning2/run/fault_tt15`), against 70.1% without the fault. That run used a 15 ps step, because the same run at 20 ps stopped at 208 ns on a time step too small (see `tuning-time-step.md`).

With the sweep's second pass (merged devices, the DAC stepped in groups, windows at the corner's speed), the same patched copy read an overlap of −96.4% at tt (hand run of the bench with `tools/devcorner.py tt_0p70v_25c`, 362 CPU-seconds).
