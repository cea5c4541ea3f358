// ==============================================================================
// logic_bench.cpp : Verilated logic in closed loop with the calibration plant
// ==============================================================================
#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <regex>
#include <string>
#include <vector>

#include "Vtx_logic.h"
#include "measure/prbs.hpp"
#include "model/plant.hpp"
#include "verilated.h"

namespace {

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

constexpr double clock_period_s  = 3.2e-9;     // 312.5 MHz
constexpr int    reset_cycles    = 8;
constexpr long   bringup_limit   = 40000;      // word clocks, the specification's
constexpr long   run_limit       = 60000;      // word clocks before a case gives up
constexpr int    sequencer_run   = 5;

enum Address : unsigned {
    address_control      = 0x0,
    address_status       = 0x1,
    address_term         = 0x2,
    address_dcc          = 0x3,
    address_tap_first    = 0x4,
    address_offset       = 0x9,
    address_compare      = 0xA,
    address_term_halves  = 0xB,
    address_dcc_i_halves = 0xC,
    address_dcc_q_halves = 0xD,
};

constexpr int term_offset_limit = 1;
constexpr int dcc_offset_limit  = 6;

const char* const tap_names[5] = {"m1", "mh", "zero", "ph", "p1"};

// ------------------------------------------------------------------------------
// Tally of checks
// ------------------------------------------------------------------------------

struct Tally {
    int cases = 0;
    int failures = 0;
};

class Case {
public:
    Case(Tally& tally, std::string name) : tally_(tally), name_(std::move(name)) {}

    void check(bool ok, const std::string& what, const std::string& detail = "")
    {
        const bool explain = !ok && !detail.empty();
        std::printf("  %s %s.%s%s%s\n", ok ? "pass" : "FAIL", name_.c_str(), what.c_str(),
                    explain ? ": " : "", explain ? detail.c_str() : "");
        if (!ok)
            ++tally_.failures;
    }

    void equal(long got, long want, const std::string& what)
    {
        check(got == want, what, "got " + std::to_string(got) + ", want " + std::to_string(want));
    }

    void within(long got, long want, long tolerance, const std::string& what)
    {
        check(std::labs(got - want) <= tolerance, what,
              "got " + std::to_string(got) + ", want " + std::to_string(want) + " +/- " +
                  std::to_string(tolerance));
    }

    const std::string& name() const { return name_; }

private:
    Tally& tally_;
    std::string name_;
};

// ------------------------------------------------------------------------------
// Reference search on the settled plant
// ------------------------------------------------------------------------------

struct Search {
    int straight = 0;
    int swapped = 0;
    int mean = 0;
    bool flagged = false;
};

Search reference_search(int width, const std::function<int(int, bool)>& reading, int offset_limit)
{
    const int end_code = (1 << width) - 1;
    int halves[2] = {0, 0};
    for (int half = 0; half < 2; ++half) {
        const bool swapped = half == 1;
        int code = 0;
        for (int bit = width - 1; bit >= 0; --bit) {
            const int trial = code | (1 << bit);
            const int raise = reading(trial, swapped) ^ (swapped ? 1 : 0);
            if (raise)
                code = trial;
        }
        halves[half] = code;
    }

    Search search;
    search.straight = halves[0];
    search.swapped = halves[1];
    search.mean = (halves[0] + halves[1] + 1) / 2;
    const bool at_end = halves[0] == 0 || halves[0] == end_code || halves[1] == 0 ||
                        halves[1] == end_code;
    search.flagged = at_end || std::abs(halves[0] - halves[1]) > 2 * offset_limit;
    return search;
}

Search term_reference(const model::TerminationLoop& loop)
{
    return reference_search(
        4,
        [&](int code, bool swapped) {
            return model::compare(loop.comparator, model::replica_input_v(loop, code), swapped);
        },
        term_offset_limit);
}

Search duty_reference(const model::DutyLoop& loop)
{
    return reference_search(
        6,
        [&](int code, bool swapped) {
            return model::compare(loop.comparator, model::sensor_input_v(loop, code), swapped);
        },
        dcc_offset_limit);
}

// ------------------------------------------------------------------------------
// Harness: one Verilated top and its plant
// ------------------------------------------------------------------------------

struct Outcome {
    bool finished = false;
    bool ready = false;
    bool term_timeout = false;
    bool dcc_timeout = false;
    long bringup_words = -1;
    long words = 0;
    int term_code = 0;
    int dcc_code_i = 0;
    int dcc_code_q = 0;
    std::uint32_t tap_code = 0;
    Search term;
    Search dcc_i;
    Search dcc_q;
};

class Harness {
public:
    explicit Harness(const model::Plant& plant)
        : context_(std::make_unique<VerilatedContext>()),
          top_(std::make_unique<Vtx_logic>(context_.get())),
          plant_(plant)
    {
        top_->rst_n = 0;
        top_->clk = 0;
        top_->tx_data = 0;
        top_->reg_addr = address_status;
        top_->reg_wdata = 0;
        top_->reg_we = 0;
        top_->term_cmp = 0;
        top_->dcc_cmp_i = 0;
        top_->dcc_cmp_q = 0;
        top_->eval();
    }

