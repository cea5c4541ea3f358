// ==============================================================================
// harness.hpp : Verilated tx_logic closed around the table plant
// ==============================================================================
#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "Vtx_logic.h"
#include "model/plant.hpp"
#include "verilated.h"

namespace logic {

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

constexpr double clock_period_ns = 3.2;     // 312.5 MHz
constexpr double word_period_ns  = 6.4;
constexpr int    reset_cycles    = 8;
constexpr int    step_running    = 5;

enum Address : unsigned {
    address_control      = 0x0,
    address_status       = 0x1,
    address_term         = 0x2,
    address_dcc          = 0x3,
    address_tap_first    = 0x4,
    address_offset       = 0x9,
    address_compare      = 0xA,
    address_term_halves  = 0xB,
    address_dcc_i_halves = 0xC,
    address_dcc_q_halves = 0xD,
};

const char* const tap_names[5] = {"m1", "mh", "zero", "ph", "p1"};
const char* const preset_names[4] = {"none", "centre_first", "centre_and_edge", "edge_first"};

// Sign and magnitude to a signed code
inline int signed_tap(std::uint32_t taps, int tap)
{
    const unsigned code = (taps >> (5 * tap)) & 0x1F;
    const int magnitude = static_cast<int>(code & 0xF);
    return (code & 0x10) ? -magnitude : magnitude;
}

// ------------------------------------------------------------------------------
// Results of a bring-up
// ------------------------------------------------------------------------------

struct Halves {
    int straight = 0;
    int swapped = 0;
};

struct Bringup {
    bool finished = false;          // sequencer reached its running step
    bool ready = false;
    bool term_timeout = false;
    bool dcc_timeout = false;
    long bringup_words = -1;        // reset release to ready, -1 if never
    long words = 0;
    int term_code = 0;
    int dcc_code_i = 0;
    int dcc_code_q = 0;
    std::uint32_t tap_code = 0;
    Halves term;
    Halves dcc_i;
    Halves dcc_q;

    int code(model::Loop loop) const
    {
        return loop == model::Loop::term ? term_code
             : loop == model::Loop::dcc_i ? dcc_code_i : dcc_code_q;
    }

    const Halves& halves(model::Loop loop) const
    {
        return loop == model::Loop::term ? term : loop == model::Loop::dcc_i ? dcc_i : dcc_q;
    }
};

// ------------------------------------------------------------------------------
// Harness
// ------------------------------------------------------------------------------

class Harness {
public:
    explicit Harness(model::Plant plant)
        : context_(std::make_unique<VerilatedContext>()),
          top_(std::make_unique<Vtx_logic>(context_.get())),
          plant_(std::move(plant))
    {
        top_->rst_n = 0;
        top_->clk = 0;
        top_->tx_data = 0;
        top_->reg_addr = address_status;
        top_->reg_wdata = 0;
        top_->reg_we = 0;
        top_->term_cmp = 0;
        top_->dcc_cmp_i = 0;
        top_->dcc_cmp_q = 0;
        top_->eval();
    }

    ~Harness() { top_->final(); }

    Harness(const Harness&) = delete;
    Harness& operator=(const Harness&) = delete;

    Vtx_logic& top() { return *top_; }
    const Vtx_logic& top() const { return *top_; }
    const model::Plant& plant() const { return plant_; }
    long words() const { return words_; }
    long cycles() const { return cycles_; }

