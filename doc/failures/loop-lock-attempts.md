# Lock on transistors: attempts

The rows `lock_typical`, `lock` and `lock_wire2` need the settling run to lock and the transistor run (ten cycles, six since the spur is taken through a Hann window), started in lock, to count eight ring cycles in every reference cycle and to correct its start offset of +25 ps (its error over the last three cycles must fall below half the first). `static_phase_error` needs the settling run's error to settle, with i_bit toggling and a drift of at most 2 ps over the last 32 cycles. Each attempt below was run through the loop bench.

| Attempt | Change | Result |
|---|---|---|
| 1 | Transistor run started with `uic` from the preset runs' node voltages | The ring started 5 to 9% slow, because the kit devices' internal nodes cannot take `.ic`. Not in lock (failure note "Transistor loop run started away from its lock state") |
| 2 | Start from a static gate run at the code that the logic drives, with the operating point solved around that state | Gate within 0.021% at every corner, counts of 8 in every cycle. The error went from +31.8 to −110.8 ps at tt and from +33.0 to −146.2 ps at ss (clean-clone CI run of the previous version). The PFD nulled about 32 ps from the in-phase sampler's decision |
| 3 | Divider input stage that switches at the crossing of ph0 and ph180, copied in the replica from a ring-level pair (failure note "Standing PFD error over corners") | The standing PFD error of the settling run fell from −31.8 to −7.6 ps at tt, from −36.3 to −13.3 ps at ss and from −34.1 to −9.6 ps at ff. Every run now reaches its end, every settling run locks and every transistor run counts 8 in every cycle, but its error still walks, from +32.3 to −116.8 ps at tt, +33.7 to −153.5 ps at ss and +31.8 to −145.4 ps at ff (clean-clone CI run of this version) |

In attempt 3 the transistor divider's output followed the ring's crossing by 44.1 to 44.3 ps in every cycle, as the null deck predicts (44.6 ps at tt), so the walk is no longer set by the PFD's null. Over the ten cycles the DAC's gate line rose by 11.5 mV and vp fell by 9.6 mV (hand run of the loop bench at tt, wire 1, with the new divider). The logic steps the DAC code as the error grows, and every step moves charge onto the gate line, which recovers with a time constant of about 17 ns. The DAC that steers its current at the drains, so that no gate moves on a code change, is the next change (`idac-steering` in `signoff/pending`).

The settled state of the settling run is not static. At every corner its error swings by about ±8 ps with a period of about 20 reference cycles, so the linear drift over the last 32 cycles reads 5 to 32 ps, and no corner gives a settled figure in the CI run of this version (tt read 1.77 ps in the run before, when the window happened to fall on the swing's flat part). The swing is the integral path's limit cycle with the proportional path's standing pulse. It is to be compared with the loop model's noiseless run, which is not built yet.

The CPU levers that followed (kit cells' wiring shorted, no start run, six-cycle transistor run) did not change the outcome. In their clean-clone CI run the transistor run's error went from +32.1 to −85.5 ps at tt, from +33.5 to −107.8 ps at ss and from +31.6 to −122.2 ps at ff over six cycles, and from +32.1 to −91.0, +33.5 to −96.9 and +31.6 to −122.5 ps with doubled wire. Every settling run locked, and the drift over the last 32 cycles read 5.2 to 31.5 ps.

## Correction: the walk came from the samplers

The cause given under attempt 3 was wrong. In the clean-clone CI run after the CPU levers, the DAC's gate line moved by 0.2 mV at most through the transistor run at every corner, while the ring's period was about 313 ps with `refs` high and 316.6 to 319.5 ps with it low, because the samplers loaded the ring about 2% more while they evaluated (design review, section "Review of the loop at every corner", finding 25; failure note "Ring slowed while the samplers evaluate"). The limit cycle described above is the acquisition gear's (finding 17). With antiphase samplers, the replica's regulator and the drain-steering DAC, the transistor run at tt with wire 1 goes from +30.3 to −4.9 ps over its six cycles with its period the same in both halves of the reference cycle (datasheet, section "Samplers"), and it now fails on its start check instead.

## Runs

- Attempt 2: clean-clone CI run of the version before this note, every corner and wire load.
- Attempt 3: the clean-clone CI run of this version, every corner and wire load, and hand runs of the loop bench at tt and ss with wire 1.
- Correction: the clean-clone CI run of the version before the samplers, DAC and early flop were rebuilt (read in the review of the loop at every corner), and `signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c --at wire=1` after them.

## Ten cycles with the model's gears

| Attempt | Change | Result |
|---|---|---|
| 4 | Gear schedule designed on the loop model, ten-cycle transistor run started in lock at the tracking gear with the logic's lines held high for its first 5 ps, proportional path centred over corners (clean-clone CI run of this version) | Every settling run locks. The transistor run counts 8 in every cycle at every corner and starts within 0.02% of the gate run. `locked` reads 1 at tt, ss and ff with wire 1 and at tt and ff with doubled wire. At ss with doubled wire the error goes from +30.9 to −18.8 ps and still falls 2.2 ps a cycle, so the last three cycles miss half the first error |
| 5 | One uncounted reference edge before the counted cycles, the settling run's accumulator fraction and sigma-delta state in the logic's preset, the gate run's drift with the samplers clocked, and vbpf's leakage cut in the bias cell and the ring source (hand runs of the loop bench at every corner and wire load) | `locked` reads 1 at every corner and wire load. At ss with doubled wire the error goes from +31.9 to −9.4 ps, and its last three cycles (8.6 ps in the mean) pass the check against half the first error (16.0 ps). vbpf moves by 0.02 mV over the run in place of 0.62 mV (failure notes "Filtered bias pulled up by leakage at the slow corner" and "Transistor loop run started away from its lock state") |

The drift at ss is also in the run with wire 1 (+30.8 to −17.7 ps), which passes the check by 0.1 ps. In the CI run at ss, with either wire load, vbpf rises at a steady 0.065 mV a cycle from the first cycle to the last, 0.62 mV in all, while vbp holds within 0.03 mV, vring within 0.8 mV (period means of the run's waveforms), and the DAC's gate line moves by 0.1 mV between the first and last counted cycles. The filtered bias therefore starts away from the level that its filter settles to, and drifts towards it on the filter's own slow time constant. At tt vbpf moves by 0.03 mV over the run. Why the start state misses that level at ss alone is not isolated. The settled value of these runs is the subject of the failure note "Static phase error and model agreement on the ten-cycle transistor run".
