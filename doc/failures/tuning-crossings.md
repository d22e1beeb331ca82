# Tuning bench at the crossings

## What failed

Run at ff with 125 °C, or at ss with −40 °C, the tuning bench stopped with "8 crossings in the window, fewer than a whole period" and printed no figure (hand runs at 06fdbf6). At ss and −40 °C its bias start deck also failed its operating point, with every node NaN after gmin and source stepping.

## Cause

The sweep's counting windows come from a table of band ends by process, scaled by one speed that the latched run measures. At the crossings the ratios between coarse settings and DAC ends differ from the CI corners' by up to 10%, while a window of 1.2 predicted periods holds a whole period only when the ring is within 6.7% of its prediction. The bias start's operating point with en low is ill conditioned at −40 °C, where leakage is far below the 1 TOhm shunt of the configuration.

## Fix

The band ends are tabled by process and temperature, with tables for ff at 125 °C and ss at −40 °C read from these runs, and a corner without a table fails. The bias start deck and the dac bench's ring run shunt every node with 100 GOhm, which converged where 1 TOhm did not. The ring run at ff, −40 °C and coarse 1 had reached NaN at its transient operating point in the same way. The figures of the deck at ss and −40 °C then ended within 0.1 mV of the sweep's vbn and vbpf. The first clean-clone CI run of the new coarse steps (02791f3) then stopped the wander bench at ff, −40 °C and coarse 2 with NaN at its transient operating point, with both wire loads, and its deck takes the same shunt. With it the wander runs at tt and ss read the same figures as that CI run to the last digit (0.693, 0.512, 0.750 and 0.708 ps), and ff read 0.651 and 0.462 ps with wires 1 and 2 (`signoff sim signoff/qclk.toml wander --corner CORNER --at wire=W -j 1`). The crossings are CI rows: `range_low_fast_hot` and `search_lands_fast_hot` at 0.665 and 0.735 V, and `range_high_slow_cold` and `search_lands_slow_cold`.
