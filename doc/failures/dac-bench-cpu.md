# dac bench over its CPU share

## What failed

The first complete dac bench at tt took 1.40 CPU-minutes against its share of one (hand run with `build/dev/tt_0p70v_25c/env.sh`), and a version that put all 30 mismatch runs into one deck as 30 drawn copies of the DAC ran for over 20 CPU-minutes before it was stopped.

## Cause

Three parts cost the time. The ring run at a 5 ps step over 7 ns took 21 CPU-seconds. The mismatch runs set each of the DAC's 398 offsets with `alter` before each operating point, and those 12,000 `alter` commands cost about 14 CPU-seconds per steering state, while every operating point without a complete `.nodeset` went through gmin stepping (376 iterations against 8 to 22). The deck with 30 copies had some 40,000 equations, and the sparse solver's time grew far faster than the copies.

## Fix

The ring run steps at 15 ps over 4.7 ns. Against a 5 ps run the share reads 2.2% low at tt (0.01854% against 0.01896%, and 0.01880% at 10 ps), which moves both ends of the window alike. Every mismatch run is a deck of its own holding one drawn copy of the flattened DAC, with its offsets written on the device lines and a `.nodeset` of every node from one nominal operating point, each cell's inverter output set for that run's steering state. Such a deck solves in 8 to 10 iterations and about 0.15 CPU-seconds. The operating points that the settling run is measured against are decks of the same kind. The bench then took 0.55 to 0.77 CPU-minutes a run at wire 1 (the datasheet has the figures of the final runs).
