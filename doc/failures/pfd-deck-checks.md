# PFD deck checks that could not fail

## What failed

The PFD's block deck (`benches/blocks/pfd.sp`) printed the early bit of each lead as a voltage (for example `early_lead5 = 0.699999` and `early_lead0 = 9.83194E-07` at tt), where its checks compared it with 0 or 1. The checks of the bit against the lead could therefore never fire, and the deck left a file named `half` in the run folder.

## Cause

In the ngspice control language `>` and `<` outside an `if` redirect output. The line `let earlybit = early2 > half` therefore assigned the raw voltage to `earlybit` and wrote the output to the file `half`. A check such as `earlybit = 0` then never matched either value.

Two more traps were met while the deck was extended:

- `repeat $&count` inside an outer loop is expanded when the control block is read, before `count` exists, so ngspice ran the loop once and warned `Undefined number after command 'repeat', assume 1`.
- With a 1 ps maximum step, one search run stopped with `Timestep too small; time = 3.4775e-09, timestep = 1.25e-24: trouble with node "vvss#branch"` at tt and at ff alike, exactly on the corner of the div source's edge (lead 22.5 ps). The same run with a 0.9 ps maximum step reached its end.

## Fix

The deck compares with `gt`, `lt`, `ge`, `le`, `eq` and `ne`, loops with `while` where the count is computed, and keeps its maximum step at 0.9 ps. Every measure starts from −1, and a run that stops before its end time or a measure that fails counts as a failure.

## Runs

`benches/blocks/pfd.sp` as it was, at tt_0p70v_25c (294 CPU-seconds), and a copy of the extended deck reduced to the single stopping run at tt with a 1 ps and a 0.9 ps maximum step (about 60 CPU-seconds each).
