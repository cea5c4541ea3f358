// ==============================================================================
// inputs.cpp : block-simulation inputs of the link model
// ==============================================================================
#include "model/inputs.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "measure/wrdata.hpp"

namespace model {

namespace {

std::string at_line(const std::string& source, std::size_t line)
{
    return source + ":" + std::to_string(line) + ": ";
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line.substr(0, line.find('#')));
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

bool parse_real(const std::string& text, double& value)
{
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

bool parse_integer(const std::string& text, int& value)
{
    errno = 0;
    char* end = nullptr;
    const long parsed = std::strtol(text.c_str(), &end, 10);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || parsed < -100000 ||
        parsed > 100000)
        return false;
    value = static_cast<int>(parsed);
    return true;
}

// Rows of a table under one exact header line; comments and blank lines skipped
struct Row {
    std::size_t line;
    std::vector<std::string> cells;
};

std::vector<Row> read_rows(std::istream& input, const std::string& source,
                           const std::vector<std::string>& header)
{
    std::vector<Row> rows;
    bool header_seen = false;
    std::size_t line_number = 0;
    std::string line;
    while (std::getline(input, line)) {
        ++line_number;
        const std::vector<std::string> cells = split(line);
        if (cells.empty())
            continue;
        if (!header_seen) {
            if (cells != header) {
                std::string wanted;
                for (const auto& name : header)
                    wanted += (wanted.empty() ? "" : " ") + name;
                throw Error(at_line(source, line_number) + "header must be '" + wanted + "'");
            }
            header_seen = true;
            continue;
        }
        if (cells.size() != header.size())
            throw Error(at_line(source, line_number) + "expected " +
                        std::to_string(header.size()) + " columns, found " +
                        std::to_string(cells.size()));
        rows.push_back(Row{line_number, cells});
    }
    if (input.bad())
        throw Error(source + ": read failed");
    if (!header_seen)
        throw Error(source + ": no header line");
    if (rows.empty())
        throw Error(source + ": no rows");
    return rows;
}

std::ifstream open(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return input;
}

}  // namespace

std::size_t tap_index(const std::string& name)
{
    for (std::size_t j = 0; j < tap_count; ++j)
        if (name == tap_names[j])
            return j;
    throw Error("no tap named '" + name + "' (m1, mh, zero, ph, p1)");
}

void check_codes(const Codes& codes)
{
    for (std::size_t j = 0; j < tap_count; ++j) {
        const TapCode& tap = codes.taps[j];
        if (tap.sign != 0 && tap.sign != 1)
            throw Error(std::string("tap ") + tap_names[j] + ": sign must be 0 or 1");
        if (tap.magnitude < 0 || tap.magnitude > full_scale_magnitude)
            throw Error(std::string("tap ") + tap_names[j] + ": magnitude must be 0 to 15");
    }
    for (int code : {codes.dcc_i, codes.dcc_q})
        if (code < 0 || code >= dcc_code_count)
            throw Error("DCC code must be 0 to 63");
    if (codes.trim < 0 || codes.trim >= trim_code_count)
        throw Error("trim code must be 0 to 15");
}

TapCode tap_code_from_bits(int bits)
{
    if (bits < 0 || bits > 31)
        throw Error("tap code " + std::to_string(bits) + " is not 5 bits");
    return TapCode{bits >> 4, bits & 15};
}

// ------------------------------------------------------------------------------
// Pulse responses
// ------------------------------------------------------------------------------

Pulse make_pulse(const measure::Waveform& wave, const std::string& source)
{
    measure::check_waveform(wave, source);
    if (wave.time.front() > 0.0)
        throw Error(source + ": pulse begins after its launch edge at time 0");

    Pulse pulse{wave, source};
    const double zeros = wave.value.front();
    double peak = 0.0;
    for (double& v : pulse.wave.value) {
        v -= zeros;
        peak = std::max(peak, std::fabs(v));
    }
    if (!(peak > 0.0))
        throw Error(source + ": pulse is flat");
    if (std::fabs(pulse.wave.value.back()) > pulse_settle_fraction * peak)
        throw Error(source + ": pulse has not settled back to its zeros level by its last sample");
    return pulse;
}

Pulse read_pulse(const std::string& path)
{
    const measure::VectorTable table = measure::read_wrdata(path, measure::Layout::automatic, {});
    if (table.vectors.size() != 1)
        throw Error(path + ": pulse file must hold exactly one vector, found " +
                    std::to_string(table.vectors.size()));
    return make_pulse(table.vectors.front(), path);
}

void write_pulse(std::ostream& output, const measure::Waveform& wave, const std::string& name)
{
    measure::check_waveform(wave, name);
    if (name.empty() || name.find_first_of(" \t") != std::string::npos)
        throw Error("pulse vector name '" + name + "' must be one word");
    output << " time " << name << '\n';
    char cell[64];
    for (std::size_t n = 0; n < wave.time.size(); ++n) {
        std::snprintf(cell, sizeof cell, " %.12e %.12e\n", wave.time[n], wave.value[n]);
        output << cell;
    }
    if (!output)
        throw Error("pulse write failed");
}

// ------------------------------------------------------------------------------
// Edge table
// ------------------------------------------------------------------------------

const char* const edge_table_header = "tap   dcc_code  even_ps     odd_ps";

std::string edge_table_row(std::size_t tap, const EdgeRow& row)
{
    if (tap >= tap_count)
        throw Error("no tap " + std::to_string(tap));
    if (row.dcc_code < 0 || row.dcc_code >= dcc_code_count)
        throw Error("DCC code must be 0 to 63");
    if (!std::isfinite(row.even) || !std::isfinite(row.odd))
        throw Error(std::string("edge time of tap ") + tap_names[tap] + " is not a number");
    char line[128];
    std::snprintf(line, sizeof line, "%-5s %-9d %-11.4f %.4f", tap_names[tap], row.dcc_code,
                  row.even * 1e12, row.odd * 1e12);
    return line;
}

EdgeTable parse_edge_table(std::istream& input, const std::string& source)
{
    EdgeTable table;
    for (const Row& row : read_rows(input, source, split(edge_table_header))) {
        const std::string where = at_line(source, row.line);
        std::size_t tap = 0;
        try {
            tap = tap_index(row.cells[0]);
        } catch (const Error& error) {
            throw Error(where + error.what());
        }
        EdgeRow edge;
        double even_ps = 0.0;
        double odd_ps = 0.0;
        if (!parse_integer(row.cells[1], edge.dcc_code) || edge.dcc_code < 0 ||
            edge.dcc_code >= dcc_code_count)
            throw Error(where + "DCC code '" + row.cells[1] + "' is not an integer 0 to 63");
        if (!parse_real(row.cells[2], even_ps) || !parse_real(row.cells[3], odd_ps))
            throw Error(where + "edge time is not a number");
        edge.even = even_ps * 1e-12;
        edge.odd = odd_ps * 1e-12;

        auto& rows = table.rows[tap];
        for (const EdgeRow& other : rows)
            if (other.dcc_code == edge.dcc_code)
                throw Error(where + "tap " + row.cells[0] + " code " + row.cells[1] +
                            " given twice");
        rows.push_back(edge);
    }
    for (auto& rows : table.rows)
        std::sort(rows.begin(), rows.end(),
                  [](const EdgeRow& a, const EdgeRow& b) { return a.dcc_code < b.dcc_code; });
    return table;
}

EdgeTable read_edge_table(const std::string& path)
{
    std::ifstream input = open(path);
    return parse_edge_table(input, path);
}

TapEdges edges_at(const EdgeTable& table, std::size_t tap, int dcc_code)
{
    const auto& rows = table.rows.at(tap);
    const std::string name = tap_names[tap];
    if (rows.empty())
        throw Error("edge table has no rows for tap " + name);
    if (dcc_code < rows.front().dcc_code || dcc_code > rows.back().dcc_code)
        throw Error("DCC code " + std::to_string(dcc_code) + " lies outside the edge table of tap " +
                    name + " (" + std::to_string(rows.front().dcc_code) + " to " +
                    std::to_string(rows.back().dcc_code) + ")");

    std::size_t k = 0;
    while (rows[k].dcc_code < dcc_code)
        ++k;
    if (rows[k].dcc_code == dcc_code)
        return TapEdges{rows[k].even, rows[k].odd};

    const EdgeRow& low = rows[k - 1];
    const EdgeRow& high = rows[k];
    const double x = static_cast<double>(dcc_code - low.dcc_code) /
                     static_cast<double>(high.dcc_code - low.dcc_code);
    return TapEdges{low.even + x * (high.even - low.even), low.odd + x * (high.odd - low.odd)};
}

// ------------------------------------------------------------------------------
// Termination table
// ------------------------------------------------------------------------------

TerminationTable parse_termination_table(std::istream& input, const std::string& source)
{
    TerminationTable table;
    for (const Row& row : read_rows(input, source, {"trim_code", "ohms"})) {
        const std::string where = at_line(source, row.line);
        int code = 0;
        double ohms = 0.0;
        if (!parse_integer(row.cells[0], code) || code < 0 || code >= trim_code_count)
            throw Error(where + "trim code '" + row.cells[0] + "' is not an integer 0 to 15");
        if (!parse_real(row.cells[1], ohms) || !(ohms > 0.0))
            throw Error(where + "resistance '" + row.cells[1] + "' is not a positive number");
        if (!table.ohms.emplace(code, ohms).second)
            throw Error(where + "trim code " + row.cells[0] + " given twice");
    }
    return table;
}

TerminationTable read_termination_table(const std::string& path)
{
    std::ifstream input = open(path);
    return parse_termination_table(input, path);
}

double termination_at(const TerminationTable& table, int trim_code)
{
    const auto found = table.ohms.find(trim_code);
    if (found == table.ohms.end())
        throw Error("termination table has no row for trim code " + std::to_string(trim_code));
    return found->second;
}

}  // namespace model
