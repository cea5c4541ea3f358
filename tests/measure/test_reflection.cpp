// ==============================================================================
// test_reflection.cpp : known-answer tests of the return loss and pad figures
// ==============================================================================
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "measure/reflection.hpp"
#include "measure/waveform.hpp"
#include "runner.hpp"
#include "tool.hpp"

using namespace measure;
using testing::Runner;

namespace {

const double pi = 3.14159265358979323846;
const double ff = 1e-15;

// ------------------------------------------------------------------------------
// Synthetic port
// ------------------------------------------------------------------------------

// Each pad is r to AC ground in parallel with c, driven by 1 V differential
// behind 100 ohm. The pad pair is split unevenly, since only the difference
// counts.
struct Sweep {
    std::vector<double> frequency;
    std::vector<Phasor> plus;
    std::vector<Phasor> minus;
};

Sweep pads(double r, double c, const std::vector<double>& frequency)
{
    Sweep sweep{frequency, {}, {}};
    for (double f : frequency) {
        const Phasor pad = 1.0 / (1.0 / r + Phasor(0.0, 2.0 * pi * f * c));
        const Phasor z = 2.0 * pad;
        const Phasor v = z / (z + 100.0);
        sweep.plus.push_back(0.7 * v);
        sweep.minus.push_back(-0.3 * v);
    }
    return sweep;
}

// Reflections given directly, real and between -1 and 1
Sweep reflections(const std::vector<double>& gamma, const std::vector<double>& frequency)
{
    Sweep sweep{frequency, {}, {}};
    for (double g : gamma) {
        sweep.plus.push_back((1.0 + g) / 2.0);
        sweep.minus.push_back(0.0);
    }
    return sweep;
}

std::vector<double> steps(double first, double step, std::size_t count)
{
    std::vector<double> values;
    for (std::size_t k = 0; k < count; ++k)
        values.push_back(first + step * static_cast<double>(k));
    return values;
}

// Return loss of per-pad c matched in r at f, worked out by hand: the
// reflection is -y / (2 + y) with y = j w 100 c / 2.
double matched_loss(double c, double f)
{
    const double y = 2.0 * pi * f * 100.0 * c / 2.0;
    return -20.0 * std::log10(y / std::sqrt(4.0 + y * y));
}

// ------------------------------------------------------------------------------
// Routines
// ------------------------------------------------------------------------------

void test_port(Runner& runner)
{
    const auto frequency = steps(0.1e9, 0.1e9, 50);

    runner.run("400 fF matched pads", [&] {
        const auto sweep = pads(50.0, 400 * ff, frequency);
        const auto reading = differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 5e9);
        runner.near(reading.return_loss_db, matched_loss(400 * ff, 5e9), 1e-6, "400 fF return loss");
        runner.near(reading.return_loss_db, 10.466, 0.002, "400 fF return loss is 10.47 dB");
        runner.near(reading.worst_frequency, 5e9, 1.0, "400 fF worst at 5 GHz");
        runner.near(reading.pad_capacitance / ff, 400.0, 0.01, "400 fF read per pad");
        runner.near(reading.resistance, 100.0, 0.01, "100 ohm differential");
    });

