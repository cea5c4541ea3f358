// ==============================================================================
// logic_bench.cpp : Verilated logic closed around the table plant
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <string>
#include <vector>

#include "lane_train/harness.hpp"
#include "measure/prbs.hpp"
#include "model/plant.hpp"
#include "model/tables.hpp"

namespace {

using logic::Bringup;
using logic::Harness;
using model::Loop;
using model::TableSet;

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

constexpr long bringup_limit = 40000;      // word clocks, the specification's
constexpr long run_limit     = 60000;      // word clocks before a case gives up

// Offset limits at reset, and the comparator budgets they are sized for
constexpr int    term_offset_limit = 1;
constexpr int    dcc_offset_limit  = 8;
constexpr double trim_budget_share = 0.035;     // one nominal trim step
constexpr double duty_budget_pct   = 2.0;

// DAC steps over the corners and codes
constexpr double finest_trim_step   = 0.029;
constexpr double coarsest_trim_step = 0.041;
constexpr double finest_duty_step   = 0.28;     // % a code
constexpr double coarsest_duty_step = 0.44;

const Loop loops[3] = {Loop::term, Loop::dcc_i, Loop::dcc_q};

int width(Loop loop) { return loop == Loop::term ? 4 : 6; }
int end_code(Loop loop) { return (1 << width(loop)) - 1; }
int offset_limit(Loop loop) { return loop == Loop::term ? term_offset_limit : dcc_offset_limit; }
std::string name(Loop loop) { return model::loop_name(loop); }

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

    // A condition that makes the case exercise its rule, so a case that no
    // longer does fails instead of passing quietly
    void premise(bool holds, const std::string& what) { check(holds, "premise_" + what); }

    const std::string& name() const { return name_; }

private:
    Tally& tally_;
    std::string name_;
};

// ------------------------------------------------------------------------------
// Reference search on the settled tables
// ------------------------------------------------------------------------------

struct Search {
    int straight = 0;
    int swapped = 0;
    int mean = 0;
    bool flagged = false;
};

Search reference(const TableSet& tables, Loop loop, int limit = -1, int stuck = -1)
{
    if (limit < 0)
        limit = offset_limit(loop);
    int halves[2] = {0, 0};
    for (int half = 0; half < 2; ++half) {
        const bool swapped = half == 1;
        int code = 0;
        for (int bit = width(loop) - 1; bit >= 0; --bit) {
            const int trial = code | (1 << bit);
            const int reading = stuck >= 0 ? stuck
                              : model::input_mv(tables, loop, trial, swapped) > model::trip_mv(tables, loop);
            if (reading ^ (swapped ? 1 : 0))
                code = trial;
        }
        halves[half] = code;
    }

    Search search;
    search.straight = halves[0];
    search.swapped = halves[1];
    search.mean = (halves[0] + halves[1] + 1) / 2;
    const auto at_end = [&](int code) { return code == 0 || code == end_code(loop); };
    search.flagged = at_end(halves[0]) || at_end(halves[1]) ||
                     std::abs(halves[0] - halves[1]) > 2 * limit + 1;
    return search;
}

// ------------------------------------------------------------------------------
// Offsets and DAC steps, as edits of the tables
// ------------------------------------------------------------------------------

// Comparator offset as the input change from 50 ohm to 50 (1 - share) ohm.
// The straight half then turns at 50 (1 - share) ohm and the swapped half
// as far the other way.
double trim_offset_mv(const TableSet& tables, double share)
{
    return model::input_for_ohm_mv(tables, 50.0 * (1.0 - share)) - model::input_for_ohm_mv(tables, 50.0);
}

// Comparator offset as the input change from 50 % to 50 % less percent. The
// straight half then turns at 50 % less percent.
double duty_offset_mv(const TableSet& tables, Loop loop, double percent)
{
    return model::input_for_duty_mv(tables, loop, 50.0 - percent) -
           model::input_for_duty_mv(tables, loop, 50.0);
}

TableSet with_offset(const TableSet& tables, Loop loop, double amount)
{
    const double offset = loop == Loop::term ? trim_offset_mv(tables, amount)
                                             : duty_offset_mv(tables, loop, amount);
    return model::offset_trip(tables, loop, offset);
}

