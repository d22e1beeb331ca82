# Charge pump up and down currents diverge away from vref

## What failed

The first-pass pump gave an up/down mismatch of -14% to +21% within vref +/- 50 mV over the corners, against 10%. The UP current rose and the DN current fell as `vp` went up, most of all at ss.

## Attempts

Runs are `chargepump_*` under /tmp/runs/currents2/run (suffixes a, b, c, f, g, h).

| Change | Mismatch tt | Mismatch ss | Icp tt, ss (uA) |
|---|---|---|---|
| units l=120n nfin=4, own diodes | -2% to +14% | -6% to +20% | 38, 27 |
| units l=200n nfin=8 | -1% to +18% | -4% to +23% | 44, 31 |
| self-cascoded units | -1% to +17% | -6% to +21% | 39, 27 |
| units l=60n nfin=12, switches 8 fins | -1% to +3% | -3% to +4% | 50, 46 |

## Cause

The steering switches (l=20n nfin=2) dropped about 0.1 V at Icp, so the tail devices sat close to triode at either end of the `vp` range. Longer or cascoded tails only took more headroom.

## Fix

The four steering switches are 8 fins, and the tail units are l=60n nfin=12 (10 uA each at low density), with the pmos diode and a local nmos diode of the same geometry so the ratio holds. The last row meets the budget at tt, ss and ff.
