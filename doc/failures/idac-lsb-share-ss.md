# DAC LSB below its window at ss, coarse 3

## What failed

With the DAC's reference in the fixed slice's 8:12:16:20 steps over the coarse settings, the LSB was 0.0112% of the ring's frequency at ss, coarse 3 (band 8, span 12.2%), against the window of 0.012 to 0.024%. The same runs read 0.0138% at ss coarse 2, 0.0156% at ss coarse 1 and 0.0175% at ss coarse 0, and 0.0179 to 0.0202% at ff (hand runs of the loop bench's static ring deck, cell loads, DAC at zero and full scale).

## Cause

At ss the ring's supply sits highest at coarse 3 (0.47 to 0.50 V), so the fixed slice has only about 0.17 V and loses current as the DAC's current lifts vring. The ring then gains less from each LSB. The main source was also close to its dropout there, with its gate near the regulator's lowest output.

## Fix

The reference steps are now 8:13:18:23, a little steeper than the fixed slice's, and the main source has 512 fins in place of 128, so it keeps its current with less headroom. The same hand runs then read 0.0127% at ss, coarse 3 (span 13.9%), and 0.0176 to 0.0207% at tt and ff, and the datasheet has every corner and coarse setting. The margin at ss, coarse 3 is 6%.
