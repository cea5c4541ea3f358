# Duty sensor: mismatch that follows the clock

The duty loop takes the mean of a straight and a swapped search half, so an
offset that changes sign with the swap cancels, and an offset that follows
the clock through the swap stays. In the CI run on commit f80c12d, sample 8
of the blocks bench at typical landed its I pair on code 40 and left a tap
spacing of 43.86 ps against the 44 ps of `tap_spacing_min_mismatch`. Its
duty table puts the zero of the straight half at 51.65 % and that of the
swapped half at 50.36 %, so 1.00 % of crossing duty follows the clock, where
the nominal typical corner has 0.11 %. Every figure in this note is
schematic.

## 1 Method

Each run below is the duty deck of a blocks run folder of that CI run (the
deck that writes the duty table), run again with ngspice in a copy of the
folder, with the same header and seed. The duty table is then written by
`calibration_tables duty` with the bench's windows, and the zero of each half
is interpolated between the two codes on either side of it. The common part
is the mean of the two zeros and the swapped part half their difference.

The kit draws one area factor for every HBT instance, agauss(1, 0.1), so
every npn13G2 and npn13G2l has 10 % (one sigma) of area mismatch whatever its
size, about 2.5 mV of Vbe at 27 C. In sample 8 the I sensor's straight pair
has areas 0.987 (ck_p) and 1.141 (ck_n), 3.7 mV apart, and its crossed pair
1.065 and 1.076, 0.3 mV apart. A deck that sets a device's area back to 1
with `alter` before the transient keeps every other draw of the sample.

## 2 Where the offset comes from

The table gives the common part of the I pair of sample 8 with groups of
devices set back to their nominal area, and two runs with the bench clock's
duty moved so that the loop lands 11 codes away from where it would.

| Run | Changed | Common part |
|---|---|---|
| as in CI | nothing | 51.00 % |
| E1 | sensor input devices at area 1 | 50.75 % |
| E2 | sensor cascodes at area 1 | 50.96 % |
| E3 | limiter at area 1 | 51.02 % |
| E4 | every HBT of the sensor at area 1 | 50.73 % |
| E5 | E4, and the sensor's MOS at zero delvto and unit factuo | 50.73 % |
| E6 | E4, and the I clock buffer's HBTs at area 1 | 50.09 % |
| shifted, nominal | bench clock 7 ps shorter, no mismatch | 50.09 % (50.12 % unshifted) |
| shifted, E4 | E4 with the bench clock 7 ps longer | 50.66 % |

Two causes add up. The straight and the crossed pair are separate devices,
so half the difference of their offsets follows the clock (E1, 0.25 %). The
rest goes when the clock buffer's own HBTs are nominal (E6), but not when the
bench clock moves the loop to another code, so it is the shape of the
mismatched clock edges, not the DCC code, that the sensor reads off the
crossing. At the buffer outputs the two sides cross near their bottom on one
edge and near their top on the other (1.28 V and 1.49 V at code 32, typical),
so the sensor's input pair meets the two crossings at different levels.
Lifting the sensor's loads and cascode bases by 0.3 V, so that its input
devices no longer run with a forward collector junction, left E4 at 50.76 %.

## 3 Attempt 1: four input devices a side

Each input device became four Nx = 1 devices in parallel, so each side of
each pair averages four area draws. The duty decks of all eight samples and
of the four corners were run again with this sensor (first with the ck_n
emitters 4.5 % longer as before). The common part of the eight samples
(I and Q) fell within 49.78 % to 50.05 % against 49.49 % to 51.00 % before,
and the nominal typical corner read 49.93 %. Sample 8, whose clock buffer
keeps its draws (its I pair reads 36.28 % at code 0 against 36.42 %), reads
50.00 % on I, so the part that E6 traced to the clock edges went as well.
These runs do not show why.

The four devices a side run at a quarter of the current density, and the
common part of every corner moved down by 0.1 to 0.2 %. A longer ck_n
emitter moves it back, by less at the cold corner than at the slow one, as
the table shows.

| Corner | Before | Four a side, 4.5 % | Four a side, 10 % |
|---|---|---|---|
| typical | 50.12 %, 50.09 % | 49.93 %, 49.93 % | 49.99 %, 49.98 % |
| slow | 50.20 %, 50.18 % | 49.98 %, 49.97 % | 50.15 %, 50.14 % |
| fast | 50.04 %, 49.99 % | 49.96 %, 49.91 % | 49.97 %, 49.92 % |
| cold | 50.06 %, 50.03 % | 49.92 %, 49.91 % | 49.95 %, 49.93 % |

The sensor now has four devices a side with the ck_n emitters at 1.10 um
against 1.0 um. Each clock line carries eight input bases in place of two,
about 24 fF more at the model's zero-bias junction capacitances. The runs that
judge the change are listed in section 4.

## 4 Runs of the change

The blocks bench was run on the sources of commit 49f748a with `signoff sim signoff/lane.toml blocks --corner
typical --samples 8` and `--corner fast --samples 0`, after the stored
operating points were written again. The table gives the figures that the
duty loop sets.

| Figure | Before (CI run on f80c12d) | After |
|---|---|---|
| Codes found at typical, I and Q | 29, 29 | 28, 28 |
| Crossing duty at the codes found, typical | 50.11 %, 50.09 % | 49.83 %, 49.79 % |
| Crossing duty at the codes found, fast | 49.93 %, 49.85 % | 49.98 %, 49.93 % |
| Tap spacing at typical | 45.58 to 52.93 ps | 46.23 to 52.26 ps |
| Tap spacing at fast | 46.13 to 52.72 ps | 46.14 to 52.82 ps |
| Common part over the eight samples, I and Q | 49.49 % to 51.00 % | 49.83 % to 50.09 % |
| Sample 8: I code, tap spacing | 40, 43.86 ps | 38, 47.15 ps |
| Smallest tap spacing over the samples | 43.86 ps (sample 8) | 43.59 ps (sample 1) |

