# Replica draws its switching charge from the ring's supply

## What failed

With the antiphase samplers in place, the wander bench reads 0.70 ps at tt, 1.11 ps at ss and 1.13 ps at ff against its 1 ps limit (wire 1). The ring period that holds an edge of `refs` is 1.1 to 1.5 ps longer than the others, at the rising edge as well as at the falling edge.

## Cause

The replica makes its ring-level pair (`rl`, `rlb`) with two inverters that are supplied from `vring` (10-fin PMOS, 3-fin NMOS). At each edge of `refs` one of them charges its node from `vring`, and both conduct while `refs` crosses. That charge is taken from the ring's supply current, so the ring falls behind at every edge of `refs`. The loop bench's transistor run shows the same steps in its period record (1.0 to 2.5 ps at the edges of `refs`, tt with wire 1).

With the replica's supply pin on a source of its own at the level of `vring`, the wander deck at ss reads 0.55 ps in place of 1.11 ps, and the steps at the falling and rising edges of `refs` shrink from 1.5 and 1.2 ps to 0.5 and 0.3 ps.

## Fix

The two ring-level inverters now run from a local node, `vlocal`, that a small regulator holds at the level of `vring` and feeds from vdd. A 4-fin PMOS from vdd drives `vlocal`, a 5-transistor amplifier (NMOS pair of 2 fins, 1-fin PMOS mirror, a 1-fin tail of 200 nm with its gate on `vring`) compares `vlocal` with `vring`, a 2-fin NMOS of 200 nm bleeds 4.2 to 7.9 µA (ss to ff) so that the node can follow `vring` down, within 3 mV of a 30 mV drop in 0.9 to 2.0 ns (hand transient of the replica alone), and 200 fF on `vlocal` takes each edge's charge with a dip of about 1.5 mV. The amplifier's inputs are gates, so `vring` gives no current to the replica at all, and the pair's switching charge comes from vdd. The pair's level stays at `vring` within the amplifier's offset, so the replica's delay still tracks the ring's crossing.

The RC node of the earlier hand run was not kept: it still draws the pair's mean current from `vring` and sits below it by that current times the resistor, and it charged over the whole run.

With the regulator, the wander bench reads 0.80 ps (tt), 0.61 ps (ss) and 0.65 ps (ff) with wire 1, and 0.83, 0.83 and 0.87 ps with doubled wire (clean-clone CI run; datasheet, section "Samplers"). The first runs at ff read 1.02 and 1.03 ps, because they started `vring` 2 mV above its level (section "Start level" below). The PFD null deck with the regulator reads +0.55 ps at tt, +1.33 ps at ss and −1.69 ps at ff (wire 1), inside its 5 ps budget.

## Operating point at ff

With the regulator in place the wander deck's operating point at ff_0p735v_m40c failed every gmin and source stepping, and it had failed with the earlier replica at a starting level of 0.4143 V while 0.416 V converged. Cutting the deck down one block at a time, with the operating point taken as the transient takes it, showed that it converges without the divider, or with every node of the replica held. The bench now solves the replica alone (refs high, `vring` at the run's level) and holds all of its nodes at that point while the deck's operating point is solved. The loop bench's start point takes the regulator's nodes from the same solve, since its start run begins from zero.

## Start level

The wander deck started `vring` at 0.61 vdd, the tuning deck's guess, which at ff is 30 mV above the ring's level at these codes. The ring's period then moved from 275 to 283 ps through the run and the bench read 13 ps. A start 2 mV high at ff still moved the period by 0.2% through the run and read 1.02 ps where a start at the level reads 0.65 ps. The bench now starts at the level of each process from these runs (0.425, 0.430 and 0.413 V at tt, ss and ff) and fails if `vring` sits more than 1 mV from that level in the count with the clock held high, or moves more than 1 mV between the counts with the clock held high and held low.

## Runs

- `signoff sim signoff/qclk.toml wander` at each corner (see the datasheet, section "Samplers").
- The wander bench's deck at ss_0p665v_125c with wire 1, by hand, with the replica's supply pin on a source at 0.4262 V and through 20 kΩ with 0.5 pF (about 1 CPU-minute each).
- `signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c --at wire=1` for the period record.
- The wander bench with the regulator at each corner and wire load (about 1.1 to 1.9 CPU-minutes each), and the PFD null deck (`benches/blocks/pfd_null.sp`) with the regulator at tt, ss and ff, wire 1 (512, 511 and 522 CPU-seconds).
- The wander deck at ff_0p735v_m40c cut down by hand to a 4 ps transient: whole, without the divider, without the replica, without the output buffers, and with every replica node held.
