// ==============================================================================
// main.cpp : lane_measure, figures from ngspice wrdata waveforms
// ==============================================================================
#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "common/tool.hpp"
#include "measure/edges.hpp"
#include "measure/energy.hpp"
#include "measure/eye.hpp"
#include "measure/slicer.hpp"
#include "measure/wrdata.hpp"

namespace {

using measure::Error;

const char* const usage_text =
    "usage: lane_measure --file PATH [--names A,B,..] [--layout auto|pairs|single]\n"
    "                    [--file PATH ...] [--signal NAME [--minus NAME]]\n"
    "                    [--sent PATH] [--ui S] [--start S] [--startup N] [--bits N]\n"
    "                    [--min-latency N] [--max-latency N]\n"
    "                    [--threshold V] [--hysteresis V] [--step UI]\n"
    "                    [--edges] [--eye-csv PATH] [--edge-csv PATH]\n"
    "                    [--supply NAME=VOLTS|NAME=VECTOR ...]\n"
    "                    [--energy-start S] [--energy-bits N]\n";

using tool::Figure;
using tool::UsageError;
using tool::format_real;
using tool::parse_real;

struct FileSpec {
    std::string path;
    std::vector<std::string> names;
    measure::Layout layout = measure::Layout::automatic;
};

struct SupplySpec {
    std::string current;
    std::string voltage;
};

struct Options {
    std::vector<FileSpec> files;
    std::string signal;
    std::string minus;
    std::string sent_path;
    measure::SliceOptions slice;
    double step_ui = 1.0 / 256.0;
    double hysteresis = 0.0;
    bool edges = false;
    std::string eye_csv;
    std::string edge_csv;
    std::vector<SupplySpec> supplies;
    std::optional<double> energy_start;
    std::size_t energy_bits = 0;
};

// ------------------------------------------------------------------------------
// Parsing
// ------------------------------------------------------------------------------

long parse_integer(const std::string& option, const std::string& text)
{
    errno = 0;
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE)
        throw UsageError(option + ": '" + text + "' is not an integer");
    return value;
}

std::size_t parse_count(const std::string& option, const std::string& text)
{
    const long value = parse_integer(option, text);
    if (value < 0)
        throw UsageError(option + ": must not be negative");
    return static_cast<std::size_t>(value);
}

std::vector<std::string> split_list(const std::string& option, const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        items.push_back(item);
    if (text.empty() || text.back() == ',')
        items.push_back("");
    for (const auto& name : items)
        if (name.empty())
            throw UsageError(option + ": empty name in '" + text + "'");
    return items;
}

