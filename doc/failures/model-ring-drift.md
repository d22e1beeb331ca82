# Loop model bench: the ring drifts after its kick

## What failed

The first ring run of the model bench read the ring's frequency in three 1 ns windows, at code 512, with vp 10 mV lower and at code 576, and took each step against the first window. At tt with wire 1 it gave an LSB share of 0.0336% of f, against 0.0187% from the dac bench, and a loop gain of 0.351 against the settling-run fit of 0.264 (`signoff sim signoff/qclk.toml model --corner tt_0p70v_25c --at wire=1`).

## Cause

The ring's frequency still rises by about 0.25% a nanosecond for several nanoseconds after the kick is released, as the supply and the DAC's regulator settle (2.983 GHz at 1.6 ns, 2.998 GHz at 2.2 ns, 3.055 GHz at 5.9 ns with the steps taken out). The drift over the 2 ns between windows added to both steps.

## Fix

The run now has five 1 ns segments (code 512, vp stepped, code 512, code 576, code 512), and ln f of every whole period is fitted with a quadratic drift plus one step per stepped segment, leaving out 0.1 ns after each step. The same corner then read an LSB share of 0.01893% and a loop gain of 0.2644 at code 512 (band 12), with an rms fit residual of 0.039%.