TableSet zero_offsets(const TableSet& tables)
{
    TableSet zeroed = tables;
    for (Loop loop : loops)
        zeroed = model::offset_trip(zeroed, loop, -model::trip_mv(zeroed, loop));
    return zeroed;
}

// Duty step a code over eight codes around the best code
double duty_step(const TableSet& tables, Loop loop)
{
    const auto& rows = loop == Loop::dcc_i ? tables.duty_i : tables.duty_q;
    const int centre = std::clamp(model::best_code(tables, loop), 4, 59);
    return (model::duty_at(rows, centre + 4).duty_pct - model::duty_at(rows, centre - 4).duty_pct) / 8.0;
}

// Trim step at the best code, as a share of the resistance
double trim_step(const TableSet& tables)
{
    const int centre = std::clamp(model::best_code(tables, Loop::term), 0, 14);
    return model::trim_at(tables, centre + 1).pad_ohm / model::trim_at(tables, centre).pad_ohm - 1.0;
}

TableSet with_steps(const TableSet& tables, double trim_share, double duty_pct)
{
    TableSet edited = model::stretch_trim(tables, std::log1p(trim_share) / std::log1p(trim_step(tables)));
    for (Loop loop : {Loop::dcc_i, Loop::dcc_q})
        edited = model::stretch_duty(edited, loop, duty_pct / duty_step(edited, loop));
    return edited;
}

// ------------------------------------------------------------------------------
// Bring-up checks
// ------------------------------------------------------------------------------

enum class Landing { exact, within_one, none };

struct Expect {
    bool ready = true;
    bool term_timeout = false;
    bool dcc_timeout = false;
    Landing landing = Landing::within_one;
};

model::Plant plant(const TableSet& tables, model::Stuck stuck = {})
{
    return model::Plant(tables, logic::clock_period_ns, stuck);
}

int stuck_level(const model::Stuck& stuck, Loop loop)
{
    return loop == Loop::term ? stuck.term : loop == Loop::dcc_i ? stuck.dcc_i : stuck.dcc_q;
}

void check_result(Case& test, const TableSet& tables, const Bringup& result, const Expect& expect,
                  const model::Stuck& stuck = {})
{
    test.check(result.finished, "sequence_finished",
               "sequencer still busy after " + std::to_string(result.words) + " word clocks");
    test.equal(result.ready, expect.ready, "ready");
    test.equal(result.term_timeout, expect.term_timeout, "term_timeout");
    test.equal(result.dcc_timeout, expect.dcc_timeout, "dcc_timeout");

    bool dcc_flagged = false;
    for (Loop loop : loops) {
        const Search want = reference(tables, loop, -1, stuck_level(stuck, loop));
        const auto& halves = result.halves(loop);
        test.equal(halves.straight, want.straight, name(loop) + "_straight_half");
        test.equal(halves.swapped, want.swapped, name(loop) + "_swapped_half");
        test.equal(result.code(loop), want.mean, name(loop) + "_mean_applied");
        if (loop == Loop::term)
            test.equal(result.term_timeout, want.flagged, "term_flag_rule");
        else
            dcc_flagged = dcc_flagged || want.flagged;

        const int best = model::best_code(tables, loop);
        if (expect.landing == Landing::exact)
            test.equal(result.code(loop), best, name(loop) + "_best_code");
        else if (expect.landing == Landing::within_one)
            test.within(result.code(loop), best, 1, name(loop) + "_near_best_code");
    }
    test.equal(result.dcc_timeout, dcc_flagged, "dcc_flag_rule");

    if (expect.ready)
        test.check(result.bringup_words > 0 && result.bringup_words <= bringup_limit, "bringup_within_limit",
                   std::to_string(result.bringup_words) + " word clocks");
    else
        test.check(result.bringup_words < 0, "ready_never_asserted");

    std::printf("  %s: term %d, dcc_i %d, dcc_q %d (best %d, %d, %d), halves %d/%d %d/%d %d/%d, "
                "%ld word clocks to the end of the sequence\n",
                test.name().c_str(), result.term_code, result.dcc_code_i, result.dcc_code_q,
                model::best_code(tables, Loop::term), model::best_code(tables, Loop::dcc_i),
                model::best_code(tables, Loop::dcc_q), result.term.straight, result.term.swapped,
                result.dcc_i.straight, result.dcc_i.swapped, result.dcc_q.straight, result.dcc_q.swapped,
                result.words);
}

