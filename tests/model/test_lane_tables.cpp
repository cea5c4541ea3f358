// ==============================================================================
// test_lane_tables.cpp : lane_tables on synthetic block runs
// ==============================================================================
#include <cmath>
#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "model/tables.hpp"
#include "runner.hpp"
#include "tool.hpp"

namespace {

using Column = std::vector<double>;

double pad_resistance(int code) { return 40.0 * std::pow(1.035, code); }

// Square clock, 200 ps period, 10 ps edges, about 2.25 V
double clock_level(double t, double duty, bool inverted)
{
    const double period = 200e-12;
    const double edge = 10e-12;
    const double phase = std::fmod(t, period);
    const double high = duty * period;
    double level = phase < edge ? phase / edge
                 : phase < high ? 1.0
                 : phase < high + edge ? 1.0 - (phase - high) / edge
                                       : 0.0;
    level = 2.25 + 0.2 * (level - 0.5);
    return inverted ? 4.5 - level : level;
}

// First-order step of the comparator input at step_s
double step_mv(double t, double step_s, double from_mv, double to_mv, double tau_s)
{
    return t < step_s ? from_mv : to_mv + (from_mv - to_mv) * std::exp(-(t - step_s) / tau_s);
}

Column times(double end, double step)
{
    Column time;
    const int count = static_cast<int>(std::lround(end / step));
    for (int k = 0; k <= count; ++k)
        time.push_back(k * step);
    return time;
}

Column map(const Column& time, const std::function<double(double)>& value)
{
    Column out;
    for (double t : time)
        out.push_back(value(t));
    return out;
}

}  // namespace

