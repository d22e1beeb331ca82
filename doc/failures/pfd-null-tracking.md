# Standing PFD error over corners

## What failed

With the replica clocked by `refs` through its ring-level stage, the standing PFD error (mean UP width less DN width, ring 0° crossing on the sampler's decision instant) could be held within 5 ps at tt and ss but not at ff, where it reads +5.0 ps with `vring` at 0.43 V and more with a lower `vring`. The replica's capacitor moves the error at every corner, at different rates, and no value centres all three.

| Replica capacitor | tt | ss | ff, vring 0.43 V | ff, vring 0.40 V |
|---|---|---|---|---|
| 2.4 fF | −6.8 ps | −15.9 ps | | |
| 1.55 fF | +6.2 ps | +1.1 ps | +7.7 ps | +14.2 ps |
| 1.8 fF (kept) | +2.5 ps | −4.0 ps | +5.0 ps | not run |

## Cause

The divider's restore inverter runs from vdd and trips well above half the ring swing, so its delay from the ring's 0° crossing depends on the ring's edge rate and on `vring` itself. In the null deck at tt it read 69.4 ps with the ring-like drive at 31 mV/ps and 81.4 ps at 23 mV/ps, and at ff it read 70.0 ps with `vring` at 0.43 V and 90.2 ps at 0.40 V. The replica's ring-level edge comes from a PMOS on `vring` switched by a vdd-level clock into a fixed capacitor. Its slope follows the process corner, whereas the ring's slope at 3.2 GHz is set by the frequency, so the replica can match the divider at one corner only. The same dependence moves the divider's delay with the band and with the output frequency (2.4 to 3.6 GHz), which the replica does not follow at all.

## Fix, not yet made

The divider's restore stage should trip at the differential crossing of ph0 and ph180 (for example a small differential stage on both phases), so that its delay no longer depends on the edge rate or the ring level. The replica would then copy that stage, driven by a ring-level pair from `refs`. This changes the divider, its block deck and the window timing, and was not done here.

## Runs

`benches/blocks/pfd_null.sp` at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c, wire 1, with the `vring` and `vbn` of the loop bench's preset search at tt and ss and two estimates of `vring` at ff, where that search stops at its first point. Each run took 530 to 560 CPU-seconds.
