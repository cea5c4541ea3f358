// ==============================================================================
// test_measure.cpp : known-answer tests of the measurement routines
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "measure/edges.hpp"
#include "measure/energy.hpp"
#include "measure/eye.hpp"
#include "measure/prbs.hpp"
#include "measure/slicer.hpp"
#include "measure/wrdata.hpp"
#include "runner.hpp"
#include "synthetic.hpp"

using namespace measure;
using testing::Notch;
using testing::NrzShape;
using testing::Runner;
using testing::nrz_levels;
using testing::nrz_waveform;

namespace {

const double ui = 100e-12;

// ------------------------------------------------------------------------------
// PRBS7
// ------------------------------------------------------------------------------

void test_prbs(Runner& runner)
{
    const std::vector<int> bits = prbs7(0x7F, 254);

    std::string head;
    for (std::size_t k = 0; k < 14; ++k)
        head += static_cast<char>('0' + bits[k]);
    runner.check(head == "00000010000011", "prbs7 first bits from seed 0x7F", head);

    bool periodic = true;
    for (std::size_t k = 0; k < 127; ++k)
        periodic = periodic && bits[k] == bits[k + 127];
    runner.check(periodic, "prbs7 repeats after 127 bits");

    bool shorter = false;
    for (std::size_t shift = 1; shift < 127; ++shift) {
        bool same = true;
        for (std::size_t k = 0; k < 127 && same; ++k)
            same = bits[k] == bits[k + shift];
        shorter = shorter || same;
    }
    runner.check(!shorter, "prbs7 has no shorter period");

    const long ones = std::count(bits.begin(), bits.begin() + 127, 1);
    runner.check(ones == 64, "prbs7 holds 64 ones a period", std::to_string(ones));

    bool recurrence = true;
    for (std::size_t n = 7; n < bits.size(); ++n)
        recurrence = recurrence && bits[n] == (bits[n - 6] ^ bits[n - 7]);
    runner.check(recurrence, "prbs7 follows b[n] = b[n-6] xor b[n-7]");

    runner.fails("prbs7 rejects seed 0", [] { prbs7(0, 10); });
    runner.fails("prbs7 rejects seed 128", [] { prbs7(128, 10); });
}

// ------------------------------------------------------------------------------
// Waveforms and wrdata files
// ------------------------------------------------------------------------------

void test_waveform(Runner& runner)
{
    const Waveform wave{{0.0, 1.0, 3.0}, {0.0, 2.0, -2.0}};
    runner.near(value_at(wave, 0.5), 1.0, 1e-12, "interpolation on the first segment");
    runner.near(value_at(wave, 2.0), 0.0, 1e-12, "interpolation on an uneven segment");
    runner.fails("value before the waveform", [&] { value_at(wave, -0.1); });
    runner.fails("value after the waveform", [&] { value_at(wave, 3.1); });

    runner.fails("time that decreases", [] { check_waveform({{0, 2, 1}, {0, 0, 0}}, "w"); });
    runner.fails("unequal time and value counts", [] { check_waveform({{0, 1}, {0}}, "w"); });
    runner.fails("single point", [] { check_waveform({{0}, {0}}, "w"); });
    runner.fails("not a number", [] { check_waveform({{0, 1}, {0, std::nan("")}}, "w"); });

    const Waveform p{{0.0, 1.0, 2.0}, {0.0, 1.0, 2.0}};
    const Waveform n{{0.0, 2.0}, {1.0, 1.0}};
    runner.near(value_at(difference(p, n), 1.5), 0.5, 1e-12, "difference on unequal grids");
    runner.near(value_at(difference(n, p), 1.5), -0.5, 1e-12, "difference keeps its sign");
}

void test_wrdata(Runner& runner, const std::string& cases)
{
    runner.run("pairs file with header", [&] {
        const auto table = read_wrdata(cases + "/pairs_header.txt", Layout::automatic, {});
        runner.check(table.names == std::vector<std::string>{"v(outp)", "v(outn)"},
                     "pairs header names");
        runner.near(table.find("v(outn)").value[2], 1.1, 1e-12, "pairs value of the second vector");
        runner.near(table.find("v(outp)").time[3], 3e-12, 1e-24, "pairs time column");
    });
    runner.run("single-scale file with header", [&] {
        const auto table = read_wrdata(cases + "/single_header.txt", Layout::automatic, {});
        runner.check(table.names.size() == 3 && table.names[2] == "i(vvcc)",
                     "single-scale header names");
        runner.near(table.find("i(vvcc)").value[1], -0.02, 1e-12, "single-scale third vector");
    });
    runner.run("pairs file named by the caller", [&] {
        const auto table =
            read_wrdata(cases + "/pairs_bare.txt", Layout::automatic, {"a", "b", "c"});
        runner.near(table.find("c").value[0], -0.1, 1e-12, "caller names follow column order");
    });
    runner.run("single-scale file named by the caller", [&] {
        const auto table =
            read_wrdata(cases + "/pairs_bare.txt", Layout::single_scale, {"a", "b", "c", "d", "e"});
        runner.near(table.find("b").value[0], 0.0, 1e-12, "single-scale reading of a bare file");
    });

    runner.run("subnormal values as ngspice prints them", [&] {
        const auto table = read_wrdata(cases + "/subnormal.txt", Layout::automatic, {});
        runner.near(table.find("v(outp)").value[0], 0.0, 1e-300, "subnormal read as a tiny value");
        runner.near(table.find("v(outn)").value[1], 0.0, 1e-300, "negative subnormal read");
        runner.near(table.find("v(outp)").value[2], 0.4, 1e-12, "values after a subnormal");
    });

    runner.fails("bare file without names", [&] {
        read_wrdata(cases + "/pairs_bare.txt", Layout::automatic, {});
    });
    runner.fails("name count differs from vectors", [&] {
        read_wrdata(cases + "/pairs_header.txt", Layout::automatic, {"only"});
    });
    runner.fails("layout differs from header", [&] {
        read_wrdata(cases + "/pairs_header.txt", Layout::single_scale, {});
    });
    runner.fails("repeated vector name", [&] {
        read_wrdata(cases + "/pairs_bare.txt", Layout::automatic, {"a", "b", "a"});
    });
    for (const char* name : {"garbled_line.txt", "missing_column.txt", "unequal_scale.txt",
                             "decreasing_time.txt", "empty.txt", "header_only.txt",
                             "not_a_number.txt", "overflow.txt", "no_such_file.txt"})
        runner.fails(std::string("wrdata case ") + name, [&] {
            read_wrdata(cases + "/" + name, Layout::automatic, {});
        });
    runner.fails("unknown vector name", [&] {
        read_wrdata(cases + "/pairs_header.txt", Layout::automatic, {}).find("v(out)");
    });
}

// ------------------------------------------------------------------------------
// Edges and clock fit
// ------------------------------------------------------------------------------

void test_edges(Runner& runner)
{
    const Waveform wave{{0.0, 1e-9, 1.25e-9, 3e-9, 4e-9, 6e-9, 6.1e-9},
                        {-1.0, -1.0, 3.0, 3.0, -1.0, -1.0, 0.5}};

    const Edges at_zero = find_edges(wave, 0.0);
    runner.check(at_zero.rising.size() == 2 && at_zero.falling.size() == 1,
                 "edge counts at 0 V, rising and falling apart");
    if (at_zero.rising.size() == 2 && at_zero.falling.size() == 1) {
        runner.near(at_zero.rising[0], 1.0625e-9, 1e-18, "first rising edge");
        runner.near(at_zero.rising[1], 6e-9 + 0.1e-9 / 1.5, 1e-18, "second rising edge");
        runner.near(at_zero.falling[0], 3.75e-9, 1e-18, "falling edge");
    }

    const Edges at_one = find_edges(wave, 1.0);
    runner.check(at_one.rising.size() == 1 && at_one.falling.size() == 1,
                 "edge counts at 1 V threshold");
    if (at_one.rising.size() == 1 && at_one.falling.size() == 1) {
        runner.near(at_one.rising[0], 1.125e-9, 1e-18, "rising edge at 1 V");
        runner.near(at_one.falling[0], 3.5e-9, 1e-18, "falling edge at 1 V");
    }

    const Waveform reference{{0.0, 6.1e-9}, {1.0, 1.0}};
    const Edges differential = find_edges(wave, reference);
    runner.check(differential.rising.size() == 1 && differential.falling.size() == 1 &&
                     std::fabs(differential.rising[0] - 1.125e-9) < 1e-18 &&
                     std::fabs(differential.falling[0] - 3.5e-9) < 1e-18,
                 "differential edges of p minus n");
    const Edges swapped = find_edges(reference, wave);
    runner.check(swapped.rising.size() == 1 && swapped.falling.size() == 1 &&
                     std::fabs(swapped.rising[0] - 3.5e-9) < 1e-18 &&
                     std::fabs(swapped.falling[0] - 1.125e-9) < 1e-18,
                 "swapped pair swaps rising and falling");

    const Waveform glitch{{0, 1, 2, 3, 4}, {-1.0, 0.05, -0.05, 1.0, 1.0}};
    const Edges plain = find_edges(glitch, 0.0);
    runner.check(plain.rising.size() == 2 && plain.falling.size() == 1,
                 "glitch gives three edges without hysteresis");
    const Edges filtered = find_edges(glitch, 0.0, 0.2);
    runner.check(filtered.rising.size() == 1 && filtered.falling.empty() &&
                     std::fabs(filtered.rising[0] - 2.0 - 0.05 / 1.05) < 1e-12,
                 "hysteresis keeps one edge at the last crossing");

    const Waveform touching{{0, 1, 2, 3}, {-1.0, 0.0, -1.0, 1.0}};
    const Edges touched = find_edges(touching, 0.0);
    runner.check(touched.rising.size() == 1 && touched.falling.empty() &&
                     std::fabs(touched.rising[0] - 2.5) < 1e-12,
                 "sample that touches the threshold is no edge");

    runner.fails("negative hysteresis", [&] { find_edges(wave, 0.0, -0.1); });

    // ---- clock fit ----
    auto edges_at = [](std::vector<double> offsets) {
        Edges edges;
        for (std::size_t k = 0; k < offsets.size(); ++k)
            edges.rising.push_back((static_cast<double>(k) * 3.0 + offsets[k]) * ui + 1e-9);
        return edges;
    };
    const ClockFit centred = fit_clock(edges_at({0.25, 0.3, 0.35}), ui, 1e-9);
    runner.near(centred.phase_ui, 0.3, 1e-9, "clock phase of symmetric edges");
    runner.near(centred.early_ui, -0.05, 1e-9, "earliest edge of symmetric edges");
    runner.near(centred.late_ui, 0.05, 1e-9, "latest edge of symmetric edges");

    const ClockFit early_first = fit_clock(edges_at({0.15, 0.3, 0.3, 0.3, 0.4}), ui, 1e-9);
    const ClockFit early_last = fit_clock(edges_at({0.4, 0.3, 0.3, 0.3, 0.15}), ui, 1e-9);
    runner.near(early_first.late_ui - early_first.early_ui, 0.25, 1e-9, "edge spread, early edge first");
    runner.near(early_last.late_ui - early_last.early_ui, 0.25, 1e-9, "edge spread, early edge last");
    runner.check(early_first.early_ui < -0.1 && early_last.early_ui < -0.1,
                 "early outlier is early in both orders");

    const ClockFit wrapped = fit_clock(edges_at({0.95, 0.05, 0.95, 0.05}), ui, 1e-9);
    runner.check(std::min(wrapped.phase_ui, 1.0 - wrapped.phase_ui) < 1e-9,
                 "clock phase wraps over the UI boundary");
    runner.near(wrapped.late_ui - wrapped.early_ui, 0.1, 1e-9, "edge spread across the boundary");

    runner.fails("clock fit without edges", [] { fit_clock(Edges{}, ui, 0.0); });
    runner.fails("clock fit of evenly spread edges",
                 [&] { fit_clock(edges_at({0.0, 0.25, 0.5, 0.75}), ui, 1e-9); });
}

// ------------------------------------------------------------------------------
// Slicing and comparison
// ------------------------------------------------------------------------------

Waveform lane(const std::vector<int>& bits, NrzShape shape, double rise_ui = 0.4, double t0 = 0.0)
{
    return nrz_waveform(nrz_levels(bits, shape), t0, ui, rise_ui, 0.07);
}

SliceOptions slice_options(std::size_t startup)
{
    SliceOptions options;
    options.ui = ui;
    options.startup_bits = startup;
    return options;
}

void test_slicer(Runner& runner)
{
    const std::vector<int> sent = prbs7(0x7F, 300);
    const SliceOptions options = slice_options(40);
    NrzShape shape;
    shape.latency = 13;
    shape.offset = 0.05;

    runner.run("clean NRZ with offset", [&] {
        const SliceResult result = compare_bits(lane(sent, shape), sent, options);
        runner.check(result.latency_ui == 13, "latency of clean NRZ",
                     std::to_string(result.latency_ui));
        runner.check(result.bit_errors == 0, "no errors on clean NRZ",
                     std::to_string(result.bit_errors));
        runner.check(result.bits_compared == 260 && result.first_bit == 40,
                     "every bit after start-up compared", std::to_string(result.bits_compared));
    });

    for (int latency : {0, 64})
        runner.run("latency at window end " + std::to_string(latency), [&] {
            NrzShape edge = shape;
            edge.latency = latency;
            const SliceResult result = compare_bits(lane(sent, edge), sent, options);
            runner.check(result.latency_ui == latency && result.bit_errors == 0,
                         "alignment found at latency " + std::to_string(latency));
        });

    runner.fails("latency outside the window", [&] {
        NrzShape late = shape;
        late.latency = 65;
        compare_bits(lane(sent, late), sent, options);
    });
    runner.fails("inverted polarity", [&] {
        NrzShape inverted = shape;
        inverted.amplitude = -0.2;
        compare_bits(lane(sent, inverted), sent, options);
    });
    runner.fails("offset larger than the swing", [&] {
        NrzShape shifted = shape;
        shifted.offset = 0.25;
        compare_bits(lane(sent, shifted), sent, options);
    });
    runner.run("offset matched by the threshold", [&] {
        NrzShape shifted = shape;
        shifted.offset = 0.15;
        SliceOptions moved = options;
        moved.threshold = 0.15;
        runner.check(compare_bits(lane(sent, shifted), sent, moved).bit_errors == 0,
                     "threshold at the offset slices cleanly");
    });
    runner.fails("threshold above the swing", [&] {
        SliceOptions high = options;
        high.threshold = 0.3;
        compare_bits(lane(sent, shape), sent, high);
    });

    // ---- counted errors ----
    auto with_flips = [&](std::vector<std::size_t> positions) {
        std::vector<int> line = sent;
        for (std::size_t i : positions)
            line[i] ^= 1;
        return compare_bits(lane(line, shape), sent, options);
    };
    runner.run("errors at first and last compared bits", [&] {
        const SliceResult result = with_flips({40, 299});
        runner.check(result.bit_errors == 2 && result.latency_ui == 13,
                     "two flipped bits give two errors", std::to_string(result.bit_errors));
    });
    runner.run("error in the last start-up bit", [&] {
        const SliceResult result = with_flips({39});
        runner.check(result.bit_errors == 0, "start-up bit is not compared",
                     std::to_string(result.bit_errors));
    });
    runner.run("error in the middle", [&] {
        const SliceResult result = with_flips({150, 151, 200});
        runner.check(result.bit_errors == 3, "three flipped bits give three errors",
                     std::to_string(result.bit_errors));
    });

    // ---- bits asked ----
    runner.run("fewer bits asked than available", [&] {
        SliceOptions asked = options;
        asked.bits = 100;
        const SliceResult result = compare_bits(lane(sent, shape), sent, asked);
        runner.check(result.bits_compared == 100, "exactly the bits asked are compared");
    });
    runner.run("all available bits asked", [&] {
        SliceOptions asked = options;
        asked.bits = 260;
        runner.check(compare_bits(lane(sent, shape), sent, asked).bits_compared == 260,
                     "260 bits available and compared");
    });
    runner.fails("one bit more than available", [&] {
        SliceOptions asked = options;
        asked.bits = 261;
        compare_bits(lane(sent, shape), sent, asked);
    });
    runner.fails("waveform cut short", [&] {
        Waveform cut = lane(sent, shape);
        const std::size_t keep = cut.time.size() / 4;
        cut.time.resize(keep);
        cut.value.resize(keep);
        SliceOptions asked = options;
        asked.bits = 254;
        compare_bits(cut, sent, asked);
    });

    // ---- bad input ----
    const Waveform clean = lane(sent, shape);
    runner.fails("start-up covers every bit", [&] {
        compare_bits(clean, sent, slice_options(300));
    });
    runner.fails("empty sent list", [&] { compare_bits(clean, {}, options); });
    runner.fails("sent value other than 0 or 1", [&] {
        std::vector<int> bad = sent;
        bad[7] = 2;
        compare_bits(clean, bad, options);
    });
    runner.fails("zero UI", [&] {
        SliceOptions bad = options;
        bad.ui = 0.0;
        compare_bits(clean, sent, bad);
    });
    runner.fails("periodic pattern gives no single alignment", [&] {
        std::vector<int> alternating(300);
        for (std::size_t k = 0; k < alternating.size(); ++k)
            alternating[k] = static_cast<int>(k % 2);
        compare_bits(lane(alternating, shape), alternating, options);
    });

    runner.run("slice returns the line bits", [&] {
        const std::vector<int> line = slice(clean, ui, 0.0, 0.5, 0.0);
        bool same = line.size() >= 313;
        for (std::size_t i = 0; same && i < sent.size(); ++i)
            same = line[i + 13] == sent[i];
        runner.check(same, "sliced bits equal the sent bits at the latency");
    });

}

// ------------------------------------------------------------------------------
// Eye
// ------------------------------------------------------------------------------

// Phase of one data crossing against the UI boundaries, and the boundary it
// belongs to, in UI from the first boundary
struct Crossing {
    double boundary;
    double phase;
};

// Crossings of the NRZ of lane(): rising ones shift UI before their boundary
// and falling ones shift after it
std::vector<Crossing> boundary_crossings(const std::vector<double>& levels, double shift)
{
    std::vector<Crossing> crossings;
    for (std::size_t k = 1; k < levels.size(); ++k) {
        if (levels[k - 1] < 0.0 && levels[k] > 0.0)
            crossings.push_back({static_cast<double>(k), -shift});
        if (levels[k - 1] > 0.0 && levels[k] < 0.0)
            crossings.push_back({static_cast<double>(k), shift});
    }
    return crossings;
}

// Circular mean of the crossings at or after begin_ui, against the boundaries
double crossing_mean(const std::vector<Crossing>& crossings, double begin_ui)
{
    const double pi = 3.14159265358979323846;
    double sum_cos = 0.0;
    double sum_sin = 0.0;
    for (const Crossing& crossing : crossings)
        if (crossing.boundary + crossing.phase >= begin_ui) {
            sum_cos += std::cos(2.0 * pi * crossing.phase);
            sum_sin += std::sin(2.0 * pi * crossing.phase);
        }
    return std::atan2(sum_sin, sum_cos) / (2.0 * pi);
}

std::size_t next_bit(const std::vector<int>& sent, std::size_t from, int value)
{
    while (sent[from] != value)
        ++from;
    return from;
}

void test_eye(Runner& runner)
{
    const std::vector<int> sent = prbs7(0x7F, 300);
    const SliceOptions options = slice_options(40);

    // ---- open eye at its fitted centre ----
    // A zero notched above 0 V over 0.15 to 0.25 UI and a one notched below
    // it over 0.825 to 0.875 UI leave the region 0.25 to 0.825 UI open. Their
    // crossings pull the recovered clock by a known amount.
    NrzShape square;
    square.latency = 13;
    const std::size_t notched_zero = next_bit(sent, 120, 0);
    const std::size_t notched_one = next_bit(sent, 150, 1);
    const std::vector<Notch> narrowing{{notched_zero + 13, 0.2, 0.1, 0.2},
                                       {notched_one + 13, 0.85, 0.05, -0.2}};
    std::vector<Crossing> narrowed = boundary_crossings(nrz_levels(sent, square), 0.0);
    for (double phase : {0.15, 0.25})
        narrowed.push_back({static_cast<double>(notched_zero + 13), phase});
    for (double phase : {0.825, 0.875})
        narrowed.push_back({static_cast<double>(notched_one + 13), phase - 1.0});

    for (double t0_ui : {0.3, 0.7}) {
        const std::string name = "open eye, boundaries at " + std::to_string(t0_ui).substr(0, 3) + " UI";
        runner.run(name, [&] {
            const Waveform wave = nrz_waveform(nrz_levels(sent, square), t0_ui * ui, ui, 0.2,
                                               0.07, narrowing);
            const Eye eye = measure_eye(wave, sent, options);
            const double pull = crossing_mean(narrowed, 40.0 - t0_ui);
            const double slicer = t0_ui + 0.5 + pull - std::floor(t0_ui + 0.5 + pull);
            runner.near(eye.clock_phase_ui, t0_ui + pull, 1e-9, name + ": mean crossing");
            runner.near(eye.phase_ui, slicer, 1e-9, name + ": slicer half a UI after it");
            runner.check(eye.open && eye.count.bit_errors == 0, name + ": open, no errors");
            runner.check(eye.count.bits_compared == 260 && eye.bits == 260,
                         name + ": every bit after start-up");
            runner.near(eye.height * 1e3, 400.0, 1e-6, name + ": height 2 x amplitude");
            runner.near(eye.height_margin * 1e3, 200.0, 1e-6, name + ": height margin");
            runner.near(eye.width_ui, 0.575, 1e-6, name + ": width between the notches");
            runner.near(eye.early_ui, 0.25 + pull, 1e-6, name + ": early margin");
            runner.near(eye.late_ui, 0.325 - pull, 1e-6, name + ": late margin");
            runner.check(eye.latency_ui == (t0_ui < 0.5 ? 13 : 14), name + ": latency",
                         std::to_string(eye.latency_ui));
            SliceOptions at_phase = options;
            at_phase.phase = eye.phase_ui;
            runner.check(compare_bits(wave, sent, at_phase).latency_ui == eye.latency_ui,
                         name + ": latency agrees with the slicer");
        });
    }

    // ---- narrow eye off the recovered centre ----
    // Three ones and two zeros notched across 0.4 to 0.7 UI leave the eye open
    // from 0 to 0.4 UI only, so the slicer, near 0.5 UI, must see five errors.
    runner.run("narrow eye off the recovered centre", [&] {
        std::vector<Notch> notches;
        std::vector<Crossing> crossings = boundary_crossings(nrz_levels(sent, square), 0.0);
        std::size_t bit = 100;
        for (int value : {1, 0, 1, 0, 1}) {
            bit = next_bit(sent, bit + 1, value);
            notches.push_back({bit + 13, 0.55, 0.3, value ? -0.2 : 0.2});
            for (double phase : {0.4, 0.7})
                crossings.push_back({static_cast<double>(bit + 13), phase});
        }
        const Waveform wave =
            nrz_waveform(nrz_levels(sent, square), 0.3 * ui, ui, 0.2, 0.07, notches);
        const Eye eye = measure_eye(wave, sent, options);
        const double x = 0.5 + crossing_mean(crossings, 40.0 - 0.3);
        const double notch_level = -0.2 + 0.4 * (0.55 - x) / 0.3;
        runner.near(eye.phase_ui, 0.3 + x, 1e-9, "slicer half a UI after the mean crossing");
        runner.check(eye.count.bit_errors == 5, "five notched bits are errors",
                     std::to_string(eye.count.bit_errors));
        runner.check(!eye.open && eye.width_ui == 0.0, "closed at the slicer, so no width",
                     std::to_string(eye.width_ui));
        runner.near(eye.height * 1e3, 2e3 * notch_level, 1e-6, "negative height at the slicer");
        runner.near(eye.height_margin * 1e3, 1e3 * notch_level, 1e-6, "negative height margin");
        runner.near(eye.early_ui, x, 1e-6, "early margin to the start of the open region");
        runner.near(eye.late_ui, 0.4 - x, 1e-6, "late margin negative, past its end");
    });

    runner.run("eye with offset and slow edges", [&] {
        NrzShape shape;
        shape.latency = 13;
        shape.offset = 0.1;
        const Eye eye = measure_eye(lane(sent, shape, 0.5), sent, options);
        const double x = 0.5 + crossing_mean(boundary_crossings(nrz_levels(sent, shape), 0.125), 40.0);
        runner.near(eye.phase_ui, x, 1e-9, "unequal edge counts move the slicer");
        runner.near(eye.height * 1e3, 400.0, 1e-6, "eye height 2 x amplitude");
        runner.near(eye.width_ui, 0.75, 1e-6, "eye width 1 - rise x offset / amplitude");
        runner.near(eye.early_ui, x - 0.125, 1e-6, "early margin from the rising crossings");
        runner.near(eye.late_ui, 0.875 - x, 1e-6, "late margin to the falling crossings");
        runner.check(eye.first_bit == 40 && eye.bits == 260, "eye covers every compared bit");
    });

    runner.run("eye with post-cursor ISI", [&] {
        NrzShape shape;
        shape.latency = 13;
        shape.amplitude = 0.15;
        shape.post_cursor = 0.05;
        const Eye eye = measure_eye(lane(sent, shape, 0.6), sent, options);
        runner.near(eye.height * 1e3, 200.0, 1e-6, "ISI eye height 2 x (main - post)");
        runner.near(eye.width_ui, 0.9, 1e-6, "ISI eye width");
    });

    runner.run("eye with negative post-cursor", [&] {
        NrzShape shape;
        shape.latency = 13;
        shape.amplitude = 0.15;
        shape.post_cursor = -0.05;
        const Eye eye = measure_eye(lane(sent, shape, 0.6), sent, options);
        runner.near(eye.height * 1e3, 200.0, 1e-6, "ISI of either sign closes the eye alike");
    });

    // ---- worst bit at either end ----
    auto first_and_last = [&](int value) {
        std::size_t first = 40;
        while (sent[first] != value)
            ++first;
        std::size_t last = sent.size() - 1;
        while (sent[last] != value)
            --last;
        return std::vector<std::size_t>{first, last};
    };
    NrzShape base;
    base.latency = 13;
    base.offset = 0.02;
    for (int value : {1, 0}) {
        const double level = value ? 0.05 + base.offset : -0.08 + base.offset;
        const double want = value ? 250.0 : 280.0;
        for (std::size_t position : first_and_last(value)) {
            const std::string name = std::string(value ? "weak one" : "weak zero") + " at bit " +
                                     std::to_string(position);
            runner.run(name, [&] {
                std::vector<double> levels = nrz_levels(sent, base);
                levels[position + 13] = level;
                const Eye eye = measure_eye(nrz_waveform(levels, 0.0, ui, 0.4, 0.07), sent, options);
                runner.near(eye.height * 1e3, want, 1e-6, name + " sets the height");
            });
        }
    }
    runner.run("weak one inside start-up", [&] {
        std::vector<double> levels = nrz_levels(sent, base);
        std::size_t position = 39;
        while (sent[position] != 1)
            --position;
        levels[position + 13] = 0.07;
        const Eye eye = measure_eye(nrz_waveform(levels, 0.0, ui, 0.4, 0.07), sent, options);
        runner.near(eye.height * 1e3, 400.0, 1e-6, "start-up bits stay out of the eye");
    });

    runner.run("eye closed by one bit", [&] {
        NrzShape shape;
        shape.latency = 13;
        std::vector<double> levels = nrz_levels(sent, shape);
        // an isolated one, so no ramp of its own can lift it above 0 V
        std::size_t position = 100;
        while (!(sent[position - 1] == 0 && sent[position] == 1 && sent[position + 1] == 0))
            ++position;
        levels[position + 13] = -0.05;
        const Waveform wave = nrz_waveform(levels, 0.0, ui, 0.4, 0.07);
        const Eye eye = measure_eye(wave, sent, options);
        runner.near(eye.phase_ui, 0.5, 1e-9, "every crossing on a boundary");
        runner.check(!eye.open && eye.width_ui == 0.0, "closed eye has no width",
                     std::to_string(eye.width_ui));
        runner.near(eye.height * 1e3, 150.0, 1e-6, "closed eye keeps its inner opening");
        runner.near(eye.height_margin * 1e3, -50.0, 1e-6, "the one below 0 V sets the margin");
        runner.check(eye.early_ui == no_open_region_ui && eye.late_ui == no_open_region_ui,
                     "no open phase in the UI");
        runner.check(eye.count.bit_errors == 1, "closing bit is an error",
                     std::to_string(eye.count.bit_errors));
    });

    // ---- folded traces ----
    NrzShape shape;
    shape.latency = 13;
    shape.offset = 0.1;
    const Waveform wave = lane(sent, shape, 0.5);
    runner.run("folded traces", [&] {
        const Eye eye = measure_eye(wave, sent, options);
        std::ostringstream text;
        write_eye_csv(text, wave, sent, eye, options);
        std::istringstream lines(text.str());
        std::string line;
        std::getline(lines, line);
        runner.check(line == "bit,sent,offset_ui,value_v", "eye CSV header", line);

        std::set<long> bits;
        bool inside = true;
        bool signs = true;
        while (std::getline(lines, line)) {
            std::istringstream row(line);
            long bit = 0;
            int level = 0;
            double offset = 0.0;
            double value = 0.0;
            char comma = 0;
            row >> bit >> comma >> level >> comma >> offset >> comma >> value;
            bits.insert(bit);
            inside = inside && offset >= -1.0 - 1e-9 && offset <= 1.0 + 1e-9;
            if (std::fabs(offset) < 0.2)
                signs = signs && (level == 1) == (value > 0.0);
        }
        runner.check(bits.size() == eye.bits, "one trace per compared bit");
        runner.check(inside, "traces span -1 to +1 UI");
        runner.check(signs, "trace centres agree with the sent bits");
    });

    // ---- bad input ----
    runner.fails("flat signal has no eye", [&] {
        const Waveform flat{{0.0, 40e-9}, {0.1, 0.1}};
        measure_eye(flat, sent, options);
    });
    runner.fails("scan step out of range", [&] {
        EyeOptions coarse;
        coarse.step_ui = 0.5;
        measure_eye(wave, sent, options, coarse);
    });
    runner.fails("sent bit other than 0 or 1", [&] {
        std::vector<int> bad = sent;
        bad[200] = -1;
        measure_eye(wave, bad, options);
    });
    runner.fails("empty waveform", [&] { measure_eye(Waveform{}, sent, options); });
    runner.fails("waveform that ends inside the start-up", [&] {
        Waveform cut = wave;
        const std::size_t keep = cut.time.size() / 10;
        cut.time.resize(keep);
        cut.value.resize(keep);
        measure_eye(cut, sent, options);
    });
    runner.fails("inverted signal gives no alignment", [&] {
        Waveform inverted = wave;
        for (double& v : inverted.value)
            v = -v;
        measure_eye(inverted, sent, options);
    });
}

// ------------------------------------------------------------------------------
// Energy
// ------------------------------------------------------------------------------

void test_energy(Runner& runner)
{
    const Waveform vcc_current{{0.0, 20e-9}, {-0.115, -0.115}};
    const Waveform vdd_current{{0.0, 5e-9, 20e-9}, {-0.015, -0.015, -0.015}};

    runner.near(energy_per_bit({make_rail({{0.0, 20e-9}, {-0.02, -0.02}}, 2.5)}, 0.0, 100, ui) * 1e12,
                5.0, 1e-9, "20 mA from 2.5 V is 5 pJ a bit");
    runner.near(energy_per_bit({make_rail({{0.0, 20e-9}, {0.02, 0.02}}, 2.5)}, 0.0, 100, ui) * 1e12,
                -5.0, 1e-9, "current into the source counts as negative energy");
    runner.near(energy_per_bit({make_rail(vcc_current, 2.5), make_rail(vdd_current, 1.2)}, 1e-9,
                               150, ui) * 1e12,
                30.55, 1e-9, "two rails add");

    // square wave, steps stored as repeated time points
    Waveform square;
    for (int k = 0; k < 20; ++k) {
        const double level = k % 2 == 0 ? -0.01 : -0.03;
        square.time.push_back(k * ui);
        square.value.push_back(level);
        square.time.push_back((k + 1) * ui);
        square.value.push_back(level);
    }
    runner.near(energy_per_bit({make_rail(square, 2.5)}, 0.0, 3, ui) * 1e12, 2.5 * 50.0 / 3.0 * 0.1,
                1e-9, "three bits of a square wave");
    runner.near(energy_per_bit({make_rail(square, 2.5)}, ui, 3, ui) * 1e12, 2.5 * 70.0 / 3.0 * 0.1,
                1e-9, "three bits of a square wave, one UI later");

    const Rail ramp{{{0.0, ui}, {-0.01, -0.03}}, {{0.0, ui}, {2.4, 2.6}}};
    runner.near(energy_per_bit({ramp}, 0.0, 1, ui) * 1e12, 0.0503333333333 * 100.0, 1e-9,
                "product of voltage and current ramps");

    const Waveform stop{{0.0, 40.4e-9}, {-0.02, -0.02}};
    runner.run("window ending on the stop time", [&] {
        runner.near(energy_per_bit({make_rail(stop, 2.5)}, 0.0, 404, ui) * 1e12, 5.0, 1e-9,
                    "404 bits up to the stop time");
    });

    runner.fails("window past the data", [&] {
        energy_per_bit({make_rail(vcc_current, 2.5)}, 0.0, 201, ui);
    });
    runner.fails("window before the data", [&] {
        energy_per_bit({make_rail(vcc_current, 2.5)}, -1e-9, 10, ui);
    });
    runner.fails("no whole bit", [&] { energy_per_bit({make_rail(vcc_current, 2.5)}, 0.0, 0, ui); });
    runner.fails("no rails", [] { energy_per_bit({}, 0.0, 10, ui); });
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::printf("usage: test_measure CASES_DIR\n0 passed, 1 failed\n");
        return 1;
    }
    Runner runner;
    test_prbs(runner);
    test_waveform(runner);
    test_wrdata(runner, argv[1]);
    test_edges(runner);
    test_slicer(runner);
    test_eye(runner);
    test_energy(runner);
    return runner.finish();
}
