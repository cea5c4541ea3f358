// ==============================================================================
// tables.cpp : calibration table set, readers, writers and edits
// ==============================================================================
#include "model/tables.hpp"

#include "measure/calibration.hpp"
#include "measure/edges.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

namespace model {

using measure::Error;

namespace {

// ------------------------------------------------------------------------------
// Plain-text tables
// ------------------------------------------------------------------------------

struct Line {
    int number = 0;
    std::vector<std::string> fields;
};

struct Text {
    std::string path;
    std::vector<Line> rows;
};

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string joined(const std::vector<std::string>& fields)
{
    std::string text;
    for (const auto& field : fields)
        text += (text.empty() ? "" : " ") + field;
    return text;
}

[[noreturn]] void fail(const std::string& path, int line, const std::string& what)
{
    throw Error(path + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": " + what);
}

Text read_text(const std::string& folder, const std::string& name,
               const std::vector<std::string>& header)
{
    Text text;
    text.path = (std::filesystem::path(folder) / name).string();
    std::ifstream input(text.path);
    if (!input)
        fail(text.path, 0, "cannot be read");

    std::string line;
    int number = 0;
    bool headed = false;
    while (std::getline(input, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        const std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        if (!headed) {
            if (fields != header)
                fail(text.path, number, "header '" + joined(fields) + "', want '" + joined(header) + "'");
            headed = true;
            continue;
        }
        if (fields.size() != header.size())
            fail(text.path, number,
                 std::to_string(fields.size()) + " columns, want " + std::to_string(header.size()));
        text.rows.push_back({number, fields});
    }
    if (input.bad())
        fail(text.path, number, "read error");
    if (!headed)
        fail(text.path, 0, "holds no header");
    return text;
}

int parse_code(const Text& text, const Line& line, int count)
{
    static const std::regex integer(R"([+-]?[0-9]+)");
    const std::string& field = line.fields[0];
    if (!std::regex_match(field, integer))
        fail(text.path, line.number, "code '" + field + "' is not an integer");
    const long code = std::strtol(field.c_str(), nullptr, 10);
    if (code < 0 || code >= count)
        fail(text.path, line.number,
             "code " + field + " is outside 0 to " + std::to_string(count - 1));
    return static_cast<int>(code);
}

double parse_value(const Text& text, const Line& line, std::size_t column)
{
    static const std::regex decimal(R"([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?)");
    const std::string& field = line.fields[column];
    if (!std::regex_match(field, decimal))
        fail(text.path, line.number, "'" + field + "' is not a number");
    const double value = std::strtod(field.c_str(), nullptr);
    if (!std::isfinite(value))
        fail(text.path, line.number, "'" + field + "' is not finite");
    return value;
}

// Codes ascending and each once
void check_order(const Text& text, const std::vector<int>& codes)
{
    for (std::size_t k = 1; k < codes.size(); ++k) {
        if (codes[k] == codes[k - 1])
            fail(text.path, text.rows[k].number, "code " + std::to_string(codes[k]) + " repeated");
        if (codes[k] < codes[k - 1])
            fail(text.path, text.rows[k].number,
                 "code " + std::to_string(codes[k]) + " after " + std::to_string(codes[k - 1]));
    }
}

std::vector<TrimRow> read_trim(const std::string& folder)
{
    const Text text = read_text(folder, "trim.txt", {"trim_code", "pad_ohm", "straight_mv", "swapped_mv"});
    std::vector<TrimRow> rows;
    std::vector<int> codes;
    for (const Line& line : text.rows) {
        TrimRow row;
        row.code = parse_code(text, line, trim_codes);
        row.pad_ohm = parse_value(text, line, 1);
        row.straight_mv = parse_value(text, line, 2);
        row.swapped_mv = parse_value(text, line, 3);
        if (row.pad_ohm <= 0.0)
            fail(text.path, line.number, "pad_ohm must be positive");
        rows.push_back(row);
        codes.push_back(row.code);
    }
    check_order(text, codes);
    if (rows.size() != static_cast<std::size_t>(trim_codes))
        fail(text.path, 0, std::to_string(rows.size()) + " rows, want exactly 16");
    return rows;
}

std::vector<DutyRow> read_duty(const std::string& folder, const std::string& name)
{
    const Text text = read_text(folder, name, {"dcc_code", "duty_pct", "straight_mv", "swapped_mv"});
    std::vector<DutyRow> rows;
    std::vector<int> codes;
    for (const Line& line : text.rows) {
        DutyRow row;
        row.code = parse_code(text, line, duty_codes);
        row.duty_pct = parse_value(text, line, 1);
        row.straight_mv = parse_value(text, line, 2);
        row.swapped_mv = parse_value(text, line, 3);
        if (row.duty_pct <= 0.0 || row.duty_pct >= 100.0)
            fail(text.path, line.number, "duty_pct must lie between 0 and 100");
        rows.push_back(row);
        codes.push_back(row.code);
    }
    check_order(text, codes);
    if (rows.empty() || rows.front().code != 0 || rows.back().code != duty_codes - 1)
        fail(text.path, 0, "needs rows at codes 0 and 63");
    return rows;
}

// Rows named term, dcc_i and dcc_q, each exactly once
std::map<std::string, std::vector<double>> read_named(const std::string& folder,
                                                      const std::string& name,
                                                      const std::vector<std::string>& header)
{
    const Text text = read_text(folder, name, header);
    std::map<std::string, std::vector<double>> rows;
    const std::set<std::string> names{"term", "dcc_i", "dcc_q"};
    for (const Line& line : text.rows) {
        const std::string& loop = line.fields[0];
        if (!names.count(loop))
            fail(text.path, line.number, "unknown row '" + loop + "'");
        if (rows.count(loop))
            fail(text.path, line.number, "row '" + loop + "' repeated");
        std::vector<double> values;
        for (std::size_t column = 1; column < line.fields.size(); ++column)
            values.push_back(parse_value(text, line, column));
        rows[loop] = values;
    }
    for (const auto& loop : names)
        if (!rows.count(loop))
            fail(text.path, 0, "no row '" + loop + "'");
    return rows;
}

Settling read_settling_row(const std::string& path, const std::vector<double>& values)
{
    Settling settling{values[0], values[1]};
    if (settling.tau_ns <= 0.0 || settling.settle_ns <= 0.0)
        fail(path, 0, "tau_ns and settle_ns must be positive");
    return settling;
}

// ------------------------------------------------------------------------------
// Sensed quantity to comparator input
// ------------------------------------------------------------------------------

// Piecewise-linear map through (x, y) points, extended along the end
// segments. The x values must be strictly monotonic in the order given.
class Map {
public:
    Map(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
    {
        if (x_.size() < 2 || x_.size() != y_.size())
            throw Error("a sensed-quantity map needs two points or more");
        if (x_.front() > x_.back()) {
            std::reverse(x_.begin(), x_.end());
            std::reverse(y_.begin(), y_.end());
        }
        for (std::size_t k = 1; k < x_.size(); ++k)
            if (!(x_[k] > x_[k - 1]))
                throw Error("the sensed quantity is not monotonic in the code");
    }

    double operator()(double x) const
    {
        std::size_t k = 1;
        while (k + 1 < x_.size() && x > x_[k])
            ++k;
        const double share = (x - x_[k - 1]) / (x_[k] - x_[k - 1]);
        return y_[k - 1] + share * (y_[k] - y_[k - 1]);
    }

private:
    std::vector<double> x_;
    std::vector<double> y_;
};

Map trim_map(const TableSet& tables, bool swapped)
{
    std::vector<double> x, y;
    for (const auto& row : tables.trim) {
        x.push_back(row.pad_ohm);
        y.push_back(swapped ? row.swapped_mv : row.straight_mv);
    }
    return Map(x, y);
}

Map duty_map(const std::vector<DutyRow>& rows, bool swapped)
{
    std::vector<double> x, y;
    for (const auto& row : rows) {
        x.push_back(row.duty_pct);
        y.push_back(swapped ? row.swapped_mv : row.straight_mv);
    }
    return Map(x, y);
}

std::vector<DutyRow>& duty_rows(TableSet& tables, Loop loop)
{
    if (loop == Loop::term)
        throw Error("the termination loop has no duty table");
    return loop == Loop::dcc_i ? tables.duty_i : tables.duty_q;
}

const std::vector<DutyRow>& duty_rows(const TableSet& tables, Loop loop)
{
    if (loop == Loop::term)
        throw Error("the termination loop has no duty table");
    return loop == Loop::dcc_i ? tables.duty_i : tables.duty_q;
}

// New sensed values at every row, inputs read from the old rows' map
TableSet remap_trim(const TableSet& tables, const std::vector<double>& ohms)
{
    const Map straight = trim_map(tables, false);
    const Map swapped = trim_map(tables, true);
    TableSet edited = tables;
    for (std::size_t k = 0; k < edited.trim.size(); ++k) {
        edited.trim[k].pad_ohm = ohms[k];
        edited.trim[k].straight_mv = straight(ohms[k]);
        edited.trim[k].swapped_mv = swapped(ohms[k]);
    }
    check_tables(edited);
    return edited;
}

TableSet remap_duty(const TableSet& tables, Loop loop, const std::vector<double>& duties)
{
    const Map straight = duty_map(duty_rows(tables, loop), false);
    const Map swapped = duty_map(duty_rows(tables, loop), true);
    TableSet edited = tables;
    auto& rows = duty_rows(edited, loop);
    for (std::size_t k = 0; k < rows.size(); ++k) {
        rows[k].duty_pct = duties[k];
        rows[k].straight_mv = straight(duties[k]);
        rows[k].swapped_mv = swapped(duties[k]);
    }
    check_tables(edited);
    return edited;
}

// Running trapezoidal integral, for window means at any time
class Integral {
public:
    explicit Integral(const measure::Waveform& wave) : wave_(wave)
    {
        total_.push_back(0.0);
        for (std::size_t k = 1; k < wave.time.size(); ++k)
            total_.push_back(total_.back() + 0.5 * (wave.value[k] + wave.value[k - 1]) *
                                                 (wave.time[k] - wave.time[k - 1]));
    }

    double at(double t) const
    {
        const auto& time = wave_.time;
        std::size_t k = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t) -
                                                 time.begin());
        k = k == 0 ? 0 : k - 1;
        if (k + 1 >= time.size())
            return total_.back();
        const double value = measure::value_at(wave_, t);
        return total_[k] + 0.5 * (wave_.value[k] + value) * (t - time[k]);
    }

    double mean(double begin, double end) const { return (at(end) - at(begin)) / (end - begin); }

private:
    const measure::Waveform& wave_;
    std::vector<double> total_;
};

}  // namespace

// ------------------------------------------------------------------------------
// Reading and writing
// ------------------------------------------------------------------------------

const char* loop_name(Loop loop)
{
    switch (loop) {
    case Loop::term: return "term";
    case Loop::dcc_i: return "dcc_i";
    default: return "dcc_q";
    }
}

TableSet read_tables(const std::string& folder)
{
    if (!std::filesystem::is_directory(folder))
        throw Error(folder + ": no table folder");

    TableSet tables;
    tables.trim = read_trim(folder);
    tables.duty_i = read_duty(folder, "duty_i.txt");
    tables.duty_q = read_duty(folder, "duty_q.txt");

    const auto trips = read_named(folder, "comparators.txt", {"comparator", "trip_mv"});
    tables.term_trip_mv = trips.at("term")[0];
    tables.dcc_i_trip_mv = trips.at("dcc_i")[0];
    tables.dcc_q_trip_mv = trips.at("dcc_q")[0];

    const std::string settling_path = (std::filesystem::path(folder) / "settling.txt").string();
    const auto rows = read_named(folder, "settling.txt", {"loop", "tau_ns", "settle_ns"});
    tables.term = read_settling_row(settling_path, rows.at("term"));
    tables.dcc_i = read_settling_row(settling_path, rows.at("dcc_i"));
    tables.dcc_q = read_settling_row(settling_path, rows.at("dcc_q"));
    check_tables(tables);
    return tables;
}

void check_rows(const TableSet& tables)
{
    const bool trim_good = tables.trim.size() == static_cast<std::size_t>(trim_codes) &&
                           std::all_of(tables.trim.begin(), tables.trim.end(), [&](const TrimRow& row) {
                               return row.code == static_cast<int>(&row - tables.trim.data()) &&
                                      row.pad_ohm > 0.0 && std::isfinite(row.pad_ohm) &&
                                      std::isfinite(row.straight_mv) && std::isfinite(row.swapped_mv);
                           });
    if (!trim_good)
        throw Error("trim table is malformed");
    for (const auto* rows : {&tables.duty_i, &tables.duty_q}) {
        bool good = !rows->empty() && rows->front().code == 0 && rows->back().code == duty_codes - 1;
        for (std::size_t k = 0; good && k < rows->size(); ++k) {
            const DutyRow& row = (*rows)[k];
            good = (k == 0 || row.code > (*rows)[k - 1].code) && row.duty_pct > 0.0 &&
                   row.duty_pct < 100.0 && std::isfinite(row.straight_mv) &&
                   std::isfinite(row.swapped_mv);
        }
        if (!good)
            throw Error("duty table is malformed");
    }
    for (double trip : {tables.term_trip_mv, tables.dcc_i_trip_mv, tables.dcc_q_trip_mv})
        if (!std::isfinite(trip))
            throw Error("comparator trip is not finite");
}

void check_tables(const TableSet& tables)
{
    check_rows(tables);
    for (const Settling* settling : {&tables.term, &tables.dcc_i, &tables.dcc_q})
        if (!(settling->tau_ns > 0.0) || !(settling->settle_ns > 0.0) ||
            !std::isfinite(settling->tau_ns) || !std::isfinite(settling->settle_ns))
            throw Error("settling times must be positive and finite");
}

void write_tables(const TableSet& tables, const std::string& folder, const std::string& note)
{
    check_tables(tables);
    std::filesystem::create_directories(folder);
    const auto open = [&](const std::string& name) {
        const std::string path = (std::filesystem::path(folder) / name).string();
        auto stream = std::make_unique<std::ofstream>(path);
        if (!*stream)
            throw Error(path + ": cannot be written");
        if (!note.empty())
            *stream << "# " << note << "\n";
        return stream;
    };
    char buffer[160];

    auto trim = open("trim.txt");
    *trim << "trim_code pad_ohm straight_mv swapped_mv\n";
    for (const auto& row : tables.trim) {
        std::snprintf(buffer, sizeof buffer, "%-9d %-12.7g %-12.7g %.7g\n", row.code, row.pad_ohm,
                      row.straight_mv, row.swapped_mv);
        *trim << buffer;
    }

    for (const auto& [name, rows] : {std::pair{"duty_i.txt", &tables.duty_i},
                                     std::pair{"duty_q.txt", &tables.duty_q}}) {
        auto duty = open(name);
        *duty << "dcc_code duty_pct straight_mv swapped_mv\n";
        for (const auto& row : *rows) {
            std::snprintf(buffer, sizeof buffer, "%-8d %-12.7g %-12.7g %.7g\n", row.code, row.duty_pct,
                          row.straight_mv, row.swapped_mv);
            *duty << buffer;
        }
        if (!duty->flush())
            throw Error(folder + ": table write failed");
    }

    auto trips = open("comparators.txt");
    *trips << "comparator trip_mv\n";
    for (const auto& [loop, trip] : {std::pair{"term", tables.term_trip_mv},
                                     std::pair{"dcc_i", tables.dcc_i_trip_mv},
                                     std::pair{"dcc_q", tables.dcc_q_trip_mv}}) {
        std::snprintf(buffer, sizeof buffer, "%-10s %.7g\n", loop, trip);
        *trips << buffer;
    }

    auto settle = open("settling.txt");
    *settle << "loop tau_ns settle_ns\n";
    for (const auto& [loop, row] : {std::pair{"term", &tables.term}, std::pair{"dcc_i", &tables.dcc_i},
                                    std::pair{"dcc_q", &tables.dcc_q}}) {
        std::snprintf(buffer, sizeof buffer, "%-6s %-10.5g %.5g\n", loop, row->tau_ns, row->settle_ns);
        *settle << buffer;
    }

    for (auto* stream : {trim.get(), trips.get(), settle.get()})
        if (!stream->flush())
            throw Error(folder + ": table write failed");
}

// ------------------------------------------------------------------------------
// Lookups
// ------------------------------------------------------------------------------

DutyRow duty_at(const std::vector<DutyRow>& rows, int code)
{
    if (code < 0 || code >= duty_codes)
        throw Error("duty code " + std::to_string(code) + " is outside 0 to 63");
    std::size_t k = 0;
    while (k + 1 < rows.size() && rows[k + 1].code <= code)
        ++k;
    if (rows[k].code == code || k + 1 >= rows.size())
        return rows[k];
    const DutyRow& low = rows[k];
    const DutyRow& high = rows[k + 1];
    const double share = static_cast<double>(code - low.code) / (high.code - low.code);
    DutyRow row;
    row.code = code;
    row.duty_pct = low.duty_pct + share * (high.duty_pct - low.duty_pct);
    row.straight_mv = low.straight_mv + share * (high.straight_mv - low.straight_mv);
    row.swapped_mv = low.swapped_mv + share * (high.swapped_mv - low.swapped_mv);
    return row;
}

const TrimRow& trim_at(const TableSet& tables, int code)
{
    if (code < 0 || code >= trim_codes)
        throw Error("trim code " + std::to_string(code) + " is outside 0 to 15");
    return tables.trim[static_cast<std::size_t>(code)];
}

double input_mv(const TableSet& tables, Loop loop, int code, bool swapped)
{
    if (loop == Loop::term) {
        const TrimRow& row = trim_at(tables, code);
        return swapped ? row.swapped_mv : row.straight_mv;
    }
    const DutyRow row = duty_at(duty_rows(tables, loop), code);
    return swapped ? row.swapped_mv : row.straight_mv;
}

double trip_mv(const TableSet& tables, Loop loop)
{
    switch (loop) {
    case Loop::term: return tables.term_trip_mv;
    case Loop::dcc_i: return tables.dcc_i_trip_mv;
    default: return tables.dcc_q_trip_mv;
    }
}

const Settling& settling(const TableSet& tables, Loop loop)
{
    switch (loop) {
    case Loop::term: return tables.term;
    case Loop::dcc_i: return tables.dcc_i;
    default: return tables.dcc_q;
    }
}

int code_count(Loop loop) { return loop == Loop::term ? trim_codes : duty_codes; }

int best_code(const TableSet& tables, Loop loop)
{
    const auto distance = [&](int code) {
        if (loop == Loop::term)
            return std::fabs(trim_at(tables, code).pad_ohm - 50.0);
        return std::fabs(duty_at(duty_rows(tables, loop), code).duty_pct - 50.0);
    };
    int best = 0;
    for (int code = 1; code < code_count(loop); ++code)
        if (distance(code) < distance(best))
            best = code;
    return best;
}

double smallest_step_mv(const TableSet& tables, Loop loop)
{
    double smallest = INFINITY;
    for (int code = 0; code + 1 < code_count(loop); ++code)
        smallest = std::min(smallest, std::fabs(input_mv(tables, loop, code + 1, false) -
                                                input_mv(tables, loop, code, false)));
    return smallest;
}

// ------------------------------------------------------------------------------
// Edits
// ------------------------------------------------------------------------------

TableSet scale_trim(const TableSet& tables, double factor)
{
    if (!(factor > 0.0))
        throw Error("trim scale must be positive");
    std::vector<double> ohms;
    for (const auto& row : tables.trim)
        ohms.push_back(row.pad_ohm * factor);
    return remap_trim(tables, ohms);
}

TableSet stretch_trim(const TableSet& tables, double power)
{
    if (!(power > 0.0))
        throw Error("trim stretch must be positive");
    const double centre = trim_at(tables, best_code(tables, Loop::term)).pad_ohm;
    std::vector<double> ohms;
    for (const auto& row : tables.trim)
        ohms.push_back(centre * std::pow(row.pad_ohm / centre, power));
    return remap_trim(tables, ohms);
}

TableSet shift_duty(const TableSet& tables, Loop loop, double shift_pct)
{
    std::vector<double> duties;
    for (const auto& row : duty_rows(tables, loop))
        duties.push_back(row.duty_pct + shift_pct);
    return remap_duty(tables, loop, duties);
}

TableSet stretch_duty(const TableSet& tables, Loop loop, double factor)
{
    if (!(factor > 0.0))
        throw Error("duty stretch must be positive");
    std::vector<double> duties;
    for (const auto& row : duty_rows(tables, loop))
        duties.push_back(50.0 + factor * (row.duty_pct - 50.0));
    return remap_duty(tables, loop, duties);
}

TableSet offset_trip(const TableSet& tables, Loop loop, double offset_mv)
{
    TableSet edited = tables;
    switch (loop) {
    case Loop::term: edited.term_trip_mv += offset_mv; break;
    case Loop::dcc_i: edited.dcc_i_trip_mv += offset_mv; break;
    default: edited.dcc_q_trip_mv += offset_mv; break;
    }
    check_tables(edited);
    return edited;
}

double input_for_ohm_mv(const TableSet& tables, double pad_ohm)
{
    return trim_map(tables, false)(pad_ohm);
}

double input_for_duty_mv(const TableSet& tables, Loop loop, double duty_pct)
{
    return duty_map(duty_rows(tables, loop), false)(duty_pct);
}

TableSet reverse_dac(const TableSet& tables, Loop loop)
{
    TableSet edited = tables;
    if (loop == Loop::term) {
        for (std::size_t k = 0; k < edited.trim.size(); ++k) {
            edited.trim[k] = tables.trim[tables.trim.size() - 1 - k];
            edited.trim[k].code = static_cast<int>(k);
        }
    } else {
        auto& rows = duty_rows(edited, loop);
        std::reverse(rows.begin(), rows.end());
        for (auto& row : rows)
            row.code = duty_codes - 1 - row.code;
    }
    check_tables(edited);
    return edited;
}

TableSet exchange_inputs(const TableSet& tables, Loop loop)
{
    TableSet edited = tables;
    if (loop == Loop::term) {
        for (auto& row : edited.trim) {
            row.straight_mv = -row.straight_mv;
            row.swapped_mv = -row.swapped_mv;
        }
    } else {
        for (auto& row : duty_rows(edited, loop)) {
            row.straight_mv = -row.straight_mv;
            row.swapped_mv = -row.swapped_mv;
        }
    }
    return edited;
}

// ------------------------------------------------------------------------------
// Rows from block runs
// ------------------------------------------------------------------------------

std::vector<TrimRow> trim_rows(const measure::Waveform& plus, const measure::Waveform& minus,
                               const measure::Waveform& pad, const measure::Waveform& pad_stepped,
                               double step_current_a)
{
    if (!(step_current_a > 0.0))
        throw Error("the pad step current must be positive");
    for (const auto* sweep : {&plus, &minus, &pad, &pad_stepped}) {
        if (sweep->time.size() != static_cast<std::size_t>(trim_codes))
            throw Error("a trim sweep holds " + std::to_string(sweep->time.size()) +
                        " points, want 16");
        for (int code = 0; code < trim_codes; ++code)
            if (std::fabs(sweep->time[static_cast<std::size_t>(code)] - code) > 1e-6)
                throw Error("trim sweep point " + std::to_string(code) + " is not code " +
                            std::to_string(code));
    }

    std::vector<TrimRow> rows;
    for (int code = 0; code < trim_codes; ++code) {
        const auto k = static_cast<std::size_t>(code);
        TrimRow row;
        row.code = code;
        row.pad_ohm = (pad.value[k] - pad_stepped.value[k]) / step_current_a;
        row.straight_mv = 1e3 * (plus.value[k] - minus.value[k]);
        row.swapped_mv = -row.straight_mv;
        rows.push_back(row);
    }
    return rows;
}

DutyRow duty_row(int code, const measure::Waveform& clock_p, const measure::Waveform& clock_n,
                 const measure::Waveform& plus, const measure::Waveform& minus, double after_s)
{
    if (code < 0 || code >= duty_codes)
        throw Error("duty code " + std::to_string(code) + " is outside 0 to 63");
    const double end = clock_p.time.back();
    DutyRow row;
    row.code = code;
    row.duty_pct = measure::duty_percent(measure::find_edges(clock_p, clock_n), after_s, end);
    row.straight_mv = 1e3 * measure::mean_value(measure::difference(plus, minus), after_s, end);
    row.swapped_mv = -row.straight_mv;
    return row;
}

StepResponse step_response(const measure::Waveform& input_v, double step_s, double average_s,
                           double window_s, double band_mv)
{
    measure::check_waveform(input_v, "step record");
    if (!(average_s > 0.0) || !(window_s > average_s) || !(band_mv > 0.0))
        throw Error("step response needs average > 0, window > average and band > 0");
    const double begin = input_v.time.front();
    const double end = input_v.time.back();
    if (step_s - window_s < begin || step_s + 2.0 * window_s > end)
        throw Error("the record is too short around the step");

    const Integral integral(input_v);
    const auto smoothed_mv = [&](double t) {
        return 1e3 * integral.mean(t - 0.5 * average_s, t + 0.5 * average_s);
    };

    StepResponse response;
    response.initial_mv = 1e3 * integral.mean(step_s - window_s, step_s);
    response.final_mv = 1e3 * integral.mean(end - window_s, end);
    const double change = response.final_mv - response.initial_mv;
    if (std::fabs(change) <= band_mv)
        throw Error("the step moves the input by less than the band");

    const double share = 1.0 - std::exp(-1.0);
    double tau_at = NAN;
    double last_outside = step_s;
    double previous_t = step_s;
    double previous_share = 0.0;
    for (double t : input_v.time) {
        if (t < step_s - window_s + 0.5 * average_s || t > end - 0.5 * average_s)
            continue;
        const double value = smoothed_mv(t);
        if (t <= step_s) {
            if (std::fabs(value - response.initial_mv) > band_mv)
                throw Error("the input is not settled before the step");
            continue;
        }
        const double reached = (value - response.initial_mv) / change;
        if (std::isnan(tau_at) && reached >= share)
            tau_at = previous_t + (t - previous_t) * (share - previous_share) / (reached - previous_share);
        if (std::fabs(value - response.final_mv) > band_mv)
            last_outside = t;
        previous_t = t;
        previous_share = reached;
    }
    if (std::isnan(tau_at) || last_outside > end - window_s)
        throw Error("the input does not settle inside the record");

    // Settled from the first sample after the last one outside the band
    const auto next = std::upper_bound(input_v.time.begin(), input_v.time.end(), last_outside);
    response.settling.tau_ns = 1e9 * (tau_at - step_s);
    response.settling.settle_ns = 1e9 * (*next - step_s);
    return response;
}

}  // namespace model