int main(int argc, char** argv)
{
    testing::Runner runner;
    if (argc != 3) {
        std::printf("usage: test_lane_tables LANE_TABLES WORK_DIR\n");
        return 2;
    }
    const std::string tool = argv[1];
    const std::string work = testing::fresh_folder(argv[2], "runs");

    // ------------------------------------------------------------------------
    // Synthetic runs with known answers
    // ------------------------------------------------------------------------

    // Replica 5 mV a code below the reference from +20 mV at code 0, pad at
    // 10 and 11 mA through 40 ohm times 1.035 a code
    Column codes, rep, rext, pad, pad_stepped;
    for (int code = 0; code < 16; ++code) {
        codes.push_back(code);
        rep.push_back(2.27 - 0.005 * code);
        rext.push_back(2.25);
        pad.push_back(2.5 - 10e-3 * pad_resistance(code));
        pad_stepped.push_back(2.5 - 11e-3 * pad_resistance(code));
    }
    testing::write_wrdata(work + "/replica.dat", {"v(rep)", "v(rext)", "v(nterm)"}, codes, {rep, rext, pad});
    testing::write_wrdata(work + "/replica_step.dat", {"v(rep)", "v(rext)", "v(nterm)"}, codes,
                          {rep, rext, pad_stepped});

    // Full-scale trim step at 20 ns, +20 to -55 mV with tau 1.5 ns
    const Column short_time = times(60e-9, 5e-12);
    testing::write_wrdata(work + "/replica_settle.dat", {"v(rep)", "v(rext)"}, short_time,
                          {map(short_time, [](double t) { return 2.25 + 1e-3 * step_mv(t, 20e-9, 20, -55, 1.5e-9); }),
                           map(short_time, [](double) { return 2.25; })});

    // Duty 40 % at code 0 and 0.3 % a code, the sensor 4 mV a percent on
    // its n side less its p side
    std::vector<std::string> sensors;
    const Column record = times(30e-9, 1e-12);
    for (int code : {0, 32, 63}) {
        const double duty = 0.40 + 0.003 * code;
        const double sense_mv = 4.0 * (50.0 - 100.0 * duty);
        const std::string path = work + "/sensor_code_" + std::to_string(code);
        testing::write_wrdata(
            path, {"v(ki_p)", "v(ki_n)", "v(kq_p)", "v(kq_n)", "v(si_p)", "v(si_n)", "v(sq_p)", "v(sq_n)"}, record,
            {map(record, [&](double t) { return clock_level(t, duty, false); }),
             map(record, [&](double t) { return clock_level(t, duty, true); }),
             map(record, [&](double t) { return clock_level(t, duty + 0.01, false); }),
             map(record, [&](double t) { return clock_level(t, duty + 0.01, true); }),
             map(record, [](double) { return 1.45; }), map(record, [&](double) { return 1.45 + 1e-3 * sense_mv; }),
             map(record, [](double) { return 1.45; }),
             map(record, [&](double) { return 1.45 + 1e-3 * (sense_mv - 4.0); })});
        sensors.push_back("--sensor " + std::to_string(code) + "=" + testing::quoted(path));
    }

    // Full-scale duty step at 120 ns, +40 to -50 mV with tau 14 ns
    const Column long_time = times(400e-9, 20e-12);
    const auto sensor_step = [](double t) { return 1.45 + 1e-3 * step_mv(t, 120e-9, 40, -50, 14e-9); };
    testing::write_wrdata(work + "/sensor_settle.dat", {"v(si_p)", "v(si_n)", "v(sq_p)", "v(sq_n)"}, long_time,
                          {map(long_time, [](double) { return 1.45; }), map(long_time, sensor_step),
                           map(long_time, [](double) { return 1.45; }), map(long_time, sensor_step)});

    const auto arguments = [&](const std::string& out, const std::string& i_plus) {
        std::string text = "--out " + testing::quoted(out) + " --replica " + testing::quoted(work + "/replica.dat") +
                           " --replica-step " + testing::quoted(work + "/replica_step.dat") +
                           " --step-current 1e-3 --term-plus 'v(rep)' --term-minus 'v(rext)' --pad 'v(nterm)'" +
                           " --replica-settle " + testing::quoted(work + "/replica_settle.dat") +
                           " --term-step-time 20e-9 --last 5e-9" +
                           " --i-clock 'v(ki_p),v(ki_n)' --i-plus '" + i_plus + "' --i-minus 'v(si_p)'" +
                           " --q-clock 'v(kq_p),v(kq_n)' --q-plus 'v(sq_n)' --q-minus 'v(sq_p)'" +
                           " --sensor-settle " + testing::quoted(work + "/sensor_settle.dat") +
                           " --dcc-step-time 120e-9 --average 200e-12 --term-trip-mv 0.5 --dcc-trip-mv -0.25" +
                           " --note 'synthetic runs'";
        for (const auto& sensor : sensors)
            text += " " + sensor;
        return text;
    };

    // ------------------------------------------------------------------------
    // Known answers
    // ------------------------------------------------------------------------

    const std::string out = std::string(argv[2]) + "/tables";
    std::filesystem::remove_all(out);
    const auto made = testing::run_tool(tool, arguments(out, "v(si_n)"));
    runner.check(made.status == 0, "tables_exit_0");
    runner.near(made.figure("term_input_sign"), -1, 0, "term_sign_printed");
    runner.near(made.figure("dcc_i_input_sign"), -1, 0, "dcc_i_sign_printed");
    runner.near(made.figure("term_best_code"), 6, 0, "term_best_code_printed");

    runner.run("tables_read_back", [&] {
        const model::TableSet tables = model::read_tables(out);
        runner.near(tables.trim[6].pad_ohm, pad_resistance(6), 1e-4, "pad_ohm_code_6");
        runner.near(tables.trim[0].straight_mv, 20.0, 1e-4, "trim_plus_less_minus");
        runner.near(tables.trim[15].swapped_mv, 55.0, 1e-4, "trim_swapped_negated");
        runner.check(tables.duty_i.size() == 3 && tables.duty_i[1].code == 32, "duty_rows");
        runner.near(tables.duty_i[1].duty_pct, 49.6, 0.05, "duty_i_code_32");
        runner.near(tables.duty_q[1].duty_pct, 50.6, 0.05, "duty_q_code_32");
        runner.near(tables.duty_i[0].straight_mv, 40.0, 1e-3, "duty_i_input_code_0");
        runner.near(tables.duty_q[0].straight_mv, 36.0, 1e-3, "duty_q_input_code_0");
        runner.near(tables.term_trip_mv, 0.5, 1e-9, "term_trip");
        runner.near(tables.dcc_q_trip_mv, -0.25, 1e-9, "dcc_q_trip");

        // Bands of a quarter of 5 mV and of 1.2 mV
        runner.near(tables.term.tau_ns, 1.5, 0.02, "term_tau");
        runner.near(tables.term.settle_ns, 1.5 * std::log(75.0 / 1.25), 0.05, "term_settle");
        runner.near(tables.dcc_i.tau_ns, 14.0, 0.1, "dcc_tau");
        runner.near(tables.dcc_i.settle_ns, 14.0 * std::log(90.0 / 0.3), 0.2, "dcc_settle");
    });

    // ------------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------------

    const std::string bad = std::string(argv[2]) + "/bad";
    runner.check(testing::run_tool(tool, arguments(bad, "v(si_x)")).status == 1, "unknown_node_exit_1");
    std::filesystem::remove(work + "/sensor_code_63");
    runner.check(testing::run_tool(tool, arguments(bad, "v(si_n)")).status == 1, "missing_run_exit_1");
    runner.check(!std::filesystem::exists(bad + "/trim.txt"), "no_tables_after_failure");
    runner.check(testing::run_tool(tool, "--out x").status == 2, "no_sensor_exit_2");

    return runner.finish();
}
