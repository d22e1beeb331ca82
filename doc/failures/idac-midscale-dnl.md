# DAC mid-scale DNL over budget with two-instance units

This note concerns the DAC that switched its unit gates, which the steered DAC has replaced (see the end of the note), and its block deck `benches/blocks/idac.sp`, which the dac bench has replaced.

## What failed

With unit cells of two pmos_lvt l=2u nfin=1 instances and one instance per binary weight, the 30-seed mismatch run in `benches/blocks/idac.sp` gave a DNL sigma of about 0.75 LSB at the 511 to 512 carry at tt, so the 3 sigma figure was about 2.3 LSB against the 2 LSB budget (run `idac_dbg_tt_g` under /tmp/runs/currents2/run, seeds 2 to 30).

## Cause

The cells sit in triode with the gate near vss, where one 15 mV offset moves an instance by about 6%. A unit of 16 LSB split over two instances carries 0.68 LSB sigma on its own.

## Fix

Units are now three instances of l=3u, and the binary weights are built from 1, 1, 2 and 4 instances at l=8u (b0 at l=16u). The 3 sigma DNL is 1.95 LSB at tt and 1.50 LSB at ss, but still 2.22 LSB at ff (runs `idac_*_h`, unchanged with the tolerances tightened to reltol=1e-6 in runs `idac_dbg_*_k`). The device count rose from 281 to 347.

The cold crossings are worse, because the on level rises when cold and the cells' gm/I rises with it. The slow corner at -40 C gives 2.48 LSB and the fast corner at 125 C and 0.665 V gives 1.71 LSB (runs `idac_sscold_x` and `idac_ffhot_x`). This is the third attempt, so the row stays open with ff and the cold crossing over budget.

## The steered DAC

The steered DAC divides a regulated current among resistor cells, and a cell's share follows its resistance and its two switches. The specification's resistors are ideal and carry no mismatch, so the DNL under the mismatch model now comes from the switches alone (about 3 kΩ in series with a unit's 84 kΩ), and from the cells' systematic errors (the switch's on resistance varies with vring and corner against the binary cells' trimmed resistors). The dac bench takes the 3-sigma DNL over every code step from 30 mismatch runs, in which each of the DAC's 456 devices carries its own offset, and reads 0.18 to 0.64 LSB (datasheet, Integral DAC). Note that real resistors matching to 1% in each cell would add about 0.18 LSB rms at each unary carry (the unit and the binary cells together), a hand estimate that no bench checks. The slow and cold crossing was not rerun.