    runner.run("425 fF sits at 10 dB", [&] {
        const auto sweep = pads(50.0, 425 * ff, frequency);
        const auto reading = differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 5e9);
        runner.near(reading.return_loss_db, 9.99, 0.01, "425 fF return loss");
        runner.near(reading.pad_capacitance / ff, 425.0, 0.01, "425 fF read per pad");
    });

    runner.run("mismatched resistance", [&] {
        const auto sweep = pads(60.0, 1 * ff, frequency);
        const auto reading = differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 5e9);
        runner.near(reading.resistance, 120.0, 0.01, "120 ohm differential");
        runner.near(reading.return_loss_db, -20.0 * std::log10(20.0 / 220.0), 0.05, "120 ohm return loss");
        runner.near(reading.pad_capacitance / ff, 1.0, 0.01, "1 fF read per pad");
    });

    runner.run("drive of 2 V", [&] {
        auto sweep = pads(50.0, 300 * ff, frequency);
        for (auto& v : sweep.plus)
            v *= 2.0;
        for (auto& v : sweep.minus)
            v *= 2.0;
        const auto reading = differential_port(sweep.frequency, sweep.plus, sweep.minus, 2.0, 100.0, 5e9);
        runner.near(reading.pad_capacitance / ff, 300.0, 0.01, "300 fF at 2 V drive");
    });

    runner.run("top inside the sweep", [&] {
        const auto sweep = pads(50.0, 400 * ff, frequency);
        const auto reading = differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 2.5e9);
        runner.near(reading.return_loss_db, matched_loss(400 * ff, 2.5e9), 1e-6, "lowest up to 2.5 GHz");
        runner.near(reading.worst_frequency, 2.5e9, 1.0, "worst at 2.5 GHz");
        runner.near(reading.pad_capacitance / ff, 400.0, 0.01, "capacitance at 2.5 GHz");
    });

    // The worst point first and then last
    const auto three = steps(1e9, 2e9, 3);
    runner.run("worst reflection first", [&] {
        const auto sweep = reflections({0.3, -0.1, 0.1}, three);
        const auto reading = differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 5e9);
        runner.near(reading.return_loss_db, -20.0 * std::log10(0.3), 1e-9, "lowest loss, first point");
        runner.near(reading.worst_frequency, 1e9, 1.0, "at the first point");
    });
    runner.run("worst reflection last", [&] {
        const auto sweep = reflections({0.1, -0.1, -0.3}, three);
        const auto reading = differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 5e9);
        runner.near(reading.return_loss_db, -20.0 * std::log10(0.3), 1e-9, "lowest loss, last point");
        runner.near(reading.worst_frequency, 5e9, 1.0, "at the last point");
    });

    runner.fails("pads swapped", [&] {
        const auto sweep = pads(50.0, 400 * ff, frequency);
        differential_port(sweep.frequency, sweep.minus, sweep.plus, 1.0, 100.0, 5e9);
    });
    runner.fails("drive taken as half", [&] {
        const auto sweep = pads(50.0, 400 * ff, frequency);
        differential_port(sweep.frequency, sweep.plus, sweep.minus, 0.5, 100.0, 5e9);
    });
    runner.fails("no point at the top frequency", [&] {
        const auto sweep = pads(50.0, 400 * ff, frequency);
        differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 4.95e9);
    });
    runner.fails("top below the sweep", [&] {
        const auto sweep = pads(50.0, 400 * ff, frequency);
        differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 0.05e9);
    });
    runner.fails("open pads", [&] {
        const auto sweep = reflections({1.0, 1.0}, steps(1e9, 4e9, 2));
        differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 5e9);
    });
    runner.fails("shorted pads", [&] {
        const auto sweep = reflections({-1.0, -1.0}, steps(1e9, 4e9, 2));
        differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 5e9);
    });
    runner.fails("vectors of unequal length", [&] {
        auto sweep = pads(50.0, 400 * ff, frequency);
        sweep.minus.pop_back();
        differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 5e9);
    });
    runner.fails("empty sweep", [&] { differential_port({}, {}, {}, 1.0, 100.0, 5e9); });
    runner.fails("not a number", [&] {
        auto sweep = pads(50.0, 400 * ff, frequency);
        sweep.plus[10] = Phasor(std::nan(""), 0.0);
        differential_port(sweep.frequency, sweep.plus, sweep.minus, 1.0, 100.0, 5e9);
    });
}

// ------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------

const char* const good_table =
    " frequency      v(pad_p)       v(pad_p)       v(pad_n)       v(pad_n)\n"
    " 1.0000000e+09  4.0e-01 -1.0e-01  -2.0e-01  5.0e-02\n"
    " 2.0000000e+09  3.0e-01 -2.0e-01  -1.5e-01  1.0e-01\n";

AcTable parse_text(const std::string& text)
{
    std::istringstream input(text);
    return parse_ac_wrdata(input, "case");
}

void test_reader(Runner& runner)
{
    runner.run("AC table", [&] {
        const auto table = parse_text(good_table);
        runner.check(table.frequency.size() == 2, "two frequencies");
        runner.near(table.frequency[1], 2e9, 1e-3, "second frequency");
        runner.near(table.find("v(pad_p)")[1].imag(), -0.2, 1e-12, "imaginary part of pad_p");
        runner.near(table.find("v(pad_n)")[0].real(), -0.2, 1e-12, "real part of pad_n");
    });
    runner.fails("missing vector", [&] { parse_text(good_table).find("v(pad_x)"); });
    runner.fails("no header", [&] { parse_text(" 1e9 0.4 -0.1 -0.2 0.05\n"); });
    runner.fails("header only", [&] { parse_text(" frequency v(a) v(a)\n"); });
    runner.fails("empty", [&] { parse_text(""); });
    runner.fails("real column alone", [&] { parse_text(" frequency v(a)\n 1e9 0.4\n"); });
    runner.fails("columns of two vectors paired", [&] {
        parse_text(" frequency v(a) v(b) v(b) v(a)\n 1e9 1 2 3 4\n");
    });
    runner.fails("vector named twice", [&] { parse_text(" frequency v(a) v(a) v(a) v(a)\n 1e9 1 2 3 4\n"); });
    runner.fails("short row", [&] {
        parse_text(" frequency v(a) v(a) v(b) v(b)\n 1e9 1 2 3\n");
    });
    runner.fails("garbled number", [&] {
        parse_text(" frequency v(a) v(a)\n 1e9 0.4x 0.1\n");
    });
    runner.fails("frequency falls", [&] {
        parse_text(" frequency v(a) v(a)\n 2e9 0.4 0.1\n 1e9 0.4 0.1\n");
    });
    runner.fails("frequency repeated", [&] {
        parse_text(" frequency v(a) v(a)\n 1e9 0.4 0.1\n 1e9 0.4 0.1\n");
    });
    runner.fails("missing file", [&] { read_ac_wrdata("/nonexistent/pad.dat"); });
}