    // One clk period: readings in, rising edge, then the plant settles for
    // one period at the new controls.
    void cycle()
    {
        top_->term_cmp = readings_.term_cmp;
        top_->dcc_cmp_i = readings_.dcc_cmp_i;
        top_->dcc_cmp_q = readings_.dcc_cmp_q;
        top_->clk = 0;
        top_->eval();
        top_->clk = 1;
        top_->eval();
        ++cycles_;

        if (top_->word_clk && !last_word_clk_) {
            ++words_;
            if (host_)
                top_->tx_data = host_(words_);
        }
        last_word_clk_ = top_->word_clk;
        if (recording_)
            stream_.push_back(top_->ser_data);

        model::PlantControls controls;
        controls.term_code = top_->term_code;
        controls.dcc_code_i = top_->dcc_code_i;
        controls.dcc_code_q = top_->dcc_code_q;
        controls.strobe = top_->cmp_strobe;
        controls.swap = top_->cmp_swap;
        readings_ = plant_.step(controls);

        if (observer_)
            observer_(*this);
    }

    // Reset asserted for some cycles, then released; words count from here
    void reset(int cycles = reset_cycles)
    {
        top_->rst_n = 0;
        top_->eval();
        for (int k = 0; k < cycles; ++k)
            cycle();
        top_->rst_n = 1;
        words_ = 0;
    }

    void write(unsigned address, unsigned value)
    {
        top_->reg_addr = address;
        top_->reg_wdata = value;
        top_->reg_we = 1;
        cycle();
        top_->reg_we = 0;
        top_->reg_addr = address_status;
    }

    unsigned read(unsigned address)
    {
        top_->reg_addr = address;
        cycle();
        const unsigned value = top_->reg_rdata;
        top_->reg_addr = address_status;
        return value;
    }

    // Step field of STATUS, read back every cycle while the address rests there
    int step() const { return static_cast<int>((top_->reg_rdata >> 3) & 7); }

    // From reset release until the sequencer runs, or the limit in word clocks
    Bringup bring_up(long run_limit)
    {
        Bringup result;
        top_->reg_addr = address_status;
        while (words_ < run_limit) {
            cycle();
            if (top_->ready && result.bringup_words < 0)
                result.bringup_words = words_;
            if (step() == step_running) {
                result.finished = true;
                break;
            }
        }

        // ready rises two cycles after the step, with the first data word
        for (int k = 0; k < 4; ++k) {
            cycle();
            if (top_->ready && result.bringup_words < 0)
                result.bringup_words = words_;
        }

        result.words = words_;
        result.ready = top_->ready;
        result.term_timeout = top_->term_timeout;
        result.dcc_timeout = top_->dcc_timeout;
        result.term_code = top_->term_code;
        result.dcc_code_i = top_->dcc_code_i;
        result.dcc_code_q = top_->dcc_code_q;
        result.tap_code = top_->tap_code;
        result.term = halves(address_term_halves, 4);
        result.dcc_i = halves(address_dcc_i_halves, 8);
        result.dcc_q = halves(address_dcc_q_halves, 8);
        return result;
    }

    Halves halves(unsigned address, int shift)
    {
        const unsigned value = read(address);
        const unsigned mask = shift == 4 ? 0xF : 0x3F;
        return {static_cast<int>(value & mask), static_cast<int>((value >> shift) & mask)};
    }

    // Each tap's signed code after loading a preset through CONTROL
    std::vector<int> preset_taps(int preset)
    {
        write(address_control, 0x4 | 0x8 | static_cast<unsigned>(preset));
        cycle();
        std::vector<int> taps;
        for (int tap = 0; tap < 5; ++tap)
            taps.push_back(signed_tap(top_->tap_code, tap));
        return taps;
    }

    void host(std::function<std::uint64_t(long)> words) { host_ = std::move(words); }
    void record(bool on) { recording_ = on; }
    const std::vector<std::uint32_t>& stream() const { return stream_; }
    void observe(std::function<void(const Harness&)> observer) { observer_ = std::move(observer); }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vtx_logic> top_;
    model::Plant plant_;
    model::PlantReadings readings_;
    long words_ = 0;
    long cycles_ = 0;
    bool last_word_clk_ = false;
    bool recording_ = false;
    std::function<std::uint64_t(long)> host_;
    std::function<void(const Harness&)> observer_;
    std::vector<std::uint32_t> stream_;
};

}  // namespace logic
