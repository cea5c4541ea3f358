.. ==============================================================================
.. design_review.rst : review findings of the transmitter plan
.. ==============================================================================

1 Design review
===============

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan and worked concrete cases through it by
hand. Each finding below has its failing case, its severity, the fix now in
the design, and the test or run that covers it. A run that belongs to a later
part of the work stands in ``signoff/pending`` under a key with no colon, and
the table says so.

1.1 Findings of the first review
--------------------------------

The first review found thirteen faults, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The four 2.5 Gb/s CMOS streams changed together on the 1.25 GHz edges
       into bare CML selectors. Clock-to-output of the CMOS flip-flops spreads
       from 127 to 293 ps over the corners, so at some corner a transition
       falls inside a select window and the PRBS is permuted.
     - Blocks ``prbs_errors``
     - CML retimers on the 2.5 GHz clock, the second stream of each 2:1
       delayed by half a period, and a short CMOS launch path.
     - Retimer setup and hold margins printed by the lane bench at the
       typical corner. The margins at every corner belong to the blocks
       bench (pending ``blocks_bench``), and the PRBS rows at every corner
       are pending.
   * - R2
     - A 1.2 V trim code on sg13_hv PMOS gates sourced at vcc keeps every
       leg on (43.5 ohm typical), and the replica nodes sat above a 1.2 V
       comparator's rail.
     - Blocks ``termination_error``
     - ``level_up`` on every control crossing to vcc, and an sg13_hv
       comparator on vcc.
     - The lane's trim, sign and duty codes pass through ``level_up``.
       Termination at codes 0 and 15 and the calibrated error belong to
       the blocks bench (pending ``blocks_bench``, ``term_replica``,
       ``comparator``).
   * - R3
     - A sensor divider ahead of the offset swap: 0.26% of ratio mismatch
       is 0.5% of duty, 3.9 ps of spacing at 3 sigma.
     - Loses margin
     - No divider. The RC filter carries no DC current and the swap
       switches sit ahead of the comparator on vcc.
     - ``tap_spacing_*_mismatch`` (pending, with ``duty_sensor``).
   * - R4
     - A clipped half-search loaded the mid code and left 40/60 ps spacing.
     - Blocks the mismatch rows
     - The mean of both halves is always applied, with a flag on a large
       difference or an end code; duty range +/-10%; trim step 2.5%.
     - Mismatch rows and logic bench cases (pending ``logic``).
   * - R5
     - The tap DAC drain was budgeted with the clock high. At the crossing
       it fell to 0.04 V at the cold corner.
     - Loses margin
     - Budget at the crossing, at least 0.15 V; tap clock at about 0.2 V
       single-ended; Vbc up to +0.4 V on the data pair.
     - Smallest DAC drain voltage at the clock crossings, printed by the
       lane bench at the typical corner; every corner belongs to the blocks
       bench (pending ``blocks_bench``).
   * - R6
     - I/Ib carried 3.4 times the clock load of Q/Qb, 1 to 2 ps of I-to-Q
       skew that duty correction cannot see.
     - Loses margin
     - Dummy loads on Q/Qb.
     - I-to-Q skew printed by the lane bench at the typical corner; spacing
       rows (pending).
   * - R7
     - One current density with a 0.5 mA tap put 80 Nx on each pad, 487 fF
       and 8.9 dB return loss.
     - Blocks ``return_loss``
     - 1 mA per Nx with full scales 1, 1, 10, 6 and 2 mA: 40 Nx per pad.
     - ``return_loss`` (pending ``blocks_bench``).
   * - R8
     - Four single-ended 45% phases make a 50% differential clock, so the
       correction is never exercised.
     - Blocks the spacing rows
     - Two complementary pairs with 45% crossing duty, the same sources in
       every bench.
     - Spacing at the mid code and at the fixed code, printed by the lane
       bench at the typical corner.
   * - R9
     - The main tap's data pair settled with tau of 18 to 53 ps against
       about 50 ps available.
     - Loses margin at the slow corner
     - Pre-drivers scaled with their taps (4, 2 and 1 mA); data settled
       15 ps before the selecting edge at the slow corner.
     - Settling margin printed by the lane bench at the typical corner; the
       slow corner belongs to the blocks bench and the eye rows (pending).
   * - R10
     - Bring-up could not catch a circuit fault: a flagged loop still ended
       on time.
     - Blocks the model fault
     - Bring-up counts to ``ready`` with no flag raised.
     - A planted circuit fault on ``bringup`` (pending ``fault_duty_sensor``).
   * - R11
     - The CPU budget left out the planted faults, and 100 start-up bits
       were too few.
     - Loses the 30 minute aim
     - Circuit faults on blocks rows, 150 start-up bits.
     - The lane bench discards 150 start-up bits; CI time is recorded in
       the README.
   * - R12
     - Energy was taken at the preset codes.
     - Cosmetic
     - A short run with every tap at full scale.
     - ``energy``, from the lane bench's full-scale run.
   * - R13
     - Half-UI taps never all add at once, so the de-emphasis range is 12
       to 13.5 dB rather than 14 dB.
     - Cosmetic
     - The range is measured on the waveform.
     - ``deemphasis_range`` (pending ``blocks_bench``).
