// ==============================================================================
// test_plant.cpp : known answers of the table plant and its edits
// ==============================================================================
#include <cmath>

#include "model/plant.hpp"
#include "runner.hpp"
#include "table_cases.hpp"

int main()
{
    testing::Runner runner;
    using model::Loop;
    const model::TableSet known = cases::known_tables();

    // ------------------------------------------------------------------------
    // Lookups
    // ------------------------------------------------------------------------

    runner.check(model::best_code(known, Loop::term) == 6, "best_trim_code");
    runner.check(model::best_code(known, Loop::dcc_i) == 31, "best_duty_code");
    runner.near(model::duty_at(known.duty_i, 8).duty_pct, 42.56, 1e-9, "duty_between_rows");
    runner.near(model::duty_at(known.duty_i, 55).straight_mv, 4.0 * (cases::duty_zero_pct - 40.0 - 0.32 * 55), 1e-9,
                "duty_mv_between_uneven_rows");
    runner.near(model::duty_at(known.duty_i, 63).duty_pct, 40.0 + 0.32 * 63, 1e-9, "duty_last_row");
    runner.near(model::input_mv(known, Loop::term, 0, false), 10.0 * (cases::trim_zero_ohm - 40.0), 1e-9,
                "term_input_code_0");
    runner.near(model::input_mv(known, Loop::term, 0, true), -10.0 * (cases::trim_zero_ohm - 40.0), 1e-9,
                "term_input_swapped");
    runner.near(model::smallest_step_mv(known, Loop::term), 10.0 * 40.0 * 0.035, 1e-9, "trim_smallest_step");
    runner.near(model::smallest_step_mv(known, Loop::dcc_q), 4.0 * 0.32, 1e-9, "duty_smallest_step");
    runner.fails("duty_code_64", [&] { model::duty_at(known.duty_i, 64); });
    runner.fails("trim_code_16", [&] { model::trim_at(known, 16); });

    // Equally near: the lower code
    runner.run("best_code_tie", [&] {
        model::TableSet tied = known;
        tied.duty_q = {{0, 49.0, 4.0, -4.0}, {1, 51.0, -4.0, 4.0}, {63, 60.0, -40.0, 40.0}};
        runner.check(model::best_code(tied, Loop::dcc_q) == 0, "best_code_tie_lower");
    });

    // ------------------------------------------------------------------------
    // Plant
    // ------------------------------------------------------------------------

    // Settled start, and a reading on each rising strobe only
    runner.run("plant_readings", [&] {
        model::Plant plant(known, 3.2);
        model::PlantControls controls;
        controls.term_code = 5;
        controls.dcc_code_i = 32;
        controls.dcc_code_q = 30;
        plant.step(controls);
        controls.strobe = true;
        model::PlantReadings readings = plant.step(controls);
        runner.check(readings.term_cmp == 1, "low_pad_reads_1");
        runner.check(readings.dcc_cmp_i == 0, "long_duty_reads_0");
        runner.check(readings.dcc_cmp_q == 1, "short_duty_reads_1");

        controls.term_code = 7;
        for (int k = 0; k < 100; ++k)
            readings = plant.step(controls);
        runner.check(readings.term_cmp == 1, "held_while_strobe_high");
        controls.strobe = false;
        plant.step(controls);
        controls.strobe = true;
        runner.check(plant.step(controls).term_cmp == 0, "next_strobe_reads_high_pad");

        controls.swap = true;
        controls.strobe = false;
        for (int k = 0; k < 100; ++k)
            plant.step(controls);
        controls.strobe = true;
        runner.check(plant.step(controls).term_cmp == 1, "swapped_input_reads_1");
    });

    // One step of one tau covers 1 - 1/e of a code change, read either side
    for (const double margin : {0.05, -0.05}) {
        runner.run("plant_one_tau", [&] {
            model::TableSet slow = known;
            slow.dcc_i.tau_ns = 3.2;
            const double start = model::input_mv(slow, Loop::dcc_i, 0, false);
            const double target = model::input_mv(slow, Loop::dcc_i, 63, false);
            const double reached = target + (start - target) * std::exp(-1.0);
            slow.dcc_i_trip_mv = reached + margin;
            model::Plant plant(slow, 3.2);
            model::PlantControls controls;
            controls.dcc_code_i = 0;
            plant.step(controls);
            controls.dcc_code_i = 63;
            controls.strobe = true;
            runner.near(plant.step(controls).dcc_cmp_i, margin < 0 ? 1 : 0, 0,
                        margin < 0 ? "one_tau_above_trip" : "one_tau_below_trip");
            runner.near(plant.input_mv(Loop::dcc_i), reached, 1e-9, "one_tau_input");
        });
    }

    runner.run("plant_stuck", [&] {
        model::Plant plant(known, 3.2, model::Stuck{0, 1, -1});
        model::PlantControls controls;
        controls.term_code = 0;
        controls.dcc_code_i = 63;
        controls.dcc_code_q = 0;
        plant.step(controls);
        controls.strobe = true;
        const model::PlantReadings readings = plant.step(controls);
        runner.check(readings.term_cmp == 0, "stuck_at_0");
        runner.check(readings.dcc_cmp_i == 1, "stuck_at_1");
        runner.check(readings.dcc_cmp_q == 1, "working_comparator");
    });

    runner.fails("stuck_at_2", [&] { model::Plant plant(known, 3.2, model::Stuck{2, -1, -1}); });
    runner.fails("zero_step", [&] { model::Plant plant(known, 0.0); });
    runner.fails("nan_trip", [&] {
        model::TableSet bad = known;
        bad.term_trip_mv = std::nan("");
        model::Plant plant(bad, 3.2);
    });

    // ------------------------------------------------------------------------
    // Edits
    // ------------------------------------------------------------------------

    runner.run("scale_trim", [&] {
        const model::TableSet high = model::scale_trim(known, 1.1);
        runner.near(high.trim[3].pad_ohm, 1.1 * known.trim[3].pad_ohm, 1e-9, "scale_trim_pad");
        runner.near(high.trim[3].straight_mv, 10.0 * (cases::trim_zero_ohm - 1.1 * known.trim[3].pad_ohm), 1e-9,
                    "scale_trim_input_follows_pad");
        runner.check(model::best_code(high, Loop::term) == 4, "scale_trim_best_moves");
    });

    // Inputs beyond the table's range extend along its end rows
    runner.run("scale_trim_beyond_range", [&] {
        const model::TableSet low = model::scale_trim(known, 0.5);
        runner.near(low.trim[0].straight_mv, 10.0 * (cases::trim_zero_ohm - 20.0), 1e-9, "scale_trim_extended");
    });

    runner.run("stretch_trim", [&] {
        const model::TableSet fine = model::stretch_trim(known, 0.5);
        const double centre = known.trim[6].pad_ohm;
        runner.near(fine.trim[8].pad_ohm / fine.trim[7].pad_ohm, std::sqrt(1.035), 1e-9, "stretch_trim_step");
        runner.near(fine.trim[6].pad_ohm, centre, 1e-9, "stretch_trim_centre");
    });

    runner.run("shift_duty", [&] {
        const model::TableSet shifted = model::shift_duty(known, Loop::dcc_q, 2.0);
        runner.near(shifted.duty_q[2].duty_pct, 40.0 + 0.32 * 32 + 2.0, 1e-9, "shift_duty_pct");
        runner.near(shifted.duty_q[2].straight_mv, 4.0 * (cases::duty_zero_pct - 40.0 - 0.32 * 32 - 2.0), 1e-9,
                    "shift_duty_input");
        runner.near(shifted.duty_i[2].duty_pct, 40.0 + 0.32 * 32, 1e-9, "shift_duty_other_phase");
        runner.check(model::best_code(shifted, Loop::dcc_q) == 25, "shift_duty_best_moves");
    });

    runner.run("stretch_duty", [&] {
        const model::TableSet coarse = model::stretch_duty(known, Loop::dcc_i, 1.5);
        runner.near(coarse.duty_i[0].duty_pct, 35.0, 1e-9, "stretch_duty_about_50");
        runner.near(coarse.duty_i[0].swapped_mv, -4.0 * (cases::duty_zero_pct - 35.0), 1e-9, "stretch_duty_swapped");
    });

    runner.run("offset_trip", [&] {
        const double offset = model::input_for_duty_mv(known, Loop::dcc_i, 48.0) -
                              model::input_for_duty_mv(known, Loop::dcc_i, 50.0);
        runner.near(offset, 8.0, 1e-9, "two_percent_of_duty");
        runner.near(model::input_for_ohm_mv(known, 48.0), 10.0 * (cases::trim_zero_ohm - 48.0), 1e-9, "input_at_48_ohm");
        const model::TableSet moved = model::offset_trip(known, Loop::dcc_q, offset);
        runner.near(moved.dcc_q_trip_mv, 8.0, 1e-12, "offset_trip_moved");
        runner.near(moved.dcc_i_trip_mv, 0.0, 1e-12, "offset_trip_other_loop");
    });

    runner.run("reverse_dac", [&] {
        const model::TableSet reversed = model::reverse_dac(known, Loop::term);
        runner.near(reversed.trim[0].pad_ohm, known.trim[15].pad_ohm, 1e-12, "reverse_trim_code_0");
        runner.check(model::best_code(reversed, Loop::term) == 9, "reverse_trim_best");
        const model::TableSet duty = model::reverse_dac(known, Loop::dcc_i);
        runner.check(duty.duty_i[1].code == 15 && duty.duty_i.back().code == 63, "reverse_duty_codes");
        runner.near(duty.duty_i.back().duty_pct, 40.0, 1e-12, "reverse_duty_code_63");
    });

    runner.run("exchange_inputs", [&] {
        const model::TableSet exchanged = model::exchange_inputs(known, Loop::dcc_q);
        runner.near(exchanged.duty_q[0].straight_mv, -40.64, 1e-9, "exchange_straight");
        runner.near(exchanged.duty_q[0].swapped_mv, 40.64, 1e-9, "exchange_swapped");
        runner.near(exchanged.duty_i[0].straight_mv, 40.64, 1e-9, "exchange_other_phase");
    });

    runner.fails("edit_non_monotonic", [&] {
        model::TableSet bent = known;
        bent.trim[9].pad_ohm = bent.trim[8].pad_ohm;
        model::scale_trim(bent, 1.05);
    });
    runner.fails("duty_edit_on_term", [&] { model::shift_duty(known, Loop::term, 1.0); });

    return runner.finish();
}
