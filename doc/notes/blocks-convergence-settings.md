# Blocks bench: convergence settings by corner

## Problem

The output-stage decks of the blocks and lane benches (duty table, spacing,
landed duty, de-emphasis) and the pad deck can fail their first transient
operating point ("Transient op failed, timestep too small"), and which
setting gets through depends on the corner and on the mismatch sample. A
deck that fails is run again with the next setting of the runner's list
(gmin 1e-9, gmin 1e-10, no gmin, then rshunt 1e7 with gmin 1e-9, each with
rshunt 1e9 unless named). Each failed attempt cost 18 to 46 CPU seconds in
the runs below, so a first setting that fails everywhere costs CI time.

## Runs

Blocks bench, schematic, `signoff sim` on commits 6a4ea2b to 86a90b9, with
the first settings gmin 1e-10 at typical, fast and cold and gmin 1e-9 at
slow.

| Run | Decks that failed their first setting | Setting that converged |
|---|---|---|
| typical, no mismatch | none | first |
| cold, no mismatch | none | first |
| slow, no mismatch | the pad deck | no gmin |
| fast, no mismatch | none | first |
| typical, samples 1 to 8 | 42 attempts in five samples: every spacing run of samples 1, 2 and 4, the centre-and-edge spacing of sample 5, the duty deck and one spacing run of samples 3 and 5 | no gmin, except the centre-and-edge spacing of sample 1 (rshunt 1e7 with gmin 1e-9) and its edge-first base run, which failed every setting after gmin 1e-10 |

The runner tried only the settings after a deck's first one, so sample 1's
edge-first base run failed the bench, although a copy of it with gmin 1e-9
converged (outside the bench).

## Fix

A failing deck now tries every other setting once, in the list's order from
its own. Mismatch samples start every output-stage deck without gmin, and
the pad deck at slow starts without gmin. The corners keep their first
settings, which converged in every deck.
