# outbuf: duty cycle not restored at the slow corner

## What failed

The first outbuf had cross-coupled keepers only between the two first-stage nodes (mid and midb), and a plain inverter into the 20 fF load. With ring-level drives at 3.2 GHz whose in and inb crossings were centred, the output duty error was 2.5 to 3.9% at tt with 20 nm keepers. With 40 nm keepers it was 0.27% at tt but -1.9% at ss_0p665v_125c, against the 1.2% budget.

## Cause

The keepers on mid and midb only average the first-stage edges. The error came from the output inverter, whose rise and fall delays into 20 fF differ by 5 to 16 ps and move apart at the slow, hot corner. Nothing after the first stage referred back to the complementary phase.

## Fix

The complementary path now drives a dummy output with the same 20 fF as out, and a pair of 2-fin inverters cross-couples out and dummy, so a slow edge on one output is helped by the fast edge on the other. The error is now 0.77% (tt), -0.60% (ss) and 0.69% (ff) with centred drives. Power rose from about 42 to 84 uW per buffer at tt, still well inside the 250 uW share of each buffer.

## Run

`benches/blocks/outbuf.sp` at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c, before and after the change, with vring = 0.5 V.
