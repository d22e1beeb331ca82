# PFD net pulse over its check near zero lead

## What failed

The PFD's block deck holds the net pulse (DN width less UP width) within 20% of the lead for leads of 5 ps and more. Near zero the net pulse is 1.2 to 1.3 times the lead. At tt it read 6.44 ps for a 5 ps lead, 10.27 ps for 8 ps and 12.77 ps for 10 ps, and −6.13 and −9.65 ps for −5 and −8 ps. At ff the figures are within 0.2 ps of these. The deck as it stood before the early flop's delay read 6.56 ps at 5 ps and 24.04 ps at 20 ps, so the delay did not cause it.

## Cause

The two pulses stop ending together. At tt both are 56.1 ps wide at zero lead. When DN leads by 10 ps, UP is 51.2 ps wide and DN 64.0 ps, so DN ends 2.8 ps after UP, and the reset ends UP 4.9 ps sooner after its edge. Both flops take the same SETN line from one NAND2, so the flop that was clocked first answers it later, or its clock-to-output delay differs with the other flop's state. The runs do not separate the two, and no run of the reset path alone was made.

Beyond 10 ps the error is within the check but not small. For positive leads of 69.4 to 139 ps it reads between −2.4 and +14.6 ps, and where it peaks depends on the corner (+9.4 ps at 104.2 ps at tt, +14.6 ps at 104.2 ps at ss, +12.0 ps at 139 ps at ff). At 208 ps and beyond it is within 1.5 ps, and for negative leads within 5.9 ps either way. These come from the wide run of every corner and wire load, in which `early` changes in every cycle, and no run held a steady lead there.

## Effect

The proportional path's gain is 20 to 30% higher within ±10 ps of lock than outside it. The loop's g is fitted from runs with this PFD, so the fits carry it, but a loop model with a linear PFD will not.

## Fix

None yet. The check is kept at 20%, and the deck reports these leads as failures.

## Runs

`benches/blocks/pfd.sp` at every corner and wire load (failure note "Early flop resolving a balanced input in lock"), and the deck as it was before the early flop's delay at tt_0p70v_25c (294 CPU-seconds, 1 GHz reference).
