// ==============================================================================
// test_lane_train.cpp : lane_train on table sets with known answers
// ==============================================================================
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "measure/prbs.hpp"
#include "model/tables.hpp"
#include "runner.hpp"
#include "table_cases.hpp"
#include "tool.hpp"

namespace {

namespace fs = std::filesystem;

std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream input(path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(input, line))
        lines.push_back(line);
    return lines;
}

std::string written(const std::string& work, const std::string& name, const model::TableSet& tables)
{
    const std::string folder = testing::fresh_folder(work, name);
    model::write_tables(tables, folder, "written by test_lane_train");
    return folder;
}

// The presets in the register map, signed, taps -1 UI to +1 UI
const std::map<std::string, std::vector<int>> presets{
    {"none", {0, 0, 15, 0, 0}},
    {"centre_first", {-10, 0, 15, 0, -15}},
    {"centre_and_edge", {-9, 15, 15, -11, -15}},
    {"edge_first", {0, -5, 15, -15, 0}},
};
const char* const taps[5] = {"m1", "mh", "zero", "ph", "p1"};

}  // namespace

int main(int argc, char** argv)
{
    testing::Runner runner;
    if (argc != 4) {
        std::printf("usage: test_lane_train LANE_TRAIN TYPICAL_DIR WORK_DIR\n");
        return 2;
    }
    const std::string tool = argv[1];
    const std::string typical = argv[2];
    const std::string work = argv[3];
    fs::remove_all(work);
    fs::create_directories(work);
    const model::TableSet known = cases::known_tables();

    // ------------------------------------------------------------------------
    // Known best codes, trace and words
    // ------------------------------------------------------------------------

    const std::string known_folder = written(work, "known", known);
    const std::string trace = work + "/trace.csv";
    const std::string words = work + "/words.txt";
    const auto clean = testing::run_tool(
        tool, "--tables " + testing::quoted(known_folder) + " --trace " + testing::quoted(trace) +
                  " --words " + testing::quoted(words));
    runner.check(clean.status == 0, "known_exit_0");
    runner.near(clean.figure("ready"), 1, 0, "known_ready");
    runner.near(clean.figure("term_code"), 6, 0, "known_term_code");
    runner.near(clean.figure("dcc_code_i"), 31, 0, "known_dcc_code_i");
    runner.near(clean.figure("dcc_code_q"), 31, 0, "known_dcc_code_q");
    for (const char* half : {"term_straight", "term_swapped"})
        runner.near(clean.figure(half), 6, 0, std::string("known_") + half);
    for (const char* half : {"dcc_i_straight", "dcc_i_swapped", "dcc_q_straight", "dcc_q_swapped"})
        runner.near(clean.figure(half), 31, 0, std::string("known_") + half);
    runner.near(clean.figure("term_timeout"), 0, 0, "known_term_timeout");
    runner.near(clean.figure("dcc_timeout"), 0, 0, "known_dcc_timeout");
    runner.near(clean.figure("termination_ohms"), 40.0 * std::pow(1.035, 6), 1e-3, "known_termination_ohms");
    runner.near(clean.figure("termination_error_pct"), 100.0 * (1.0 - 0.8 * std::pow(1.035, 6)), 1e-3,
                "known_termination_error");
    runner.near(clean.figure("duty_i_pct"), 49.92, 1e-4, "known_duty_i");
    runner.near(clean.figure("duty_q_pct"), 49.92, 1e-4, "known_duty_q");

    // Waits of 16, 152, 804 twice and 16 word clocks, and the hand-overs
    runner.check(clean.figure("bringup_word_clocks") >= 1792 && clean.figure("bringup_word_clocks") <= 1800,
                 "known_bringup", std::to_string(clean.figure("bringup_word_clocks")));

    for (const auto& [preset, codes] : presets)
        for (int tap = 0; tap < 5; ++tap) {
            const std::string name = "preset_" + preset + "_" + taps[tap];
            runner.near(clean.figure(name), codes[static_cast<std::size_t>(tap)], 0, name);
        }

    runner.run("words_prbs7", [&] {
        const auto lines = read_lines(words);
        runner.check(lines.size() == 127, "words_127", std::to_string(lines.size()));
        std::string bits;
        bool shaped = true;
        for (const auto& line : lines) {
            shaped = shaped && line.size() == 32 && line.find_first_not_of("01") == std::string::npos;
            bits += line;
        }
        runner.check(shaped, "words_32_characters");
        const std::vector<int> want = measure::prbs7(0x7F, bits.size());
        int errors = 0;
        for (std::size_t k = 0; k < bits.size() && k < want.size(); ++k)
            errors += (bits[k] - '0') != want[k];
        runner.check(errors == 0 && bits.size() == 127 * 32, "words_prbs7_from_0x7f",
                     std::to_string(errors) + " errors");
    });

    runner.run("trace", [&] {
        const auto lines = read_lines(trace);
        runner.check(!lines.empty() && lines[0] == "word_clock,step,term_code,dcc_code_i,dcc_code_q,strobe,swap",
                     "trace_header");
        long expected = 1;
        int strobes = 0;
        int last_step = 0;
        bool ordered = true;
        std::map<int, int> swaps;
        for (std::size_t k = 1; k < lines.size(); ++k) {
            long word = 0;
            int step = 0, term = 0, dcc_i = 0, dcc_q = 0, strobe = 0, swap = 0;
            const int read = std::sscanf(lines[k].c_str(), "%ld,%d,%d,%d,%d,%d,%d", &word, &step, &term, &dcc_i,
                                         &dcc_q, &strobe, &swap);
            ordered = ordered && read == 7 && word == expected && step >= last_step;
            ++expected;
            last_step = step;
            strobes += strobe;
            swaps[step] += swap;
        }
        runner.check(ordered, "trace_one_row_a_word_clock");
        runner.check(last_step == 5, "trace_reaches_running");
        runner.check(strobes == 8 + 12 + 12, "trace_one_strobe_a_decision", std::to_string(strobes));
        runner.check(swaps[1] > 0 && swaps[2] > 0 && swaps[3] > 0, "trace_swapped_halves");
    });

    const auto counted = testing::run_tool(
        tool, "--tables " + testing::quoted(known_folder) + " --words " + testing::quoted(words) +
                  " --word-count 5");
    runner.check(counted.status == 0 && read_lines(words).size() == 5, "word_count_5");

    // A shifted Q duty moves its best code to 25
    const auto shifted = testing::run_tool(
        tool, "--tables " + testing::quoted(written(work, "shifted", model::shift_duty(known, model::Loop::dcc_q, 2.0))));
    runner.near(shifted.figure("dcc_code_q"), 25, 0, "shifted_dcc_code_q");
    runner.near(shifted.figure("dcc_code_i"), 31, 0, "shifted_dcc_code_i");

    // ------------------------------------------------------------------------
    // Flagged loops are results
    // ------------------------------------------------------------------------

    // A trip far below every input: the comparator always reads 1
    const auto stuck = testing::run_tool(
        tool, "--tables " + testing::quoted(written(work, "stuck", model::offset_trip(known, model::Loop::term, -1e4))));
    runner.check(stuck.status == 0, "stuck_exit_0");
    runner.near(stuck.figure("ready"), 0, 0, "stuck_not_ready");
    runner.near(stuck.figure("term_timeout"), 1, 0, "stuck_term_timeout");
    runner.near(stuck.figure("dcc_timeout"), 0, 0, "stuck_dcc_clear");
    runner.near(stuck.figure("term_straight"), 15, 0, "stuck_straight_at_top");
    runner.near(stuck.figure("term_swapped"), 0, 0, "stuck_swapped_at_bottom");
    runner.near(stuck.figure("term_code"), 8, 0, "stuck_mean_applied");
    runner.near(stuck.figure("bringup_word_clocks"), 60000, 0, "stuck_bringup_run_limit");

    // An offset of 3 % of duty on Q, halves about 19 codes apart
    const auto offset = testing::run_tool(
        tool, "--tables " + testing::quoted(written(work, "offset", model::offset_trip(known, model::Loop::dcc_q, 12.0))));
    runner.check(offset.status == 0, "offset_exit_0");
    runner.near(offset.figure("dcc_timeout"), 1, 0, "offset_dcc_timeout");
    runner.near(offset.figure("dcc_q_swapped") - offset.figure("dcc_q_straight"), 19, 1, "offset_halves_apart");
    runner.near(offset.figure("ready"), 0, 0, "offset_not_ready");

    // ------------------------------------------------------------------------
    // Committed set, and bad inputs
    // ------------------------------------------------------------------------

    const auto committed = testing::run_tool(tool, "--tables " + testing::quoted(typical));
    runner.check(committed.status == 0 && !std::isnan(committed.figure("ready")), "committed_runs");

    const auto missing = testing::run_tool(tool, "--tables " + testing::quoted(work + "/nothing"));
    runner.check(missing.status == 1 && missing.lines.empty(), "missing_tables_exit_1");

    const std::string garbled = written(work, "garbled", known);
    {
        std::ofstream(garbled + "/duty_q.txt", std::ios::app) << "12 nan 1 1\n";
    }
    const auto bad = testing::run_tool(tool, "--tables " + testing::quoted(garbled));
    runner.check(bad.status == 1 && bad.lines.empty(), "garbled_tables_exit_1");

    runner.check(testing::run_tool(tool, "").status == 2, "no_tables_exit_2");
    runner.check(testing::run_tool(tool, "--tables " + known_folder + " --seed 3").status == 2, "unknown_option_exit_2");
    runner.check(testing::run_tool(tool, "--tables " + known_folder + " --word-count 0").status == 2,
                 "word_count_0_exit_2");
    runner.check(testing::run_tool(tool, "--tables " + known_folder + " --word-count 12x").status == 2,
                 "word_count_garbled_exit_2");

    return runner.finish();
}
