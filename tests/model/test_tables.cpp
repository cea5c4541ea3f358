// ==============================================================================
// test_tables.cpp : table set readers, writers and rows from block runs
// ==============================================================================
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "model/tables.hpp"
#include "runner.hpp"
#include "table_cases.hpp"

namespace {

namespace fs = std::filesystem;

using Lines = std::vector<std::string>;

Lines read_lines(const fs::path& path)
{
    std::ifstream input(path);
    Lines lines;
    std::string line;
    while (std::getline(input, line))
        lines.push_back(line);
    return lines;
}

void write_lines(const fs::path& path, const Lines& lines)
{
    std::ofstream output(path);
    for (const auto& line : lines)
        output << line << '\n';
}

// Index of the first line that holds text, after the note and the header
std::size_t first_row(const Lines& lines)
{
    std::size_t k = 0;
    int seen = 0;
    for (; k < lines.size(); ++k) {
        if (lines[k].empty() || lines[k][0] == '#')
            continue;
        if (++seen == 2)
            break;
    }
    return k;
}

// A copy of the base set with one file edited
fs::path variant(const fs::path& work, const fs::path& base, const std::string& name,
                 const std::string& file, const std::function<void(Lines&)>& edit)
{
    const fs::path folder = work / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    for (const auto& entry : fs::directory_iterator(base))
        fs::copy_file(entry.path(), folder / entry.path().filename());
    Lines lines = read_lines(folder / file);
    edit(lines);
    write_lines(folder / file, lines);
    return folder;
}

void replace_field(std::string& line, std::size_t column, const std::string& value)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    fields.at(column) = value;
    line.clear();
    for (const auto& part : fields)
        line += (line.empty() ? "" : " ") + part;
}

// Synthetic waveforms
measure::Waveform sweep(const std::function<double(int)>& value)
{
    measure::Waveform wave;
    for (int code = 0; code < model::trim_codes; ++code) {
        wave.time.push_back(code);
        wave.value.push_back(value(code));
    }
    return wave;
}

measure::Waveform sampled(double begin, double end, double step, const std::function<double(double)>& value)
{
    measure::Waveform wave;
    const int count = static_cast<int>(std::lround((end - begin) / step));
    for (int k = 0; k <= count; ++k) {
        const double t = begin + k * step;
        wave.time.push_back(t);
        wave.value.push_back(value(t));
    }
    return wave;
}

// Square clock of the given high share, 200 ps period, 10 ps edges
double clock_level(double t, double duty, bool inverted)
{
    const double period = 200e-12;
    const double edge = 10e-12;
    const double phase = std::fmod(t, period);
    const double high = duty * period;
    double level;
    if (phase < edge)
        level = phase / edge;
    else if (phase < high)
        level = 1.0;
    else if (phase < high + edge)
        level = 1.0 - (phase - high) / edge;
    else
        level = 0.0;
    level = 2.0 + 0.4 * (level - 0.5);
    return inverted ? 4.0 - level : level;
}

}  // namespace

