#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <deque>
#include <functional>
#include <string>
#include <vector>

#include "ring_variants.hpp"
#include "runs.hpp"

using namespace gauro;

namespace {

constexpr double lock_limit_s = 100e-6;
constexpr int search_band = 7;
constexpr int register_cal_fail = 0x01;
constexpr int register_load_code = 0x1e;
constexpr double clk125_period_s = 8e-9;

// the dac's span of frequency either side of mid-scale at slow, where its lsb is smallest
constexpr double slow_half_span = 0.108;
// the limit of ring_drift_temp: the ring's spread at a fixed setting from -40 to 105 C
constexpr double temperature_spread = 0.06;
constexpr double drift_s = 200e-6;

struct Verdict {
    std::string name;
    bool pass;
    std::string detail;
};

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0)
{
    char text[200];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

bool ever(const std::vector<Change>& changes, int value, double from)
{
    return std::any_of(changes.begin(), changes.end(),
                       [&](const Change& change) { return change.value == value && change.time >= from; });
}

// far-end offset that puts the ring's target on a given band and code of the table's range
double ppm_for(const Corner& corner, int band, int code)
{
    return (corner.frequency(corner.ranges.kept, band, code) / 500e6 - 1) * 1e6;
}

int code_near(const Corner& corner, int range, int band, double f_hz)
{
    int best = 0;
    for (int code = 0; code < 1024; ++code)
        if (std::fabs(corner.frequency(range, band, code) - f_hz) < std::fabs(corner.frequency(range, band, best) - f_hz))
            best = code;
    return best;
}

int code_near(const Corner& corner, int band, double f_hz)
{
    return code_near(corner, corner.ranges.kept, band, f_hz);
}

// the range at por release, then every range written after it
std::string range_sequence(const Link& link)
{
    std::string text;
    const auto& ranges = link.ranges();
    const double release = link.options().por_release_s;
    for (std::size_t k = 0; k < ranges.size(); ++k)
        if (ranges[k].time > release || k + 1 == ranges.size() || ranges[k + 1].time > release)
            text += (text.empty() ? "" : " ") + std::to_string(ranges[k].value);
    return text.empty() ? "none" : text;
}

Verdict lock_case(const Corner& corner, const std::string& name, double ppm, double sj_ui_pp = 0)
{
    LinkOptions options;
    options.tx.ppm = ppm;
    options.tx.sj_ui_pp = sj_ui_pp;
    Link link(corner, options);
    const LockResult result = run_lock(link, lock_limit_s);
    const int cal_fail = link.outputs().cal_fail;
    const bool pass = result.locked && result.lock_time_s() < lock_limit_s && cal_fail == 0;
    return {name, pass,
            format("%+.0f ppm, locked %.0f, lock time %.2f us", ppm, result.locked,
                   result.locked ? result.lock_time_s() * 1e6 : -1) +
                format(", cal_fail %.0f, final step %.0f", cal_fail, result.final_step) +
                ", ranges " + range_sequence(link)};
}

// ring table scaled so that the reference frequency falls 6 codes past a 16-code boundary of the
// coarse search, and the far end 300 ppm further out
Verdict threshold_case(const Corner& corner, int side)
{
    const int centre = code_near(corner, search_band, 500e6);
    const int boundary = 16 * int(std::lround(centre / 16.0));
    const int target = boundary + 6 * side;
    Corner shifted = corner;
    shifted.ring = scaled_table(corner.ring, 500e6 / corner.ring.frequency(search_band, target));

    LinkOptions options;
    options.tx.ppm = 300 * side;
    Link link(shifted, options);
    const LockResult result = run_lock(link, lock_limit_s);
    const int data_code = code_near(shifted, link.outputs().band, 500e6 * (1 + options.tx.ppm * 1e-6));
    const int code = int(link.outputs().loop_integral >> 8);
    const bool pass = result.locked && std::abs(code - data_code) <= 4;
    return {side > 0 ? "search_6_above_threshold" : "search_6_below_threshold", pass,
            format("reference on code %.0f, far end %+.0f ppm, integral code %.0f", target, options.tx.ppm, code) +
                format(" against %.0f, lock time %.2f us", data_code,
                       result.locked ? result.lock_time_s() * 1e6 : -1)};
}

Verdict calibration_case(const Corner& corner)
{
    LinkOptions options;
    options.calibration_fails = true;
    Link link(corner, options);
    for (double t = 1e-6; t < 80e-6; t += 1e-6) {
        link.run_until(t);
        if (ever(link.steps(), step_band, 0) || link.outputs().step == step_error)
            break;
    }
    const int flags = link.outputs().cal_fail;
    const int read = link.read_register(register_cal_fail) & 0xff;
    const bool pass = flags == 0x04 && read == 0x04;
    return {"calibration_cannot_succeed", pass,
            format("slicer 2 offset beyond the trim range: cal_fail 0x%02.0f, register 0x%02.0f, step %.0f", flags,
                   read, link.outputs().step)};
}

Verdict ring_start_case(const Corner& corner)
{
    LinkOptions options;
    options.ring_starts = false;
    Link link(corner, options);
    const LockResult result = run_lock(link, lock_limit_s);
    const bool restarted = ever(link.enables(), 0, options.por_release_s);
    const bool pass = restarted && result.locked;
    return {"ring_does_not_start", pass,
            format("enable restart %.0f, locked %.0f, lock time %.2f us", restarted, result.locked,
                   result.locked ? result.lock_time_s() * 1e6 : -1)};
}

Verdict payload_case(const Corner& corner, double sj_ui_pp)
{
    LinkOptions options;
    options.tx.ppm = 300;
    options.tx.sj_ui_pp = sj_ui_pp;
    Link link(corner, options);
    const LockResult result = run_lock(link, lock_limit_s);
    if (!result.locked)
        return {sj_ui_pp > 0 ? "jitter_keeps_lock" : "payload_after_lock", false, "no lock"};
    // the checker counts from reset, so errors during acquisition are taken off
    link.run_until(link.now() + 2e-6);
    const double from = link.now();
    const int errors_before = link.outputs().prbs_errors;
    link.run_until(from + 20e-6);
    const auto& out = link.outputs();
    const int errors = out.prbs_errors - errors_before;
    const bool dropped = ever(link.locks(), 0, from);
    const bool pass = !dropped && out.step == step_track && out.prbs_sync && errors == 0;
    return {sj_ui_pp > 0 ? "jitter_keeps_lock" : "payload_after_lock", pass,
            format("20 us from 2 us after lock: lock dropped %.0f, prbs sync %.0f, prbs errors %.0f", dropped,
                   out.prbs_sync, errors) +
                format(", sinusoidal jitter %.2f UIpp", sj_ui_pp)};
}

Preset preset_at(const Corner& corner, int band, int code, bool locked)
{
    Preset preset;
    preset.valid = true;
    preset.range = corner.ranges.kept;
    preset.band = band;
    preset.code = code;
    preset.integral_q8 = std::uint32_t(code) << 8;
    preset.locked = locked;
    for (int k = 0; k < 8; ++k)
        preset.trims[k] = std::clamp(32 - int(std::lround(corner.slicer_offsets[k] / corner.blocks.trim_lsb_v)), 0, 63);
    return preset;
}

// far end just above the top code of the band, so the integral walks into the rail
Verdict rail_case(const Corner& corner)
{
    LinkOptions options;
    options.tx.ppm = ppm_for(corner, search_band, 1023) + 1500;
    options.preset = preset_at(corner, search_band, 1015, true);
    options.ring_settled = true;
    Link link(corner, options);
    link.run_until(60e-6);
    const bool rail = ever(link.rails(), 1, 1e-6);
    const bool left_track = std::any_of(link.steps().begin(), link.steps().end(), [](const Change& change) {
        return change.value == step_band || change.value == step_start;
    });
    return {"drift_to_rail", rail && left_track,
            format("rail raised %.0f, back to band search %.0f, final step %.0f", rail, left_track,
                   link.outputs().step)};
}

Verdict carry_case(const Corner& corner, int code)
{
    LinkOptions options;
    options.tx.ppm = ppm_for(corner, search_band, code);
    options.preset = preset_at(corner, search_band, code, true);
    options.ring_settled = true;
    const LineEye eye = line_eye(corner, 1.0, options.aggressor_seed);
    Link link(corner, options);
    link.run_until(4e-6);
    const double excursion = dither_ui_pp(link, eye.delay_s, 16e-6);
    const bool dropped = ever(link.locks(), 0, 1e-6);
    const auto& out = link.outputs();
    const bool pass = excursion < 0.25 && !dropped && out.prbs_sync && out.prbs_errors == 0;
    return {"start_at_code_" + std::to_string(code), pass,
            format("phase %.3f UIpp over 16 us, lock dropped %.0f, prbs errors %.0f", excursion, dropped,
                   out.prbs_errors) +
                format(", prbs sync %.0f", out.prbs_sync)};
}

// the frequency search writes the dac while clk250 runs
Verdict search_load_case(const Corner& corner)
{
    LinkOptions options;
    Link link(corner, options);
    run_lock(link, lock_limit_s);
    double start = -1;
    double end = -1;
    for (const Change& change : link.steps()) {
        if (change.value == step_frequency && start < 0)
            start = change.time;
        if (change.value > step_frequency && start >= 0 && end < 0)
            end = change.time;
    }
    std::vector<int> codes;
    for (const Change& change : link.codes())
        if (change.time >= start && change.time < end)
            codes.push_back(change.value & 1023);
    std::sort(codes.begin(), codes.end());
    const auto distinct = std::unique(codes.begin(), codes.end()) - codes.begin();
    const bool stopped = start >= 0 && ever(link.enables(), 0, start);
    const bool pass = start >= 0 && end > start && distinct >= 6 && !stopped;
    return {"search_loads_while_running", pass,
            format("frequency step %.2f us with %.0f distinct codes, ring stopped %.0f", (end - start) * 1e6,
                   double(distinct), stopped)};
}

// far end at the edge of what the search leaves to the phase loop, which must pull in before lock
Verdict slipping_case(const Corner& corner, double ppm)
{
    LinkOptions options;
    options.tx.ppm = ppm;
    Link link(corner, options);
    const LockResult result = run_lock(link, 2 * lock_limit_s);
    if (!result.locked)
        return {"slipping_start_" + std::to_string(int(ppm)) + "_ppm", false, "no lock"};
    const double at_lock = link.outputs().loop_integral / 256.0;
    link.run_until(link.now() + 20e-6);
    const double later = link.outputs().loop_integral / 256.0;
    const bool dropped = ever(link.locks(), 0, result.lock_s);
    const bool pass = std::fabs(later - at_lock) <= 3;
    return {"slipping_start_" + std::to_string(int(ppm)) + "_ppm", pass,
            format("integral %.2f at lock, %.2f 20 us later", at_lock, later) +
                format(", lock time %.2f us, dropped after %.0f", result.lock_time_s() * 1e6, dropped)};
}

// codes written by register in track reach the dac and the ring while clk250 runs
Verdict load_code_case(const Corner& corner)
{
    constexpr double sample_s = 2e-9;
    constexpr double watch_s = 2e-6;
    constexpr int update_limit = 12;
    constexpr int code_tolerance = 4;
    LinkOptions options;
    options.tx.ppm = 300;
    Link link(corner, options);
    const LockResult result = run_lock(link, lock_limit_s);
    if (!result.locked)
        return {"load_codes_300_700", false, "no lock"};
    link.run_until(link.now() + 1e-6);

    bool pass = true;
    std::string detail;
    for (const int wanted : {300, 700}) {
        const double written = link.now();
        const int errors_before = link.outputs().prbs_errors;
        link.write_register(register_load_code, wanted);

        // the dividers and the rx domains must never be reset, which would also clear the error count
        double loaded = -1;
        bool divider_reset = false;
        bool ring_stopped = false;
        bool rx_reset = false;
        int farthest = 0;
        for (double t = written + sample_s; t <= written + watch_s + sample_s / 2; t += sample_s) {
            link.run_until(t);
            const LogicOutputs& out = link.outputs();
            divider_reset |= !out.rstn;
            ring_stopped |= !link.ring().running();
            rx_reset |= out.prbs_errors < errors_before;
            if (loaded < 0 && out.loop_integral == std::uint32_t(wanted) << 8 && out.loop_sigma == 0)
                loaded = t;
            if (loaded >= 0)
                farthest = std::max(farthest, std::abs(out.code - wanted));
        }
        const LogicOutputs& out = link.outputs();
        const double updates = loaded < 0 ? -1 : (loaded - written) / clk125_period_s;
        const double low = corner.frequency(out.range, out.band, std::max(wanted - code_tolerance, 0));
        const double high = corner.frequency(out.range, out.band, std::min(wanted + code_tolerance, 1023));
        const double f_hz = link.ring().frequency();
        const bool ring_follows = f_hz >= std::min(low, high) && f_hz <= std::max(low, high);
        const int read = link.read_register(register_load_code) & 1023;
        const bool ok = loaded >= 0 && updates <= update_limit && farthest <= code_tolerance && ring_follows &&
                        read == wanted && !divider_reset && !ring_stopped && !rx_reset;
        pass = pass && ok;
        if (!detail.empty())
            detail += "; ";
        detail += format("code %.0f loaded after %.1f updates, code within %.0f over 2 us", wanted, updates,
                         farthest) +
                  format(", ring %.2f MHz against %.2f MHz at the code", f_hz / 1e6,
                         corner.frequency(out.range, out.band, wanted) / 1e6) +
                  format(", dividers reset %.0f, ring stopped %.0f, rx reset %.0f", divider_reset, ring_stopped,
                         rx_reset) +
                  format(", step %.0f, locked %.0f", out.step, out.locked);
    }
    return {"load_codes_300_700", pass, detail};
}

// a far end outside the frequency check slips for ever, and a slipping loop is never locked
Verdict far_end_case(const Corner& corner, double ppm)
{
    LinkOptions options;
    options.tx.ppm = ppm;
    Link link(corner, options);
    const LockResult result = run_lock(link, 2 * lock_limit_s);
    if (result.acquisition_start_s >= 0)
        link.run_until(std::max(link.now(), result.acquisition_start_s + 2 * lock_limit_s));
    const LockResult after = lock_from_history(link.steps(), link.locks());
    const bool declared = ever(link.locks(), 1, 0);
    const bool pass = result.acquisition_start_s >= 0 && !declared;
    return {std::string(ppm > 0 ? "far_end_plus_" : "far_end_minus_") + std::to_string(int(std::fabs(ppm))) +
                "_ppm_never_locks",
            pass,
            format("locked %.0f within %.0f us of the band step, lock time %.2f us", declared,
                   2 * lock_limit_s * 1e6, declared ? after.lock_time_s() * 1e6 : -1) +
                format(", final step %.0f, error step %.0f", after.final_step, link.outputs().error_step)};
}

// the table scaled with its probes, so that the range search must run to one end
Verdict range_end_case(const Corner& corner, double scale, int wanted)
{
    Corner scaled = corner;
    scaled.ring = scaled_table(corner.ring, scale);
    LinkOptions options;
    options.tx.ppm = 300;
    Link link(scaled, options);
    const LockResult result = run_lock(link, lock_limit_s);
    const auto& out = link.outputs();
    const bool pass = result.locked && result.lock_time_s() < lock_limit_s && out.range == wanted;
    char name[64];
    std::snprintf(name, sizeof name, "range_%s_table_x%.2f", wanted == 0 ? "lowest" : "highest", scale);
    return {name, pass,
            format("band 8 code 512 at %.1f MHz on range %.0f", scaled.frequency(scaled.ranges.kept, 8, 512) / 1e6,
                   scaled.ranges.kept) +
                format(", range %.0f against %.0f, band %.0f", out.range, wanted, out.band) + ", ranges " +
                range_sequence(link) +
                format(", integral code %.0f, lock time %.2f us", int(out.loop_integral >> 8),
                       result.locked ? result.lock_time_s() * 1e6 : -1)};
}

// locked at a code on the slow corner's lsb, then the ring drifts by the whole temperature spread
Verdict drift_case(const Corner& corner, int code, bool faster)
{
    constexpr double settle_s = 4e-6;
    constexpr double step_s = 0.25e-6;
    constexpr double hold_s = 20e-6;
    constexpr int code_tolerance = 4;
    Corner slow = corner;
    slow.ring = table_with_span(corner.ring, slow_half_span, search_band);
    const double end_ratio = faster ? 1 + temperature_spread : 1 / (1 + temperature_spread);

    LinkOptions options;
    options.tx.ppm = ppm_for(slow, search_band, code);
    options.preset = preset_at(slow, search_band, code, true);
    options.ring_settled = true;
    Link link(slow, options);
    link.run_until(settle_s);
    int lowest = 1023;
    int highest = 0;
    for (double t = settle_s + step_s; t < settle_s + drift_s + hold_s + step_s / 2; t += step_s) {
        link.set_ring_scale(drift_ratio(t, settle_s, drift_s, end_ratio));
        link.run_until(t);
        const int integral = int(link.outputs().loop_integral >> 8);
        lowest = std::min(lowest, integral);
        highest = std::max(highest, integral);
    }

    const auto& out = link.outputs();
    const double data_hz = 500e6 * (1 + options.tx.ppm * 1e-6);
    const int expected = code_near(slow, search_band, data_hz / end_ratio);
    const int final_code = int(out.loop_integral >> 8);
    const bool dropped = ever(link.locks(), 0, 1e-6);
    const bool rebanded = std::any_of(link.steps().begin(), link.steps().end(), [](const Change& change) {
        return change.time >= 1e-6 && change.value != step_phase && change.value != step_track;
    });
    const bool rail = ever(link.rails(), 1, 1e-6);
    const bool pass = out.locked && !dropped && !rebanded && !rail && out.band == search_band &&
                      out.range == slow.ranges.kept && std::abs(final_code - expected) <= code_tolerance;
    const int rail_code = faster ? 0 : 1023;
    const bool to_rail = std::abs(code - rail_code) < 512;
    return {"drift_" + std::to_string(code) + (to_rail ? "_to_rail_" + std::to_string(rail_code) : "_away_from_rail"),
            pass,
            format("ring %+.2f%% over %.0f us, lsb %.0f ppm", (end_ratio - 1) * 100, drift_s * 1e6,
                   slow_half_span / 512 * 1e6) +
                format(", integral code %.0f against %.0f, codes %.0f", final_code, expected, lowest) +
                format(" to %.0f, lock dropped %.0f, left track %.0f", highest, dropped, rebanded) +
                format(", rail %.0f, final step %.0f", rail, out.step)};
}

struct VoteStep {
    double delay_cycles = -1;
    int code_before = -1;
    int code_after = -1;
    bool moved_before = false;
};

// the logic alone on a ring at exactly 500 MHz, behind the model's demux stand-in with the link's own
// delays: ring periods m and m + 1 reach dq and eq after ph6 of period m + 2, so the clk250 edge after ph6
// of period m + 3 reads them, as the demux bench requires. Every sample is 0 before the edge sample step_sample and 1 from it on, a single late crossing.
VoteStep vote_step(long step_sample, int kick_gain, int start_code)
{
    constexpr long tick_ps = 50;
    constexpr long phase_ps = 250;
    constexpr long clk125_period_ps = 8000;
    constexpr long reference_half_ps = 4000;
    constexpr long release_ps = 100000;
    constexpr long divider_ps = static_cast<long>(divider_delay * 1e12 + 0.5);
    constexpr long clk125_ps = static_cast<long>(clk125_delay * 1e12 + 0.5);
    constexpr long word_ps = static_cast<long>(word_delay * 1e12 + 0.5);
    constexpr long watch_ps = 8 * clk125_period_ps;
    const long step_ps = step_sample * phase_ps;

    Logic logic;
    LogicInputs in;
    in.preset_valid = true;
    in.preset_range = 4;
    in.preset_band = search_band;
    in.preset_code = start_code;
    in.preset_integral = std::uint32_t(start_code) << 8;
    for (int k = 0; k < 8; ++k)
        in.preset_trim |= std::uint64_t(32) << (6 * k);
    in.preset_locked = true;
    in.kick_gain = kick_gain;
    in.por_n = true;
    logic.eval(in, 0);
    in.por_n = false;
    logic.eval(in, 0);

    bool divider = false;
    bool clk125 = false;
    long clk250_at = -1;
    long clk125_at = -1;
    long word_at = -1;
    std::uint8_t word_data = 0;
    std::uint8_t word_edge = 0;
    std::uint8_t period_data = 0;
    std::uint8_t period_edge = 0;
    std::deque<std::pair<std::uint8_t, std::uint8_t>> periods;

    VoteStep result;
    for (long t = 0; t <= step_ps + watch_ps; t += tick_ps) {
        bool changed = false;
        if (t > 0 && t % reference_half_ps == 0) {
            in.clk_ref = !in.clk_ref;
            changed = true;
        }
        if (t == release_ps) {
            in.por_n = true;
            changed = true;
        }
        if (t == clk250_at) {
            in.clk250 = divider;
            changed = true;
        }
        if (t == clk125_at) {
            in.clk125 = clk125;
            changed = true;
        }
        if (t == word_at) {
            in.dq = word_data;
            in.eq = word_edge;
            changed = true;
        }

        // slicer samples, d0 e0 d1 e1 d2 e2 d3 e3 on ph0 to ph7
        if (t % phase_ps == 0) {
            const long sample = t / phase_ps;
            const int phase = int(sample % 8);
            const int lane = phase / 2;
            const int bit = sample >= step_sample ? 1 : 0;
            std::uint8_t& bits = phase % 2 == 0 ? period_data : period_edge;
            bits = std::uint8_t((bits & ~(1 << lane)) | (bit << lane));
            if (phase == 7) {
                periods.emplace_back(period_data, period_edge);
                if (periods.size() > 2)
                    periods.pop_front();
            }
            if (phase == 6 && logic.outputs().rstn) {
                divider = !divider;
                clk250_at = t + divider_ps;
                if (divider) {
                    clk125 = !clk125;
                    clk125_at = t + clk125_ps;
                } else if (periods.size() == 2) {
                    word_at = t + word_ps;
                    word_data = std::uint8_t(periods[0].first | (periods[1].first << 4));
                    word_edge = std::uint8_t(periods[0].second | (periods[1].second << 4));
                }
            }
        }

        if (!changed)
            continue;
        const int code = logic.eval(in, t * 1e-12).code;
        if (t < release_ps)
            continue;
        if (t < step_ps) {
            result.moved_before |= code != start_code;
            result.code_before = code;
        } else if (result.delay_cycles < 0 && code != result.code_before) {
            result.delay_cycles = double(t - step_ps) / clk125_period_ps;
            result.code_after = code;
        }
    }
    return result;
}

// one late crossing at each of the 16 positions of a word, timed from its edge sample to the code it moves.
// The mean is the delay from the word's centre, which the limit holds.
Verdict latency_case()
{
    // 600 ns, well after the loop applies its first vote
    constexpr long first_step_sample = 2401;
    constexpr double limit_cycles = 3;
    constexpr int kick_gain = 2;
    constexpr int start_code = 512;
    double total = 0;
    double lowest = 1e9;
    double highest = -1e9;
    bool moved = true;
    bool quiet = true;
    for (long k = 0; k < 16; ++k) {
        const VoteStep step = vote_step(first_step_sample + 2 * k, kick_gain, start_code);
        quiet = quiet && !step.moved_before && step.code_before == start_code;
        moved = moved && step.delay_cycles >= 0 && step.code_after == start_code + kick_gain;
        total += step.delay_cycles;
        lowest = std::min(lowest, step.delay_cycles);
        highest = std::max(highest, step.delay_cycles);
    }
    const double mean = total / 16;
    const bool pass = quiet && moved && mean <= limit_cycles;
    return {"vote_to_code_latency", pass,
            format("%.3f clk125 cycles from a late crossing's edge sample to the code, mean over the 16 crossings of a "
                   "word (%.3f to %.3f)",
                   mean, lowest, highest) +
                format(", limit %.0f, code held at %.0f before each crossing %.0f", limit_cycles, start_code, quiet) +
                format(", moved by +%.0f at each %.0f", kick_gain, moved)};
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench CORNER_FOLDER\n");
        return 2;
    }
    Corner corner;
    try {
        corner = read_corner(argv[1]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }

    std::vector<std::function<Verdict()>> cases = {
        [&] { return lock_case(corner, "lock_plus_300_ppm", 300); },
        [&] { return lock_case(corner, "lock_minus_300_ppm", -300); },
        [&] { return threshold_case(corner, 1); },
        [&] { return threshold_case(corner, -1); },
        [&] { return calibration_case(corner); },
        [&] { return ring_start_case(corner); },
        [&] { return payload_case(corner, 0); },
        [&] { return payload_case(corner, 0.3); },
        [&] { return rail_case(corner); },
        [&] { return carry_case(corner, 446); },
        [&] { return carry_case(corner, 447); },
        [&] { return carry_case(corner, 448); },
        [&] { return carry_case(corner, 449); },
        [&] { return carry_case(corner, 511); },
        [&] { return search_load_case(corner); },
        [&] { return slipping_case(corner, 1100); },
        [&] { return slipping_case(corner, -1100); },
        [&] { return load_code_case(corner); },
        [&] { return far_end_case(corner, 3000); },
        [&] { return far_end_case(corner, -3000); },
        [&] { return range_end_case(corner, 0.45, 7); },
        [&] { return range_end_case(corner, 2.2, 0); },
        [&] { return drift_case(corner, 342, true); },
        [&] { return drift_case(corner, 682, false); },
        [&] { return drift_case(corner, 342, false); },
        [&] { return drift_case(corner, 682, true); },
        [&] { return latency_case(); },
    };
    int failures = 0;
    for (const auto& run : cases) {
        const std::clock_t begun = std::clock();
        const Verdict verdict = run();
        const double cpu_s = double(std::clock() - begun) / CLOCKS_PER_SEC;
        failures += verdict.pass ? 0 : 1;
        std::printf("# %s: %s, %s, %.2f CPU s\n", verdict.name.c_str(), verdict.pass ? "pass" : "FAIL",
                    verdict.detail.c_str(), cpu_s);
    }
    std::printf("cases = %zu\n", cases.size());
    std::printf("failures = %d\n", failures);
    std::printf("cpu_s = %.1f\n", double(std::clock()) / CLOCKS_PER_SEC);
    return 0;
}
