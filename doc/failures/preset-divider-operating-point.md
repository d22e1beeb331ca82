# Preset run operating point with the differential divider input

After the divider's restore inverters were replaced by differential stages at the crossing of ph0 and ph180, the first preset run at ff_0p735v_m40c (coarse 1, band 0, wire 1 and 2) found no operating point. Dynamic and true gmin stepping and source stepping all failed, and ngspice stopped with "Transient op failed, timestep too small" on a driver node. The same deck with the divider taken out solved in 1.6 CPU-seconds, and the runs at tt and ss solved as before.

## Cause

The preset and gate runs solve their operating point with the ring held in a running state, ph0 and ph180 both in mid-swing. The divider's input stages then sit at their switching point, and the inverters and TSPC flip-flops behind them see clock levels near mid-rail, so the divider has many high-gain nodes and no clear state. Offsetting ph0 and ph180 by ±10 mV, or rotating the held ring state by one stage so that they sit at opposite rails, did not help.

## Fix

The operating point also holds the divider's clock drivers at a clock-low state (`r0b` and `r180b` at vdd, `clk0` and `clk180` at 0; `DIVIDER_CLOCKS` in `benches/presets.py`). They are released with every other held node when the transient starts, and the divider is held in reset until its release, so the ring's count is unaffected. The deck then solved in 4.4 CPU-seconds at ff, and both clean-clone CI runs of this version passed every preset run.