int main(int argc, char** argv)
{
    testing::Runner runner;
    if (argc != 3) {
        std::printf("usage: test_tables TYPICAL_DIR WORK_DIR\n");
        return 2;
    }
    const fs::path typical = argv[1];
    const fs::path work = argv[2];
    fs::remove_all(work);
    fs::create_directories(work);

    // ------------------------------------------------------------------------
    // Committed typical set
    // ------------------------------------------------------------------------

    runner.run("typical_set_reads", [&] {
        const model::TableSet tables = model::read_tables(typical.string());
        runner.check(tables.trim.size() == 16, "typical_trim_rows");
        runner.check(tables.duty_i.front().code == 0 && tables.duty_i.back().code == 63,
                     "typical_duty_i_ends");
        runner.check(tables.duty_q.front().code == 0 && tables.duty_q.back().code == 63,
                     "typical_duty_q_ends");
    });

    // ------------------------------------------------------------------------
    // Written set reads back
    // ------------------------------------------------------------------------

    const model::TableSet known = cases::known_tables();
    const fs::path base = work / "base";
    model::write_tables(known, base.string(), "written by test_tables");

    runner.run("round_trip", [&] {
        const model::TableSet back = model::read_tables(base.string());
        runner.near(back.trim[7].pad_ohm, known.trim[7].pad_ohm, 1e-4, "round_trip_pad_ohm");
        runner.near(back.duty_q[3].straight_mv, known.duty_q[3].straight_mv, 1e-4,
                    "round_trip_duty_mv");
        runner.check(back.duty_i.size() == 5 && back.duty_i[2].code == 32, "round_trip_duty_codes");
        runner.near(back.dcc_q.settle_ns, 30.0, 1e-9, "round_trip_settle");
        runner.near(back.term.tau_ns, 2.0, 1e-9, "round_trip_tau");
    });

    runner.run("comments_and_blank_lines", [&] {
        const fs::path folder = variant(work, base, "commented", "duty_i.txt", [](Lines& lines) {
            lines.insert(lines.begin(), "");
            lines.insert(lines.begin(), "   # leading comment");
            lines.push_back("");
            lines[first_row(lines)] += "   # trailing comment";
        });
        const model::TableSet back = model::read_tables(folder.string());
        runner.check(back.duty_i.size() == 5, "comments_skipped");
    });

    runner.run("named_rows_any_order", [&] {
        const fs::path folder = variant(work, base, "reordered", "comparators.txt", [](Lines& lines) {
            const std::size_t row = first_row(lines);
            std::swap(lines[row], lines[row + 2]);
        });
        const model::TableSet back = model::read_tables(folder.string());
        runner.near(back.term_trip_mv, 0.0, 1e-12, "reordered_term_trip");
    });

    // ------------------------------------------------------------------------
    // Garbled, missing and out-of-order inputs
    // ------------------------------------------------------------------------

    const auto garbled = [&](const std::string& name, const std::string& file,
                             const std::function<void(Lines&)>& edit) {
        const fs::path folder = variant(work, base, name, file, edit);
        runner.fails(name, [&] { model::read_tables(folder.string()); });
    };
    const auto row_field = [](int row, std::size_t column, std::string value) {
        return [=](Lines& lines) { replace_field(lines[first_row(lines) + row], column, value); };
    };

    runner.fails("missing_folder", [&] { model::read_tables((work / "nothing").string()); });
    for (const char* file : {"trim.txt", "duty_i.txt", "duty_q.txt", "comparators.txt", "settling.txt"}) {
        const fs::path folder = variant(work, base, std::string("missing_") + file, "trim.txt", [](Lines&) {});
        fs::remove(folder / file);
        runner.fails(std::string("missing_") + file, [&] { model::read_tables(folder.string()); });
    }

    garbled("empty_file", "settling.txt", [](Lines& lines) { lines.clear(); });
    garbled("header_misspelt", "trim.txt", [](Lines& lines) {
        lines[first_row(lines) - 1] = "trim_code pad_ohms straight_mv swapped_mv";
    });
    garbled("header_reordered", "duty_q.txt", [](Lines& lines) {
        lines[first_row(lines) - 1] = "dcc_code duty_pct swapped_mv straight_mv";
    });
    garbled("header_extra_column", "comparators.txt", [](Lines& lines) {
        lines[first_row(lines) - 1] = "comparator trip_mv offset_mv";
    });
    garbled("row_short", "trim.txt", [](Lines& lines) { lines[first_row(lines) + 3] = "3 46.6 33.6"; });
    garbled("row_long", "duty_i.txt", [](Lines& lines) { lines[first_row(lines) + 1] += " 7"; });
    garbled("trim_code_16", "trim.txt", row_field(15, 0, "16"));
    garbled("trim_code_negative", "trim.txt", row_field(0, 0, "-1"));
    garbled("duty_code_64", "duty_i.txt", row_field(4, 0, "64"));
    garbled("code_not_integer", "duty_q.txt", row_field(1, 0, "16.0"));
    garbled("code_repeated", "duty_i.txt", row_field(2, 0, "16"));
    garbled("codes_out_of_order", "duty_q.txt", [](Lines& lines) {
        std::swap(lines[first_row(lines) + 1], lines[first_row(lines) + 2]);
    });
    garbled("trim_out_of_order", "trim.txt", [](Lines& lines) {
        std::swap(lines[first_row(lines) + 5], lines[first_row(lines) + 6]);
    });
    garbled("trim_fifteen_rows", "trim.txt", [](Lines& lines) { lines.pop_back(); });
    garbled("duty_no_code_0", "duty_i.txt", [](Lines& lines) { lines.erase(lines.begin() + first_row(lines)); });
    garbled("duty_no_code_63", "duty_q.txt", [](Lines& lines) { lines.pop_back(); });
    garbled("value_nan", "duty_i.txt", row_field(2, 2, "nan"));
    garbled("value_inf", "trim.txt", row_field(4, 1, "inf"));
    garbled("value_overflow", "duty_q.txt", row_field(3, 1, "1e999"));
    garbled("value_text", "trim.txt", row_field(8, 3, "abc"));
    garbled("value_two_points", "duty_i.txt", row_field(1, 3, "1.5.2"));
    garbled("value_hex", "comparators.txt", row_field(0, 1, "0x10"));
    garbled("pad_ohm_zero", "trim.txt", row_field(2, 1, "0"));
    garbled("duty_above_100", "duty_i.txt", row_field(3, 1, "101"));
    garbled("comparator_missing", "comparators.txt", [](Lines& lines) { lines.pop_back(); });
    garbled("comparator_repeated", "comparators.txt", row_field(1, 0, "term"));
    garbled("comparator_unknown", "comparators.txt", row_field(2, 0, "dcc_x"));
    garbled("settling_missing", "settling.txt", [](Lines& lines) { lines.pop_back(); });
    garbled("settling_tau_negative", "settling.txt", row_field(1, 1, "-5"));
    garbled("settling_zero", "settling.txt", row_field(2, 2, "0"));

    // ------------------------------------------------------------------------
    // Trim rows from DC sweeps
    // ------------------------------------------------------------------------

    // Pad at 10 and 11 mA from vcc through R(code) = 40 + 1.5 code ohm
    const auto resistance = [](int code) { return 40.0 + 1.5 * code; };
    const auto plus = sweep([](int code) { return 2.27 - 0.005 * code; });
    const auto minus = sweep([](int) { return 2.25; });
    const auto pad = sweep([&](int code) { return 2.5 - 10e-3 * resistance(code); });
    const auto pad_stepped = sweep([&](int code) { return 2.5 - 11e-3 * resistance(code); });

    runner.run("trim_rows", [&] {
        const auto rows = model::trim_rows(plus, minus, pad, pad_stepped, 1e-3);
        runner.check(rows.size() == 16 && rows[9].code == 9, "trim_rows_codes");
        runner.near(rows[0].pad_ohm, 40.0, 1e-9, "trim_rows_pad_code_0");
        runner.near(rows[15].pad_ohm, 62.5, 1e-9, "trim_rows_pad_code_15");
        runner.near(rows[0].straight_mv, 20.0, 1e-9, "trim_rows_plus_less_minus");
        runner.near(rows[10].straight_mv, -30.0, 1e-9, "trim_rows_negative_side");
        runner.near(rows[10].swapped_mv, 30.0, 1e-9, "trim_rows_swapped_negated");
    });
    runner.fails("trim_rows_fifteen_points", [&] {
        auto short_pad = pad;
        short_pad.time.pop_back();
        short_pad.value.pop_back();
        model::trim_rows(plus, minus, short_pad, pad_stepped, 1e-3);
    });
    runner.fails("trim_rows_scale_not_codes", [&] {
        auto shifted = plus;
        shifted.time[4] = 4.5;
        model::trim_rows(shifted, minus, pad, pad_stepped, 1e-3);
    });
    runner.fails("trim_rows_zero_current", [&] { model::trim_rows(plus, minus, pad, pad_stepped, 0.0); });

    // ------------------------------------------------------------------------
    // Duty rows from sensor runs
    // ------------------------------------------------------------------------

    for (const double duty : {0.45, 0.56}) {
        runner.run("duty_row", [&] {
            const auto clock_p = sampled(0.0, 30e-9, 1e-12, [&](double t) { return clock_level(t, duty, false); });
            const auto clock_n = sampled(0.0, 30e-9, 1e-12, [&](double t) { return clock_level(t, duty, true); });
            const auto out_p = sampled(0.0, 30e-9, 1e-12, [](double) { return 1.450; });
            const auto out_n = sampled(0.0, 30e-9, 1e-12, [](double) { return 1.462; });
            const model::DutyRow row = model::duty_row(20, clock_p, clock_n, out_n, out_p, 25e-9);
            const std::string tag = duty < 0.5 ? "_45" : "_56";
            runner.check(row.code == 20, "duty_row_code" + tag);
            runner.near(row.duty_pct, 100.0 * duty, 0.05, "duty_row_duty" + tag);
            runner.near(row.straight_mv, 12.0, 1e-6, "duty_row_plus_less_minus" + tag);
            runner.near(row.swapped_mv, -12.0, 1e-6, "duty_row_swapped" + tag);
        });
    }
    runner.fails("duty_row_code_64", [&] {
        const auto flat = sampled(0.0, 30e-9, 1e-12, [](double) { return 1.0; });
        model::duty_row(64, flat, flat, flat, flat, 25e-9);
    });

    // ------------------------------------------------------------------------
    // Step response
    // ------------------------------------------------------------------------

    // First order, 40 mV down after 20 ns with tau 2 ns, and 1 mV of ripple at
    // 5 GHz. Within 0.5 mV after 2 ln(80) = 8.76 ns.
    const auto first_order = [](double amplitude, double tau, double ripple) {
        return [=](double t) {
            const double settled = t < 20e-9 ? 0.0 : amplitude * (1.0 - std::exp(-(t - 20e-9) / tau));
            return 1.3 + settled + ripple * std::sin(2.0 * M_PI * 5e9 * t);
        };
    };
    for (const double sign : {-1.0, 1.0}) {
        runner.run("step_response", [&] {
            const auto record = sampled(0.0, 60e-9, 5e-12, first_order(sign * 40e-3, 2e-9, 1e-3));
            const auto response = model::step_response(record, 20e-9, 200e-12, 10e-9, 0.5);
            const std::string tag = sign < 0 ? "_falling" : "_rising";
            runner.near(response.initial_mv, 1300.0, 0.01, "step_initial" + tag);
            runner.near(response.final_mv, 1300.0 + sign * 40.0, 0.01, "step_final" + tag);
            runner.near(response.settling.tau_ns, 2.0, 0.02, "step_tau" + tag);
            runner.near(response.settling.settle_ns, 2.0 * std::log(80.0), 0.05, "step_settle" + tag);
        });
    }
    runner.fails("step_not_settled_at_end", [&] {
        model::step_response(sampled(0.0, 60e-9, 5e-12, first_order(40e-3, 20e-9, 0.0)), 20e-9, 200e-12,
                             10e-9, 0.5);
    });
    runner.fails("step_moving_before", [&] {
        model::step_response(sampled(0.0, 60e-9, 5e-12, [](double t) { return 1.3 + 1e6 * t; }),
                             20e-9, 200e-12, 10e-9, 0.5);
    });
    runner.fails("step_smaller_than_band", [&] {
        model::step_response(sampled(0.0, 60e-9, 5e-12, first_order(0.3e-3, 2e-9, 0.0)), 20e-9, 200e-12,
                             10e-9, 0.5);
    });
    runner.fails("step_record_short", [&] {
        model::step_response(sampled(0.0, 30e-9, 5e-12, first_order(40e-3, 2e-9, 0.0)), 20e-9, 200e-12,
                             10e-9, 0.5);
    });

    return runner.finish();
}