Bringup check_bring_up(Case& test, const TableSet& tables, const Expect& expect, model::Stuck stuck = {})
{
    Harness harness(plant(tables, stuck));
    harness.reset();
    const Bringup result = harness.bring_up(run_limit);
    check_result(test, tables, result, expect, stuck);
    return result;
}

// ------------------------------------------------------------------------------
// Cases: bring-up and calibration
// ------------------------------------------------------------------------------

long typical_bringup = -1;

void case_bringup_typical(Case& test, const TableSet& typical)
{
    const Bringup result = check_bring_up(test, typical, Expect{true, false, false, Landing::exact});
    typical_bringup = result.bringup_words;
    std::printf("bringup_word_clocks = %ld\n", result.bringup_words);
}

// With no comparator offset a half lands on the best code itself
void case_best_code_zero_offset(Case& test, const TableSet& typical)
{
    check_bring_up(test, zero_offsets(typical), Expect{true, false, false, Landing::exact});
}

// Offsets at the edge of each budget, of both signs, leave the loops unflagged
void case_offsets_in_budget(Case& test, const TableSet& typical)
{
    TableSet tables = with_offset(typical, Loop::term, trim_budget_share);
    tables = with_offset(tables, Loop::dcc_i, duty_budget_pct);
    tables = with_offset(tables, Loop::dcc_q, -duty_budget_pct);
    for (Loop loop : loops)
        test.premise(std::abs(reference(tables, loop).straight - reference(tables, loop).swapped) >= 1,
                     name(loop) + "_halves_apart");
    check_bring_up(test, tables, Expect{});
}

// DAC steps at their finest and coarsest, with every offset at its budget
void case_dac_step(Case& test, const TableSet& typical, double trim_share, double duty_pct)
{
    TableSet tables = with_steps(typical, trim_share, duty_pct);
    test.check(std::fabs(trim_step(tables) - trim_share) < 1e-6, "trim_step_edited",
               std::to_string(trim_step(tables)));
    for (Loop loop : {Loop::dcc_i, Loop::dcc_q})
        test.check(std::fabs(duty_step(tables, loop) - duty_pct) < 1e-6, name(loop) + "_step_edited",
                   std::to_string(duty_step(tables, loop)));

    tables = with_offset(tables, Loop::term, -trim_budget_share);
    tables = with_offset(tables, Loop::dcc_i, duty_budget_pct);
    tables = with_offset(tables, Loop::dcc_q, -duty_budget_pct);

    // At the finest step the budget moves the halves of the termination, and
    // of the duty pair whose offset meets the sensor's weaker half, at least
    // twice the limit apart; the other duty pair's offset meets its stronger
    // half and falls short of that.
    const bool finest = duty_pct < 0.3;
    int widest_duty = 0;
    for (Loop loop : loops) {
        const Search search = reference(tables, loop);
        const int apart = std::abs(search.straight - search.swapped);
        const std::string label = name(loop) + "_halves_" + std::to_string(apart) + "_apart";
        if (loop == Loop::term)
            test.premise(apart >= (finest ? 2 * offset_limit(loop) : 1), label);
        else
            test.premise(apart >= 1, label);
        if (loop != Loop::term)
            widest_duty = std::max(widest_duty, apart);
    }
    if (finest)
        test.premise(widest_duty >= 2 * dcc_offset_limit,
                     "dcc_widest_halves_" + std::to_string(widest_duty) + "_apart");
    check_bring_up(test, tables, Expect{});
}

