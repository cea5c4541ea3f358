// ==============================================================================
// test_logic_loop.cpp : one calibration loop closed on the table plant
// ==============================================================================
#include <cstdio>
#include <exception>
#include <string>

#include "lane_train/harness.hpp"
#include "model/plant.hpp"

namespace {

constexpr long run_limit = 60000;

model::Loop parse_loop(const std::string& name)
{
    if (name == "term")
        return model::Loop::term;
    if (name == "dcc_i")
        return model::Loop::dcc_i;
    if (name == "dcc_q")
        return model::Loop::dcc_q;
    throw measure::Error("unknown loop '" + name + "'");
}

// The copy is written out and read back, so it passes the same reader
model::TableSet tables_for(const std::string& folder, model::Loop loop, const std::string& copy,
                           const std::string& work)
{
    const model::TableSet committed = model::read_tables(folder);
    if (copy == "committed")
        return committed;
    model::TableSet edited;
    if (copy == "dac_reversed")
        edited = model::reverse_dac(committed, loop);
    else if (copy == "inputs_exchanged")
        edited = model::exchange_inputs(committed, loop);
    else
        throw measure::Error("unknown copy '" + copy + "'");
    model::write_tables(edited, work, "copy with the " + std::string(model::loop_name(loop)) +
                                          " loop's sign changed (" + copy + ")");
    return model::read_tables(work);
}

// The loop lands on the table's best code with no flag
bool lands(const model::TableSet& tables, model::Loop loop)
{
    logic::Harness harness(model::Plant(tables, logic::clock_period_ns));
    harness.reset();
    const logic::Bringup result = harness.bring_up(run_limit);

    const int best = model::best_code(tables, loop);
    const int code = result.code(loop);
    const logic::Halves& halves = result.halves(loop);
    const bool flagged = loop == model::Loop::term ? result.term_timeout : result.dcc_timeout;
    std::printf("%s: code %d, best %d, halves %d and %d, flag %d, ready %d\n", model::loop_name(loop), code,
                best, halves.straight, halves.swapped, flagged ? 1 : 0, result.ready ? 1 : 0);
    if (!result.finished)
        throw measure::Error("the sequence did not finish within the run limit");
    return code == best && !flagged;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::fprintf(stderr, "usage: test_logic_loop TABLES LOOP COPY WORK\n");
        return 2;
    }
    try {
        const model::Loop loop = parse_loop(argv[2]);
        const std::string copy = argv[3];
        const bool landed = lands(tables_for(argv[1], loop, copy, argv[4]), loop);
        if (copy == "committed") {
            std::printf("%s %s: %s\n", landed ? "PASS" : "FAIL", argv[2],
                        landed ? "lands on the best code, no flag" : "misses the best code or flags");
            return landed ? 0 : 1;
        }
        std::printf("%s %s %s: %s\n", landed ? "FAIL" : "PASS", argv[2], copy.c_str(),
                    landed ? "the changed sign went unseen" : "the changed sign fails the loop");
        return landed ? 1 : 0;
    } catch (const std::exception& error) {
        std::printf("FAIL %s: %s\n", argv[2], error.what());
        return 2;
    }
}
