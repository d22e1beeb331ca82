# Charge pump up and down currents unequal at vref

## What failed

With 5 nmos and 5 pmos units, `benches/blocks/chargepump.sp` at tt gave 41.2 uA for UP and 36.9 uA for DN at the reference point of `vp` (0.294 V), an 11% mismatch before `vp` moved at all.

## Cause

The pmos source units mirror a local diode whose source-drain voltage equals its gate drive (about 0.41 V), while the source units sit at the much lower voltage left above the steering switch. At l=40n the channel-length modulation makes the sources deliver about 11% less than the diode ratio.

## Fix

The sink was raised to 6 units (Icp near 46 uA at tt) and the source to 7 units, which brings the mismatch at vref to 4.8% at tt. The mismatch still grew with the distance of `vp` from vref. That spread came from the steering switches and was fixed later (see the note on the switch drop).