Options parse_arguments(int argc, char** argv)
{
    Options options;
    for (int k = 1; k < argc; ++k) {
        const std::string option = argv[k];
        auto value = [&]() -> std::string {
            if (k + 1 >= argc)
                throw UsageError(option + " needs a value");
            return argv[++k];
        };
        auto last_file = [&]() -> FileSpec& {
            if (options.files.empty())
                throw UsageError(option + " must follow the --file it applies to");
            return options.files.back();
        };

        if (option == "--help") {
            std::cout << usage_text;
            std::exit(0);
        } else if (option == "--file") {
            options.files.push_back(FileSpec{value(), {}, measure::Layout::automatic});
        } else if (option == "--names") {
            const std::string text = value();
            last_file().names = split_list(option, text);
        } else if (option == "--layout") {
            const std::string text = value();
            FileSpec& file = last_file();
            if (text == "auto")
                file.layout = measure::Layout::automatic;
            else if (text == "pairs")
                file.layout = measure::Layout::pairs;
            else if (text == "single")
                file.layout = measure::Layout::single_scale;
            else
                throw UsageError(option + ": expected auto, pairs or single");
        } else if (option == "--signal") {
            options.signal = value();
        } else if (option == "--minus") {
            options.minus = value();
        } else if (option == "--sent") {
            options.sent_path = value();
        } else if (option == "--ui") {
            options.slice.ui = parse_real(option, value());
        } else if (option == "--start") {
            options.slice.start_time = parse_real(option, value());
        } else if (option == "--startup") {
            options.slice.startup_bits = parse_count(option, value());
        } else if (option == "--bits") {
            options.slice.bits = parse_count(option, value());
        } else if (option == "--min-latency") {
            options.slice.min_latency = static_cast<int>(parse_integer(option, value()));
        } else if (option == "--max-latency") {
            options.slice.max_latency = static_cast<int>(parse_integer(option, value()));
        } else if (option == "--threshold") {
            options.slice.threshold = parse_real(option, value());
        } else if (option == "--hysteresis") {
            options.hysteresis = parse_real(option, value());
        } else if (option == "--step") {
            options.step_ui = parse_real(option, value());
        } else if (option == "--edges") {
            options.edges = true;
        } else if (option == "--eye-csv") {
            options.eye_csv = value();
        } else if (option == "--edge-csv") {
            options.edge_csv = value();
        } else if (option == "--supply") {
            const std::string text = value();
            const auto equals = text.find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == text.size())
                throw UsageError(option + ": expected NAME=VOLTS or NAME=VECTOR");
            options.supplies.push_back(SupplySpec{text.substr(0, equals), text.substr(equals + 1)});
        } else if (option == "--energy-start") {
            options.energy_start = parse_real(option, value());
        } else if (option == "--energy-bits") {
            options.energy_bits = parse_count(option, value());
        } else {
            throw UsageError("unknown option " + option);
        }
    }

    // ---- consistency ----
    if (options.files.empty())
        throw UsageError("no --file given");
    const bool bits_asked = !options.sent_path.empty();
    if (!bits_asked && !options.edges && options.supplies.empty())
        throw UsageError("nothing to measure: give --sent, --edges or --supply");
    if ((bits_asked || options.edges) && options.signal.empty())
        throw UsageError("--signal is needed for bits, eye and edges");
    if (!options.minus.empty() && options.signal.empty())
        throw UsageError("--minus needs --signal");
    if (!options.eye_csv.empty() && !bits_asked)
        throw UsageError("--eye-csv needs --sent");
    if (!options.edge_csv.empty() && !options.edges)
        throw UsageError("--edge-csv needs --edges");
    if (options.supplies.empty() && (options.energy_start || options.energy_bits > 0))
        throw UsageError("--energy-start and --energy-bits need --supply");
    return options;
}

// ------------------------------------------------------------------------------
// Inputs
// ------------------------------------------------------------------------------

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");

    std::vector<int> bits;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        const auto comment = line.find('#');
        if (comment != std::string::npos)
            line.erase(comment);
        for (char c : line) {
            if (c == '0' || c == '1')
                bits.push_back(c - '0');
            else if (c != ' ' && c != '\t' && c != '\r' && c != ',')
                throw Error(path + ":" + std::to_string(line_number) + ": '" + std::string(1, c) +
                            "' is not a bit");
        }
    }
    if (input.bad())
        throw Error(path + ": read error");
    if (bits.empty())
        throw Error(path + ": no bits");
    return bits;
}

struct Vectors {
    std::vector<measure::VectorTable> tables;

    const measure::Waveform* lookup(const std::string& name) const
    {
        const measure::Waveform* found = nullptr;
        for (const auto& table : tables)
            for (std::size_t k = 0; k < table.names.size(); ++k)
                if (table.names[k] == name) {
                    if (found)
                        throw Error("vector '" + name + "' is in more than one file");
                    found = &table.vectors[k];
                }
        return found;
    }

    const measure::Waveform& find(const std::string& name) const
    {
        const measure::Waveform* wave = lookup(name);
        if (!wave)
            throw Error("no vector named '" + name + "' in the files given");
        return *wave;
    }
};

