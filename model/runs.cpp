#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <stdexcept>

#include "estimate.hpp"

namespace gauro {

namespace {
constexpr int register_control = 0x1f;
constexpr int control_restart = 1 << 15;
constexpr int eye_rows = 254;
constexpr int eye_start_ui = 32;
// a bit's crossings are searched a whole unit interval either way, past every bathtub shift
constexpr double window_step_ui = 1.0 / 16;
constexpr double window_reach_ui = 1.0;
}

LineEye line_eye(const Corner& corner, double pole_scale, std::uint64_t aggressor_seed, int pattern,
                 bool random_jitter)
{
    TxSettings tx;
    if (!random_jitter)
        tx.rj_ui = 0;
    tx.pattern = pattern;
    Transmitter transmitter(tx, true, aggressor_seed, 1);
    const Ctle ctle = ctle_of(corner.blocks).with_poles_scaled(pole_scale);
    Line line(corner.responses, ctle, transmitter.victim.get(), transmitter.aggressor1.get(),
              transmitter.aggressor2.get());
    const double ui = tx.unit_interval();
    std::vector<int> bits(eye_start_ui + eye_rows + 64);
    for (std::size_t k = 0; k < bits.size(); ++k)
        bits[k] = transmitter.victim->bit(static_cast<long>(k));
    const Eye eye = measure_eye([&](double t) { return line.voltage(t, random_jitter); }, bits, ui,
                                eye_start_ui * ui, eye_rows);
    return {eye, eye.latency * ui + eye.centre_s};
}

// the restart bit runs the bring-up again from the start step with the new band
void set_start_band(Link& link, int band)
{
    link.write_register(register_control, control_restart | band);
}

LockResult run_lock(Link& link, double timeout_s, double acquisition_limit_s)
{
    constexpr double chunk = 0.25e-6;
    for (double t = link.now() + chunk;; t += chunk) {
        link.run_until(t);
        LockResult result = lock_from_history(link.steps(), link.locks());
        if (result.locked && result.lock_s - result.acquisition_start_s > timeout_s)
            result.locked = false;
        if (result.locked || result.final_step == step_error)
            return result;
        if (result.acquisition_start_s >= 0 ? t - result.acquisition_start_s > timeout_s : t > acquisition_limit_s)
            return result;
    }
}

StartState start_state(Link& link, double eye_delay_s, int kick_gain, const std::string& corner)
{
    const LogicOutputs& out = link.outputs();
    StartState state;
    state.preset.valid = true;
    state.preset.range = out.range;
    state.preset.band = out.band;
    // The code register still carries the kick of the last update, which the preset would hold until the
    // lane's first update, so the integral's own code is handed over instead.
    state.preset.code = integral_code(out.loop_integral, out.loop_sigma);
    state.preset.integral_q8 = out.loop_integral;
    state.preset.sigma = out.loop_sigma;
    for (int k = 0; k < 8; ++k)
        state.preset.trims[k] = int((out.trim >> (6 * k)) & 63);
    state.preset.locked = out.locked;
    state.kick_gain = kick_gain;
    state.phase_ui = link.sampling_phase_ui(link.last_sample_time(0), eye_delay_s);
    state.ring_f_hz = link.corner().frequency(state.preset.range, state.preset.band, state.preset.code);
    state.corner = corner;
    return state;
}

void write_start_file(const StartState& state, const std::string& path)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot be written");
    file << "range = " << state.preset.range << "\n";
    file << "band = " << state.preset.band << "\n";
    file << "code = " << state.preset.code << "\n";
    file << "integral_q8 = " << state.preset.integral_q8 << "\n";
    file << "sigma = " << state.preset.sigma << "\n";
    file << "kick_gain = " << state.kick_gain << "\n";
    for (int k = 0; k < 8; ++k)
        file << "trim" << k << " = " << state.preset.trims[k] << "\n";
    file << "locked = " << int(state.preset.locked) << "\n";
    file << std::fixed << std::setprecision(4) << "phase_ui = " << state.phase_ui << "\n";
    file << "corner = " << state.corner << "\n";
    file << std::setprecision(0) << "ring_f_hz = " << state.ring_f_hz << "\n";
    if (!file)
        throw std::runtime_error(path + ": write failed");
}

double dither_ui_pp(Link& link, double eye_delay_s, double duration_s)
{
    link.clear_samples();
    link.record(true);
    link.run_until(link.now() + duration_s);
    link.record(false);
    double low = 1e9;
    double high = -1e9;
    for (const DataSample& sample : link.samples())
        if (sample.slicer == 0) {
            const double phase = link.sampling_phase_ui(sample.time, eye_delay_s);
            low = std::min(low, phase);
            high = std::max(high, phase);
        }
    link.clear_samples();
    return high - low;
}