// Duty far beyond the DAC's range, short on I and long on Q
void case_duty_far_beyond_range(Case& test, const TableSet& typical)
{
    const double top = model::duty_at(typical.duty_i, 63).duty_pct;
    const double bottom = model::duty_at(typical.duty_q, 0).duty_pct;
    TableSet tables = model::shift_duty(typical, Loop::dcc_i, 45.0 - top);
    tables = model::shift_duty(tables, Loop::dcc_q, 55.0 - bottom);
    const Bringup result = check_bring_up(test, tables, Expect{false, false, true, Landing::none});
    test.equal(result.dcc_code_i, 63, "dcc_i_at_top");
    test.equal(result.dcc_code_q, 0, "dcc_q_at_bottom");
}

// The first edit on a grid of count points whose reference search holds a
// premise, so the case does not hang on one table's exact figures
bool first_edit(int count, const std::function<TableSet(int)>& edit,
                const std::function<bool(const TableSet&)>& holds, TableSet& found)
{
    for (int k = 0; k < count; ++k) {
        TableSet tables = edit(k);
        if (holds(tables)) {
            found = std::move(tables);
            return true;
        }
    }
    return false;
}

// Exactly one half at the top code, the mean short of it, and the halves
// close enough that only the end rule can flag
bool one_half_at_top(const TableSet& tables, Loop loop)
{
    const Search search = reference(tables, loop);
    const int top = end_code(loop);
    return (search.straight == top) != (search.swapped == top) && search.straight != 0 &&
           search.swapped != 0 && search.mean < top &&
           std::abs(search.straight - search.swapped) <= 2 * offset_limit(loop) + 1;
}

// Just beyond reach, with an offset inside the budget: the duty at 50 % lies
// 0.1 to 1 code above the top, the offset 10 to 100 % of the budget.
void case_duty_just_beyond_reach(Case& test, const TableSet& typical)
{
    const double top = model::duty_at(typical.duty_i, 63).duty_pct;
    const double step = duty_step(typical, Loop::dcc_i);
    TableSet tables;
    const bool found = first_edit(
        100,
        [&](int k) {
            const TableSet shifted =
                model::shift_duty(typical, Loop::dcc_i, 50.0 - top - 0.1 * (k / 10 + 1) * step);
            return with_offset(shifted, Loop::dcc_i, 0.1 * (k % 10 + 1) * duty_budget_pct);
        },
        [](const TableSet& edited) { return one_half_at_top(edited, Loop::dcc_i); }, tables);
    test.premise(found, "one_half_at_top_mean_short_halves_close");
    if (found)
        check_bring_up(test, tables, Expect{false, false, true, Landing::none});
}

// Termination beyond the trim range, low and high
void case_termination_beyond_range(Case& test, const TableSet& typical, bool low)
{
    const double factor = low ? 45.0 / model::trim_at(typical, 15).pad_ohm
                              : 55.0 / model::trim_at(typical, 0).pad_ohm;
    const TableSet tables = model::scale_trim(typical, factor);
    const Bringup result = check_bring_up(test, tables, Expect{false, true, false, Landing::none});
    test.equal(result.term_code, low ? 15 : 0, "term_at_end");
}

// A trim half at the top with the mean short of it: 50 ohm lies 1.5 codes
// inside to 1 code beyond the top, the offset 10 to 100 % of the budget.
void case_trim_half_at_end(Case& test, const TableSet& typical)
{
    const double last = model::trim_at(typical, 15).pad_ohm;
    const double step = model::trim_at(typical, 15).pad_ohm / model::trim_at(typical, 14).pad_ohm;
    TableSet tables;
    const bool found = first_edit(
        250,
        [&](int k) {
            const double beyond = -1.5 + 0.1 * (k / 10);
            const TableSet scaled = model::scale_trim(typical, 50.0 / (last * std::pow(step, beyond)));
            return with_offset(scaled, Loop::term, -0.1 * (k % 10 + 1) * trim_budget_share);
        },
        [](const TableSet& edited) { return one_half_at_top(edited, Loop::term); }, tables);
    test.premise(found, "one_half_at_top_mean_short_halves_close");
    if (found)
        check_bring_up(test, tables, Expect{false, true, false, Landing::none});
}

