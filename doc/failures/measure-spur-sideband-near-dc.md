# Reference spur: lower sideband lost near DC

## What failed

`spur_dbc` returned -40.0 dBc for a 500 MHz carrier with a 400 MHz offset, although the lower sideband (100 MHz) was 0.1 of the carrier and the answer is -20 dBc. The upper sideband alone was reported, and nothing raised.

## Cause

Each tone is summed over the four bins either side of its peak. When the lower sideband lies within four bins of DC, the slice start went negative, numpy read it as an empty slice, and the lower sideband counted as zero power before the larger of the two was taken.

## Fix

`spur_dbc` now raises when either sideband's lobe falls outside the resampled band, and the old check that only compared the offset with the carrier was dropped. The loop bench's case (3.2 GHz carrier, 400 MHz offset, 31 or 32 reference periods) is far from this limit.

## Run

The case was run outside the test suite with a synthetic waveform (25 ns at 1 ps, 500 MHz carrier, 100 MHz and 900 MHz sidebands of 0.1 and 0.01). Before the fix it printed -40.0 dBc, and after it the call raises ValueError.
