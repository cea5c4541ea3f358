// ==============================================================================
// test_lane_measure.cpp : command-line tests of lane_measure
// ==============================================================================
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <string>
#include <vector>

#include "measure/edges.hpp"
#include "measure/prbs.hpp"
#include "runner.hpp"
#include "synthetic.hpp"
#include "tool.hpp"

using testing::NrzShape;
using testing::Outcome;
using testing::Runner;
using testing::fresh_folder;
using testing::quoted;
using testing::run_tool;

namespace {

const double ui = 100e-12;

void write_bits(const std::string& path, const std::vector<int>& bits)
{
    std::ofstream output(path);
    output << "# PRBS7, bit 0 first\n";
    for (std::size_t k = 0; k < bits.size(); ++k)
        output << bits[k] << ((k + 1) % 32 == 0 ? '\n' : ' ');
    output << '\n';
}

// vcc current of -115 mA, stepping to -215 mA over the 40 ps about step_time
double vcc_current(double t, double step_time)
{
    const double half = 0.2 * ui;
    if (t <= step_time - half)
        return -0.115;
    if (t >= step_time + half)
        return -0.215;
    return -0.115 - 0.1 * (t - step_time + half) / (2.0 * half);
}

// Outputs p and n around a common mode of 2.25 V, and two supply currents.
void write_lane(const std::string& path, const std::vector<int>& line_bits, const NrzShape& shape,
                double t0 = 0.0, double step_time = INFINITY, double rise_ui = 0.4,
                const std::vector<testing::Notch>& notches = {})
{
    const measure::Waveform differential = testing::nrz_waveform(
        testing::nrz_levels(line_bits, shape), t0, ui, rise_ui, 0.07, notches);
    std::vector<double> p, n, vcc_currents, vdd_current, vcc;
    for (std::size_t k = 0; k < differential.time.size(); ++k) {
        p.push_back(2.25 + differential.value[k] / 2.0);
        n.push_back(2.25 - differential.value[k] / 2.0);
        vcc_currents.push_back(vcc_current(differential.time[k], step_time));
        vdd_current.push_back(-0.015);
        vcc.push_back(2.5);
    }
    testing::write_wrdata(path, {"v(outp)", "v(outn)", "i(vvcc)", "i(vvdd)", "v(vcc)"},
                          differential.time, {p, n, vcc_currents, vdd_current, vcc});
}

// Expected edges of the NRZ of write_lane after begin: a ramp of 0.4 UI from
// -0.1 V to +0.3 V crosses 0 V 0.1 UI before its boundary, and the ramp down
// 0.1 UI after it.
measure::Edges expected_edges(const std::vector<int>& sent, const NrzShape& shape, double begin)
{
    const std::vector<double> levels = testing::nrz_levels(sent, shape);
    measure::Edges edges;
    for (std::size_t k = 1; k < levels.size(); ++k) {
        const double boundary = static_cast<double>(k) * ui;
        if (levels[k - 1] < 0.0 && levels[k] > 0.0 && boundary - 0.1 * ui >= begin)
            edges.rising.push_back(boundary - 0.1 * ui);
        if (levels[k - 1] > 0.0 && levels[k] < 0.0 && boundary + 0.1 * ui >= begin)
            edges.falling.push_back(boundary + 0.1 * ui);
    }
    return edges;
}

bool same_times(const std::vector<double>& got, const std::vector<double>& want)
{
    if (got.size() != want.size())
        return false;
    for (std::size_t k = 0; k < got.size(); ++k)
        if (std::fabs(got[k] - want[k]) > 1e-15)
            return false;
    return true;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::printf("usage: test_lane_measure TOOL CASES_DIR WORK_DIR\n0 passed, 1 failed\n");
        return 1;
    }
    const std::string tool = argv[1];
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Runner runner;

    // ---- inputs ----
    const std::string inputs = fresh_folder(work, "inputs");
    const std::vector<int> sent = measure::prbs7(0x7F, 300);
    NrzShape shape;
    shape.latency = 13;
    shape.offset = 0.1;
    write_bits(inputs + "/sent.txt", sent);
    write_lane(inputs + "/clean.txt", sent, shape);
    write_lane(inputs + "/shifted.txt", sent, shape, 0.3 * ui);
    write_lane(inputs + "/step.txt", sent, shape, 0.0, 20e-9);

    std::vector<int> flipped = sent;
    flipped[100] ^= 1;
    flipped[299] ^= 1;
    write_lane(inputs + "/errors.txt", flipped, shape);

