// ==============================================================================
// main.cpp : pad_figures, return loss and pad node of AC sweeps
// ==============================================================================
#include <cctype>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "common/tool.hpp"
#include "measure/reflection.hpp"

namespace {

using measure::Error;
using tool::Figure;
using tool::UsageError;
using tool::format_real;
using tool::parse_real;

const char* const usage_text =
    "usage: pad_figures --run LABEL=PATH ... [--plus V] [--minus V] [--drive V]\n"
    "                   [--reference OHM] [--top HZ] [--name STEM]\n";

const std::set<std::string> known{"--run", "--plus", "--minus", "--drive", "--reference", "--top", "--name"};

struct Run {
    std::string label;
    std::string path;
};

struct Options {
    std::vector<Run> runs;
    std::map<std::string, std::string> single;

    std::string text(const std::string& option, const std::string& fallback) const
    {
        const auto found = single.find(option);
        return found == single.end() ? fallback : found->second;
    }

    double real(const std::string& option, double fallback) const
    {
        const auto found = single.find(option);
        return found == single.end() ? fallback : parse_real(option, found->second);
    }
};

bool word(const std::string& text)
{
    if (text.empty())
        return false;
    for (char c : text)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

Options parse(int argc, char** argv)
{
    Options options;
    std::set<std::string> labels;
    for (int k = 1; k < argc; k += 2) {
        const std::string option = argv[k];
        if (!known.count(option))
            throw UsageError("unknown option " + option);
        if (k + 1 >= argc)
            throw UsageError(option + " needs a value");
        const std::string value = argv[k + 1];
        if (option == "--run") {
            const auto equals = value.find('=');
            if (equals == std::string::npos || equals + 1 == value.size())
                throw UsageError("--run '" + value + "' is not LABEL=PATH");
            const std::string label = value.substr(0, equals);
            if (!word(label))
                throw UsageError("--run label '" + label + "' holds other than letters, digits and _");
            if (!labels.insert(label).second)
                throw UsageError("--run label " + label + " given twice");
            options.runs.push_back({label, value.substr(equals + 1)});
        } else if (!options.single.emplace(option, value).second) {
            throw UsageError(option + " given twice");
        }
    }
    if (options.runs.empty())
        throw UsageError("no --run given");
    if (!word(options.text("--name", "pad")))
        throw UsageError("--name holds other than letters, digits and _");
    return options;
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

std::vector<Figure> measure_runs(const Options& options)
{
    const std::string stem = options.text("--name", "pad");
    const std::string plus = options.text("--plus", "v(pad_p)");
    const std::string minus = options.text("--minus", "v(pad_n)");
    const double drive = options.real("--drive", 1.0);
    const double reference = options.real("--reference", 100.0);
    const double top = options.real("--top", 5e9);

    std::vector<Figure> figures;
    std::size_t lowest = 0;
    std::size_t largest = 0;
    std::vector<measure::PortReading> readings;
    for (const auto& run : options.runs) {
        const auto table = measure::read_ac_wrdata(run.path);
        const auto reading = measure::differential_port(table.frequency, table.find(plus), table.find(minus),
                                                        drive, reference, top);
        readings.push_back(reading);
        const std::string name = stem + "_" + run.label;
        figures.push_back({name + "_return_loss_db", format_real(reading.return_loss_db)});
        figures.push_back({name + "_return_loss_hz", format_real(reading.worst_frequency)});
        figures.push_back({name + "_pad_ff", format_real(reading.pad_capacitance * 1e15)});
        figures.push_back({name + "_ohm", format_real(reading.resistance)});
        if (reading.return_loss_db < readings[lowest].return_loss_db)
            lowest = readings.size() - 1;
        if (reading.pad_capacitance > readings[largest].pad_capacitance)
            largest = readings.size() - 1;
    }
    figures.push_back({stem + "_return_loss_db", format_real(readings[lowest].return_loss_db)});
    figures.push_back({stem + "_return_loss_worst", std::to_string(lowest + 1)});
    figures.push_back({stem + "_pad_ff", format_real(readings[largest].pad_capacitance * 1e15)});
    figures.push_back({stem + "_pad_worst", std::to_string(largest + 1)});
    return figures;
}

}  // namespace

int main(int argc, char** argv)
{
    return tool::run("pad_figures", usage_text, argc, argv, parse, measure_runs);
}
