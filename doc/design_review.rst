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
     - Superseded by finding L3. The launch and handover margins are
       printed by the lane bench at every corner, with the PRBS rows.
   * - R2
     - A 1.2 V trim code on sg13_hv PMOS gates sourced at vcc keeps every
       leg on (43.5 ohm typical), and the replica nodes sat above a 1.2 V
       comparator's rail.
     - Blocks ``termination_error``
     - ``level_up`` on every control crossing to vcc, and an sg13_hv
       comparator on vcc.
     - The lane's trim, sign and duty codes pass through ``level_up``.
       ``termination_error`` in the blocks bench at every corner: the
       trim table of the corner's replica and comparator, the logic's
       search on it, and the pad termination at the code found, with
       ``term_code_sign`` and ``term_compare_sign`` printed. The trim
       bench prints the pad resistance at all 16 codes.
   * - R3
     - A sensor divider ahead of the offset swap: 0.26% of ratio mismatch
       is 0.5% of duty, 3.9 ps of spacing at 3 sigma.
     - Loses margin
     - No divider. The RC filter carries no DC current and the swap
       switches sit ahead of the comparator on vcc.
     - ``tap_spacing_*_mismatch`` over 8 samples at typical, with each
       sample's own duty sensors, comparators and duty table.
   * - R4
     - A clipped half-search loaded the mid code and left 40/60 ps spacing.
     - Blocks the mismatch rows
     - The mean of both halves is always applied, with a flag on a large
       difference or an end code; duty range +/-10%; trim step 2.5%.
     - The ``logic`` bench's cases ``duty_just_beyond_reach``,
       ``trim_half_at_end``, ``comparators_stuck_at_0`` and
       ``comparators_stuck_at_1``, and the mismatch rows over 8 samples.
   * - R5
     - The tap DAC drain was budgeted with the clock high. At the crossing
       it fell to 0.04 V at the cold corner.
     - Loses margin
     - Budget at the crossing, at least 0.15 V; tap clock at about 0.2 V
       single-ended; Vbc up to +0.4 V on the data pair.
     - ``dac_drain_min_v``, the smallest DAC drain at the clock crossings,
       printed by the lane and blocks benches at every corner.
   * - R6
     - I/Ib carried 3.4 times the clock load of Q/Qb, 1 to 2 ps of I-to-Q
       skew that duty correction cannot see.
     - Loses margin
     - Dummy loads on the lighter pair. The 5 GHz divider now runs on I,
       so the dummy sits on Q/Qb.
     - ``i_to_q_skew_ps`` printed by the lane and blocks benches at every
       corner.
   * - R7
     - One current density with a 0.5 mA tap put 80 Nx on each pad, 487 fF
       and 8.9 dB return loss.
     - Blocks ``return_loss``
     - 1 mA per Nx with full scales 1, 1, 10, 6 and 2 mA: 40 Nx per pad.
     - ``return_loss``, from the blocks bench at every corner.
   * - R8
     - Four single-ended 45% phases make a 50% differential clock, so the
       correction is never exercised.
     - Blocks the spacing rows
     - Two complementary pairs with 45% crossing duty, the same sources in
       every bench.
     - The spacing at the balanced duty code 12, where the DAC adds no
       correction, printed by the blocks bench (tap edges) and the lane
       bench (clock crossings) at every corner.
   * - R9
     - The main tap's data pair settled with tau of 18 to 53 ps against
       about 50 ps available.
     - Loses margin at the slow corner
     - Pre-drivers scaled with their taps, 4, 2 and 1 mA a column; data
       to settle 15 ps before the selecting edge at the slow corner. Not
       met at that budget (pending ``predriver_settling``).
     - ``data_lead_min_ps`` printed by the lane and blocks benches at every
       corner, and ``predriver_settle_tb`` at slow.
   * - R10
     - Bring-up could not catch a circuit fault: a flagged loop still ended
       on time.
     - Blocks the model fault
     - Bring-up counts to ``ready`` with no flag raised, and a flagged
       loop leaves ``ready`` low.
     - The ``logic`` bench's cases ``duty_far_beyond_range`` and
       ``comparators_stuck_at_0``, and the planted circuit fault
       ``duty_sensor_polarity`` (each sensor's filter fed from the other
       limiter output), which must fail ``bringup`` at every corner. Its
       flagged run ends before the spacing runs, so the spacing rows are
       left unmeasured too (blocks bench at typical with the patch applied,
       on commit ef72eac).
   * - R11
     - The CPU budget left out the planted faults, and 100 start-up bits
       were too few.
     - Loses the 30 minute aim
     - Circuit faults on blocks rows. The start-up now covers the channel's
       memory only (36 bits), since the operating point is settled.
     - CI time and ``cpu_seconds_per_bit`` recorded in the README.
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
     - ``deemphasis_range``, from the far-end waveform in the blocks bench
       at every corner.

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
     - Held in part. The keep-alive is now 0.8% (finding L4), and the tap
       edge moves 19 to 23 ps between codes 1 and 15. Over the codes of the
       four presets the spread is 3.2 ps at typical, 3.7 ps at cold and
       3.9 ps at slow (``tap_cell_tb``), against 1.5 ps budgeted; the
       -0.5 UI tap at code 5 is the latest. Still open.
     - ``tap_cell_tb`` (schematic); the blocks bench prints the spacing at
       each tap's smallest preset code. Pending ``review2_case1``.
   * - 2
     - A duty error just beyond reach ends with the halves 1% apart and a
       mean short of the end code, so no flag is raised.
     - Blocks the time-out requirement
     - Held for the plan. The rule is now: the flag is raised when either
       half of a search ends at an end code, as well as on a large
       difference or an end-code mean. Built in ``cal_search``.
     - The ``logic`` bench's cases ``duty_just_beyond_reach`` and
       ``trim_half_at_end``.
   * - 3
     - The eye rows can pass on schematic leaves while the drawn block's
       parasitics close the eye, since no step puts the extracted block
       into the lane.
     - Blocks the eye rows' meaning
     - Fixed. The drawn block ``tap_edge`` holds both latch chains and
       the main tap's pre-drivers and column pair. ``signoff/lane.toml``
       gives it its layout key, so the lane, blocks and stored-point runs
       simulate its extracted netlist, and each stops when the cells file
       holds its schematic instead.
     - The lane bench at slow on the extracted block (``eye_height``,
       ``eye_width``), and the test ``bench_guards``.
   * - 4
     - Both 4:2 muxes on one 2.5 GHz phase change E and O together, while
       the first chain latches need E within -50 to +50 ps and O within
       +50 to +150 ps.
     - Blocks correct tap edges
     - Fixed. The even mux and its retimers run on the divider's i phase
       and the odd ones on the inverted q phase, 100 ps later.
       With the new boundary the 5 GHz divider runs on I, so E and O
       change about 75 ps into the opaque half of their first latch.
     - ``cml_boundary_tb`` (schematic), and the project's row
       ``first_latch_margin`` (at least 10 ps from each end of the first
       chain latch's opaque half), printed by the lane at every corner.
   * - 5
     - Moving the retimers with the phase register breaks the handover to
       the muxes or to the chains.
     - Corrupts data at non-default settings
     - Fixed by removing the register. The boundary moved to 1.25 Gb/s
       (finding L3), every CML stage sits on a fixed phase, and the capture
       phase is fixed by design, so there is no setting to change.
     - The launch and handover margins printed by the lane bench at every
       corner (``capture``, ``retime``, ``mux42`` and
       ``first_latch_margin``).
   * - 6
     - The bit order between logic and tree is undefined, so both can pass
       alone and reverse every word together.
     - Corrupts data
     - Fixed in the definition: ``ser_data[0]`` (tree input ``d0``) is sent
       first, and the lower half of ``tx_data`` before the upper. The lane
       bench sends its words bit 0 first and compares the line with that
       serial order.
     - The lane at every corner, driven by the ``ser_data`` words that
       ``lane_train`` records from the Verilated logic after ``ready``,
       and the ``logic`` bench's cases ``gearbox_bit_order`` and
       ``prbs7_sequence``.

1.3 Findings of the review of the first lane
--------------------------------------------

The first transistor lane was reviewed after it landed. Its netlists, block
benches, notes and lane bench were read, a clean clone's CI was run, and
short block simulations and a profile of the lane deck were made. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The whole lane found no operating point at slow and fast. The
       pseudo-transient that worked at typical and cold left ``vbn`` 10 to
       21 mV below the reference diode.
     - Blocks every lane row at two corners
     - A stored point for each corner (``benches/lane/oppoint/``, ``make
       oppoint``), found from the typical point by a 1.5 us pseudo-transient,
       or at slow by gmin stepping, from which the lane run starts Newton
       (gmin stepping at slow), and a check that stops the bench when
       ``vbn`` is more than 1 mV from the diode (notes "Lane: no operating
       point at the slow and fast corners" and "Lane: no operating point at
       slow with the new boundary"). The stored points leave out the
       channel and the devices' thermal nets, which made the slow point
       cheap enough for CI.
     - ``vbn_v`` and ``vref_v`` printed by the lane bench at every corner.
   * - L2
     - The lane cost about 12 CPU seconds a simulated bit, and its typical
       run did not finish inside the bench's time-out on a loaded machine.
     - Blocks landing
     - ``xtrtol=7``, breakpoint-free B sources for the bench clocks and the
       aggressor, a start-up set by the channel's memory, and the reset at
       1 ns (note "Lane: CPU time a simulated bit").
     - ``cpu_seconds_per_bit`` printed by the lane bench at every corner;
       the CI time in the README.
   * - L3
     - The CMOS launch (352 to 752 ps over the corners) was wider than the
       280 ps window of a 2.5 GHz retimer, so 55 of 260 bits failed at
       cold.
     - Blocks ``prbs_errors``
     - The CMOS tree ends at eight 1.25 Gb/s streams held 800 ps, captured
       by CML flip-flops on a fixed phase of the 1.25 GHz clock, then a
       CML 8:4 and the 4:2 (note "CMOS-to-CML boundary at 1.25 Gb/s:
       timing").
     - ``capture``, ``retime`` and ``mux42`` margins printed by the lane
       bench at every corner, and the PRBS rows.
   * - L4
     - A 4% keep-alive steered by the deselected column's own data was a
       ghost tap of 0.42 mA on the main tap.
     - The FIR sent is not the FIR set
     - Keep-alive at 0.8%, through an sg13_hv diode (note "tap_cell:
       keep-alive lowered to stay under the ghost limit").
     - ``ghost_current_pct`` printed by the blocks bench at every corner.
   * - L5
     - The main DAC gave 10.20 mA at 0.65 V and 8.35 mA at 0.30 V of drain.
     - Loses margin at cold
     - A cascode on every DAC bit and on its reference, above cells at
       twice the W/L.
     - ``tap_dac_tb`` at typical, slow and cold (block bench).
   * - L6
     - Spacing was measured at the clock crossings, which hides the
       tap-cell delay that moves with the code.
     - Can hide a breach of the spacing rows
     - Spacing at each tap's own pad edge, worst over the presets' codes,
       with the smallest codes printed.
     - ``tap_spacing_fixed_code_*`` and ``tap_spacing_*_code*`` printed by
       the blocks bench; the spacing rows wait for the duty loop.
   * - L7
     - Tap benches used fixed clock levels, 0.13 V kinder to the DAC drain
       at cold than the real buffer.
     - Can hide faults at cold
     - Tap benches clocked by ``clock_buffer`` and fed by real latches and
       pre-drivers.
     - ``tap_cell_tb``, ``tap_dac_tb`` and ``tap_array_tb``; the blocks
       bench feeds its taps the same way.
   * - L8
     - The pad node was 429 fF at slow (10.05 dB), measured in a
       favourable collector bias.
     - Likely breaks ``return_loss`` at slow
     - Return loss in both static data states, the worse reported; trim
       gates behind resistors; smaller pad metal.
     - ``return_loss_db`` printed by the blocks bench at every corner.
   * - L9
     - The pre-driver's sign selector reached Vce = 1.52 V at cold.
     - Reliability
     - A cascode between the selector and the loads, and one tail per sign.
     - ``predriver_vce_max_v`` in ``tap_stress_tb`` and ``vce_max_v`` of
       the blocks bench at every corner.
   * - L10
     - 50% duty needed code 54 of 63 at cold.
     - Loses margin
     - The duty DAC's range moved down 20 codes, so 45% is corrected at
       codes 29 to 33 over the corners (note on the duty range).
     - ``clock_buffer_tb`` sweeps; the fixed codes in
       ``benches/lane/codes.toml``.
   * - L11
     - The lane bench's own figures were untested, and two could hide a
       failure.
     - Can hide a failure
     - Every figure comes from the C++ library through ``lane_figures`` or
       ``lane_measure``, with tests that plant a slip.
     - ``ctest``: ``measure_figures``, ``figures_tool``, ``lane_report``.
   * - L12
     - ``make lane`` plotted a stale eye after a failed simulation.
     - Misleads
     - The eye is written last and the old one removed before the run.
     - ``ctest``: ``lane_job``.

1.4 Findings of the review of the changed plan
----------------------------------------------

The changed plan was reviewed once more by reading and arithmetic. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A capture window centred on typical left 20 to 30 ps at cold.
     - Blocks ``prbs_errors`` at cold
     - The capture edge is set from launch runs at every corner, balancing
       the cold setup against the fast hold, with a resistor ladder
       (``cml_clock_skew``) that places the masters, the slaves and the
       CMOS clock.
     - ``capture_setup_ps`` and ``capture_hold_ps`` printed by the lane
       bench at every corner; ``cml_boundary_tb`` at the crossed corners.
   * - C2
     - A ``.nodeset`` alone is not a proven start.
     - Blocks every lane row
     - The start is checked, not assumed: the bench fails when ``vbn`` is
       more than 1 mV from the diode.
     - ``vbn_v`` and ``vref_v`` at every corner.
   * - C3
     - The spacing rule at the smallest codes and the ghost limit
       conflicted.
     - Blocks the spacing rows at small codes
     - Spacing judged over the presets' codes, smallest codes printed,
       ghost at most 1%.
     - The blocks bench's spacing and ghost figures.
   * - C4
     - A 3% limit on the DAC current at the crossing dip could not be met.
     - Blocks the DAC rule
     - The 3% applies to the settled current over the drain range.
     - ``tap_dac_tb``.
   * - C5
     - The CPU table was built on the wrong rate and left out the energy
       runs.
     - Loses the CI aim
     - The bench runs one operating point per ngspice run, and its cost is
       printed.
     - ``cpu_seconds_per_bit`` and the CI time in the README.

1.5 Findings of the review of the corners and the logic
-------------------------------------------------------

The lane at four corners, its blocks bench, the logic with its bench and
plant, and the link model were reviewed after they landed, by reading, by
single-line mutations of the RTL in a copy, and by a clean clone's CI. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Return loss was judged with the clocks at their crossing and the
       centre-and-edge preset, a state that only mirrors itself (10.55 dB
       at slow). Every tap at full scale with one sign gave 450.7 fF,
       9.55 dB.
     - Hides a miss of ``return_loss``
     - Data pairs at 2 mA an emitter and a lower pre-driver swing, and the
       blocks bench measures every tap at full scale with one sign, the
       clocks held high, low and at the crossing, both data states, the
       worst reported (note "tap array: pad node in the worst static
       state").
     - ``return_loss`` at every corner, in that state.
   * - V2
     - The slicer phase was picked from the bits it then judged.
     - Loses margin
     - One rule in the measurement library for the lane and the model:
       sample half a UI after the mean data crossing, margins printed at
       that phase (note "Slicer phase taken from the bits it judged").
     - The PRBS and eye rows; ctest ``measure_routines`` with a narrow eye
       off the edge-recovered centre.
   * - V3
     - The logic bench's plant disagreed with the circuits in the sign of
       both loops.
     - Blocks ``bringup``, spacing and termination
     - One sign table for logic, plant and circuits. Every calibration
       table prints the signs it shows, and the plant is built from the
       tables that the corner's block simulations write.
     - ``*_code_sign`` and ``*_compare_sign`` printed by the blocks and lane
       benches at every corner; ctest ``logic_loop_*``, which fail on a
       copy of the tables with a DAC reversed or comparator inputs
       exchanged.
   * - V4
     - The RC duty sensor read the clock's time average, 50.84 % at fast.
     - Loses most of the spacing margin
     - A limited copy of each pair, with the input swap ahead of the
       limiter (note "Duty sensor: limited copy and rounding offset"), and
       four input devices a side, so that the straight and crossed pairs
       average the kit's per-instance mismatch (note "Duty sensor:
       mismatch that follows the clock").
     - ``tap_spacing_*`` after correction at every corner and over 8
       samples, and ``landed_duty_error_i`` and ``landed_duty_error_q``
       (project rows).
   * - V5
     - Termination targets two to three codes from an end at slow and
       fast, and mirrors behind the swap.
     - Blocks the termination mismatch row
     - A 3.3 % trim step, the replica's mirrors sized for 1 %, a half-step
       reference leg, and offset limits sized for each DAC's finest step.
     - ``termination_error`` at every corner and over 8 samples; the trim
       bench's rows ``trim_step_positive`` and ``trim_step_max``; the
       ``logic`` bench's cases ``finest_dac_step`` and
       ``coarsest_dac_step``.
   * - V6
     - A search half lands a whole step low, hidden by the bench's
       tolerance of one code.
     - Loses termination budget
     - The half-step reference leg rounds the search, and a case with
       zero offset requires the exact code.
     - The ``logic`` bench's case ``best_code_zero_offset``.
   * - V7
     - The latency allowance was 8 ns at every corner, and vbn was checked
       at a DC solution.
     - Checks that could not fail
     - A per-corner allowance from the measured latency with a margin, and
       vbn checked for drift over the first 20 ns.
     - The lane bench at every corner (``vbn_drift_mv``).
   * - V8
     - ``predriver_settle_tb`` ran duty code 51 at every corner, and two
       pending reasons cited figures in no file.
     - Stale figures
     - Rerun at each corner's duty code (note "tap_predriver: main and +0.5 UI data settle late at the slow corner"), and
       every pending reason cites a run or note.
     - ``predriver_settle_tb`` at every corner (block bench).
   * - V9
     - The blocks bench's boundary run, the energy run at four corners and
       decks that failed their first convergence setting cost CI time.
     - Loses CI time
     - The boundary run dropped, the energy at typical only, each deck
       started with the setting that converges at its corner, the lane
       bench listed first.
     - The CI time and CPU minutes in the README.
   * - V10
     - The logic bench lacked a reset in mid calibration, a termination
       beyond range and a settle time checked against the sensor, and the
       reset test ended inside the first search.
     - Missing cases
     - Those cases, and a reset test through a whole bring-up.
     - The ``logic`` bench (22 cases) and the ``reset`` bench.
   * - V11
     - The model's README described inputs that no bench wrote.
     - Misleads
     - The README names the writer and the bench run of every input.
     - The model half of the blocks and lane benches.
   * - V12
     - The main job printed nothing for 27 minutes and ended with make's
       "Error 1 (ignored)".
     - Misleads
     - Progress on the terminal, and no error line after a good run.
     - ctest ``lane_job``.

1.6 Findings of the review of the plan changed after the corners
-----------------------------------------------------------------

The plan as changed after the review of section 1.5 was reviewed once more
by reading and arithmetic. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - One code low from the search and the limiter's residual made 0.72 %
       of duty against 0.5 %.
     - Loses spacing margin
     - The search rounds to the nearest code through an offset in the
       sensor that follows the clock through the swap (a half-LSB offset
       in the DAC would not round, because it moves the applied and the
       sensed duty alike; note "Duty sensor: limited copy and rounding
       offset").
     - ``landed_duty_error_i`` and ``landed_duty_error_q`` and the spacing
       rows at every corner.
   * - P2
     - The pad node measured 450.7 fF in the worst state, over the 400 fF
       budget.
     - Blocks ``return_loss`` at slow
     - Fewer emitters at a higher current density and a lower pre-driver
       swing in the tap cells.
     - ``return_loss`` in the worst state at every corner.
   * - P3
     - The trim step is not uniform, and the flag's difference rule
       ignored quantisation.
     - Flags good parts
     - The flag rule is twice the limit plus one code, and the trim bench
       holds every step positive and under 4.5 %.
     - The trim bench's rows, ``termination_error`` and its samples, and
       the ``logic`` bench's cases ``offset_limit_edge_clear`` and
       ``offset_limit_edge_flagged``.
   * - P4
     - A circuit fault planted in the drawn block's schematic cannot move
       a row.
     - The second fault catches nothing
     - Two trim legs exchanged in ``termination``, a patch aimed at the
       trim bench's row.
     - The fault ``termination_swapped_legs`` at every corner.
   * - P5
     - The CPU table was short.
     - Loses CI time
     - The table rebuilt from measured runs, ``minutes`` from measured
       time.
     - The CI time and CPU minutes in the README.