    // Three ones and two zeros notched across 0.4 to 0.7 UI: open from 0 to
    // 0.4 UI only, off the recovered centre
    NrzShape square;
    square.latency = 13;
    std::vector<testing::Notch> notches;
    std::size_t notched = 100;
    for (int value : {1, 0, 1, 0, 1}) {
        while (sent[++notched] != value) {
        }
        notches.push_back({notched + 13, 0.55, 0.3, value ? -0.2 : 0.2});
    }
    write_lane(inputs + "/narrow.txt", sent, square, 0.0, INFINITY, 0.2, notches);

    const std::string clean = "--file " + quoted(inputs + "/clean.txt");
    const std::string lane_signal = " --signal 'v(outp)' --minus 'v(outn)'";
    const std::string sent_file = " --sent " + quoted(inputs + "/sent.txt");
    const std::string common = clean + lane_signal + sent_file + " --startup 40";

    // ---- figures on clean data ----
    // Rising edges sit 0.1 UI early and falling ones 0.1 UI late, so unequal
    // counts pull their circular mean off the boundary.
    const double pi = 3.14159265358979323846;
    auto pull_of = [&](const Outcome& outcome) {
        const double rising = outcome.figure("edges_rising");
        const double falling = outcome.figure("edges_falling");
        return std::atan2((falling - rising) * std::sin(0.2 * pi),
                          (falling + rising) * std::cos(0.2 * pi)) / (2.0 * pi);
    };
    const Outcome figures = run_tool(tool, common + " --edges --supply 'i(vvcc)=2.5'"
                                                    " --supply 'i(vvdd)=1.2' --energy-bits 250");
    const double slicer = 0.5 + pull_of(figures);
    runner.check(figures.status == 0, "clean run succeeds", std::to_string(figures.status));
    runner.near(figures.figure("bits_compared"), 260, 0, "bits_compared");
    runner.near(figures.figure("bit_errors"), 0, 0, "bit_errors");
    runner.near(figures.figure("latency_ui"), 13, 0, "latency_ui");
    runner.near(figures.figure("slicer_phase_ui"), slicer, 1e-5, "slicer_phase_ui");
    runner.near(figures.figure("eye_height_mv"), 400, 1e-3, "eye_height_mv");
    runner.near(figures.figure("eye_width_ui"), 0.8, 1e-5, "eye_width_ui");
    runner.near(figures.figure("margin_height_mv"), 100, 1e-3, "margin_height_mv, zeros nearer");
    runner.near(figures.figure("margin_early_ui"), slicer - 0.1, 1e-5, "margin_early_ui");
    runner.near(figures.figure("margin_late_ui"), 0.9 - slicer, 1e-5, "margin_late_ui");
    runner.near(std::remainder(figures.figure("edge_phase_ui") + 0.5 - slicer, 1.0), 0.0, 1e-5,
                "slicer half a UI after the edge phase");
    runner.check(figures.figure("edges_rising") > 50 && figures.figure("edges_falling") > 50,
                 "edge counts");
    runner.near(figures.figure("edge_spread_ui"), 0.2, 0.002, "edge_spread_ui");
    runner.near(figures.figure("energy_pj_per_bit"), 30.55, 1e-3, "energy_pj_per_bit");
    runner.near(figures.figure("energy_bits"), 250, 0, "energy_bits");

    const Outcome swapped_energy =
        run_tool(tool, clean + " --supply 'i(vvcc)=v(vcc)' --supply 'i(vvdd)=1.2'");
    runner.check(swapped_energy.status == 0 && swapped_energy.figures.size() == 2,
                 "energy alone, rail voltage from a vector");
    runner.near(swapped_energy.figure("energy_pj_per_bit"), 30.55, 1e-3,
                "energy with a vector rail voltage");
    runner.check(swapped_energy.figures.count("bits_compared") == 0,
                 "no bit figures without --sent");

