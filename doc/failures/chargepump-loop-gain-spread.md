# Loop gain below its budget at ss

## What failed

The model bench measures the proportional path's gain per reference cycle, g, from the pump's own deck and a ring run of its own. It reads 0.1426 at ss_0p665v_125c and 0.1344 with doubled wire, against the plan's 0.19 to 0.33 and the 0.173 that the bandwidth row's 12 MHz needs. The bandwidth row then reads 10.67 and 10.10 MHz at ss. The same bench reads 0.2462 and 0.2561 at tt and 0.3231 and 0.3035 at ff, so g spreads 2.4:1 over corners, where the window of 0.19 to 0.33 is only 1.74:1 wide and the bandwidth row's 12 to 30 MHz (g 0.173 to 0.37) is 2.14:1.

## Cause

g = I_cp · R_eff · |d ln f / d vp|. The pump's part rises at ss (I_cp R_eff is 0.253 V against 0.205 V at tt), but the ring's response to vp falls to 0.46 of its tt value (0.564 against 1.203 per volt). Two causes were seen in hand DC runs of `ring_source` alone with vring held at the ring run's level (build/dev, ss coarse 2 at 0.4558 V and tt coarse 1 at 0.4200 V, vp at the pump's reference). The proportional slice's gm per unit of source current falls from 2.33 to 1.40 per volt, because the slices have only 0.21 V across them at ss and sit near triode, and the sources' output conductance rises from 100 to 320 uS, so less of the slice's current change reaches the ring. The ring itself gains less per ampere at ss (about 2.4 against 3.4 per mA from the two figures above).

Other coarse settings at ss do not help: coarse 1, band 2 read g 0.1471 and coarse 3, band 14 read 0.1233 (hand runs of the model bench at ss, wire 1).

## Not fixed

A change of the pump's current, mirror ratio or R scales g alike at every corner, so it cannot bring a 2.4:1 spread inside a 1.74:1 window. The scale that balances the two bandwidth limits (1.19) gives about 11.5 MHz at ss and 31 MHz at ff, both outside, so the pump is left as it is. The spread has to come out of the proportional slice's headroom and output conductance at ss (`ring_source`), or from a pump current that follows the ring current, as the plan intends.

The first loop's settling runs fitted g = 0.264 at tt, 0.231 at ff and 0.173 at ss with doubled wire with the first DAC. The bench agrees at tt (0.2644 at band 12, where the first loop locked near), but reads 0.311 at ff with coarse 0, band 2 and 0.1344 at ss with doubled wire. The cause of that difference at ss and ff is not isolated. The first DAC's triode units drew a different share of the ring current at each corner, and the PFD's net pulse near zero lead is 1.2 to 1.3 times the lead (failure note "PFD net pulse over its check near zero lead"), which the bench's DC figure does not carry.