    ~Harness() { top_->final(); }

    Vtx_logic& top() { return *top_; }

    // One clk period: comparator readings in, rising edge, plant settles
    void cycle()
    {
        top_->term_cmp = readings_.term_cmp;
        top_->dcc_cmp_i = readings_.dcc_cmp_i;
        top_->dcc_cmp_q = readings_.dcc_cmp_q;
        top_->clk = 0;
        top_->eval();
        top_->clk = 1;
        top_->eval();

        if (top_->word_clk && !last_word_clk_) {
            ++words_;
            if (host_)
                top_->tx_data = host_(words_);
        }
        last_word_clk_ = top_->word_clk;
        if (recording_)
            stream_.push_back(top_->ser_data);

        model::PlantControls controls;
        controls.term_code = top_->term_code;
        controls.dcc_code_i = top_->dcc_code_i;
        controls.dcc_code_q = top_->dcc_code_q;
        controls.strobe = top_->cmp_strobe;
        controls.swap = top_->cmp_swap;
        readings_ = plant_.step(controls);
    }

    void reset()
    {
        top_->rst_n = 0;
        for (int k = 0; k < reset_cycles; ++k)
            cycle();
        top_->rst_n = 1;
        words_ = 0;
    }

    void write(unsigned address, unsigned value)
    {
        top_->reg_addr = address;
        top_->reg_wdata = value;
        top_->reg_we = 1;
        cycle();
        top_->reg_we = 0;
        top_->reg_addr = address_status;
    }

    unsigned read(unsigned address)
    {
        top_->reg_addr = address;
        cycle();
        const unsigned value = top_->reg_rdata;
        top_->reg_addr = address_status;
        return value;
    }

    // Bring-up from reset release until the sequencer runs or the limit
    Outcome bring_up()
    {
        Outcome outcome;
        top_->reg_addr = address_status;
        while (words_ < run_limit) {
            cycle();
            if (top_->ready && outcome.bringup_words < 0)
                outcome.bringup_words = words_;
            if (((top_->reg_rdata >> 3) & 7) == sequencer_run) {
                outcome.finished = true;
                break;
            }
        }
        for (int k = 0; k < 4; ++k)
            cycle();

        outcome.words = words_;
        outcome.ready = top_->ready;
        outcome.term_timeout = top_->term_timeout;
        outcome.dcc_timeout = top_->dcc_timeout;
        outcome.term_code = top_->term_code;
        outcome.dcc_code_i = top_->dcc_code_i;
        outcome.dcc_code_q = top_->dcc_code_q;
        outcome.tap_code = top_->tap_code;

        const unsigned term_halves = read(address_term_halves);
        outcome.term.straight = term_halves & 0xF;
        outcome.term.swapped = (term_halves >> 4) & 0xF;
        const unsigned i_halves = read(address_dcc_i_halves);
        outcome.dcc_i.straight = i_halves & 0x3F;
        outcome.dcc_i.swapped = (i_halves >> 8) & 0x3F;
        const unsigned q_halves = read(address_dcc_q_halves);
        outcome.dcc_q.straight = q_halves & 0x3F;
        outcome.dcc_q.swapped = (q_halves >> 8) & 0x3F;
        return outcome;
    }