void case_stuck(Case& test, const TableSet& typical, int level)
{
    const model::Stuck stuck{level, level, level};
    Harness harness(plant(typical, stuck));
    int strobes[6] = {0, 0, 0, 0, 0, 0};
    bool last_strobe = false;
    harness.observe([&](const Harness& h) {
        if (h.top().cmp_strobe && !last_strobe && h.step() < 6)
            ++strobes[h.step()];
        last_strobe = h.top().cmp_strobe;
    });
    harness.reset();
    const Bringup result = harness.bring_up(run_limit);
    check_result(test, typical, result, Expect{false, true, true, Landing::none}, stuck);

    // The time-outs allow three whole attempts, each two halves of one
    // decision a bit
    test.check(strobes[1] / 8 >= 3, "term_three_attempts", std::to_string(strobes[1]) + " strobes");
    test.check(strobes[2] / 12 >= 3, "dcc_i_three_attempts", std::to_string(strobes[2]) + " strobes");
    test.check(strobes[3] / 12 >= 3, "dcc_q_three_attempts", std::to_string(strobes[3]) + " strobes");
}

// Reset in the middle of the I duty search: the outputs return to their
// reset values, and the next bring-up runs whole.
void case_reset_mid_calibration(Case& test, const TableSet& typical)
{
    Harness harness(plant(typical));
    harness.reset();
    while (harness.step() != 2 && harness.words() < run_limit)
        harness.cycle();
    for (int k = 0; k < 800; ++k)
        harness.cycle();
    test.equal(harness.step(), 2, "reset_during_dcc_i");

    auto& top = harness.top();
    top.rst_n = 0;
    top.eval();
    test.equal(top.term_code, 8, "reset_term_code");
    test.equal(top.dcc_code_i, 32, "reset_dcc_code_i");
    test.equal(top.dcc_code_q, 32, "reset_dcc_code_q");
    test.equal(top.cmp_strobe, 0, "reset_strobe");
    test.equal(top.cmp_swap, 0, "reset_swap");
    test.equal(top.ready, 0, "reset_ready");
    test.equal(top.ser_data, 0, "reset_ser_data");
    test.equal(top.tap_code, 0, "reset_tap_code");

    harness.reset();
    const Bringup result = harness.bring_up(run_limit);
    check_result(test, typical, result, Expect{true, false, false, Landing::exact});
    test.equal(result.bringup_words, typical_bringup, "bringup_as_from_power_up");
}

// The wait from a code or swap change to the strobe, against the settling
// time that the block runs measured
void case_settle_wait(Case& test, const TableSet& typical)
{
    Harness harness(plant(typical));
    long last_change[4] = {0, 0, 0, 0};
    long shortest[4] = {-1, -1, -1, -1};
    int codes[4] = {-1, -1, -1, -1};
    int swap = -1;
    bool last_strobe = false;
    harness.observe([&](const Harness& h) {
        const auto& top = h.top();
        const int step = h.step();
        const int now[4] = {0, top.term_code, top.dcc_code_i, top.dcc_code_q};
        for (int loop = 1; loop <= 3; ++loop) {
            if (now[loop] != codes[loop] || top.cmp_swap != swap)
                last_change[loop] = h.cycles();
            codes[loop] = now[loop];
        }
        swap = top.cmp_swap;
        if (top.cmp_strobe && !last_strobe && step >= 1 && step <= 3) {
            const long wait = h.cycles() - last_change[step];
            if (shortest[step] < 0 || wait < shortest[step])
                shortest[step] = wait;
        }
        last_strobe = top.cmp_strobe;
    });
    harness.reset();
    const Bringup result = harness.bring_up(run_limit);
    test.check(result.ready, "ready");

    for (Loop loop : loops) {
        const int index = loop == Loop::term ? 1 : loop == Loop::dcc_i ? 2 : 3;
        const double wait_ns = shortest[index] * logic::clock_period_ns;
        const double settle_ns = model::settling(typical, loop).settle_ns;
        std::printf("%s_settle_wait_ns = %.1f\n", name(loop).c_str(), wait_ns);
        std::printf("  %s: table settle_ns %.2f\n", name(loop).c_str(), settle_ns);
        test.check(shortest[index] > 0 && wait_ns >= settle_ns, name(loop) + "_wait_covers_settling",
                   "wait " + std::to_string(wait_ns) + " ns, settling " + std::to_string(settle_ns) + " ns");
    }
}