namespace {

LinkOptions rate_options(const StartState& start, const RateSettings& settings, const Corner& corner,
                         double eye_delay_s)
{
    LinkOptions options;
    options.tx.ppm = settings.ppm;
    options.tx.sj_ui_pp = settings.sj_ui_pp;
    options.tx.sj_hz = settings.sj_hz;
    options.tx.pattern = settings.pattern;
    options.pole_scale = settings.pole_scale;
    options.aggressor_seed = settings.aggressor_seed;
    options.noise_seed = 1000 + settings.aggressor_seed;
    options.kick_gain = start.kick_gain;
    options.preset = start.preset;
    options.preset.valid = true;
    options.ring_settled = true;
    options.ring_noise = settings.ring_noise;
    options.ring_noise_span_s = settings.settle_s + settings.measure_s;

    // put data slicer 0 on the eye centre, offset by the start phase, at the first ring edge
    const double ui = options.tx.unit_interval();
    const double f = corner.frequency(start.preset.range, start.preset.band, start.preset.code);
    const double delay = corner.blocks.decision_delay_s;
    const double centre = eye_delay_s + start.phase_ui * ui;
    const double sample = centre + std::ceil((delay - centre) / ui) * ui;
    options.ring_start_phase = 1 - f * (sample - delay);
    return options;
}

}

RateRun::RateRun(const Corner& corner, const StartState& start, const RateSettings& settings)
    : corner_(corner), settings_(settings),
      eye_(line_eye(corner, settings.pole_scale, settings.aggressor_seed, settings.pattern)),
      link_(corner, rate_options(start, settings, corner, eye_.delay_s))
{
    const double end = settings.settle_s + settings.measure_s;
    link_.run_until(settings.settle_s);
    link_.record(true);
    link_.run_until(end);
    link_.record(false);
    samples_ = link_.samples();
    held_lock_ = held_through(link_.locks(), settings.settle_s, end);

    const double ui = link_.unit_interval();
    Pair& victim = link_.victim();
    for (const DataSample& sample : samples_) {
        const double arrival = sample.time - eye_.delay_s;
        const double position = (arrival - victim.sinusoidal_shift(arrival)) / ui - victim.phase_ui();
        const long index = std::lround(position);
        bits_.push_back(victim.bit(index));
        phases_.push_back({index, position - double(index)});
    }
}

void RateRun::set_ring_jitter(double ring_jitter_ui)
{
    // the waveform carries no random jitter, which enters through the distance to each crossing instead
    const double ui = link_.unit_interval();
    EstimateAssumptions assumptions;
    assumptions.jitter_s = combined_jitter(link_.options().tx.rj_ui, ring_jitter_ui) * ui;
    assumptions.noise_v = corner_.blocks.slicer_noise_v_rms;
    assumptions.spacing_s = settings_.spacing_error_s;
    std::vector<SampledBit> bits;
    for (std::size_t k = 0; k < samples_.size(); ++k)
        bits.push_back({samples_[k].time, samples_[k].slicer, samples_[k].threshold, bits_[k]});
    estimate_ = std::make_unique<BitEstimate>([this](double t) { return link_.line().voltage(t, false); },
                                              std::move(bits), assumptions, settings_.residual_v,
                                              window_step_ui * ui, window_reach_ui * ui);
    rates_.clear();
}

double RateRun::log10_rate(double shift_ui)
{
    if (!estimate_)
        throw std::logic_error("rate run: a rate asked for before the ring jitter was set");
    const auto known = rates_.find(shift_ui);
    if (known != rates_.end())
        return known->second;
    const double rate = estimate_->log10_rate(shift_ui * link_.unit_interval());
    rates_[shift_ui] = rate;
    return rate;
}

double RateRun::margin_ui(double target_log10, double step_ui, double limit_ui)
{
    return bathtub_margin([this](double shift) { return log10_rate(shift); }, target_log10, step_ui, limit_ui);
}

std::vector<std::pair<double, double>> RateRun::bathtub(double step_ui, double limit_ui, double closed_log10)
{
    std::vector<std::pair<double, double>> rows;
    const int steps = static_cast<int>(std::floor(limit_ui / step_ui + 1e-9));
    for (double direction : {-1.0, 1.0})
        for (int k = direction < 0 ? 1 : 0; k <= steps; ++k) {
            const double shift = direction * (k * step_ui);
            rows.emplace_back(shift, log10_rate(shift));
            if (rows.back().second >= closed_log10)
                break;
        }
    std::sort(rows.begin(), rows.end());
    return rows;
}

PairedRate paired_rate_run(const Corner& corner, const StartState& start, RateSettings settings)
{
    PairedRate paired;
    settings.ring_noise = true;
    std::vector<BitPhase> noisy_phases;
    {
        const RateRun noisy(corner, start, settings);
        noisy_phases = noisy.phases();
        paired.noisy_held_lock = noisy.held_lock();
    }

    settings.ring_noise = false;
    paired.run = std::make_unique<RateRun>(corner, start, settings);
    paired.wander_ui = paired_wander_ui(noisy_phases, paired.run->phases());
    paired.run->set_ring_jitter(paired.wander_ui);
    return paired;
}

}
