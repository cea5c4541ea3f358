// ==============================================================================
// reflection.cpp : return loss and pad capacitance at a differential port
// ==============================================================================
#include "measure/reflection.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "measure/waveform.hpp"

namespace measure {

namespace {

const double pi = 3.14159265358979323846;

std::vector<std::string> words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> out;
    std::string word;
    while (stream >> word)
        out.push_back(word);
    return out;
}

double number(const std::string& word, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(where + ": '" + word + "' is not a number");
    return value;
}

}  // namespace

const std::vector<Phasor>& AcTable::find(const std::string& name) const
{
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name)
            return vectors[k];
    throw Error("no vector " + name + " in the AC table");
}

// ------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------

AcTable parse_ac_wrdata(std::istream& input, const std::string& source)
{
    AcTable table;
    std::string line;
    std::size_t number_of_line = 0;
    bool header = false;
    while (std::getline(input, line)) {
        ++number_of_line;
        const auto fields = words(line);
        if (fields.empty())
            continue;
        const std::string where = source + ":" + std::to_string(number_of_line);

        if (!header) {
            if (fields[0] != "frequency")
                throw Error(where + ": the header must begin with 'frequency'");
            if (fields.size() < 3 || (fields.size() - 1) % 2 != 0)
                throw Error(where + ": every vector needs a real and an imaginary column");
            for (std::size_t k = 1; k < fields.size(); k += 2) {
                if (fields[k] != fields[k + 1])
                    throw Error(where + ": columns " + fields[k] + " and " + fields[k + 1] +
                                " are not one complex vector");
                for (const auto& name : table.names)
                    if (name == fields[k])
                        throw Error(where + ": vector " + name + " named twice");
                table.names.push_back(fields[k]);
            }
            table.vectors.resize(table.names.size());
            header = true;
            continue;
        }

        if (fields.size() != 1 + 2 * table.names.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " columns, " +
                        std::to_string(1 + 2 * table.names.size()) + " expected");
        const double frequency = number(fields[0], where);
        if (!(frequency > 0.0))
            throw Error(where + ": frequency must be positive");
        if (!table.frequency.empty() && !(frequency > table.frequency.back()))
            throw Error(where + ": frequency must rise");
        table.frequency.push_back(frequency);
        for (std::size_t k = 0; k < table.names.size(); ++k)
            table.vectors[k].emplace_back(number(fields[1 + 2 * k], where),
                                          number(fields[2 + 2 * k], where));
    }
    if (!header)
        throw Error(source + ": no header line");
    if (table.frequency.empty())
        throw Error(source + ": no data");
    return table;
}

AcTable read_ac_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    return parse_ac_wrdata(file, path);
}

// ------------------------------------------------------------------------------
// Port figures
// ------------------------------------------------------------------------------

Phasor reflection(const Phasor& plus, const Phasor& minus, double drive)
{
    if (!(drive > 0.0) || !std::isfinite(drive))
        throw Error("the port drive must be positive");
    return 2.0 * (plus - minus) / drive - 1.0;
}

PortReading differential_port(const std::vector<double>& frequency, const std::vector<Phasor>& plus,
                              const std::vector<Phasor>& minus, double drive, double reference,
                              double top)
{
    if (frequency.empty())
        throw Error("no frequency points");
    if (plus.size() != frequency.size() || minus.size() != frequency.size())
        throw Error("the pad vectors and the frequencies differ in length");
    if (!(reference > 0.0) || !std::isfinite(reference))
        throw Error("the reference impedance must be positive");
    if (!(top > 0.0) || !std::isfinite(top))
        throw Error("the top frequency must be positive");
    for (std::size_t k = 0; k < frequency.size(); ++k)
        if (!(frequency[k] > 0.0) || (k > 0 && !(frequency[k] > frequency[k - 1])))
            throw Error("frequencies must be positive and rising");

    const double tolerance = 1e-6 * top;
    PortReading reading{INFINITY, 0.0, 0.0, 0.0};
    bool at_top = false;
    Phasor admittance_top;
    for (std::size_t k = 0; k < frequency.size() && frequency[k] <= top + tolerance; ++k) {
        const Phasor gamma = reflection(plus[k], minus[k], drive);
        const double magnitude = std::abs(gamma);
        if (!std::isfinite(magnitude))
            throw Error("reflection at " + std::to_string(frequency[k]) + " Hz is not a number");
        if (magnitude > 1.0 + 1e-9)
            throw Error("|S11| = " + std::to_string(magnitude) + " at " + std::to_string(frequency[k]) +
                        " Hz exceeds 1, so the pads, the drive or the port do not match the bench");
        if (std::abs(1.0 - gamma) < 1e-12)
            throw Error("the pads are open at " + std::to_string(frequency[k]) + " Hz");
        if (std::abs(1.0 + gamma) < 1e-12)
            throw Error("the pads are shorted at " + std::to_string(frequency[k]) + " Hz");
        const double loss = magnitude > 0.0 ? -20.0 * std::log10(magnitude) : INFINITY;
        if (loss < reading.return_loss_db) {
            reading.return_loss_db = loss;
            reading.worst_frequency = frequency[k];
        }
        const Phasor admittance = (1.0 - gamma) / (reference * (1.0 + gamma));
        if (k == 0) {
            if (!(admittance.real() > 0.0))
                throw Error("the differential conductance at the lowest frequency is not positive");
            reading.resistance = 1.0 / admittance.real();
        }
        if (std::fabs(frequency[k] - top) <= tolerance) {
            at_top = true;
            admittance_top = admittance;
        }
    }
    if (!at_top)
        throw Error("the sweep has no point at " + std::to_string(top) + " Hz");
    if (!std::isfinite(reading.return_loss_db))
        throw Error("no reflection at any frequency");
    reading.pad_capacitance = 2.0 * admittance_top.imag() / (2.0 * pi * top);
    return reading;
}

}  // namespace measure
