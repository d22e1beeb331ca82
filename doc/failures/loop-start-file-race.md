# Preset run without device models

## What was seen

In the second clean-clone CI run of this version, the loop bench at tt_0p70v_25c with doubled wire stopped in its preset search. The log of `preset_d256` said `Unknown model type bsimcmg_va - ignored` and then `Unable to find definition of model nmos_lvt`. The first CI run of the same version had passed the same deck.

## Cause

The preset search runs two decks of one run folder at once, and each run rewrote the folder's `.spiceinit` (thread count and the OSDI model load) in place just before it started ngspice. A starting ngspice read the file while the other thread had truncated it, so it loaded no device models.

## Fix

`simlib.spiceinit` writes the file only when it is missing or different, through a staged file and a rename, so a reader sees either no file or the whole file. `tests/test_spiceinit.py` reads it while eight threads write it.
