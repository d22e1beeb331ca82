# Null deck drive unlike the ring

## What failed

With the divider's differential restore in place, the null deck and the loop disagreed. The null deck read a standing PFD error of −2.3 ps at tt, −2.8 ps at ss and −4.3 ps at ff, while the loop's settling run at tt read −9.2 ps with the same cells.

## Cause

The deck made ph0 and ph180 with kit inverters on `vring`. With one inverter driven from vdd, as in the first deck, the two phases crossed at about 0.06 V, because the inverter's NMOS sees the whole supply at its gate and its PMOS only `vring`. With a second inverter driven at ring level they crossed at 0.28 to 0.29 V. The ring itself crosses at 0.197 V at tt with 21.3 mV/ps (preset ring run at code 479). The differential restore's delay moves by about 4 ps per 100 mV of crossing level, so each drive put the divider somewhere else. The sampler's decision instant moves with the drive too: 3.15 ps at tt, 2.93 ps at ss and 2.26 ps at ff with ring stages, against 1.90, 1.33 and 1.32 ps with the single inverter.

The divider fit of the preset search had the same single-inverter drive and took its delays from the 0° phase alone at half the ring swing. It read 47.1 ps at tt, where the transistor loop's divider gave 44.0 to 44.3 ps.

## Fix

The null deck drives ph0 and ph180 from a chain of three ring stages at band 15, started by kit inverters on `vring`, with a fourth stage as their load. That gives 21.7 mV/ps and 0.214 V at tt, and the divider delay reads 44.6 ps. The divider fit uses the same chain at the preset band and measures from the crossing of ck0 and ck180. It now reads 45.5 ps at tt, and its deck costs 170 CPU-seconds in place of 115.

The settling run still reads −8.8 ps at tt, and its deck differs from the analog top in two ways. Its behavioural ring crosses at half its swing with 26 mV/ps from ideal sources, and `refs` carries three samplers and the replica where the analog top has five samplers. There the ring settled 0.6 to 2.6 ps ahead of `refs`, where the sampler deck places the decision 3.15 ps after it, and that difference alone is worth about 5 ps of the figure. The sampler deck with `refs` loaded as in the settling run read 3.21 ps, so the load on `refs` is not the cause. The sources of the behavioural ring do not respond to the sampler's kickback, which ring nodes do, and that was not checked.

## Runs

`benches/blocks/pfd_null.sp` at the three corners with each drive, a copy of `benches/blocks/sampler.sp` driven by the ring stages at the three corners and once at tt with the settling run's load on `refs` (83 to 129 CPU-seconds each), the preset ring run at tt with its phases saved, and the loop bench at tt_0p70v_25c with wire 1.
