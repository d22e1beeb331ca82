# jessamine-qclk datasheet

jessamine-qclk delivers four phases of 2.4 to 3.6 GHz from a 400 MHz reference on ASAP7 low-threshold FinFETs, at 0.7 V ±5% and −40 to 125 °C. Every figure below names the run that made it and says whether it comes from transistors (schematic), from the behavioural stand-ins or from hand runs during design. Nothing here is extracted from a layout, since no analog block is drawn.

The sign-off figures of a CI run are in `build/signoff/qclk/` (`spec/table.md` and `report.json`) after `signoff run signoff/qclk.toml`. The rows not met yet are listed, with their reasons, in `signoff/pending`.

## Rows of the specification

| Row | Limit | Source | Status |
|---|---|---|---|
| Range low, high | ≤ 2.4 GHz, ≥ 3.6 GHz | tuning bench, transistors | met at tt, ss and ff, both wire loads |
| Band overlap | ≥ 10% | tuning bench, transistors | as above |
| Quadrature, duty cycle | ≤ 5°, 50 ±2% | phases bench | not built yet |
| Lock on transistors | locks and holds | loop bench, two-run substitute | `locked = 1` at ss with doubled wire; settling run locked at ss and tt with doubled wire; not met at tt and ff |
| Static phase error | ≤ 6 ps | loop bench settling run | 14.4 ps at tt with doubled wire (not met); no settled figure elsewhere |
| Power at tt | ≤ 20 mW | loop bench transistor run | 0.86 mW with doubled wire; no figure at tt wire 1 |
| Model agreement | ≤ 20% | loop model | not built yet |
| Lock time, aligned edge, bandwidth, peaking, random jitter | see the specification | loop model | not built yet |
| Reference spur (stretch) | ≤ −35 dBc | loop bench transistor run | −28.3 dBc at ss, −37.9 dBc at ss with doubled wire |

## Tuning

Runs of the tuning bench through `signoff sim` (one sweep transient and one latched-start run a corner and wire load, 15 ps maximum step, identical parallel devices merged), with the ring nodes loaded by the output buffers, the samplers' and divider's input capacitances and the wire. Each sweep reached its end time.

| Corner | fmin (GHz) | fmax (GHz) | Overlap (%) | alpha | DAC span (% of f) | Ring current at 3.2 GHz | CPU |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1.621 | 5.395 | 76.1 | 0.687 | 24.4 | 184 uA | 319 s |
| tt_0p70v_25c, wire 2 | 1.609 | 5.131 | 72.1 | 0.679 | 24.9 | 186 uA | 320 s |
| ss_0p665v_125c | 1.398 | 4.085 | 51.0 | 0.627 | 13.8 | 155 uA | 342 s |
| ss_0p665v_125c, wire 2 | 1.388 | 3.925 | 30.4 | 0.640 | 13.6 | 154 uA | 330 s |
| ff_0p735v_m40c | 1.846 | 6.870 | 83.9 | 0.729 | 41.6 | 226 uA | 395 s |
| ff_0p735v_m40c, wire 2 | 1.831 | 6.653 | 82.2 | 0.719 | 41.7 | 227 uA | 377 s |

The CPU figures were taken with the two wire loads of a corner run side by side on 8 cores shared with other work, where the previous bench took 651 and 627 CPU-seconds at tt. They are above the budget of 300 CPU-seconds per corner and wire load. Against a 2 ps run, the 15 ps step reads 0.3% low near 1.6 GHz and up to 2.1% low near 4.3 to 5 GHz, so fmax reads about 1.7% low.

The least overlap sits at the step from band 15 to band 16 at every coarse setting. At ss with doubled wire the DAC spans only 13.6% of the frequency there, so 1% of error in one window moves the overlap by about 14 points. The previous bench read 33.2% there against 30.4% now (hand run of it at this corner, 601 CPU-seconds).

