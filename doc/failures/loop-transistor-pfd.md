# Standing PFD error of the ten-cycle transistor run

## What was seen

The ten-cycle transistor run at tt with wire 1 (`signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c --at wire=1`) read `pfd_error_ps = -6.70`, the mean of UP less DN over its ten whole reference periods, against a budget of 5 ps, where the settling run of the same bench read `settle_pfd_error_ps = -0.12`.

## Cause

UP less DN of each period and the phase error at the in-phase sampler in the same period:

| Period | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Sampler error (ps) | 24.4 | 15.1 | 7.8 | 2.2 | −1.9 | −4.7 | −6.8 | −8.1 | −8.9 | −9.5 |
| UP less DN (ps) | −34.1 | −23.9 | −15.6 | −8.9 | −3.3 | 0.3 | 2.9 | 4.3 | 5.4 | 6.0 |

The run starts the ring 25 ps early, so that the bench can check the correction's sign, and over ten periods the error is still falling. The mean over those periods is therefore set by the start offset's decay and not by the PFD. A straight line through the ten pairs (`measure.pfd_null`) gives UP less DN moving by −1.20 ps for each picosecond of sampler error and balancing at a sampler error of −4.6 ps, which the bench now prints as `pfd_null_ps`. In the settling run the loop locked at a mean error of −2.9 ps over its last 32 cycles, where UP and DN balance.

The run also starts vp at the pump's quiet level, the operating point of the current blocks, while in lock the PFD's reset pulse and the pump's mismatch hold vp about 1 mV lower. The settling run locked at a mean code of 451.8, where the stand-in runs 0.12% slow with vp at its quiet level, and the transistor ring at the lock code 452 ran 3.19597 GHz in the gate run. Over the ten periods vp fell by 1.36 mV and the period at the last counted cycle read 0.115% shorter than the gate run's, so the proportional path spends the run moving vp and UP stays wider.

The same holds at every corner run (`signoff sim signoff/qclk.toml loop --corner CORNER --at wire=W`, the null at ss and ff with wire 1 fitted afterwards to the same runs' waves with `measure.pfd_null`):

| Run | `pfd_error_ps` | PFD null against the sampler | `settle_pfd_error_ps` | vp at the last counted cycle against its quiet level | Last period against the gate run |
|---|---|---|---|---|---|
| tt, wire 1 | −6.70 | −4.62 ps | −1.40 | −1.36 mV | −0.115% |
| tt, wire 2 | −8.45 | −5.85 ps | −1.36 | −1.35 mV | −0.117% |
| ss, wire 1 | −8.86 | −4.54 ps | −2.64 | −2.37 mV | +0.075% |
| ff, wire 1 | −9.63 | −5.02 ps | −1.39 | −0.61 mV | −0.095% |
| ss, wire 2 | −11.42 | −6.36 ps | −2.74 | −2.21 mV | +0.069% |
| ff, wire 2 | −9.39 | −5.64 ps | −1.70 | −0.71 mV | −0.111% |

## Fix

The bench prints, beside `pfd_error_ps`, the PFD's null against the sampler's (`pfd_null_ps`) and UP less DN of each period. The PFD's null of −4.6 ps against the sampler is the replica's and divider's timing, a block figure. Starting vp at its locked level needs the gate run at the same vp and is not done.