    // ---- start of the first UI ----
    const std::string shifted = "--file " + quoted(inputs + "/shifted.txt") + lane_signal + sent_file +
                                " --startup 40 --edges";
    const Outcome at_zero = run_tool(tool, shifted);
    const Outcome at_start = run_tool(tool, shifted + " --start 30e-12");
    const double pull = pull_of(at_zero);
    runner.near(at_zero.figure("slicer_phase_ui"), 0.8 + pull, 1e-5, "slicer 0.3 UI late without --start");
    runner.near(at_zero.figure("edge_phase_ui"), 0.3 + pull, 1e-6, "edges 0.3 UI late without --start");
    runner.near(at_start.figure("slicer_phase_ui"), 0.5 + pull, 1e-5, "--start moves the slicer back");
    runner.near(std::remainder(at_start.figure("edge_phase_ui"), 1.0), pull, 1e-6,
                "--start puts the edges on the boundaries");
    runner.near(at_start.figure("latency_ui"), 13, 0, "--start keeps the latency");
    runner.near(at_start.figure("bits_compared"), 260, 0, "--start keeps the bits compared");

    // ---- energy window ----
    const std::string step = "--file " + quoted(inputs + "/step.txt") +
                             " --supply 'i(vvcc)=2.5' --supply 'i(vvdd)=1.2'";
    const Outcome after_step = run_tool(tool, step + " --energy-start 21e-9 --energy-bits 50");
    const Outcome across_step = run_tool(tool, step + " --energy-start 15e-9 --energy-bits 100");
    const Outcome before_step = run_tool(tool, step + " --startup 40 --energy-bits 100");
    const Outcome from_start = run_tool(tool, step + " --start 1e-9 --startup 40 --energy-bits 160");
    runner.near(after_step.figure("energy_pj_per_bit"), 55.55, 1e-3, "--energy-start after the step");
    runner.near(across_step.figure("energy_pj_per_bit"), 43.05, 1e-3, "--energy-start across the step");
    runner.near(before_step.figure("energy_pj_per_bit"), 30.55, 1e-3, "energy from start-up, before the step");
    runner.near(from_start.figure("energy_pj_per_bit"), (150 * 30.55 + 10 * 55.55) / 160, 1e-3,
                "energy from --start plus start-up");

    // ---- errors, a narrow eye off the centre, bits asked ----
    const Outcome errors = run_tool(tool, "--file " + quoted(inputs + "/errors.txt") + lane_signal +
                                              sent_file + " --startup 40");
    runner.check(errors.status == 0, "run with line errors succeeds");
    runner.near(errors.figure("bit_errors"), 2, 0, "two line errors counted");
    runner.near(errors.figure("bits_compared"), 260, 0, "bits compared with errors");

    const Outcome narrow = run_tool(tool, "--file " + quoted(inputs + "/narrow.txt") + lane_signal +
                                              sent_file + " --startup 40");
    runner.check(narrow.status == 0, "narrow eye run succeeds");
    runner.near(narrow.figure("bit_errors"), 5, 0, "notched bits counted at the slicer");
    runner.near(narrow.figure("slicer_phase_ui"), 0.5, 0.01, "slicer near the UI centre");
    runner.near(narrow.figure("eye_width_ui"), 0, 0, "closed at the slicer, no width");
    runner.check(narrow.figure("eye_height_mv") < -200 && narrow.figure("margin_height_mv") < -100,
                 "negative height and height margin");
    runner.check(narrow.figure("margin_early_ui") > 0.49 && narrow.figure("margin_late_ui") < -0.09,
                 "slicer past the end of the open region");

    const Outcome asked = run_tool(tool, common + " --bits 254");
    runner.near(asked.figure("bits_compared"), 254, 0, "bits asked are compared");

