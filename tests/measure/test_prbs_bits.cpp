// ==============================================================================
// test_prbs_bits.cpp : command-line tests of prbs_bits
// ==============================================================================
#include <cstdio>
#include <string>
#include <vector>

#include "runner.hpp"
#include "tool.hpp"

using testing::Outcome;
using testing::Runner;
using testing::run_tool;

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::printf("usage: test_prbs_bits TOOL\n0 passed, 1 failed\n");
        return 1;
    }
    const std::string tool = argv[1];
    Runner runner;

    // ---- bits ----
    const std::string head = "0 0 0 0 0 0 1 0 0 0 0 0 1 1";
    for (const char* seed : {"0x7F", "0X7f", "127"}) {
        const Outcome outcome = run_tool(tool, std::string(seed) + " 14");
        runner.check(outcome.status == 0 && outcome.lines.size() == 1 && outcome.lines[0] == head,
                     std::string("seed ") + seed + " gives the first bits",
                     outcome.lines.empty() ? "no output" : outcome.lines[0]);
    }
    const Outcome other = run_tool(tool, "0x35 7");
    runner.check(other.status == 0 && other.lines.size() == 1 && other.lines[0] != head.substr(0, 13),
                 "another seed gives other bits");
    const Outcome one = run_tool(tool, "1 1");
    runner.check(one.status == 0 && one.lines.size() == 1 && one.lines[0] == "0", "a single bit");
    const Outcome long_run = run_tool(tool, "0x7F 4064");
    runner.check(long_run.status == 0 && long_run.lines.size() == 1 &&
                     long_run.lines[0].size() == 2 * 4064 - 1,
                 "4064 bits on one line");

    // ---- garbled arguments: exit 1 and no bits ----
    struct Failure {
        std::string name;
        std::string arguments;
        int status;
    };
    const std::vector<Failure> failures{
        {"seed with trailing text", "0x7Fz 5", 1},
        {"count with trailing text", "0x7F 5x", 1},
        {"count of zero", "0x7F 0", 1},
        {"seed of zero", "0 5", 1},
        {"seed past seven bits", "0x80 5", 1},
        {"negative seed", "-1 5", 1},
        {"negative count", "1 -5", 1},
        {"prefix without digits", "0x 5", 1},
        {"seed that is not a number", "seed 5", 1},
        {"empty seed", "'' 5", 1},
        {"count in hexadecimal with a suffix", "1 0x10g", 1},
        {"seed too large for the parser", "99999999999999999999999 5", 1},
        {"one argument", "0x7F", 2},
        {"three arguments", "0x7F 5 5", 2},
    };
    for (const auto& failure : failures) {
        const Outcome outcome = run_tool(tool, failure.arguments);
        runner.check(outcome.status == failure.status && outcome.lines.empty(), failure.name,
                     "status " + std::to_string(outcome.status));
    }
    return runner.finish();
}