// Halves exactly 2 L + 1 apart pass, and one code more is flagged. Offsets
// up to 4 % of duty give every difference up to about 25 codes, on a grid
// fine enough that the two halves seldom move at the same point.
void case_offset_limit_edge(Case& test, const TableSet& typical, int difference, bool flagged)
{
    TableSet tables;
    const bool found = first_edit(
        4000, [&](int k) { return with_offset(typical, Loop::dcc_i, 0.001 * k); },
        [&](const TableSet& edited) {
            const Search search = reference(edited, Loop::dcc_i);
            return std::abs(search.straight - search.swapped) == difference && search.flagged == flagged;
        },
        tables);
    test.premise(found, "difference_" + std::to_string(difference) + "_found");
    if (!found)
        return;
    const Search search = reference(tables, Loop::dcc_i);
    test.premise(search.straight != 0 && search.straight != 63 && search.swapped != 0 && search.swapped != 63,
                 "halves_inside");
    check_bring_up(test, tables, Expect{!flagged, false, flagged, Landing::none});
}

// Offsets beyond the budget in both loops: both flags, mean applied
void case_offset_beyond_budget(Case& test, const TableSet& typical)
{
    TableSet tables = with_offset(typical, Loop::term, 2.5 * trim_budget_share);
    tables = with_offset(tables, Loop::dcc_i, 2.5 * duty_budget_pct);
    for (Loop loop : {Loop::term, Loop::dcc_i}) {
        const Search search = reference(tables, loop);
        test.premise(search.straight != 0 && search.straight != end_code(loop) && search.swapped != 0 &&
                         search.swapped != end_code(loop) &&
                         std::abs(search.straight - search.swapped) > 2 * offset_limit(loop) + 1,
                     name(loop) + "_halves_apart_inside");
    }
    check_bring_up(test, tables, Expect{false, true, true, Landing::none});
}

