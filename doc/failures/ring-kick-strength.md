# Ring stays latched after a weak kick

## What failed

The first tuning sweep at tt (coarse 1, DAC zero, enable ramp with no initial conditions) gave no edges after the kick was released. Every stage sat with p = n, in the pattern 0, 1, 0, 1 along the ring, at vring = 0.375 V and 154 uA. The run is `/tmp/runs/osc/dev_tt/sweep_c1_zero` with the 8-fin kick devices.

## Cause

While the kick is held, the nmos kick on outp wins easily because its gate sits at vdd. The pmos kick on outn only gets vring as its gate drive and fights the stage's own 24-fin nmos, whose gate is held high through the twist from stage 4. With 8 fins it moved outn by 51 mV only, so stage 1 was never differential and the ring fell into the common-mode latch as soon as the kick let go.

## Fix

Both kick devices were raised to 32 fins at 20 nm, so the pmos pulls outn to about 0.28 V against the stage nmos and the keeper helps it. Both sizes are equal to keep outp and outn loaded alike, and the base capacitor was trimmed for the added drain capacitance. The same sweep then ran on every band, and the latched-start run oscillates within 1.5 ns of the kick.