    // ---- eye and edge files, each case in an empty folder ----
    {
        const std::string folder = fresh_folder(work, "csv");
        const Outcome csv = run_tool(tool, common + " --eye-csv " + quoted(folder + "/eye.csv") +
                                               " --edges --edge-csv " + quoted(folder + "/edges.csv"));
        runner.check(csv.status == 0, "run with eye and edge files succeeds");

        std::ifstream eye_csv(folder + "/eye.csv");
        std::string line;
        std::getline(eye_csv, line);
        runner.check(line == "bit,sent,offset_ui,value_v", "eye CSV header", line);
        std::set<long> bits;
        while (std::getline(eye_csv, line))
            bits.insert(std::strtol(line.c_str(), nullptr, 10));
        runner.check(bits.size() == 260 && *bits.begin() == 40 && *bits.rbegin() == 299,
                     "eye CSV holds bits 40 to 299", std::to_string(bits.size()));

        runner.run("edge CSV labels", [&] {
            const measure::Edges edges = measure::read_edge_csv(folder + "/edges.csv");
            const measure::Edges want = expected_edges(sent, shape, 40 * ui);
            runner.check(same_times(edges.rising, want.rising), "rising rows at the rising edges",
                         std::to_string(edges.rising.size()) + " rows");
            runner.check(same_times(edges.falling, want.falling), "falling rows at the falling edges",
                         std::to_string(edges.falling.size()) + " rows");
            runner.near(static_cast<double>(edges.rising.size()), csv.figure("edges_rising"), 0,
                        "rising rows match edges_rising");
        });
    }
    {
        const std::string folder = fresh_folder(work, "csv_swapped");
        const Outcome csv = run_tool(tool, clean + " --signal 'v(outn)' --minus 'v(outp)' --startup 40"
                                                   " --edges --edge-csv " + quoted(folder + "/edges.csv"));
        runner.run("edge CSV labels of the inverted pair", [&] {
            runner.check(csv.status == 0, "inverted pair edges succeed");
            const measure::Edges edges = measure::read_edge_csv(folder + "/edges.csv");
            const measure::Edges want = expected_edges(sent, shape, 40 * ui);
            runner.check(same_times(edges.rising, want.falling) && same_times(edges.falling, want.rising),
                         "inverted pair swaps the labels");
        });
    }
    {
        const std::string folder = fresh_folder(work, "csv_failed");
        const Outcome failed = run_tool(tool, common + " --bits 261 --edges --edge-csv " +
                                                  quoted(folder + "/edges.csv"));
        runner.check(failed.status == 1 && !std::ifstream(folder + "/edges.csv"),
                     "failed run writes no edge file");
    }

    // ---- failures: non-zero exit and no figure ----
    struct Failure {
        std::string name;
        std::string arguments;
        int status;
    };
    const std::vector<Failure> failures{
        {"missing wrdata file", "--file " + quoted(inputs + "/absent.txt") + lane_signal + sent_file, 1},
        {"missing sent file", clean + lane_signal + " --sent " + quoted(inputs + "/absent.txt"), 1},
        {"garbled sent file", clean + lane_signal + " --sent " + quoted(cases + "/sent_garbled.txt"), 1},
        {"sent file without bits", clean + lane_signal + " --sent " + quoted(cases + "/sent_empty.txt"), 1},
        {"unparsable wrdata line", "--file " + quoted(cases + "/garbled_line.txt") +
                                       lane_signal + sent_file, 1},
        {"missing wrdata column", "--file " + quoted(cases + "/missing_column.txt") +
                                      lane_signal + sent_file, 1},
        {"unknown vector", clean + " --signal 'v(out)'" + sent_file, 1},
        {"names that do not match the columns", clean + " --names a,b" + lane_signal + sent_file, 1},
        {"inverted pair fails alignment", clean + " --signal 'v(outn)' --minus 'v(outp)'" + sent_file, 1},
        {"fewer bits than asked", common + " --bits 261", 1},
        {"start-up longer than the list", clean + lane_signal + sent_file + " --startup 300", 1},
        {"energy window past the data", clean + " --supply 'i(vvcc)=2.5' --energy-bits 400", 1},
        {"energy start past the data", clean + " --supply 'i(vvcc)=2.5' --energy-start 40e-9", 1},
        {"start past the data", common + " --start 40e-9", 1},
        {"unknown supply vector", clean + " --supply 'i(vee)=2.5'", 1},
        {"bad rail voltage", clean + " --supply 'i(vvcc)=2.5x'", 2},
        {"garbled start", common + " --start 1n", 2},
        {"garbled energy start", clean + " --supply 'i(vvcc)=2.5' --energy-start 5e-9s", 2},
        {"energy start without a supply", common + " --energy-start 5e-9", 2},
        {"unknown option", common + " --fast", 2},
        {"fixed sampling phase", common + " --phase 0.3", 2},
        {"option without its value", common + " --ui", 2},
        {"number with trailing text", common + " --ui 100p", 2},
        {"no file", lane_signal + sent_file, 2},
        {"nothing to measure", clean + lane_signal, 2},
        {"bits without a signal", clean + sent_file, 2},
        {"names before any file", "--names a " + clean + lane_signal + sent_file, 2},
    };
    for (const auto& failure : failures) {
        const Outcome outcome = run_tool(tool, failure.arguments);
        runner.check(outcome.status == failure.status && outcome.figures.empty(), failure.name,
                     "status " + std::to_string(outcome.status) + ", " +
                         std::to_string(outcome.figures.size()) + " figures");
    }

    return runner.finish();
}