The sampler and divider loads are capacitors here, while the loop bench's preset runs carry the cells. At tt the preset deck with the cells read 3.0724 GHz against 3.0030 GHz with the capacitors (coarse 1, band 16, code 464) and 5.6506 against 5.4860 GHz (coarse 3, band 0, code 1023), at the same ring current. The cells cost 2.3 to 2.8 times the CPU of the capacitors in that deck, which the sweep's budget does not allow.

Earlier hand runs of the bench, before the sampler and divider loads were added (20 ps step), at the crossings that the specification's ranges allow:

| Corner | fmin (GHz) | fmax (GHz) | Overlap (%) | DAC span (% of f) |
|---|---|---|---|---|
| ss_0p665v_125c | 1.449 | 4.274 | 43.3 | 13.6 |
| slow and cold (ss models, −40 °C) | 1.081 | 4.282 | 75.2 | 28.8 |
| fast and hot (ff models, 125 °C, 0.665 V) | 2.483 | 6.220 | see note | 15.4 |

At fast and hot the lowest frequency misses the range by 83 MHz: the lowest coarse setting needs to be slower (x0.65 or less) or the band bank larger. Its overlap read 0% because at 6.2 GHz the 20 ps step leaves 8 points a period and the two DAC ends read alike. Coarse 0 to 2 overlap by 67 to 85% there. The miss is listed in `signoff/pending` as `crossing-fast-hot-range`.

## Merged devices

Decks that draw no mismatch (the tuning bench and the loop bench's preset, settling and transistor decks) take the cells with identical parallel devices merged into one device with their fins summed (`tools/mergedevices.py`). The tuning and preset decks also merge the DAC's units that share a code net. A deck that draws offsets (`delvtrand`) never takes the merged cells.

| Deck | Devices as drawn | Merged |
|---|---|---|
| loop preset deck (ring, sources, DAC, buffers, samplers, divider) | 1,017 | 536 |
| tuning sweep | 654 | 325 |
| transistor run, analog top | 1,321 | 983 |
| settling run, transistor blocks | 450 | 341 |

The preset deck at tt_0p70v_25c with doubled wire (coarse 1, band 16, code 464, `benches/merge_ring.py`) read 2.98448 GHz and 183.53 uA both ways, and took 59.1 CPU-seconds as drawn against 38.8 merged.

## Blocks

Figures from each block's own deck in `benches/blocks/`, run by hand at the corners named.

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| bias | vbpf settling with the bypass, to 1% | 71 ns | 82 ns | 42 ns |
| idac | full scale at 200 mV headroom | 65 uA | | |
| idac | DNL at 3 sigma near mid-scale, 30 seeds | 1.95 LSB | 1.50 LSB | 2.22 LSB |
| chargepump | Icp up / dn | 50 / 49 uA | 46 / 46 uA | 54 / 53 uA |
| chargepump | loop gain g at I_ring 330 uA, alpha 1 | 0.256 | 0.221 | 0.290 |
| pfd | reset pulse at zero lead | 56 ps | 78 ps | 42 ps |
| divider | output delay, window delay d | 46 / 33 ps | 59 / 42 ps | 37 / 26 ps |
| replica | replica minus divider delay | −3.3 ps | −1.1 ps | −3.9 ps |
| sampler | aperture, offset rms (5 seeds) | 6.3 ps, 0.43 ps | 9.0 ps, 0.51 ps | 5.1 ps, 0.40 ps |
| outbuf | duty error, delay, power per buffer | 0.77%, 84 ps, 84 uW | −0.60%, 110 ps, 72 uW | 0.69%, 60 ps, 91 uW |

The budgets missed at block level are the PFD reset pulse (25 to 40 ps), the window delay at ss (39 ps), the DAC's DNL at ff and slow and cold (2 LSB), and the output buffer's duty error with skewed inputs (1.52% at tt against 1.2%). Each has a note in `doc/failures/`.