// A wider duty limit written before bring-up lets halves pass that the
// limit at reset flags
void case_offset_register(Case& test, const TableSet& typical)
{
    const int written_limit = dcc_offset_limit + 2;
    TableSet tables;
    const bool found = first_edit(
        400, [&](int k) { return with_offset(typical, Loop::dcc_i, 0.01 * k); },
        [&](const TableSet& edited) {
            return reference(edited, Loop::dcc_i).flagged &&
                   !reference(edited, Loop::dcc_i, written_limit).flagged;
        },
        tables);
    test.premise(found, "flagged_at_reset_limit_clear_at_written");
    if (!found)
        return;
    Harness harness(plant(tables));
    harness.reset();
    harness.write(logic::address_offset,
                  (static_cast<unsigned>(written_limit) << 8) | static_cast<unsigned>(term_offset_limit));
    const Bringup result = harness.bring_up(run_limit);
    test.check(result.ready, "ready");
    test.equal(result.dcc_timeout, 0, "dcc_timeout");
    test.equal(result.dcc_code_i, reference(tables, Loop::dcc_i, written_limit).mean,
               "dcc_i_mean_applied");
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

// tx_data[0] goes first, the lower half before the upper
void case_gearbox_bit_order(Case& test, const TableSet& typical)
{
    Harness harness(plant(typical));
    harness.host(host_word);
    harness.reset();
    harness.write(logic::address_control, 0x2);
    const Bringup result = harness.bring_up(run_limit);
    test.check(result.ready, "ready");

    harness.record(true);
    for (int k = 0; k < 64; ++k)
        harness.cycle();
    const std::vector<int> line = stream_bits(harness.stream());

    // The host word whose bits open a 32-bit boundary of the line
    constexpr int compared_words = 12;
    long first = -1;
    int lead = -1;
    for (long index = 1; index < 200000 && first < 0; ++index) {
        const std::uint64_t word = host_word(index);
        for (int start = 0; start + 64 <= static_cast<int>(line.size()); start += 32) {
            bool match = true;
            for (int k = 0; k < 64 && match; ++k)
                match = line[static_cast<std::size_t>(start + k)] == static_cast<int>((word >> k) & 1U);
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

// PRBS7 from seed 0x7F, its first word on the line as ready rises
void case_prbs7_sequence(Case& test, const TableSet& typical)
{
    Harness harness(plant(typical));
    harness.reset();
    while (!harness.top().ready && harness.words() < run_limit)
        harness.cycle();
    test.check(harness.top().ready, "ready");

    std::vector<std::uint32_t> words{harness.top().ser_data};
    for (int k = 0; k < 15; ++k) {
        harness.cycle();
        words.push_back(harness.top().ser_data);
    }
    const std::vector<int> bits = stream_bits(words);
    const std::vector<int> want = measure::prbs7(0x7F, bits.size());
    int errors = 0;
    for (std::size_t k = 0; k < bits.size(); ++k)
        errors += bits[k] != want[k];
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
                if (match[1] == logic::tap_names[k])
                    tap = k;
            const int magnitude = std::stoi(match[3]);
            if (tap < 0 || magnitude > 15)
                throw measure::Error(path + ": bad preset line: " + line);
            presets[current][static_cast<std::size_t>(tap)] = (std::stoi(match[2]) << 4) | magnitude;
        }
    }
    for (const auto& [preset, codes] : presets)
        for (int code : codes)
            if (code < 0)
                throw measure::Error(path + ": preset " + preset + " misses a tap");
    return presets;
}

void case_presets(Case& test, const TableSet& typical, const std::string& codes_path)
{
    const auto presets = read_presets(codes_path);

    Harness harness(plant(typical));
    harness.reset();
    for (int select = 0; select < 4; ++select) {
        const std::string preset = logic::preset_names[select];
        const auto found = presets.find(preset);
        test.check(found != presets.end(), "preset_" + preset + "_in_file");
        if (found == presets.end())
            continue;
        harness.write(logic::address_control, 0x4 | 0x8 | static_cast<unsigned>(select));
        harness.cycle();
        for (int tap = 0; tap < 5; ++tap) {
            const int got = static_cast<int>((harness.top().tap_code >> (5 * tap)) & 0x1F);
            test.equal(got, found->second[static_cast<std::size_t>(tap)],
                       "preset_" + preset + "_" + logic::tap_names[tap]);
        }
    }

    // The sequencer loads the selected preset at bring-up
    Harness loaded(plant(typical));
    loaded.reset();
    loaded.write(logic::address_control, 0x4 | 3);
    const Bringup result = loaded.bring_up(run_limit);
    for (int tap = 0; tap < 5; ++tap) {
        const int got = static_cast<int>((result.tap_code >> (5 * tap)) & 0x1F);
        test.equal(got, presets.at("edge_first")[static_cast<std::size_t>(tap)],
                   std::string("bringup_edge_first_") + logic::tap_names[tap]);
    }
}

void case_direct_writes(Case& test, const TableSet& typical)
{
    Harness harness(plant(typical));
    harness.reset();
    const Bringup result = harness.bring_up(run_limit);
    test.check(result.ready, "ready");

    // Tap codes
    const unsigned taps[5] = {0x11, 0x03, 0x0A, 0x1C, 0x16};
    for (unsigned tap = 0; tap < 5; ++tap)
        harness.write(logic::address_tap_first + tap, taps[tap]);
    harness.cycle();
    for (unsigned tap = 0; tap < 5; ++tap) {
        test.equal((harness.top().tap_code >> (5 * tap)) & 0x1F, taps[tap],
                   std::string("tap_") + logic::tap_names[tap]);
        test.equal(harness.read(logic::address_tap_first + tap), taps[tap],
                   std::string("tap_") + logic::tap_names[tap] + "_read");
    }

    // Trim and duty codes
    harness.write(logic::address_term, 0x5);
    harness.write(logic::address_dcc, (41u << 8) | 17u);
    harness.cycle();
    test.equal(harness.top().term_code, 5, "term_code");
    test.equal(harness.top().dcc_code_i, 17, "dcc_code_i");
    test.equal(harness.top().dcc_code_q, 41, "dcc_code_q");
    test.equal(harness.read(logic::address_dcc), (41u << 8) | 17u, "dcc_read");

    // Comparator strobe and swap, held apart to catch a crossed pair
    harness.write(logic::address_compare, 0x1);
    harness.cycle();
    test.equal(harness.top().cmp_strobe, 1, "strobe_high");
    test.equal(harness.top().cmp_swap, 0, "swap_low");
    harness.write(logic::address_compare, 0x2);
    harness.cycle();
    test.equal(harness.top().cmp_strobe, 0, "strobe_low");
    test.equal(harness.top().cmp_swap, 1, "swap_high");

    // Offset limits
    test.equal(harness.read(logic::address_offset), (dcc_offset_limit << 8) | term_offset_limit,
               "offset_reset_value");
    harness.write(logic::address_offset, (9u << 8) | 2u);
    test.equal(harness.read(logic::address_offset), (9u << 8) | 2u, "offset_written");
    test.equal(harness.read(logic::address_status) & 7u, 1u, "status_ready");
}

// ------------------------------------------------------------------------------
// Runner
// ------------------------------------------------------------------------------

void run(Tally& tally, const std::string& case_name, const std::function<void(Case&)>& body)
{
    ++tally.cases;
    std::printf("case %s\n", case_name.c_str());
    Case test(tally, case_name);
    try {
        body(test);
    } catch (const std::exception& error) {
        test.check(false, "ran", error.what());
    }
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: logic_bench CODES_TOML TABLES_DIR\n");
        return 2;
    }
    const std::string codes_path = argv[1];
    Verilated::commandArgs(1, argv);

    TableSet typical;
    try {
        typical = model::read_tables(argv[2]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
    const TableSet& t = typical;

    Tally tally;
    run(tally, "bringup_typical", [&](Case& c) { case_bringup_typical(c, t); });
    run(tally, "best_code_zero_offset", [&](Case& c) { case_best_code_zero_offset(c, t); });
    run(tally, "offsets_in_budget", [&](Case& c) { case_offsets_in_budget(c, t); });
    run(tally, "finest_dac_step",
        [&](Case& c) { case_dac_step(c, t, finest_trim_step, finest_duty_step); });
    run(tally, "coarsest_dac_step",
        [&](Case& c) { case_dac_step(c, t, coarsest_trim_step, coarsest_duty_step); });
    run(tally, "duty_far_beyond_range", [&](Case& c) { case_duty_far_beyond_range(c, t); });
    run(tally, "duty_just_beyond_reach", [&](Case& c) { case_duty_just_beyond_reach(c, t); });
    run(tally, "termination_below_range", [&](Case& c) { case_termination_beyond_range(c, t, true); });
    run(tally, "termination_above_range", [&](Case& c) { case_termination_beyond_range(c, t, false); });
    run(tally, "trim_half_at_end", [&](Case& c) { case_trim_half_at_end(c, t); });
    run(tally, "comparators_stuck_at_0", [&](Case& c) { case_stuck(c, t, 0); });
    run(tally, "comparators_stuck_at_1", [&](Case& c) { case_stuck(c, t, 1); });
    run(tally, "reset_mid_calibration", [&](Case& c) { case_reset_mid_calibration(c, t); });
    run(tally, "settle_wait", [&](Case& c) { case_settle_wait(c, t); });
    run(tally, "offset_limit_edge_clear",
        [&](Case& c) { case_offset_limit_edge(c, t, 2 * dcc_offset_limit + 1, false); });
    run(tally, "offset_limit_edge_flagged",
        [&](Case& c) { case_offset_limit_edge(c, t, 2 * dcc_offset_limit + 2, true); });
    run(tally, "offset_beyond_budget", [&](Case& c) { case_offset_beyond_budget(c, t); });
    run(tally, "offset_register", [&](Case& c) { case_offset_register(c, t); });
    run(tally, "gearbox_bit_order", [&](Case& c) { case_gearbox_bit_order(c, t); });
    run(tally, "prbs7_sequence", [&](Case& c) { case_prbs7_sequence(c, t); });
    run(tally, "presets", [&](Case& c) { case_presets(c, t, codes_path); });
    run(tally, "direct_writes", [&](Case& c) { case_direct_writes(c, t); });

    std::printf("failures = %d\n", tally.failures);
    std::printf("cases = %d\n", tally.cases);
    return 0;
}
