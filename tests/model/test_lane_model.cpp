// ==============================================================================
// test_lane_model.cpp : command-line tests of lane_model
// ==============================================================================
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "pulses.hpp"
#include "runner.hpp"
#include "tool.hpp"

using testing::Outcome;
using testing::Runner;
using testing::fresh_folder;
using testing::quoted;
using testing::run_tool;

namespace {

const double ui = testing::model_ui;
const double height = 0.3;
const double crosstalk = 0.03;

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream output(path);
    output << text;
}

void write_pulse(const std::string& path, const measure::Waveform& wave)
{
    testing::write_wrdata(path, {"vd_far"}, wave.time, {wave.value});
}

// Triangle channel pulse for the taps, a doublet for the aggressor
void write_inputs(const std::string& folder)
{
    write_pulse(folder + "/zero.txt", testing::triangle_pulse(height, 300e-12));
    write_pulse(folder + "/p1.txt", testing::triangle_pulse(height, 300e-12));
    write_pulse(folder + "/aggressor.txt",
                testing::corners({-ui, 300e-12, 350e-12, 400e-12, 450e-12, 500e-12, 600e-12},
                                 {0.0, 0.0, 0.02, 0.0, -0.02, 0.0, 0.0}));
    // A one-UI rectangle whose step is a level of 30 mV from 0.75 UI after
    // each aggressor edge on, flat over the victim's samples
    write_pulse(folder + "/level.txt",
                testing::corners({-ui, 365e-12, 385e-12, 465e-12, 485e-12, 800e-12},
                                 {0.0, 0.0, crosstalk, crosstalk, 0.0, 0.0}));
    write_text(folder + "/edges.txt", testing::ideal_edge_table());
    write_text(folder + "/termination.txt", testing::flat_termination_table());
}

std::string inputs(const std::string& folder)
{
    return "--pulse zero=" + quoted(folder + "/zero.txt") + " --pulse p1=" +
           quoted(folder + "/p1.txt") + " --pulse-trim 8 --edges " +
           quoted(folder + "/edges.txt") + " --termination " +
           quoted(folder + "/termination.txt");
}