The sensor's part is gone, and `tap_spacing_min_mismatch` is still missed,
now by sample 1. The twelve new HBT instances come ahead of the tap array in
the netlist, so every tap device of a sample now draws other areas, and
sample 1 is a new realisation of the taps. Its I and Q loops land at 49.74 %
and 50.02 % (duty table, interpolated), and the short gap is between the
-1 UI and -0.5 UI taps of the centre-and-edge preset, 43.59 ps and 46.49 ps
for the two columns against 48.40 ps and 48.53 ps at the nominal corner, so
the -0.5 UI tap's edges come 2 to 5 ps early. The spacing decks of that
sample were run again with groups of devices set back to their nominal area
(`alter`, as in section 1). With the six HBTs of the -0.5 UI tap cell at
area 1 the gap is 47.85 ps to 48.06 ps. The table splits that cell's
devices and adds its pre-drivers (each run a convergence setting of the
bench's list where the first one failed).

| Set to area 1 in the -0.5 UI tap | Gap -1 UI to -0.5 UI |
|---|---|
| nothing (as in the run) | 43.59 ps to 46.49 ps |
| the six HBTs of its tap cell | 47.85 ps to 48.06 ps |
| its clock pair (xqce, xqco) | 47.73 ps to 48.24 ps |
| its two data pairs | 46.64 ps to 49.12 ps |
| the HBTs of its two pre-drivers | 46.66 ps to 49.12 ps |
| nominal corner, no mismatch | 48.40 ps to 48.53 ps |

The miss now comes from the clock pair of a 1 mA tap cell, two single Nx = 1
instances each with the kit's 10 % area mismatch, and not from the duty
loop.

## 5 Attempt 2: two instances in each tap's clock pair

Each side of every tap cell's clock pair became two instances of half the
emitters (Nx = max(1, nx/2)), so that the -1 UI and -0.5 UI taps run
0.5 mA per emitter at full scale. The change was tried on a branch and not
kept. The blocks bench was run on it with `signoff sim signoff/lane.toml
blocks --corner typical --samples 8` (stored points of 49f748a, whose nets
are unchanged), and the table compares it with section 4.

| Figure | Section 4 | Attempt 2 |
|---|---|---|
| Nominal typical, smallest spacing | 46.23 ps | 44.12 ps (-0.5 UI tap at code 5) |
| Nominal typical, -1 UI to -0.5 UI gap | 48.40 ps to 48.53 ps | 47.86 ps to 47.97 ps |
| Smallest spacing over the samples | 43.59 ps to 47.51 ps | 42.88 ps to 45.43 ps |
| Samples under 44 ps | 1 | 4 |

The spread over the samples narrowed from 3.9 ps to 2.6 ps, but the 1 mA
taps switch later at half the current density, and the nominal spacing lost
2.1 ps, more than the spread gained.

## 6 Attempt 3: every pair of the 1 mA taps as two instances

On top of attempt 2, the -1 UI and -0.5 UI taps took a cell of their own in
which the even and odd data pairs are two Nx = 1 instances a side as well,
each at 0.5 mA at full scale. The change was tried on a branch and not kept,
and was run as attempt 2 was.

| Figure | Section 4 | Attempt 2 | Attempt 3 |
|---|---|---|---|
| Nominal typical, smallest spacing | 46.23 ps | 44.12 ps | 43.29 ps |
| Nominal typical, return loss | 12.40 dB | 12.39 dB | 12.09 dB |
| Smallest spacing over the samples | 43.59 ps to 47.51 ps | 42.88 ps to 45.43 ps | 41.56 ps to 44.40 ps |
| Samples under 44 ps | 1 | 4 | 7 |

Halving the current density of the 1 mA taps' data pairs delays their edges
further, so the nominal -0.5 UI tap misses 44 ps without mismatch.

## 7 Where the row stands

Three attempts are recorded. The first, kept, removed the duty sensor's part
of the offset. The other two averaged the 1 mA taps' clock and data pairs
over more instances, which the kit's per-instance mismatch rewards, but only
at half the current density, which moves those taps' edges by more than the
mismatch does. `tap_spacing_min_mismatch` stays in `signoff/pending` with
its best figure, 43.59 ps (sample 1, CI run on commit a22f4ba). A 1 mA tap
whose clock pair can be split without lowering its density would need two
Nx = 1 devices at 0.5 mA each to switch as fast as one at 1 mA, which
attempts 2 and 3 show the kit's npn13G2 does not do, or a larger tap
current for the two outer taps, which changes the FIR weights.

## 8 With the drawn block

The CI run on commit dee1e77 simulated the drawn block `tap_edge` from its
extraction, whose devices come in another order and with every MOS's
fingers merged, so every sample drew a new set of device mismatches. Its
eight samples at typical gave tap spacing within 44.88 to 55.78 ps (the
narrowest sample 2, the widest sample 1), inside 44 to 56 ps, and the sign-off
refused the pending row because nothing failed under it. The row was
removed from `signoff/pending`. No circuit was changed for it: the -0.5 UI
tap's clock pair is still two single instances, so another set of draws can
miss 44 ps again, as sample 1 of the run on commit a22f4ba did.