void write_edge_csv(const std::string& path, const measure::Edges& edges)
{
    std::ofstream output(path);
    if (!output)
        throw Error(path + ": cannot write");
    measure::write_edge_csv(output, edges);
    if (!output)
        throw Error(path + ": write failed");
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------


std::vector<Figure> measure_all(const Options& options)
{
    std::vector<Figure> figures;
    auto add = [&](const std::string& name, const std::string& value) {
        figures.push_back(Figure{name, value});
    };

    Vectors vectors;
    for (const auto& file : options.files)
        vectors.tables.push_back(measure::read_wrdata(file.path, file.layout, file.names));

    measure::Waveform signal;
    if (!options.signal.empty()) {
        signal = vectors.find(options.signal);
        if (!options.minus.empty())
            signal = measure::difference(signal, vectors.find(options.minus));
    }
    const double analysis_begin =
        options.slice.start_time + static_cast<double>(options.slice.startup_bits) * options.slice.ui;

    // ---- bits and eye ----
    if (!options.sent_path.empty()) {
        const std::vector<int> sent = read_bits(options.sent_path);
        measure::EyeOptions eye_options;
        eye_options.step_ui = options.step_ui;
        eye_options.hysteresis = options.hysteresis;
        const measure::Eye eye = measure::measure_eye(signal, sent, options.slice, eye_options);

        add("bits_compared", std::to_string(eye.count.bits_compared));
        add("bit_errors", std::to_string(eye.count.bit_errors));
        add("latency_ui", std::to_string(eye.latency_ui));
        add("slicer_phase_ui", format_real(eye.phase_ui));
        add("eye_height_mv", format_real(eye.height * 1e3));
        add("eye_width_ui", format_real(eye.width_ui));
        add("margin_height_mv", format_real(eye.height_margin * 1e3));
        add("margin_early_ui", format_real(eye.early_ui));
        add("margin_late_ui", format_real(eye.late_ui));

        if (!options.eye_csv.empty()) {
            std::ofstream output(options.eye_csv);
            if (!output)
                throw Error(options.eye_csv + ": cannot write");
            measure::write_eye_csv(output, signal, sent, eye, options.slice);
        }
    }

    // ---- edges ----
    if (options.edges) {
        const measure::Edges edges = measure::edges_between(
            measure::find_edges(signal, options.slice.threshold, options.hysteresis),
            analysis_begin, signal.time.back());
        const measure::ClockFit clock =
            measure::fit_clock(edges, options.slice.ui, options.slice.start_time);
        add("edges_rising", std::to_string(edges.rising.size()));
        add("edges_falling", std::to_string(edges.falling.size()));
        add("edge_phase_ui", format_real(clock.phase_ui));
        add("edge_spread_ui", format_real(clock.late_ui - clock.early_ui));
        if (!options.edge_csv.empty())
            write_edge_csv(options.edge_csv, edges);
    }

    // ---- energy ----
    if (!options.supplies.empty()) {
        std::vector<measure::Rail> rails;
        for (const auto& supply : options.supplies) {
            const measure::Waveform& current = vectors.find(supply.current);
            if (const measure::Waveform* voltage = vectors.lookup(supply.voltage))
                rails.push_back(measure::Rail{current, *voltage});
            else
                rails.push_back(measure::make_rail(current, parse_real("--supply", supply.voltage)));
        }

        const double begin = options.energy_start.value_or(analysis_begin);
        std::size_t bits = options.energy_bits;
        if (bits == 0) {
            double end = rails.front().current.time.back();
            for (const auto& rail : rails)
                end = std::min({end, rail.current.time.back(), rail.voltage.time.back()});
            const double whole = std::floor((end - begin) / options.slice.ui + 1e-9);
            if (!(whole >= 1.0))
                throw Error("supply waveforms hold no whole bit after the energy start");
            bits = static_cast<std::size_t>(whole);
        }
        const double energy = measure::energy_per_bit(rails, begin, bits, options.slice.ui);
        add("energy_pj_per_bit", format_real(energy * 1e12));
        add("energy_bits", std::to_string(bits));
    }
    return figures;
}

}  // namespace

int main(int argc, char** argv)
{
    return tool::run("lane_measure", usage_text, argc, argv, parse_arguments, measure_all);
}
