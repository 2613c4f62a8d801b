#include <algorithm>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "estimate.hpp"
#include "ring_variants.hpp"
#include "runs.hpp"

using namespace gauro;

namespace {

constexpr double lock_timeout_s = 100e-6;
constexpr double timed_out_us = 1000;
constexpr double dither_window_s = 10e-6;
constexpr double quiet_settle_s = 10e-6;
constexpr double target_log10 = -15;
constexpr int reset_band = 8;

// worst phase spacing error of the extracted ring over its mismatch runs (ring_phase_spacing: 16.1 ps in CI of
// 8b14701, 15.0 ps in CI of 366014e)
constexpr double spacing_error_s = 16.1e-12;
// The model's slicers carry the offset of one slicer without mismatch, which its calibration trims away.
// Each slicer is given a residual after trim at the slicer_offset row's limit, which every sample of
// the mismatch run must stay within (worst 5.28 mV in CI of 87adae4).
constexpr double residual_v = 12e-3;
constexpr double bathtub_step_ui = 0.02;
constexpr double bathtub_limit_ui = 0.5;
constexpr double bathtub_closed_log10 = -1;

struct Arguments {
    std::string folder;
    std::string out = ".";
    int seeds = 4;
    int pattern = 7;
};

Arguments parse(int argc, char** argv)
{
    const char* usage = "usage: gauro_model CORNER_FOLDER [--out DIR] [--seeds N] [--prbs 7|15]";
    Arguments arguments;
    for (int k = 1; k < argc; ++k) {
        const std::string word = argv[k];
        if (word == "--out" && k + 1 < argc)
            arguments.out = argv[++k];
        else if (word == "--seeds" && k + 1 < argc)
            arguments.seeds = std::stoi(argv[++k]);
        else if (word == "--prbs" && k + 1 < argc)
            arguments.pattern = std::stoi(argv[++k]);
        else if (!word.empty() && word[0] != '-' && arguments.folder.empty())
            arguments.folder = word;
        else
            throw std::invalid_argument(usage);
    }
    if (arguments.folder.empty() || arguments.seeds < 1 || (arguments.pattern != 7 && arguments.pattern != 15))
        throw std::invalid_argument(usage);
    return arguments;
}

std::string step_text(const Link& link, const LockResult& result)
{
    const StepTimes times = step_times(link.steps(), result.lock_s);
    if (times.band_s < 0)
        return "steps not in order";
    char text[160];
    std::snprintf(text, sizeof text, "band %.2f us (range, then band), frequency %.2f us, phase %.2f us",
                  times.band_s * 1e6, times.frequency_s * 1e6, times.phase_s * 1e6);
    return text;
}

void write_text(const std::string& text, const std::string& path)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error(path + ": write failed");
}

void figure(const std::string& name, double value, int decimals)
{
    std::printf("%s = %.*f\n", name.c_str(), decimals, value);
}

}

