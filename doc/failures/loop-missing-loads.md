# Ring slower in the loop than at its preset codes

The loop bench's preset search put the ring at 3.199 GHz (coarse 1, band 16, DAC 534, tt_0p70v_25c), but in the transistor loop the ring ran at 2.84 GHz at the same codes and the same vp.

Cause: the ring runs that find the preset codes, like the tuning bench, loaded each ring node only with the output buffers. In the top level every node also carries a sampler input (a real or a dummy one), and the 0 and 180 degree nodes the divider's restore inverter, together about 1 fF on nodes of about 10 fF.

Fix: the ring runs of the tuning bench and of the preset search carry the same sampler, dummy sampler and divider loads as the analog top.