    void host(std::function<std::uint64_t(long)> words) { host_ = std::move(words); }
    void record(bool on) { recording_ = on; }
    const std::vector<std::uint32_t>& stream() const { return stream_; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vtx_logic> top_;
    model::Plant plant_;
    model::PlantReadings readings_;
    long words_ = 0;
    bool last_word_clk_ = false;
    bool recording_ = false;
    std::function<std::uint64_t(long)> host_;
    std::vector<std::uint32_t> stream_;
};

// ------------------------------------------------------------------------------
// Plants
// ------------------------------------------------------------------------------

struct PlantSetup {
    model::TerminationLoop termination;
    model::DutyLoop duty_i;
    model::DutyLoop duty_q;

    model::Plant plant() const { return model::Plant(termination, duty_i, duty_q, clock_period_s); }
};

// Duty of the bench clock whose 50% point falls at the given code
double duty_for_code(const model::DutyLoop& loop, double code)
{
    return 0.5 - loop.duty_per_code * (code - loop.balanced_code);
}

PlantSetup typical_plant()
{
    PlantSetup setup;
    setup.termination.rppd_spread = 0.013;
    setup.termination.comparator.offset_v = model::trim_offset_v(setup.termination, 0.4);
    setup.duty_i.input_duty = 0.4488;
    setup.duty_i.comparator.offset_v = model::duty_offset_v(setup.duty_i, 3.0);
    setup.duty_q.input_duty = 0.4512;
    setup.duty_q.comparator.offset_v = model::duty_offset_v(setup.duty_q, -2.5);
    return setup;
}

// ------------------------------------------------------------------------------
// Bring-up checks
// ------------------------------------------------------------------------------

struct Expect {
    bool ready = true;
    bool term_timeout = false;
    bool dcc_timeout = false;
};

void check_search(Case& test, const Search& got, const Search& want, int applied,
                  const std::string& loop)
{
    test.equal(got.straight, want.straight, loop + "_straight_half");
    test.equal(got.swapped, want.swapped, loop + "_swapped_half");
    test.equal(applied, want.mean, loop + "_mean_applied");
}

Outcome check_bring_up(Case& test, const PlantSetup& setup, const Expect& expect)
{
    Harness harness(setup.plant());
    harness.reset();
    const Outcome outcome = harness.bring_up();

    const Search term = term_reference(setup.termination);
    const Search dcc_i = duty_reference(setup.duty_i);
    const Search dcc_q = duty_reference(setup.duty_q);

    test.check(outcome.finished, "sequence_finished",
               "sequencer still busy after " + std::to_string(outcome.words) + " word clocks");
    test.equal(outcome.ready, expect.ready, "ready");
    test.equal(outcome.term_timeout, expect.term_timeout, "term_timeout");
    test.equal(outcome.dcc_timeout, expect.dcc_timeout, "dcc_timeout");
    test.equal(outcome.term_timeout, term.flagged, "term_flag_rule");
    test.equal(outcome.dcc_timeout, dcc_i.flagged || dcc_q.flagged, "dcc_flag_rule");

    check_search(test, outcome.term, term, outcome.term_code, "term");
    check_search(test, outcome.dcc_i, dcc_i, outcome.dcc_code_i, "dcc_i");
    check_search(test, outcome.dcc_q, dcc_q, outcome.dcc_code_q, "dcc_q");

    if (expect.ready) {
        test.within(outcome.term_code, model::best_trim_code(setup.termination), 1,
                    "term_code_near_best");
        test.within(outcome.dcc_code_i, model::best_duty_code(setup.duty_i), 1,
                    "dcc_code_i_near_best");
        test.within(outcome.dcc_code_q, model::best_duty_code(setup.duty_q), 1,
                    "dcc_code_q_near_best");
        test.check(outcome.bringup_words > 0 && outcome.bringup_words <= bringup_limit,
                   "bringup_within_limit",
                   std::to_string(outcome.bringup_words) + " word clocks");
    } else {
        test.check(outcome.bringup_words < 0, "ready_never_asserted");
    }

    std::printf("  %s: term %d, dcc_i %d, dcc_q %d, halves %d/%d %d/%d %d/%d, "
                "%ld word clocks to the end of the sequence\n",
                test.name().c_str(), outcome.term_code, outcome.dcc_code_i, outcome.dcc_code_q,
                outcome.term.straight, outcome.term.swapped, outcome.dcc_i.straight,
                outcome.dcc_i.swapped, outcome.dcc_q.straight, outcome.dcc_q.swapped,
                outcome.words);
    return outcome;
}

// Premise of a case on the reference search, so a case that no longer
// exercises its rule fails instead of passing quietly
void premise(Case& test, bool holds, const std::string& what)
{
    test.check(holds, "premise_" + what);
}

bool at_end(int code, int width) { return code == 0 || code == (1 << width) - 1; }

// ------------------------------------------------------------------------------
// Cases: bring-up and calibration
// ------------------------------------------------------------------------------

void case_bringup_typical(Case& test)
{
    const Outcome outcome = check_bring_up(test, typical_plant(), Expect{});
    std::printf("bringup_word_clocks = %ld\n", outcome.bringup_words);
}

void case_bringup_high_rppd(Case& test)
{
    PlantSetup setup;
    setup.termination.rppd_spread = 0.097;
    setup.termination.comparator.offset_v = model::trim_offset_v(setup.termination, -0.6);
    setup.duty_i.input_duty = 0.4305;
    setup.duty_i.comparator.offset_v = model::duty_offset_v(setup.duty_i, 5.0);
    setup.duty_q.input_duty = 0.4695;
    setup.duty_q.comparator.offset_v = model::duty_offset_v(setup.duty_q, -4.2);
    check_bring_up(test, setup, Expect{});
}

void case_bringup_low_rppd(Case& test)
{
    PlantSetup setup;
    setup.termination.rppd_spread = -0.088;
    setup.termination.comparator.offset_v = model::trim_offset_v(setup.termination, 0.7);
    setup.duty_i.input_duty = 0.4618;
    setup.duty_q.input_duty = 0.4387;
    setup.duty_q.comparator.offset_v = model::duty_offset_v(setup.duty_q, 5.5);
    check_bring_up(test, setup, Expect{});
}

void case_stuck_term_comparator(Case& test)
{
    PlantSetup setup = typical_plant();
    setup.termination.comparator.stuck_at = 1;
    check_bring_up(test, setup, Expect{false, true, false});
}

void case_stuck_dcc_comparator(Case& test)
{
    PlantSetup setup = typical_plant();
    setup.duty_q.comparator.stuck_at = 0;
    check_bring_up(test, setup, Expect{false, false, true});
}

void case_duty_beyond_reach(Case& test)
{
    PlantSetup setup = typical_plant();
    setup.duty_i.input_duty = 0.30;
    const Outcome outcome = check_bring_up(test, setup, Expect{false, false, true});
    test.equal(outcome.dcc_code_i, 63, "dcc_code_i_at_top");
}

void case_duty_beyond_reach_low(Case& test)
{
    PlantSetup setup = typical_plant();
    setup.duty_q.input_duty = 0.56;
    const Outcome outcome = check_bring_up(test, setup, Expect{false, false, true});
    test.equal(outcome.dcc_code_q, 0, "dcc_code_q_at_bottom");
}

// An offset of 11 codes pins the straight half at 63 while the loop's own
// code is 52: the mean must still be applied, and the flag raised.
void case_offset_near_end_flagged(Case& test)
{
    PlantSetup setup = typical_plant();
    setup.duty_i.input_duty = duty_for_code(setup.duty_i, 52.3);
    setup.duty_i.comparator.offset_v = model::duty_offset_v(setup.duty_i, 11.0);
    const Search reference = duty_reference(setup.duty_i);
    premise(test, reference.straight == 63 && !at_end(reference.swapped, 6), "one_half_clipped");

    const Outcome outcome = check_bring_up(test, setup, Expect{false, false, true});
    test.within(outcome.dcc_code_i, model::best_duty_code(setup.duty_i), 1,
                "dcc_code_i_near_best");
}

void case_offset_near_end_clear(Case& test)
{
    PlantSetup setup = typical_plant();
    setup.duty_i.input_duty = duty_for_code(setup.duty_i, 52.3);
    setup.duty_i.comparator.offset_v = model::duty_offset_v(setup.duty_i, -4.0);
    const Search reference = duty_reference(setup.duty_i);
    premise(test, std::max(reference.straight, reference.swapped) >= 55, "half_near_end");
    check_bring_up(test, setup, Expect{});
}

// Second review, case 2: the halves sit close together and their mean short
// of the end code, so only the rule on either half can raise the flag.
void case_review2_half_at_top(Case& test)
{
    PlantSetup setup = typical_plant();
    setup.duty_i.input_duty = duty_for_code(setup.duty_i, 64.4);
    setup.duty_i.comparator.offset_v = model::duty_offset_v(setup.duty_i, 2.5);
    const Search reference = duty_reference(setup.duty_i);
    premise(test, reference.straight == 63 && reference.mean < 63, "mean_short_of_end");
    premise(test, std::abs(reference.straight - reference.swapped) <= 2 * dcc_offset_limit,
            "halves_close");
    check_bring_up(test, setup, Expect{false, false, true});
}

void case_review2_half_at_bottom(Case& test)
{
    PlantSetup setup = typical_plant();
    setup.duty_q.input_duty = duty_for_code(setup.duty_q, -0.4);
    setup.duty_q.comparator.offset_v = model::duty_offset_v(setup.duty_q, -2.5);
    const Search reference = duty_reference(setup.duty_q);
    premise(test, reference.straight == 0 && reference.mean > 0, "mean_short_of_end");
    premise(test, std::abs(reference.straight - reference.swapped) <= 2 * dcc_offset_limit,
            "halves_close");
    check_bring_up(test, setup, Expect{false, false, true});
}

void case_review2_trim_at_top(Case& test)
{
    PlantSetup setup = typical_plant();
    setup.termination.rppd_spread = 0.154;
    setup.termination.comparator.offset_v = model::trim_offset_v(setup.termination, -1.4);
    const Search reference = term_reference(setup.termination);
    premise(test, reference.swapped == 15 && reference.mean < 15, "mean_short_of_end");
    premise(test, std::abs(reference.straight - reference.swapped) <= 2 * term_offset_limit,
            "halves_close");
    check_bring_up(test, setup, Expect{false, true, false});
}

void case_offset_difference(Case& test)
{
    PlantSetup setup = typical_plant();
    setup.duty_i.input_duty = duty_for_code(setup.duty_i, 30.3);
    setup.duty_i.comparator.offset_v = model::duty_offset_v(setup.duty_i, 8.0);
    setup.termination.comparator.offset_v = model::trim_offset_v(setup.termination, 1.8);
    const Search duty_search = duty_reference(setup.duty_i);
    const Search trim_search = term_reference(setup.termination);
    premise(test, !at_end(duty_search.straight, 6) && !at_end(duty_search.swapped, 6) &&
                      std::abs(duty_search.straight - duty_search.swapped) > 2 * dcc_offset_limit,
            "duty_halves_apart");
    premise(test, !at_end(trim_search.straight, 4) && !at_end(trim_search.swapped, 4) &&
                      std::abs(trim_search.straight - trim_search.swapped) > 2 * term_offset_limit,
            "trim_halves_apart");
    check_bring_up(test, setup, Expect{false, true, true});
}

// Halves exactly twice the limit apart pass, and one code more is flagged
void case_offset_limit_edge(Case& test, double offset_codes, int difference, bool flagged)
{
    PlantSetup setup = typical_plant();
    setup.duty_i.input_duty = duty_for_code(setup.duty_i, 30.3);
    setup.duty_i.comparator.offset_v = model::duty_offset_v(setup.duty_i, offset_codes);
    const Search reference = duty_reference(setup.duty_i);
    premise(test, reference.straight - reference.swapped == difference, "difference");
    check_bring_up(test, setup, Expect{!flagged, false, flagged});
}

// ------------------------------------------------------------------------------
// Cases: data path
// ------------------------------------------------------------------------------

std::vector<int> stream_bits(const std::vector<std::uint32_t>& words)
{
    std::vector<int> bits;
    for (std::uint32_t word : words)
        for (int k = 0; k < 32; ++k)
            bits.push_back(static_cast<int>((word >> k) & 1U));
    return bits;
}

std::uint64_t host_word(long index)
{
    // Distinct halves and no symmetry, so a swap or reversal shows
    return 0x0123456789ABCDEFULL ^ (static_cast<std::uint64_t>(index) * 0x9E3779B97F4A7C15ULL);
}

// Second review, case 6: tx_data[0] goes first, the lower half before the upper
void case_gearbox_bit_order(Case& test)
{
    Harness harness(typical_plant().plant());
    harness.host(host_word);
    harness.reset();
    harness.write(address_control, 0x2);
    const Outcome outcome = harness.bring_up();
    test.check(outcome.ready, "ready");

    harness.record(true);
    for (int k = 0; k < 64; ++k)
        harness.cycle();
    const std::vector<int> line = stream_bits(harness.stream());

    // Find the host word whose bits open a 32-bit boundary of the line
    constexpr int compared_words = 12;
    long first = -1;
    int lead = -1;
    for (long index = 1; index < 200000 && first < 0; ++index) {
        const std::uint64_t word = host_word(index);
        for (int start = 0; start + 64 <= static_cast<int>(line.size()); start += 32) {
            bool match = true;
            for (int k = 0; k < 64 && match; ++k)
                match = line[start + k] == static_cast<int>((word >> k) & 1U);
            if (match) {
                first = index;
                lead = start;
                break;
            }
        }
    }
    test.check(first >= 0, "host_word_found");
    if (first < 0)
        return;

    int errors = 0;
    int compared = 0;
    for (int w = 0; w < compared_words; ++w) {
        const std::uint64_t word = host_word(first + w);
        for (int k = 0; k < 64; ++k) {
            const std::size_t position = static_cast<std::size_t>(lead + 64 * w + k);
            if (position >= line.size())
                break;
            ++compared;
            errors += line[position] != static_cast<int>((word >> k) & 1U);
        }
    }
    test.check(compared >= 64 * 8, "bits_compared", std::to_string(compared));
    test.equal(errors, 0, "bit_errors");
}

void case_prbs7_sequence(Case& test)
{
    Harness harness(typical_plant().plant());
    harness.reset();
    harness.record(true);
    const Outcome outcome = harness.bring_up();
    test.check(outcome.ready, "ready");
    for (int k = 0; k < 16; ++k)
        harness.cycle();

    const std::vector<std::uint32_t>& words = harness.stream();
    std::size_t first = 0;
    while (first < words.size() && words[first] == 0)
        ++first;
    test.check(first < words.size(), "sequence_started");
    if (first >= words.size())
        return;

    std::vector<std::uint32_t> sent(words.begin() + static_cast<long>(first), words.end());
    const std::vector<int> bits = stream_bits(sent);
    const std::vector<int> reference = measure::prbs7(0x7F, bits.size());
    int errors = 0;
    for (std::size_t k = 0; k < bits.size(); ++k)
        errors += bits[k] != reference[k];
    test.check(bits.size() >= 254, "bits_compared", std::to_string(bits.size()));
    test.equal(errors, 0, "bit_errors");
}

// ------------------------------------------------------------------------------
// Cases: registers and presets
// ------------------------------------------------------------------------------

// Tap presets of the lane's code file, as {sign, magnitude} per tap
std::map<std::string, std::vector<int>> read_presets(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw measure::Error("cannot read " + path);

    const std::regex section(R"(^\[presets\.(\w+)\]\s*$)");
    const std::regex entry(R"(^(\w+)\s*=\s*\[\s*([01])\s*,\s*(\d+)\s*\]\s*$)");
    const std::regex other(R"(^\[.*\]\s*$)");
    std::map<std::string, std::vector<int>> presets;
    std::string current;
    std::string line;
    while (std::getline(input, line)) {
        std::smatch match;
        if (std::regex_match(line, match, section)) {
            current = match[1];
            presets[current] = std::vector<int>(5, -1);
        } else if (std::regex_match(line, other)) {
            current.clear();
        } else if (!current.empty() && std::regex_match(line, match, entry)) {
            int tap = -1;
            for (int k = 0; k < 5; ++k)
                if (match[1] == tap_names[k])
                    tap = k;
            const int magnitude = std::stoi(match[3]);
            if (tap < 0 || magnitude > 15)
                throw measure::Error(path + ": bad preset line: " + line);
            presets[current][tap] = (std::stoi(match[2]) << 4) | magnitude;
        }
    }
    for (const auto& [name, codes] : presets)
        for (int code : codes)
            if (code < 0)
                throw measure::Error(path + ": preset " + name + " misses a tap");
    return presets;
}

void case_presets(Case& test, const std::string& codes_path)
{
    const auto presets = read_presets(codes_path);
    const char* const order[4] = {"none", "centre_first", "centre_and_edge", "edge_first"};

    Harness harness(typical_plant().plant());
    harness.reset();
    for (int select = 0; select < 4; ++select) {
        const auto found = presets.find(order[select]);
        test.check(found != presets.end(), std::string("preset_") + order[select] + "_in_file");
        if (found == presets.end())
            continue;
        harness.write(address_control, 0x4 | 0x8 | static_cast<unsigned>(select));
        harness.cycle();
        for (int tap = 0; tap < 5; ++tap) {
            const int got = static_cast<int>((harness.top().tap_code >> (5 * tap)) & 0x1F);
            test.equal(got, found->second[tap],
                       std::string("preset_") + order[select] + "_" + tap_names[tap]);
        }
    }

    // The sequencer loads the selected preset at bring-up
    Harness loaded(typical_plant().plant());
    loaded.reset();
    loaded.write(address_control, 0x4 | 3);
    const Outcome outcome = loaded.bring_up();
    for (int tap = 0; tap < 5; ++tap) {
        const int got = static_cast<int>((outcome.tap_code >> (5 * tap)) & 0x1F);
        test.equal(got, presets.at("edge_first")[tap],
                   std::string("bringup_edge_first_") + tap_names[tap]);
    }
}

void case_direct_writes(Case& test)
{
    Harness harness(typical_plant().plant());
    harness.reset();
    const Outcome outcome = harness.bring_up();
    test.check(outcome.ready, "ready");

    // Tap codes
    const unsigned taps[5] = {0x11, 0x03, 0x0A, 0x1C, 0x16};
    for (int tap = 0; tap < 5; ++tap)
        harness.write(address_tap_first + static_cast<unsigned>(tap), taps[tap]);
    harness.cycle();
    for (int tap = 0; tap < 5; ++tap) {
        test.equal((harness.top().tap_code >> (5 * tap)) & 0x1F, taps[tap],
                   std::string("tap_") + tap_names[tap]);
        test.equal(harness.read(address_tap_first + static_cast<unsigned>(tap)), taps[tap],
                   std::string("tap_") + tap_names[tap] + "_read");
    }

    // Trim and duty codes
    harness.write(address_term, 0x5);
    harness.write(address_dcc, (41u << 8) | 17u);
    harness.cycle();
    test.equal(harness.top().term_code, 5, "term_code");
    test.equal(harness.top().dcc_code_i, 17, "dcc_code_i");
    test.equal(harness.top().dcc_code_q, 41, "dcc_code_q");
    test.equal(harness.read(address_dcc), (41u << 8) | 17u, "dcc_read");

    // Comparator strobe and swap, held apart to catch a crossed pair
    harness.write(address_compare, 0x1);
    harness.cycle();
    test.equal(harness.top().cmp_strobe, 1, "strobe_high");
    test.equal(harness.top().cmp_swap, 0, "swap_low");
    harness.write(address_compare, 0x2);
    harness.cycle();
    test.equal(harness.top().cmp_strobe, 0, "strobe_low");
    test.equal(harness.top().cmp_swap, 1, "swap_high");

    // Offset limits
    test.equal(harness.read(address_offset), (dcc_offset_limit << 8) | term_offset_limit,
               "offset_reset_value");
    harness.write(address_offset, (9u << 8) | 2u);
    test.equal(harness.read(address_offset), (9u << 8) | 2u, "offset_written");
    test.equal(harness.read(address_status) & 7u, 1u, "status_ready");
}

// ------------------------------------------------------------------------------
// Cases the sequencer's offset register controls
// ------------------------------------------------------------------------------

// A wider offset limit written before bring-up lets the same halves pass
void case_offset_register(Case& test)
{
    PlantSetup setup = typical_plant();
    setup.duty_i.input_duty = duty_for_code(setup.duty_i, 30.3);
    setup.duty_i.comparator.offset_v = model::duty_offset_v(setup.duty_i, 8.0);
    Harness harness(setup.plant());
    harness.reset();
    harness.write(address_offset, (9u << 8) | static_cast<unsigned>(term_offset_limit));
    const Outcome outcome = harness.bring_up();
    test.check(outcome.ready, "ready");
    test.equal(outcome.dcc_timeout, 0, "dcc_timeout");
    test.within(outcome.dcc_code_i, model::best_duty_code(setup.duty_i), 1,
                "dcc_code_i_near_best");
}

// ------------------------------------------------------------------------------
// Runner
// ------------------------------------------------------------------------------

void run(Tally& tally, const std::string& name, const std::function<void(Case&)>& body)
{
    ++tally.cases;
    std::printf("case %s\n", name.c_str());
    Case test(tally, name);
    try {
        body(test);
    } catch (const std::exception& error) {
        test.check(false, "ran", error.what());
    }
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench CODES_TOML\n");
        return 2;
    }
    const std::string codes_path = argv[1];
    Verilated::commandArgs(1, argv);