int main(int argc, char** argv)
{
    Arguments arguments;
    Corner corner;
    try {
        arguments = parse(argc, argv);
        corner = read_corner(arguments.folder);
        std::filesystem::create_directories(arguments.out);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "gauro_model: %s\n", error.what());
        return 2;
    }
    const Blocks& blocks = corner.blocks;
    const double transmitter_jitter_ui = TxSettings().rj_ui;

    // eye at the ctle output
    Worst eye_width(false);
    Worst eye_height(false);
    Worst eye_width_jittered(false);
    for (int seed = 1; seed <= arguments.seeds; ++seed) {
        const LineEye eye = line_eye(corner, 1.0, seed, arguments.pattern);
        eye_width.add(eye.eye.width_ui);
        eye_height.add(eye.eye.height_v);
        eye_width_jittered.add(line_eye(corner, 1.0, seed, arguments.pattern, true).eye.width_ui);
    }
    const double eye_delay = line_eye(corner, 1.0, 1, arguments.pattern).delay_s;

    // lock from every start band at both offsets
    Worst lock_us(true);
    bool have_start = false;
    int start_band = -1;
    StartState start;
    double dither = 0;
    std::string start_steps;
    std::vector<int> kept_ranges;
    std::vector<std::string> kept_runs;
    for (double ppm : {300.0, -300.0}) {
        for (int band = 0; band < 16; ++band) {
            LinkOptions options;
            options.tx.ppm = ppm;
            options.tx.pattern = arguments.pattern;
            options.noise_seed = 1 + band + (ppm < 0 ? 100 : 0);
            options.ring_start_phase = 0.37 * band;
            options.ring_noise = true;
            Link link(corner, options);
            if (band != reset_band)
                set_start_band(link, band);
            const LockResult result = run_lock(link, lock_timeout_s);
            const double run_us = result.locked ? result.lock_time_s() * 1e6 : timed_out_us;
            lock_us.add(run_us);
            const int range = link.outputs().range;
            std::printf("# lock %+.0f ppm start band %2d: %s %.2f us, step %d, range %d\n", ppm, band,
                        result.locked ? "locked in" : "no lock, counted as", run_us, result.final_step, range);
            if (result.locked) {
                kept_ranges.push_back(range);
                char run[64];
                std::snprintf(run, sizeof run, "%+.0f ppm from start band %d", ppm, band);
                kept_runs.push_back(run);
            }
            // the lane starts from the reset band's run, or from the first start band that locked
            if (ppm > 0 && result.locked && (!have_start || band == reset_band)) {
                // The lane is a noiseless transistor run, and its hold limit is set by this dither, so the
                // dither and the start state are taken with the ring noise off. The integral still carries the
                // noise's slow frequency offset, which takes a few microseconds to leave, so the loop first runs
                // without the noise for a while.
                link.set_ring_noise(false);
                link.run_until(link.now() + quiet_settle_s);
                dither = dither_ui_pp(link, eye_delay, dither_window_s);
                start = start_state(link, eye_delay, options.kick_gain, blocks.corner);
                start_band = band;
                have_start = true;
                start_steps = step_text(link, result);
            }
        }
    }

    // a lane started from another range would run on a ring that the table does not describe
    const int mismatch = first_range_mismatch(kept_ranges, corner.ranges.kept);
    if (mismatch >= 0) {
        std::fprintf(stderr, "gauro_model: the search kept range %d at %s, but the ring table was measured at "
                     "range %d\n", kept_ranges[mismatch], kept_runs[mismatch].c_str(), corner.ranges.kept);
        return 3;
    }

    // error rates with sinusoidal jitter, worst aggressor phase
    Worst rate_low(true);
    Worst rate_high(true);
    Worst rate_nominal(true);
    Worst margin(false);
    Worst wander(true);
    int noisy_unlocked = 0;
    long rate_bits = 0;
    std::ostringstream bathtub;
    bathtub << std::fixed << std::setprecision(3) << "aggressor_seed,shift_ui,log10_ber\n";
    if (have_start) {
        for (int seed = 1; seed <= arguments.seeds; ++seed) {
            RateSettings settings;
            settings.aggressor_seed = seed;
            settings.pattern = arguments.pattern;
            settings.spacing_error_s = spacing_error_s;
            settings.residual_v = residual_v;
            auto paired = [&](double pole_scale, const char* poles) {
                settings.pole_scale = pole_scale;
                PairedRate pair = paired_rate_run(corner, start, settings);
                wander.add(pair.wander_ui);
                if (!pair.noisy_held_lock) {
                    ++noisy_unlocked;
                    std::printf("# aggressor seed %d, poles %s: the run with ring noise lost lock in its measure "
                                "window\n", seed, poles);
                }
                return pair;
            };
            PairedRate low = paired(0.75, "low");
            rate_low.add(low.run->log10_rate(0));
            PairedRate high = paired(1.25, "high");
            rate_high.add(high.run->log10_rate(0));
            PairedRate nominal = paired(1.0, "nominal");
            rate_nominal.add(nominal.run->log10_rate(0));
            const double seed_margin = nominal.run->margin_ui(target_log10, bathtub_step_ui, bathtub_limit_ui);
            margin.add(seed_margin);
            for (const auto& [shift, rate] :
                 nominal.run->bathtub(bathtub_step_ui, bathtub_limit_ui, bathtub_closed_log10))
                bathtub << seed << "," << shift << "," << rate << "\n";
            rate_bits += low.run->bits();
            std::printf("# aggressor seed %d: log10 rate %.2f poles low, %.2f poles high, %.2f nominal, "
                        "margin %.3f UI, ring wander %.4f poles low, %.4f poles high, %.4f nominal UI rms\n", seed,
                        low.run->log10_rate(0), high.run->log10_rate(0), nominal.run->log10_rate(0), seed_margin,
                        low.wander_ui, high.wander_ui, nominal.wander_ui);
        }
        std::printf("# lane start state from the +300 ppm run of start band %d, %s\n", start_band,
                    start_steps.c_str());
        try {
            write_start_file(start, arguments.out + "/lane_start.txt");
            write_text(bathtub.str(), arguments.out + "/bathtub.csv");
        } catch (const std::exception& error) {
            std::fprintf(stderr, "gauro_model: %s\n", error.what());
            return 2;
        }
    } else {
        std::printf("# no run locked at +300 ppm, so no rate runs and no lane_start.txt\n");
    }

    const double ring_jitter_ui = wander.value();
    if (have_start)
        std::printf("# estimates assume %.2f mV rms slicer noise, up to %.4f UI rms jitter (%.3f transmitter, up to "
                    "%.4f ring, the loop's wander under the ring noise of ring_noise.csv), %.1f ps phase spacing "
                    "error toward each bit's nearer crossing, a %.1f mV residual on each slicer in its worse "
                    "direction, 0.3 UIpp sinusoidal jitter at 500 kHz, +300 ppm, worst of %d aggressor phases; "
                    "bathtub at nominal poles in bathtub.csv\n",
                    blocks.slicer_noise_v_rms * 1e3, combined_jitter(transmitter_jitter_ui, ring_jitter_ui),
                    transmitter_jitter_ui, ring_jitter_ui, spacing_error_s * 1e12, residual_v * 1e3,
                    arguments.seeds);
    std::printf("# corner %s\n", blocks.corner.c_str());
    figure("lock_time_us", lock_us.value(), 2);
    figure("log10_ber_poles_low", rate_low.value(), 2);
    figure("log10_ber_poles_high", rate_high.value(), 2);
    figure("log10_ber_nominal", rate_nominal.value(), 2);
    figure("margin_ui_1e15", margin.value(), 3);
    figure("eye_width_ui", eye_width.value(), 4);
    figure("eye_height_mv", eye_height.value() * 1e3, 1);
    figure("eye_width_rj_ui", eye_width_jittered.value(), 4);
    figure("dither_ui_pp", dither, 4);
    figure("ring_settle_ns", blocks.ring_settle_s * 1e9, 3);
    figure("table_range", corner.ranges.kept, 0);
    if (have_start)
        figure("range_kept", start.preset.range, 0);
    figure("rate_bits_per_run", double(rate_bits / arguments.seeds), 0);
    figure("estimate_noise_mv_rms", blocks.slicer_noise_v_rms * 1e3, 3);
    figure("estimate_rj_ui_rms", transmitter_jitter_ui, 3);
    if (have_start) {
        figure("estimate_ring_jitter_ui_rms", ring_jitter_ui, 4);
        figure("estimate_jitter_ui_rms", combined_jitter(transmitter_jitter_ui, ring_jitter_ui), 4);
        figure("noisy_runs_unlocked", noisy_unlocked, 0);
    }
    figure("ring_fm_noise_hz_1mhz", corner.ring_noise.at(1e6) * corner.ring.frequency(8, 512), 1);
    figure("estimate_spacing_error_ps", spacing_error_s * 1e12, 1);
    figure("estimate_residual_mv", residual_v * 1e3, 1);
    figure("cpu_s", double(std::clock()) / CLOCKS_PER_SEC, 1);
    return have_start ? 0 : 1;
}