const std::string codes =
    " --tap m1=0,0 --tap mh=0,0 --tap zero=0,15 --tap ph=0,0 --tap p1=1,5"
    " --dcc-i 32 --dcc-q 32 --trim 8";

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::printf("usage: test_lane_model TOOL CASES_DIR WORK_DIR\n0 passed, 1 failed\n");
        return 1;
    }
    const std::string tool = argv[1];
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Runner runner;

    // Main tap and a one-UI post tap at -1/3 through a triangle channel:
    // height A (1 - 1/3), open from 1/2 UI before the peak to 1/3 UI after it
    {
        const std::string folder = fresh_folder(work, "post_tap");
        write_inputs(folder);
        const Outcome out = run_tool(tool, inputs(folder) + codes + " --aggressors 0 --bits 254" +
                                               " --bathtub-csv " + quoted(folder + "/tub.csv") +
                                               " --eye-csv " + quoted(folder + "/eye.csv"));
        runner.check(out.status == 0, "post tap runs", "status " + std::to_string(out.status));
        runner.near(out.figure("eye_height_mv"), 200.0, 1e-3, "post tap eye height 2A/3");
        runner.near(out.figure("eye_width_ui"), 5.0 / 6.0, 0.01, "post tap eye width 5/6 UI");
        runner.near(out.figure("margin_height_mv"), 100.0, 1e-3, "height margin A/3");
        runner.near(out.figure("bits_compared"), 254, 0, "bits compared as asked");
        runner.near(out.figure("bit_errors"), 0, 0, "no errors");

        // A start-up set to match a transistor run's window changes which
        // bits are compared, never the eye of a channel this short
        const Outcome set = run_tool(tool, inputs(folder) + codes + " --aggressors 0 --bits 254" +
                                               " --startup 30");
        runner.check(set.status == 0, "start-up set runs", "status " + std::to_string(set.status));
        runner.near(set.figure("startup_bits"), 30, 0, "start-up bits as asked");
        runner.near(set.figure("eye_height_mv"), 200.0, 1e-3, "same eye with start-up set");

        // Crossings fall 1/3 or 1/2 UI after the peak, so the slicer sits
        // 0 to 1/6 UI before it and the open region runs from 1/2 UI before
        // the peak to 1/3 UI after it.
        const double before_peak = 1.0 - out.figure("slicer_phase_ui");
        runner.check(before_peak > 0.0 && before_peak < 1.0 / 6.0, "slicer just before the peak",
                     std::to_string(before_peak));
        runner.near(out.figure("margin_early_ui"), 0.5 - before_peak, 0.01, "early margin");
        runner.near(out.figure("margin_late_ui"), 1.0 / 3.0 + before_peak, 0.01, "late margin");
        runner.near(out.figure("pulse_scaled_zero"), 0, 0, "main pulse as recorded");
        runner.near(out.figure("pulse_scaled_p1"), 1, 0, "post pulse scaled");
        runner.near(out.figure("tap_spacing_pairs"), 0, 0, "no adjacent pair in use");
        runner.check(std::isnan(out.figure("tap_spacing_min_ps")), "so no spacing printed");
        runner.near(out.figure("balanced_dcc_i"), 0, 0, "ideal edges balanced from the lowest code");
        runner.near(out.figure("noise_rms_mv"), 1.0, 0, "noise stated");
        runner.near(out.figure("jitter_rms_ps"), 1.0, 0, "jitter stated");
        runner.check(out.figure("log10_ber_centre_estimate") < -12.0, "centre estimate below target");
        const double tub = out.figure("eye_width_estimate_ui");
        runner.check(tub > 0.5 && tub < out.figure("eye_width_ui"),
                     "estimated width inside the eye", std::to_string(tub));
        std::ifstream bathtub(folder + "/tub.csv");
        std::string header;
        std::getline(bathtub, header);
        runner.check(header == "phase_ui,log10_ber_estimate", "bathtub file written");
    }

    // Adjacent taps on the ideal edges
    {
        const std::string folder = fresh_folder(work, "spacing");
        write_inputs(folder);
        const Outcome out = run_tool(tool, "--pulse zero=" + quoted(folder + "/zero.txt") +
                                               " --pulse ph=" + quoted(folder + "/p1.txt") +
                                               " --pulse-trim 8 --edges " + quoted(folder + "/edges.txt") +
                                               " --termination " + quoted(folder + "/termination.txt") +
                                               " --tap m1=0,0 --tap mh=0,0 --tap zero=0,15 --tap ph=1,3"
                                               " --tap p1=0,0 --dcc-i 32 --dcc-q 32 --trim 8 --aggressors 0");
        runner.check(out.status == 0, "spacing run");
        runner.near(out.figure("tap_spacing_pairs"), 1, 0, "one adjacent pair");
        runner.near(out.figure("tap_spacing_min_ps"), 50.0, 1e-6, "ideal spacing, smallest");
        runner.near(out.figure("tap_spacing_max_ps"), 50.0, 1e-6, "ideal spacing, largest");
    }

    // The same with an aggressor, and with two
    {
        const std::string folder = fresh_folder(work, "aggressor");
        write_inputs(folder);
        const std::string base = inputs(folder) + codes + " --aggressor " +
                                 quoted(folder + "/aggressor.txt");
        const Outcome one = run_tool(tool, base);
        const Outcome two = run_tool(tool, base + " --aggressors 2");
        runner.check(one.status == 0 && two.status == 0, "aggressor runs");
        runner.check(one.figure("eye_height_mv") < 199.0, "one aggressor closes the eye",
                     std::to_string(one.figure("eye_height_mv")));
        runner.check(two.figure("eye_height_mv") < 199.0, "two aggressors close the eye",
                     std::to_string(two.figure("eye_height_mv")));
        runner.near(two.figure("aggressors"), 2, 0, "aggressor count printed");
    }

    // Each aggressor adds +/-15 mV at every sample, so each takes 30 mV off
    // the eye where all of them are low under the weakest one
    {
        const std::string folder = fresh_folder(work, "level");
        write_inputs(folder);
        const std::string base = inputs(folder) + codes + " --aggressor-offset 0 --aggressor " +
                                 quoted(folder + "/level.txt");
        for (int count : {1, 2}) {
            const std::string name = std::to_string(count) + " level aggressor" +
                                     (count > 1 ? "s" : "");
            const Outcome out = run_tool(tool, base + " --aggressors " + std::to_string(count));
            runner.check(out.status == 0, name + " runs", "status " + std::to_string(out.status));
            runner.near(out.figure("eye_height_mv"), 200.0 - 1e3 * crosstalk * count, 1e-3,
                        name + ": eye height");
            runner.near(out.figure("bit_errors"), 0, 0, name + ": no errors");
            runner.near(out.figure("aggressors"), count, 0, name + ": count printed");
        }
    }

    // Failures: nothing printed, status 1 for inputs and 2 for usage
    {
        const std::string folder = fresh_folder(work, "failures");
        write_inputs(folder);
        const std::string quiet = " --aggressors 0";
        auto expect = [&](const std::string& name, const std::string& arguments, int status) {
            const Outcome out = run_tool(tool, arguments);
            runner.check(out.status == status && out.figures.empty(), name,
                         "status " + std::to_string(out.status));
        };
        expect("start-up under 16 bits", inputs(folder) + codes + quiet + " --startup 15", 2);
        expect("missing pulse file",
               inputs(folder) + " --pulse ph=" + quoted(folder + "/none.txt") + codes + quiet, 1);
        expect("garbled edge table",
               "--pulse zero=" + quoted(folder + "/zero.txt") + " --pulse p1=" +
                   quoted(folder + "/p1.txt") + " --pulse-trim 8 --edges " +
                   quoted(cases + "/edges_text_time.txt") + " --termination " +
                   quoted(folder + "/termination.txt") + codes + quiet,
               1);
        expect("garbled pulse", inputs(folder) + " --pulse mh=" + quoted(cases + "/pulse_garbled.txt") +
                                    codes + quiet, 1);
        expect("DCC code outside the edge table",
               "--pulse zero=" + quoted(folder + "/zero.txt") + " --pulse p1=" +
                   quoted(folder + "/p1.txt") + " --pulse-trim 8 --edges " +
                   quoted(cases + "/edges_good.txt") + " --termination " +
                   quoted(folder + "/termination.txt") +
                   " --tap m1=0,0 --tap mh=0,0 --tap zero=0,15 --tap ph=0,0 --tap p1=0,0"
                   " --dcc-i 50 --dcc-q 32 --trim 8" + quiet,
               1);
        expect("trim code missing from the table",
               "--pulse zero=" + quoted(folder + "/zero.txt") + " --pulse p1=" +
                   quoted(folder + "/p1.txt") + " --pulse-trim 3 --edges " +
                   quoted(folder + "/edges.txt") + " --termination " +
                   quoted(cases + "/termination_good.txt") + codes + quiet,
               1);
        expect("tap not given",
               inputs(folder) + " --tap zero=0,15 --dcc-i 32 --dcc-q 32 --trim 8" + quiet, 2);
        expect("aggressor file missing from the options", inputs(folder) + codes, 2);
        expect("sign out of range", inputs(folder) + " --tap m1=2,1" + codes + quiet, 2);
        expect("magnitude out of range", inputs(folder) +
                   " --tap m1=0,16 --tap mh=0,0 --tap zero=0,15 --tap ph=0,0 --tap p1=1,5"
                   " --dcc-i 32 --dcc-q 32 --trim 8" + quiet, 2);
        expect("pulse magnitude garbled", inputs(folder) + " --pulse zero@x=" +
                   quoted(folder + "/zero.txt") + codes + quiet, 2);
        expect("same pulse twice", inputs(folder) + " --pulse zero@15=" +
                   quoted(folder + "/zero.txt") + codes + quiet, 2);
        expect("unknown option", inputs(folder) + codes + quiet + " --speed 3", 2);
    }

    return runner.finish();
}
