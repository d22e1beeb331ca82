# Replica draws its switching charge from the ring's supply

## What failed

With the antiphase samplers in place, the wander bench reads 0.70 ps at tt, 1.11 ps at ss and 1.13 ps at ff against its 1 ps limit (wire 1). The ring period that holds an edge of `refs` is 1.1 to 1.5 ps longer than the others, at the rising edge as well as at the falling edge.

## Cause

The replica makes its ring-level pair (`rl`, `rlb`) with two inverters that are supplied from `vring` (10-fin PMOS, 3-fin NMOS). At each edge of `refs` one of them charges its node from `vring`, and both conduct while `refs` crosses. That charge is taken from the ring's supply current, so the ring falls behind at every edge of `refs`. The loop bench's transistor run shows the same steps in its period record (1.0 to 2.5 ps at the edges of `refs`, tt with wire 1).

With the replica's supply pin on a source of its own at the level of `vring`, the wander deck at ss reads 0.55 ps in place of 1.11 ps, and the steps at the falling and rising edges of `refs` shrink from 1.5 and 1.2 ps to 0.5 and 0.3 ps.

## Fix

Not made, because the replica is outside the sampler's work. Its ring-level inverters need a supply that stays at the level of `vring` without drawing their switching charge from it during the reference cycle. One way is a local node fed from `vring` through a resistor, with a capacitor to ground whose time constant is long against the reference period. The replica then draws its charge evenly, and the null deck must show that the PFD null still tracks the decision. A hand run at ss with 20 kΩ and 0.5 pF read 0.68 ps, but that node was still charging over the whole run, so the figure does not stand for the fix.

The rows `ring_wander` and `ring_wander_wire2` stay unmet at ss and ff until the replica is changed.

## Runs

- `signoff sim signoff/qclk.toml wander` at each corner (see the datasheet, section "Samplers").
- The wander bench's deck at ss_0p665v_125c with wire 1, by hand, with the replica's supply pin on a source at 0.4262 V and through 20 kΩ with 0.5 pF (about 1 CPU-minute each).
- `signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c --at wire=1` for the period record.
