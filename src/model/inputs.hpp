// ==============================================================================
// inputs.hpp : block-simulation inputs of the link model
// ==============================================================================
#pragma once

#include <array>
#include <istream>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace model {

using Error = measure::Error;

// Taps in line order, -1 to +1 UI in half-UI steps
constexpr std::size_t tap_count = 5;
constexpr std::array<const char*, tap_count> tap_names = {"m1", "mh", "zero", "ph", "p1"};
constexpr std::array<int, tap_count> tap_half_ui = {-2, -1, 0, 1, 2};

// Clock pair whose DCC code moves each tap's edges (I for I and Ib, Q for Q and Qb)
enum class ClockPair { i, q };
constexpr std::array<ClockPair, tap_count> tap_clock = {ClockPair::i, ClockPair::q, ClockPair::i,
                                                        ClockPair::q, ClockPair::i};

constexpr int full_scale_magnitude = 15;
constexpr int dcc_code_count = 64;
constexpr int trim_code_count = 16;

std::size_t tap_index(const std::string& name);

// ------------------------------------------------------------------------------
// Codes
// ------------------------------------------------------------------------------

struct TapCode {
    int sign = 0;          // 1 is a negative tap
    int magnitude = 0;     // 0 to 15
};

struct Codes {
    std::array<TapCode, tap_count> taps{};
    int dcc_i = 0;
    int dcc_q = 0;
    int trim = 0;
};

void check_codes(const Codes& codes);

// 5-bit tap code as the logic drives it, MSB the sign
TapCode tap_code_from_bits(int bits);

// ------------------------------------------------------------------------------
// Pulse responses
// ------------------------------------------------------------------------------

// Far-end differential voltage of a lone one after a run of zeros. Time 0 is
// the launch edge, the first sample is the zeros level and the pulse must
// settle back to it by the last sample.
struct Pulse {
    measure::Waveform wave;
    std::string source;
};

// Fraction of the peak within which the first and last samples must lie
constexpr double pulse_settle_fraction = 0.01;

Pulse make_pulse(const measure::Waveform& wave, const std::string& source);
Pulse read_pulse(const std::string& path);

// One vector under a wrdata header, as read_pulse reads it
void write_pulse(std::ostream& output, const measure::Waveform& wave, const std::string& name);

// ------------------------------------------------------------------------------
// Edge table
// ------------------------------------------------------------------------------

// Times of the edges that start an even and an odd bit of a tap, against the
// DCC code of its clock pair, in seconds from one origin shared by every row.
struct EdgeRow {
    int dcc_code = 0;
    double even = 0.0;
    double odd = 0.0;
};

struct EdgeTable {
    std::array<std::vector<EdgeRow>, tap_count> rows;   // ascending code
};

struct TapEdges {
    double even = 0.0;
    double odd = 0.0;
};

EdgeTable parse_edge_table(std::istream& input, const std::string& source);
EdgeTable read_edge_table(const std::string& path);

// Linear between the two rows about the code; a code outside the rows fails.
TapEdges edges_at(const EdgeTable& table, std::size_t tap, int dcc_code);

// Header and row lines as parse_edge_table reads them
extern const char* const edge_table_header;
std::string edge_table_row(std::size_t tap, const EdgeRow& row);

// ------------------------------------------------------------------------------
// Termination table
// ------------------------------------------------------------------------------

struct TerminationTable {
    std::map<int, double> ohms;     // single-ended, by trim code
};

TerminationTable parse_termination_table(std::istream& input, const std::string& source);
TerminationTable read_termination_table(const std::string& path);

double termination_at(const TerminationTable& table, int trim_code);

}  // namespace model
