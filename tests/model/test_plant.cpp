// ==============================================================================
// test_plant.cpp : known answers of the calibration plant
// ==============================================================================
#include <cmath>

#include "model/plant.hpp"
#include "runner.hpp"

int main()
{
    testing::Runner runner;

    // ------------------------------------------------------------------------
    // Termination
    // ------------------------------------------------------------------------

    model::TerminationLoop termination;
    runner.near(model::pad_ohm(termination, 0), 60.0, 1e-9, "pad_ohm_code_0");
    runner.near(model::pad_ohm(termination, 8), 50.0, 1e-9, "pad_ohm_code_8");
    runner.near(model::pad_ohm(termination, 15), 60.0 / 1.375, 1e-9, "pad_ohm_code_15");
    runner.near(model::replica_input_v(termination, 0), 0.5e-3 * 100.0, 1e-12,
                "replica_high_reads_positive");
    runner.near(model::replica_input_v(termination, 15), 0.5e-3 * (600.0 / 1.375 - 500.0), 1e-12,
                "replica_low_reads_negative");
    runner.near(model::trim_offset_v(termination, 1.0), 6.25e-3, 1e-12, "trim_step_volts");
    runner.check(model::best_trim_code(termination) == 8, "best_trim_nominal");

    model::TerminationLoop high = termination;
    high.rppd_spread = 0.1;
    runner.check(model::best_trim_code(high) == 13, "best_trim_rppd_high");
    model::TerminationLoop low = termination;
    low.rppd_spread = -0.1;
    runner.check(model::best_trim_code(low) == 3, "best_trim_rppd_low");

    // ------------------------------------------------------------------------
    // Duty-cycle correction
    // ------------------------------------------------------------------------

    model::DutyLoop duty;
    runner.near(model::duty(duty, 12), 0.45, 1e-12, "duty_balanced_code");
    runner.near(model::duty(duty, 28), 0.50, 1e-12, "duty_code_28");
    runner.near(model::sensor_input_v(duty, 12), 0.04, 1e-12, "sensor_short_duty_positive");
    runner.near(model::sensor_input_v(duty, 44), -0.04, 1e-12, "sensor_long_duty_negative");
    runner.near(model::duty_offset_v(duty, 1.0), 2.5e-3, 1e-12, "duty_code_volts");
    runner.check(model::best_duty_code(duty) == 28, "best_duty_45_percent");
    model::DutyLoop late = duty;
    late.input_duty = 0.55;
    runner.check(model::best_duty_code(late) == 0, "best_duty_clipped_low");

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    model::Comparator comparator;
    comparator.offset_v = 2e-3;
    runner.check(model::compare(comparator, 5e-3, false) == 1, "compare_straight_positive");
    runner.check(model::compare(comparator, 5e-3, true) == 0, "compare_swapped_positive");
    runner.check(model::compare(comparator, -1e-3, false) == 1, "compare_offset_wins_straight");
    runner.check(model::compare(comparator, 1e-3, true) == 1, "compare_offset_wins_swapped");
    comparator.stuck_at = 0;
    runner.check(model::compare(comparator, 1.0, false) == 0, "compare_stuck_low");

    // ------------------------------------------------------------------------
    // Closed-loop steps
    // ------------------------------------------------------------------------

    runner.run("sensor_settles_with_tau", [&] {
        model::Plant plant(termination, duty, duty, 40e-9);
        model::PlantControls controls;
        controls.term_code = 8;
        controls.dcc_code_i = 12;
        controls.dcc_code_q = 44;
        plant.step(controls);
        controls.strobe = true;
        const model::PlantReadings readings = plant.step(controls);
        runner.check(readings.dcc_cmp_i == 1 && readings.dcc_cmp_q == 0, "sensor_signs");
    });

    runner.run("readings_hold_between_strobes", [&] {
        model::Plant plant(termination, duty, duty, 3.2e-9);
        model::PlantControls controls;
        controls.dcc_code_i = 12;
        for (int k = 0; k < 200; ++k)
            plant.step(controls);
        controls.strobe = true;
        runner.check(plant.step(controls).dcc_cmp_i == 1, "strobe_reads_short_duty");
        controls.dcc_code_i = 60;
        for (int k = 0; k < 200; ++k)
            plant.step(controls);
        runner.check(plant.step(controls).dcc_cmp_i == 1, "held_while_strobe_high");
        controls.strobe = false;
        plant.step(controls);
        controls.strobe = true;
        runner.check(plant.step(controls).dcc_cmp_i == 0, "next_strobe_reads_long_duty");
    });

    // Filter: one tau gets 1 - 1/e of the way, read on both sides
    for (const double margin : {1e-4, -1e-4}) {
        runner.run("filter_one_tau", [&] {
            model::DutyLoop slow = duty;
            slow.tau_s = 10e-9;
            slow.comparator.offset_v = -0.04 * (1.0 - std::exp(-1.0)) + margin;
            model::Plant plant(termination, slow, slow, 10e-9);
            model::PlantControls controls;
            controls.dcc_code_i = 12;
            controls.strobe = true;
            runner.check(plant.step(controls).dcc_cmp_i == (margin > 0 ? 1 : 0),
                         margin > 0 ? "one_tau_above" : "one_tau_below");
        });
    }

    // ------------------------------------------------------------------------
    // Garbled input
    // ------------------------------------------------------------------------

    runner.fails("trim_code_16", [&] { model::pad_ohm(termination, 16); });
    runner.fails("duty_code_negative", [&] { model::duty(duty, -1); });
    runner.fails("stuck_at_2", [&] {
        model::DutyLoop bad = duty;
        bad.comparator.stuck_at = 2;
        model::Plant plant(termination, bad, duty, 3.2e-9);
    });
    runner.fails("zero_step", [&] { model::Plant plant(termination, duty, duty, 0.0); });
    runner.fails("nan_duty", [&] {
        model::DutyLoop bad = duty;
        bad.input_duty = std::nan("");
        model::best_duty_code(bad);
    });

    return runner.finish();
}
