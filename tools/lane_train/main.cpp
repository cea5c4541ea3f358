// ==============================================================================
// main.cpp : lane_train, bring-up of the logic on a calibration table set
// ==============================================================================
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "lane_train/harness.hpp"
#include "model/plant.hpp"

namespace {

const char* const usage_text =
    "usage: lane_train --tables DIR [--trace PATH] [--words PATH] [--word-count N]\n";

// Beyond the specification's 40,000 word clocks, so a bring-up that never
// ends reads as a miss
constexpr long run_limit = 60000;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Options {
    std::string tables;
    std::string trace;
    std::string words;
    long word_count = 127;
};

Options parse(int argc, char** argv)
{
    Options options;
    bool counted = false;
    for (int k = 1; k < argc; k += 2) {
        const std::string option = argv[k];
        if (k + 1 >= argc)
            throw UsageError(option + " needs a value");
        const std::string value = argv[k + 1];
        std::string* target = option == "--tables" ? &options.tables
                            : option == "--trace"  ? &options.trace
                            : option == "--words"  ? &options.words
                                                   : nullptr;
        if (option == "--word-count") {
            if (counted)
                throw UsageError("--word-count given twice");
            std::size_t used = 0;
            long count = 0;
            try {
                count = std::stol(value, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != value.size() || count < 1 || count > 100000)
                throw UsageError("--word-count '" + value + "' is not a count from 1 to 100000");
            options.word_count = count;
            counted = true;
        } else if (!target) {
            throw UsageError("unknown option " + option);
        } else if (!target->empty()) {
            throw UsageError(option + " given twice");
        } else if (value.empty()) {
            throw UsageError(option + " needs a value");
        } else {
            *target = value;
        }
    }
    if (options.tables.empty())
        throw UsageError("needs --tables");
    return options;
}

// ------------------------------------------------------------------------------
// Training run
// ------------------------------------------------------------------------------

struct TraceRow {
    long word_clock;
    int step;
    int term_code;
    int dcc_code_i;
    int dcc_code_q;
    int strobe;
    int swap;
};

std::string word_text(std::uint32_t word)
{
    std::string text;
    for (int bit = 0; bit < 32; ++bit)
        text += ((word >> bit) & 1U) ? '1' : '0';
    return text;
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream output(path);
    output << text;
    output.flush();
    if (!output)
        throw measure::Error(path + ": cannot be written");
}

std::string format(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

int train(const Options& options)
{
    const model::TableSet tables = model::read_tables(options.tables);
    logic::Harness harness(model::Plant(tables, logic::clock_period_ns));

    std::vector<TraceRow> trace;
    bool tracing = true;
    long last_word = -1;
    harness.observe([&](const logic::Harness& h) {
        if (!tracing || h.top().rst_n == 0 || h.words() == last_word)
            return;
        last_word = h.words();
        const auto& top = h.top();
        trace.push_back({h.words(), h.step(), top.term_code, top.dcc_code_i, top.dcc_code_q,
                         top.cmp_strobe, top.cmp_swap});
    });

    // Reset values of every register: centre-and-edge preset, PRBS7 on
    harness.reset();
    long bringup = -1;
    const auto watch_ready = [&] {
        if (harness.top().ready && bringup < 0)
            bringup = harness.words();
    };

    // The first data word leaves one cycle after STATUS reads the running step
    while (harness.step() != logic::step_running) {
        if (harness.words() >= run_limit)
            throw measure::Error("the sequence did not reach its running step within " +
                                 std::to_string(run_limit) + " word clocks");
        harness.cycle();
        watch_ready();
    }
    harness.cycle();
    watch_ready();

    std::vector<std::uint32_t> words;
    for (long k = 0; k < options.word_count; ++k) {
        if (k > 0) {
            harness.cycle();
            watch_ready();
        }
        words.push_back(harness.top().ser_data);
    }
    tracing = false;

    // Once running, ready can no longer rise, but the run goes on to its limit
    while (bringup < 0 && harness.words() < run_limit) {
        harness.cycle();
        watch_ready();
    }
    const bool ready = bringup >= 0;
    if (!ready) {
        std::cerr << "lane_train: ready never rose within " << run_limit
                  << " word clocks, so bringup_word_clocks is the run limit\n";
        bringup = run_limit;
    }

    // Codes and halves as the bring-up left them
    auto& top = harness.top();
    const int term_code = top.term_code;
    const int dcc_code_i = top.dcc_code_i;
    const int dcc_code_q = top.dcc_code_q;
    const bool term_timeout = top.term_timeout;
    const bool dcc_timeout = top.dcc_timeout;
    const logic::Halves term = harness.halves(logic::address_term_halves, 4);
    const logic::Halves dcc_i = harness.halves(logic::address_dcc_i_halves, 8);
    const logic::Halves dcc_q = harness.halves(logic::address_dcc_q_halves, 8);

    std::vector<std::vector<int>> presets;
    for (int preset = 0; preset < 4; ++preset)
        presets.push_back(harness.preset_taps(preset));

    // Files first, so a failed write leaves no figures
    if (!options.trace.empty()) {
        std::string text = "word_clock,step,term_code,dcc_code_i,dcc_code_q,strobe,swap\n";
        for (const auto& row : trace)
            text += std::to_string(row.word_clock) + "," + std::to_string(row.step) + "," +
                    std::to_string(row.term_code) + "," + std::to_string(row.dcc_code_i) + "," +
                    std::to_string(row.dcc_code_q) + "," + std::to_string(row.strobe) + "," +
                    std::to_string(row.swap) + "\n";
        write_file(options.trace, text);
    }
    if (!options.words.empty()) {
        std::string text;
        for (std::uint32_t word : words)
            text += word_text(word) + "\n";
        write_file(options.words, text);
    }

    const double ohms = model::trim_at(tables, term_code).pad_ohm;
    const auto line = [](const std::string& name, const std::string& value) {
        std::cout << name << " = " << value << '\n';
    };
    line("ready", ready ? "1" : "0");
    line("bringup_word_clocks", std::to_string(bringup));
    line("term_code", std::to_string(term_code));
    line("dcc_code_i", std::to_string(dcc_code_i));
    line("dcc_code_q", std::to_string(dcc_code_q));
    line("term_straight", std::to_string(term.straight));
    line("term_swapped", std::to_string(term.swapped));
    line("dcc_i_straight", std::to_string(dcc_i.straight));
    line("dcc_i_swapped", std::to_string(dcc_i.swapped));
    line("dcc_q_straight", std::to_string(dcc_q.straight));
    line("dcc_q_swapped", std::to_string(dcc_q.swapped));
    line("term_timeout", term_timeout ? "1" : "0");
    line("dcc_timeout", dcc_timeout ? "1" : "0");
    line("termination_ohms", format(ohms));
    line("termination_error_pct", format(100.0 * std::fabs(ohms - 50.0) / 50.0));
    line("duty_i_pct", format(model::duty_at(tables.duty_i, dcc_code_i).duty_pct));
    line("duty_q_pct", format(model::duty_at(tables.duty_q, dcc_code_q).duty_pct));
    for (int preset = 0; preset < 4; ++preset)
        for (int tap = 0; tap < 5; ++tap)
            line(std::string("preset_") + logic::preset_names[preset] + "_" + logic::tap_names[tap],
                 std::to_string(presets[static_cast<std::size_t>(preset)][static_cast<std::size_t>(tap)]));
    std::cout.flush();
    return std::cout ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const UsageError& error) {
        std::cerr << "lane_train: " << error.what() << '\n' << usage_text;
        return 2;
    }
    try {
        return train(options);
    } catch (const std::exception& error) {
        std::cerr << "lane_train: " << error.what() << '\n';
        return 1;
    }
}
