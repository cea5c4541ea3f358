// ==============================================================================
// test_lane_measure.cpp : command-line tests of lane_measure
// ==============================================================================
#include <sys/stat.h>
#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "measure/prbs.hpp"
#include "runner.hpp"
#include "synthetic.hpp"

using testing::NrzShape;
using testing::Runner;

namespace {

const double ui = 100e-12;

struct Outcome {
    int status = -1;
    std::map<std::string, double> figures;
    std::size_t lines = 0;
};

std::string quoted(const std::string& text)
{
    std::string result = "'";
    for (char c : text)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

Outcome run_tool(const std::string& tool, const std::string& arguments)
{
    Outcome outcome;
    const std::string command = quoted(tool) + " " + arguments + " 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return outcome;

    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) {
        ++outcome.lines;
        const std::string line(buffer);
        const auto equals = line.find(" = ");
        if (equals != std::string::npos)
            outcome.figures[line.substr(0, equals)] = std::strtod(line.c_str() + equals + 3, nullptr);
    }
    const int status = pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return outcome;
}

// ngspice pairs layout with a header line, every vector on one grid
void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<double>& time, const std::vector<std::vector<double>>& columns)
{
    std::ofstream output(path);
    for (const auto& name : names)
        output << " time " << name;
    output << '\n';
    char cell[64];
    for (std::size_t k = 0; k < time.size(); ++k) {
        for (const auto& column : columns) {
            std::snprintf(cell, sizeof cell, " %.12e %.12e", time[k], column[k]);
            output << cell;
        }
        output << '\n';
    }
}

void write_bits(const std::string& path, const std::vector<int>& bits)
{
    std::ofstream output(path);
    output << "# PRBS7, bit 0 first\n";
    for (std::size_t k = 0; k < bits.size(); ++k)
        output << bits[k] << ((k + 1) % 32 == 0 ? '\n' : ' ');
    output << '\n';
}

// Outputs p and n around a common mode of 2.25 V, and two supply currents.
void write_lane(const std::string& path, const std::vector<int>& line_bits, const NrzShape& shape)
{
    const measure::Waveform differential =
        testing::nrz_waveform(testing::nrz_levels(line_bits, shape), 0.0, ui, 0.4, 0.07);
    std::vector<double> p, n, vcc_current, vdd_current, vcc;
    for (std::size_t k = 0; k < differential.time.size(); ++k) {
        p.push_back(2.25 + differential.value[k] / 2.0);
        n.push_back(2.25 - differential.value[k] / 2.0);
        vcc_current.push_back(-0.115);
        vdd_current.push_back(-0.015);
        vcc.push_back(2.5);
    }
    write_wrdata(path, {"v(outp)", "v(outn)", "i(vvcc)", "i(vvdd)", "v(vcc)"}, differential.time,
                 {p, n, vcc_current, vdd_current, vcc});
}

