.. ==============================================================================
.. design_review.rst : review findings of the transmitter plan
.. ==============================================================================

1 Design review
===============

The plan was reviewed by reading and arithmetic before any circuit was
designed, with only the requirements and the plan as input, and concrete
cases were worked through it. The first transistor lane was reviewed again
after it was built, from its netlists, benches, notes and a profile of its
deck, and the changed plan once more by reading. Each finding below has its
failing case, its severity, the fix now in the design, and the test or run
that covers it. A run that belongs to a later part of the work stands in
``signoff/pending`` under a key with no colon, and the table says so.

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
     - Dummy loads on the lighter pair. With the 5 GHz divider on Qb the
       lighter pair is I/Ib, by about 7.5 fF a side (``clock_load_tb``), so
       the dummy sits there.
     - I-to-Q skew printed by the lane bench at the typical corner (-0.36
       ps); spacing rows (pending).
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
     - Pre-drivers scaled with their taps, now 6, 3 and 1 mA a column
       (the plan's 4 and 2 mA settled too late); data settled 15 ps before
       the selecting edge at the slow corner.
     - Lead of each pre-driver output crossing ahead of its selecting edge
       (35.2 ps, not the settled level), printed by the lane bench at the
       typical corner. The slow corner belongs to the blocks bench and the
       eye rows (pending); ``tap_array_tb`` gives 13.8 and 12.0 ps there for
       the main and +0.5 UI taps (pending ``predriver_settling``).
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

1.2 Cases of the second review
------------------------------

A second review worked six cases through the plan by reading alone. Each was
then checked with the shortest run that shows it, listed in the following
table with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - Case
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - 1
     - A deselected column's emitter node floats up and must be discharged
       by the tap current, so the tap delay grows at small codes while the
       spacing budget assumes full scale.
     - Loses margin, can block the spacing rows
     - Held. A 4% keep-alive on each column is in ``tap_cell``, but the
       delay still moves 9 to 12 ps between code 1 and code 15, mostly
       from the DAC output capacitance. Still open.
     - ``tap_cell_tb`` at every corner (schematic); pending
       ``review2_case1``. The spacing rows must report the worst spacing
       over the presets and the smallest non-zero codes.
   * - 2
     - A duty error just beyond reach ends with the halves 1% apart and a
       mean short of the end code, so no flag is raised.
     - Blocks the time-out requirement
     - Held for the plan. The rule is now: the flag is raised when either
       half of a search ends at an end code, as well as on a large
       difference or an end-code mean. Not built, since the logic is not.
     - Pending ``review2_case2`` and ``logic``.
   * - 3
     - The eye rows can pass on schematic leaves while the drawn block's
       parasitics close the eye, since no step puts the extracted block
       into the lane.
     - Blocks the eye rows' meaning
     - Held. The drawn block will be one subcircuit holding both latch
       chains, the pre-drivers of one tap and that tap's column pair, and
       the lane bench will instantiate its extracted netlist and fail
       without it.
     - Pending ``review2_case3`` and ``drawn_block``.
   * - 4
     - Both 4:2 muxes on one 2.5 GHz phase change E and O together, while
       the first chain latches need E within -50 to +50 ps and O within
       +50 to +150 ps.
     - Blocks correct tap edges
     - Fixed. The even mux and its retimers run on the divider's i phase
       and the odd ones on the inverted q phase, 100 ps later.
       ``cml_core_tb`` puts E at -24 ps and O at +75 ps at typical, inside
       their windows at every corner.
     - ``cml_core_tb`` at every corner (schematic), and the project's row
       ``first_latch_margin`` (at least 10 ps from each end of the first
       chain latch's opaque half), printed by the lane at every corner.
   * - 5
     - Moving the retimers with the phase register breaks the handover to
       the muxes or to the chains.
     - Corrupts data at non-default settings
     - Fixed in structure. Retimers and muxes sit on fixed phases, and the
       retime phase picks the 2.5 GHz phase that clocks the 1.25 GHz
       divider, which moves the CMOS launch instead. The register itself
       is not built.
     - Pending ``review2_case5`` and ``retime_phase``.
   * - 6
     - The bit order between logic and tree is undefined, so both can pass
       alone and reverse every word together.
     - Corrupts data
     - Fixed in the definition: ``ser_data[0]`` (tree input ``d0``) is sent
       first, and the lower half of ``tx_data`` before the upper. The lane
       bench sends its words bit 0 first and compares the line with that
       serial order.
     - The lane at the typical corner; words recorded from the Verilated
       logic are pending (``review2_case6``).
