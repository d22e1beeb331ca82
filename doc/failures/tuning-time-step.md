# Tuning bench over its CPU budget

## What failed

The first bench took 19 CPU-minutes per corner with a 20 ps maximum step, in eight transients that each held the kick for 200 ns. The budget is 6 CPU-minutes per corner.

## Cause

Every run is limited by the maximum step, while the ring is held as much as while it oscillates. The tt deck took one point per 20 ps over its whole length, at about 20 ms of CPU per point, so the cost follows the simulated time.

## Fix

The bench now runs one sweep transient with a 120 ns hold, and every band window is sized from the band's tt frequency (1.8 periods, so slow and cold still holds one whole period). This cut the simulated time from about 1830 ns to 314 ns. The first one-transient version (300 ns, `/tmp/runs/tuning2/run/tt_v1`) still took 422 CPU-seconds at tt, so the budget is not met yet.

A larger maximum step is not available. At 40 ps every run stopped right after the kick release with `Timestep too small` (`/tmp/runs/tuning2/exp/step_40p`), with or without `rshunt`, a smaller `xmu`, a smaller print step or a slower kick edge. A 20 ps step is also less accurate than the 0.3% that the figures need. On the same short sweep (kick released at 40 ns, bands 0, 1, 15, 16, 30 and 31 at coarse 0 and 3), 20 ps read up to 3.5% low at 5.5 GHz and 0.3% to 1.3% low near 2.5 GHz against a 2 ps run (`/tmp/runs/tuning2/exp/step_2p`, `step_20p`). With `trtol=1` the error at 5.5 GHz fell to about 1%, for 31% more points. Meeting both the budget and the accuracy needs a hold that is not paid at the small step, for example a shorter bias start or a sweep restarted from the state at the kick release.

Even 20 ps is not safe. The tt run with the band fault applied stopped at 208 ns with the same `Timestep too small` on node `xdrive_en.n_m0_d` (`/tmp/runs/tuning2/run/fault_tt/sweep.log`), and so did one slow and cold run at 201 ns. The fault run and the ff run were repeated with `TUNING_MAX_STEP=15p` and passed, at about the same CPU time, so 15 ps is now the default. At fast and hot with low supply (ff models, 125 C, 0.665 V), coarse 3 runs above 6 GHz, only about 8 steps a period at 20 ps, and band 0 read 6.219 GHz at DAC full scale against 6.232 GHz at zero although the ring current rose from 332 uA to 378 uA. The bench then counts that band as 0% overlap, which is a fault of the bench and not of the ring (`/tmp/runs/tuning2/run/ffh_w1`).