bool silent(const Outcome& outcome)
{
    return outcome.figures.empty();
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
    mkdir(work.c_str(), 0755);
    Runner runner;

    // ---- inputs ----
    const std::vector<int> sent = measure::prbs7(0x7F, 300);
    NrzShape shape;
    shape.latency = 13;
    shape.offset = 0.1;
    write_bits(work + "/sent.txt", sent);
    write_lane(work + "/clean.txt", sent, shape);

    std::vector<int> flipped = sent;
    flipped[100] ^= 1;
    flipped[299] ^= 1;
    write_lane(work + "/errors.txt", flipped, shape);

    const std::string clean = "--file " + quoted(work + "/clean.txt");
    const std::string lane_signal = " --signal 'v(outp)' --minus 'v(outn)'";
    const std::string sent_file = " --sent " + quoted(work + "/sent.txt");
    const std::string common = clean + lane_signal + sent_file + " --startup 40";

    // ---- figures on clean data ----
    const Outcome figures = run_tool(tool, common + " --margins --edges --supply 'i(vvcc)=2.5'"
                                                    " --supply 'i(vvdd)=1.2' --energy-bits 250");
    runner.check(figures.status == 0, "clean run succeeds", std::to_string(figures.status));
    auto figure = [&](const Outcome& outcome, const std::string& name) {
        const auto found = outcome.figures.find(name);
        return found == outcome.figures.end() ? std::nan("") : found->second;
    };
    runner.near(figure(figures, "bits_compared"), 260, 0, "bits_compared");
    runner.near(figure(figures, "bit_errors"), 0, 0, "bit_errors");
    runner.near(figure(figures, "latency_ui"), 13, 0, "latency_ui");
    runner.near(figure(figures, "sample_phase_ui"), 0.5, 1e-5, "sample_phase_ui");
    runner.near(figure(figures, "eye_height_mv"), 400, 1e-3, "eye_height_mv");
    runner.near(figure(figures, "eye_width_ui"), 0.8, 1e-5, "eye_width_ui");
    runner.near(figure(figures, "eye_phase_ui"), 0.5, 1e-5, "eye_phase_ui");
    runner.near(figure(figures, "margin_early_ui"), 0.4, 1e-5, "margin_early_ui");
    runner.near(figure(figures, "margin_late_ui"), 0.4, 1e-5, "margin_late_ui");
    runner.check(figure(figures, "edges_rising") > 50 && figure(figures, "edges_falling") > 50,
                 "edge counts");
    runner.near(figure(figures, "edge_spread_ui"), 0.2, 0.002, "edge_spread_ui");
    runner.near(figure(figures, "energy_pj_per_bit"), 30.55, 1e-3, "energy_pj_per_bit");
    runner.near(figure(figures, "energy_bits"), 250, 0, "energy_bits");

    const Outcome swapped_energy =
        run_tool(tool, clean + " --supply 'i(vvcc)=v(vcc)' --supply 'i(vvdd)=1.2'");
    runner.check(swapped_energy.status == 0 && swapped_energy.figures.size() == 2,
                 "energy alone, rail voltage from a vector");
    runner.near(figure(swapped_energy, "energy_pj_per_bit"), 30.55, 1e-3,
                "energy with a vector rail voltage");
    runner.check(swapped_energy.figures.count("bits_compared") == 0,
                 "no bit figures without --sent");

    // ---- errors, fixed phase, bits asked ----
    const Outcome errors = run_tool(tool, "--file " + quoted(work + "/errors.txt") + lane_signal +
                                              sent_file + " --startup 40 --phase 0.5");
    runner.check(errors.status == 0, "run with line errors succeeds");
    runner.near(figure(errors, "bit_errors"), 2, 0, "two line errors counted");
    runner.near(figure(errors, "bits_compared"), 260, 0, "bits compared with errors");

    const Outcome fixed = run_tool(tool, common + " --phase 0.3 --margins");
    runner.near(figure(fixed, "sample_phase_ui"), 0.3, 1e-9, "fixed phase is used");
    runner.near(figure(fixed, "margin_early_ui"), 0.2, 1e-5, "early margin of a fixed phase");
    runner.near(figure(fixed, "margin_late_ui"), 0.6, 1e-5, "late margin of a fixed phase");

    const Outcome asked = run_tool(tool, common + " --bits 254");
    runner.near(figure(asked, "bits_compared"), 254, 0, "bits asked are compared");

    const Outcome csv = run_tool(tool, common + " --eye-csv " + quoted(work + "/eye.csv") +
                                           " --edges --edge-csv " + quoted(work + "/edges.csv"));
    std::ifstream eye_csv(work + "/eye.csv");
    std::ifstream edge_csv(work + "/edges.csv");
    std::string eye_header, edge_header;
    std::getline(eye_csv, eye_header);
    std::getline(edge_csv, edge_header);
    runner.check(csv.status == 0 && eye_header == "bit,sent,offset_ui,value_v" &&
                     edge_header == "edge,time_s",
                 "eye and edge CSV files written");

    // ---- failures: non-zero exit and no figure ----
    struct Failure {
        std::string name;
        std::string arguments;
        int status;
    };
    const std::vector<Failure> failures{
        {"missing wrdata file", "--file " + quoted(work + "/absent.txt") + lane_signal + sent_file, 1},
        {"missing sent file", clean + lane_signal + " --sent " + quoted(work + "/absent.txt"), 1},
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
        {"unknown supply vector", clean + " --supply 'i(vee)=2.5'", 1},
        {"bad rail voltage", clean + " --supply 'i(vvcc)=2.5x'", 2},
        {"unknown option", common + " --fast", 2},
        {"option without its value", common + " --ui", 2},
        {"number with trailing text", common + " --ui 100p", 2},
        {"no file", lane_signal + sent_file, 2},
        {"nothing to measure", clean + lane_signal, 2},
        {"bits without a signal", clean + sent_file, 2},
        {"names before any file", "--names a " + clean + lane_signal + sent_file, 2},
    };
    for (const auto& failure : failures) {
        const Outcome outcome = run_tool(tool, failure.arguments);
        runner.check(outcome.status == failure.status && silent(outcome), failure.name,
                     "status " + std::to_string(outcome.status) + ", " +
                         std::to_string(outcome.figures.size()) + " figures");
    }

    return runner.finish();
}
