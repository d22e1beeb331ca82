# DAC reference groups kicked vbpf at coarse changes

## What failed

The tuning sweep at tt failed its bias check: vbn was 2.7 mV off its final value at the start of coarse 2 with the DAC at full scale, against a limit of 2 mV (`signoff sim signoff/qclk.toml tuning --corner tt_0p70v_25c --at wire=1`).

## Cause

The coarse groups of the DAC's reference switched their gates between vbpf and vdd, as the fixed slice's groups do. Their 15 gates are 1 µm long, about fifteen times the gate area that the fixed slice switches, and each coarse change dumped their charge onto vbpf, which its 500 fF filter capacitor then recovers over some 250 ns.

## Fix

The groups' gates now stay on vbpf, and a PMOS switch (M30, M31) joins each group's drains to the reference while its coarse bit is high. A group that is off floats its drains up to vdd and carries no current, so a coarse change moves no gate on vbpf.