// ------------------------------------------------------------------------------
// Tool
// ------------------------------------------------------------------------------

void write_sweep(const std::string& path, const Sweep& sweep)
{
    std::ofstream output(path);
    output << " frequency v(pad_p) v(pad_p) v(pad_n) v(pad_n)\n";
    char cell[160];
    for (std::size_t k = 0; k < sweep.frequency.size(); ++k) {
        std::snprintf(cell, sizeof cell, " %.9e %.12e %.12e %.12e %.12e\n", sweep.frequency[k],
                      sweep.plus[k].real(), sweep.plus[k].imag(), sweep.minus[k].real(), sweep.minus[k].imag());
        output << cell;
    }
}

void test_tool(Runner& runner, const std::string& tool, const std::string& work)
{
    using testing::quoted;
    using testing::run_tool;
    const auto frequency = steps(0.1e9, 0.1e9, 50);

    // The larger node first, then last
    for (const bool larger_first : {true, false}) {
        const std::string tag = larger_first ? "larger first" : "larger last";
        const auto folder = testing::fresh_folder(work, larger_first ? "first" : "last");
        const std::string large = folder + "/large.dat";
        const std::string small = folder + "/small.dat";
        write_sweep(large, pads(50.0, 420 * ff, frequency));
        write_sweep(small, pads(50.0, 350 * ff, frequency));
        const std::string runs = larger_first
            ? " --run one=" + quoted(large) + " --run zero=" + quoted(small)
            : " --run one=" + quoted(small) + " --run zero=" + quoted(large);
        const auto outcome = run_tool(tool, "--name pad" + runs);
        runner.check(outcome.status == 0, tag + ": exit 0");
        runner.near(outcome.figure("pad_pad_ff"), 420.0, 0.01, tag + ": largest node");
        runner.near(outcome.figure("pad_return_loss_db"), matched_loss(420 * ff, 5e9), 1e-4,
                    tag + ": lowest return loss");
        runner.near(outcome.figure("pad_return_loss_worst"), larger_first ? 1.0 : 2.0, 0.0, tag + ": worst run");
        runner.near(outcome.figure("pad_pad_worst"), larger_first ? 1.0 : 2.0, 0.0, tag + ": largest run");
        runner.near(outcome.figure(larger_first ? "pad_zero_pad_ff" : "pad_one_pad_ff"), 350.0, 0.01,
                    tag + ": smaller node by its label");
        runner.near(outcome.figure("pad_one_ohm"), 100.0, 0.01, tag + ": resistance");
    }

    const auto folder = testing::fresh_folder(work, "failures");
    const std::string good = folder + "/good.dat";
    write_sweep(good, pads(50.0, 400 * ff, frequency));
    const std::string garbled = folder + "/garbled.dat";
    {
        std::ofstream output(garbled);
        output << " frequency v(pad_p) v(pad_p) v(pad_n) v(pad_n)\n 1e9 0.4 nan? 0.1 0.2\n";
    }

    const auto missing = run_tool(tool, "--run one=" + quoted(good) + " --run zero=" + quoted(folder + "/none.dat"));
    runner.check(missing.status == 1 && missing.lines.size() <= 1 && missing.figures.empty(),
                 "missing file: exit 1, nothing printed");
    const auto broken = run_tool(tool, "--run one=" + quoted(garbled));
    runner.check(broken.status == 1 && broken.figures.empty(), "garbled file: exit 1, nothing printed");
    const auto swapped = run_tool(tool, "--run one=" + quoted(good) + " --plus 'v(pad_n)' --minus 'v(pad_p)'");
    runner.check(swapped.status == 1 && swapped.figures.empty(), "pads swapped: exit 1");
    const auto vector = run_tool(tool, "--run one=" + quoted(good) + " --plus 'v(pad_x)'");
    runner.check(vector.status == 1 && vector.figures.empty(), "missing vector: exit 1");
    const auto none = run_tool(tool, "--name pad");
    runner.check(none.status == 2 && none.figures.empty(), "no run: exit 2");
    const auto twice = run_tool(tool, "--run one=" + quoted(good) + " --run one=" + quoted(good));
    runner.check(twice.status == 2 && twice.figures.empty(), "label twice: exit 2");
    const auto unknown = run_tool(tool, "--run one=" + quoted(good) + " --after 1");
    runner.check(unknown.status == 2 && unknown.figures.empty(), "unknown option: exit 2");
    const auto top = run_tool(tool, "--run one=" + quoted(good) + " --top 5.05e9");
    runner.check(top.status == 1 && top.figures.empty(), "top off the sweep: exit 1");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_reflection PAD_FIGURES WORK_FOLDER\n");
        return 2;
    }
    Runner runner;
    test_port(runner);
    test_reader(runner);
    test_tool(runner, argv[1], argv[2]);
    return runner.finish();
}