    Tally tally;
    run(tally, "bringup_typical", case_bringup_typical);
    run(tally, "bringup_high_rppd", case_bringup_high_rppd);
    run(tally, "bringup_low_rppd", case_bringup_low_rppd);
    run(tally, "stuck_term_comparator", case_stuck_term_comparator);
    run(tally, "stuck_dcc_comparator", case_stuck_dcc_comparator);
    run(tally, "duty_beyond_reach", case_duty_beyond_reach);
    run(tally, "duty_beyond_reach_low", case_duty_beyond_reach_low);
    run(tally, "offset_near_end_flagged", case_offset_near_end_flagged);
    run(tally, "offset_near_end_clear", case_offset_near_end_clear);
    run(tally, "review2_half_at_top", case_review2_half_at_top);
    run(tally, "review2_half_at_bottom", case_review2_half_at_bottom);
    run(tally, "review2_trim_at_top", case_review2_trim_at_top);
    run(tally, "offset_difference", case_offset_difference);
    run(tally, "offset_limit_edge_clear",
        [](Case& test) { case_offset_limit_edge(test, 6.0, 2 * dcc_offset_limit, false); });
    run(tally, "offset_limit_edge_flagged",
        [](Case& test) { case_offset_limit_edge(test, 6.5, 2 * dcc_offset_limit + 1, true); });
    run(tally, "offset_register", case_offset_register);
    run(tally, "gearbox_bit_order", case_gearbox_bit_order);
    run(tally, "prbs7_sequence", case_prbs7_sequence);
    run(tally, "presets", [&](Case& test) { case_presets(test, codes_path); });
    run(tally, "direct_writes", case_direct_writes);

    std::printf("failures = %d\n", tally.failures);
    std::printf("cases = %d\n", tally.cases);
    return 0;
}
