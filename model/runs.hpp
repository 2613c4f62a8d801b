#pragma once

#include <array>
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "estimate.hpp"
#include "eye.hpp"
#include "link.hpp"

namespace gauro {

// eye of the victim at the ctle output with no frequency offset, deterministic unless random jitter is asked for
struct LineEye {
    Eye eye;
    double delay_s;  // from the start of a bit at the transmitter to its eye centre
};
LineEye line_eye(const Corner& corner, double pole_scale, std::uint64_t aggressor_seed, int pattern = 7,
                 bool random_jitter = false);

// bring-up from power-on until lock, an error step or the time-out after acquisition starts
LockResult run_lock(Link& link, double timeout_s = 100e-6, double acquisition_limit_s = 100e-6);

void set_start_band(Link& link, int band);

// the start state written for the transistor lane
struct StartState {
    Preset preset;
    int kick_gain = 2;
    double phase_ui = 0;
    double ring_f_hz = 0;  // the table at the handed-over band and code
    std::string corner;
};
StartState start_state(Link& link, double eye_delay_s, int kick_gain, const std::string& corner);
void write_start_file(const StartState& state, const std::string& path);

// phase of data slicer 0 over a window, peak to peak
double dither_ui_pp(Link& link, double eye_delay_s, double duration_s);

struct RateResult {
    double log10_rate = 0;
    long bits = 0;
    std::vector<DataSample> samples;
};

struct RateSettings {
    double pole_scale = 1;
    std::uint64_t aggressor_seed = 1;
    double ppm = 300;
    double sj_ui_pp = 0.3;
    double sj_hz = 500e3;
    int pattern = 7;
    double settle_s = 4e-6;
    double measure_s = 8e-6;
    double spacing_error_s = 0;
    double residual_v = 0;
    bool ring_noise = false;
};

class RateRun {
public:
    RateRun(const Corner& corner, const StartState& start, const RateSettings& settings);
    RateRun(const RateRun&) = delete;
    RateRun& operator=(const RateRun&) = delete;

    // rss with the transmitter's random jitter in the estimate, which needs it before any rate
    void set_ring_jitter(double ring_jitter_ui);
    double log10_rate(double shift_ui);
    double margin_ui(double target_log10, double step_ui, double limit_ui);
    // log10 of the rate at multiples of step_ui either way, out to the limit or the first that reaches closed_log10
    std::vector<std::pair<double, double>> bathtub(double step_ui, double limit_ui, double closed_log10);
    long bits() const { return static_cast<long>(samples_.size()); }

    const std::vector<BitPhase>& phases() const { return phases_; }
    bool held_lock() const { return held_lock_; }

private:
    const Corner& corner_;
    RateSettings settings_;
    LineEye eye_;
    Link link_;
    std::vector<DataSample> samples_;
    std::vector<int> bits_;
    std::vector<BitPhase> phases_;
    bool held_lock_ = false;
    std::unique_ptr<BitEstimate> estimate_;
    std::map<double, double> rates_;
};

// A run without ring noise, estimated with the wander that the noise leaves in a twin run with it. Both
// runs share every seed, so their sampling phases differ by the noise alone.
struct PairedRate {
    std::unique_ptr<RateRun> run;
    double wander_ui = 0;
    bool noisy_held_lock = false;
};
PairedRate paired_rate_run(const Corner& corner, const StartState& start, RateSettings settings);

}
