#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <unistd.h>

#include "ctle.hpp"
#include "estimate.hpp"
#include "eye.hpp"
#include "history.hpp"
#include "inputs.hpp"
#include "line.hpp"
#include "logic.hpp"
#include "phase_noise.hpp"
#include "prbs.hpp"
#include "ring.hpp"
#include "ring_variants.hpp"

using namespace gauro;
namespace fs = std::filesystem;

namespace {

int failures = 0;
int checks = 0;

void check(bool condition, const std::string& what)
{
    ++checks;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& what)
{
    const bool ok = std::fabs(value - expected) <= tolerance;
    check(ok, what + ": " + std::to_string(value) + " against " + std::to_string(expected));
}

// amplitude of the filter's steady-state answer to a unit sine
double sine_gain(const Ctle& ctle, double f_hz)
{
    const double step = 1 / (f_hz * 400);
    const int count = static_cast<int>(40 / (f_hz * step));
    std::vector<double> input(count);
    for (int k = 0; k < count; ++k)
        input[k] = std::sin(2 * M_PI * f_hz * k * step);
    const auto output = ctle.filter(input, step);
    double peak = 0;
    for (int k = count / 2; k < count; ++k)
        peak = std::max(peak, std::fabs(output[k]));
    return peak;
}

void test_ctle()
{
    const Ctle ctle{0.9, 230e6, 1.0e9, 1.3e9};
    std::vector<double> step(20000, 1.0);
    step[0] = 0;
    near(ctle.filter(step, 1e-12).back(), 0.9, 1e-6, "ctle dc gain");

    const Ctle pole{1.0, 700e6, 700e6, 1.0e9};
    near(sine_gain(pole, 1.0e9), 1 / std::sqrt(2.0), 0.005, "ctle -3 dB at the pole");
    near(sine_gain(ctle, 1.0e9), std::abs(ctle.response(1.0e9)), 0.005 * std::abs(ctle.response(1.0e9)),
         "ctle gain at 1 GHz");
    near(20 * std::log10(std::abs(ctle.response(1e9)) / std::abs(ctle.response(1e3))), 7.96, 0.02,
         "ctle peaking at 1 GHz");

    const Ctle low = ctle.with_poles_scaled(0.75);
    near(low.fp1_hz, 0.75e9, 1, "poles low, first pole");
    near(low.fp2_hz, 0.975e9, 1, "poles low, second pole");
    near(low.fz_hz, 230e6, 1e-6, "poles low keep the zero");
}

void test_prbs()
{
    Prbs seven(7);
    std::string first;
    for (int k = 0; k < 24; ++k)
        first += char('0' + seven.next());
    check(first == "000000100000110000101000", "prbs7 first bits " + first);

    for (int order : {7, 15}) {
        Prbs prbs(order);
        std::vector<int> bits;
        const int period = (1 << order) - 1;
        int ones = 0;
        for (int k = 0; k < 2 * period; ++k) {
            bits.push_back(prbs.next());
            ones += k < period ? bits.back() : 0;
        }
        bool repeats = true;
        for (int k = 0; k < period; ++k)
            repeats = repeats && bits[k] == bits[k + period];
        check(repeats, "prbs" + std::to_string(order) + " period");
        check(ones == (period + 1) / 2, "prbs" + std::to_string(order) + " ones in a period");
    }
    Prbs fifteen(15);
    std::string start;
    for (int k = 0; k < 24; ++k)
        start += char('0' + fifteen.next());
    check(start == "000000000000001000000000", "prbs15 first bits " + start);
}

void test_estimate()
{
    near(q_function(0), 0.5, 1e-12, "Q(0)");
    near(q_function(1), 0.158655254, 1e-8, "Q(1)");
    near(std::log10(q_function(7.034)), -12.0, 0.01, "Q at 1e-12");
    near(log_q(30), std::log(q_function(30)), 1e-6, "log Q asymptote at 30");
    near(log_q(20.0001), std::log(q_function(20.0001)), 1e-6, "log Q continuous at 20");
    check(std::isfinite(log_q(60)) && log_q(60) < -1700, "log Q far beyond the range of erfc");

    RateEstimate mean;
    mean.add_log(std::log(1e-10));
    mean.add_log(std::log(1e-20));
    near(mean.log10_mean(), std::log10(0.5e-10), 1e-9, "mean of 1e-10 and 1e-20");
    RateEstimate reversed;
    reversed.add_log(std::log(1e-20));
    reversed.add_log(std::log(1e-10));
    near(reversed.log10_mean(), std::log10(0.5e-10), 1e-9, "mean, other order");

    near(log_add(std::log(3e-200), std::log(1e-200)), std::log(4e-200), 1e-9, "sum of two logs");
    near(combined_jitter(0.018, 0.012), 0.021633, 1e-6, "transmitter and ring jitter");

    // eye of 0.6 UI a side around an offset centre, 0.02 UI rms
    const double x15 = 7.941345;
    for (double centre : {0.05, -0.05}) {
        auto rate = [centre](double shift) {
            return log_q((0.3 - std::fabs(shift - centre)) / 0.02) / std::log(10.0);
        };
        near(bathtub_margin(rate, -15, 0.02, 0.5), 0.25 - x15 * 0.02, 1e-4,
             "bathtub margin, centre " + std::to_string(centre));
    }
    auto closed = [](double) { return -3.0; };
    near(bathtub_margin(closed, -15, 0.02, 0.5), 0, 0, "bathtub of a closed eye");
}

// one bit between two neighbours of the other level, with straight edges
struct Trapezoid {
    double outer;   // level of the neighbours
    double level;   // level of the bit
    double start;   // the first edge leaves the outer level
    double rise;    // duration of the first edge
    double top;     // time at the bit's level
    double fall;    // duration of the second edge

    double operator()(double t) const
    {
        const double second = start + rise + top;
        if (t <= start || t >= second + fall)
            return outer;
        if (t < start + rise)
            return outer + (level - outer) * (t - start) / rise;
        if (t <= second)
            return level;
        return level + (outer - level) * (t - second) / fall;
    }
    double first_crossing(double threshold) const { return start + rise * (threshold - outer) / (level - outer); }
    double second_crossing(double threshold) const
    {
        return start + rise + top + fall * (level - threshold) / (level - outer);
    }
    double first_slope() const { return std::fabs(level - outer) / rise; }
    double second_slope() const { return std::fabs(level - outer) / fall; }
};

constexpr double unit_interval = 500e-12;
constexpr double walk_step = unit_interval / 16;
constexpr double walk_reach = unit_interval;

// the known answer: both jitter tails at the crossings, each with the noise through its own slope
double expected_log(double left, double left_slope, double right, double right_slope, double margin_v,
                    const EstimateAssumptions& assumptions)
{
    auto tail = [&](double distance, double slope) {
        return q_function(distance / std::hypot(assumptions.jitter_s, assumptions.noise_v / slope));
    };
    double sum = tail(left, left_slope) + tail(right, right_slope);
    if (assumptions.noise_v > 0)
        sum += q_function(margin_v / assumptions.noise_v);
    return std::log(sum);
}

double log_error_at(const Trapezoid& eye, double threshold, int bit, double instant, double shift,
                    const EstimateAssumptions& assumptions)
{
    const BitWindow window = bit_window(eye, instant, threshold, bit, walk_step, walk_reach);
    return log_bit_error(window, eye, threshold, bit, instant + shift, assumptions);
}

// a factor of 2 in the rate is 0.69 in its log, so a known answer is held to a tenth of that
constexpr double log_tolerance = 0.07;

void distinct(double answer, double wrong, const std::string& what)
{
    check(std::fabs(answer - wrong) > std::log(2.0), "the known answer tells " + what + " apart");
}

void test_trapezoid_flat_top()
{
    // the worst bit at typ: 326 mV on a flat top, each crossing 0.357 UI away
    const double distance = 0.357 * unit_interval;
    const Trapezoid eye{-0.326, 0.326, 0, 250e-12, 2 * distance - 250e-12, 250e-12};
    const double instant = eye.first_crossing(0) + distance;
    near(eye(instant), 0.326, 1e-9, "flat top sampled on its top");
    EstimateAssumptions assumptions;
    assumptions.jitter_s = 0.0216 * unit_interval;

    const double answer = std::log(2 * q_function(distance / assumptions.jitter_s));
    const double got = log_error_at(eye, 0, 1, instant, 0, assumptions);
    near(got, answer, log_tolerance, "flat top gives Q(d/sigma) of its crossings");
    // the slope at the instant is zero, so through it only the noise would count, and here it has none
    check(got > std::log(1e-100), "flat top is not read through its zero slope");

    assumptions.noise_v = 1.3e-3;
    near(log_error_at(eye, 0, 1, instant, 0, assumptions),
         expected_log(distance, eye.first_slope(), distance, eye.second_slope(), 0.326, assumptions), log_tolerance,
         "flat top with slicer noise");

    // a top of 5 mV is wide open in time, so the noise at the instant decides
    const Trapezoid shallow{-0.005, 0.005, 0, 20e-12, 2 * distance - 20e-12, 20e-12};
    const double shallow_instant = shallow.first_crossing(0) + distance;
    const double shallow_answer = expected_log(distance, shallow.first_slope(), distance, shallow.second_slope(),
                                               0.005, assumptions);
    near(log_error_at(shallow, 0, 1, shallow_instant, 0, assumptions), shallow_answer, log_tolerance,
         "shallow flat top through the noise at the instant");
    near(shallow_answer, std::log(q_function(0.005 / 1.3e-3)), 0.01, "shallow flat top is set by the noise");
}

void test_trapezoid_unequal_edges()
{
    EstimateAssumptions assumptions;
    assumptions.jitter_s = 0.0216 * unit_interval;
    assumptions.noise_v = 10e-3;
    assumptions.spacing_s = 10e-12;
    const double steep = 60e-12;
    const double shallow = 240e-12;
    for (bool steep_first : {true, false}) {
        const std::string order = steep_first ? "steep rise, shallow fall" : "shallow rise, steep fall";
        const Trapezoid eye{-0.3, 0.3, 0, steep_first ? steep : shallow, 60e-12, steep_first ? shallow : steep};
        const double left = eye.first_crossing(0);
        const double right = eye.second_crossing(0);
        const double instant = left + 80e-12;
        const double to_right = right - instant;
        check(to_right > 100e-12, order + ": the instant is off centre, nearer the first crossing");

        // the spacing error moves the instant 10 ps toward the nearer crossing
        const double moved = instant - assumptions.spacing_s;
        const double answer = expected_log(80e-12 - 10e-12, eye.first_slope(), to_right + 10e-12, eye.second_slope(),
                                           eye(moved), assumptions);
        const double got = log_error_at(eye, 0, 1, instant, 0, assumptions);
        near(got, answer, log_tolerance, order + ": Q of each crossing with its own slope");

        const double swapped = expected_log(80e-12 - 10e-12, eye.second_slope(), to_right + 10e-12, eye.first_slope(),
                                            eye(moved), assumptions);
        distinct(answer, swapped, order + ": crossings swapped");
        const double away = expected_log(80e-12 + 10e-12, eye.first_slope(), to_right - 10e-12, eye.second_slope(),
                                         eye(instant + 10e-12), assumptions);
        distinct(answer, away, order + ": spacing error toward the farther crossing");
    }
}

void test_trapezoid_threshold()
{
    EstimateAssumptions assumptions;
    assumptions.jitter_s = 0.0216 * unit_interval;
    const double threshold = 10e-3;
    for (int bit : {1, 0}) {
        const std::string name = bit ? "a one" : "a zero";
        const Trapezoid eye{bit ? -0.2 : 0.2, bit ? 0.2 : -0.2, 0, 200e-12, 60e-12, 200e-12};
        const double instant = 0.5 * (eye.first_crossing(0) + eye.second_crossing(0));
        const double left = instant - eye.first_crossing(threshold);
        const double right = eye.second_crossing(threshold) - instant;
        near(left, bit ? 125e-12 : 135e-12, 1e-15, name + ": distance to the 10 mV crossing");
        const double answer = std::log(q_function(left / assumptions.jitter_s) + q_function(right / assumptions.jitter_s));
        const double got = log_error_at(eye, threshold, bit, instant, 0, assumptions);
        near(got, answer, log_tolerance, name + ": Q of the distance to the 10 mV crossings");
        const double at_zero = std::log(2 * q_function(130e-12 / assumptions.jitter_s));
        distinct(answer, at_zero, name + ": crossings taken at 0 V");
    }
}

void test_trapezoid_shifted()
{
    EstimateAssumptions assumptions;
    assumptions.jitter_s = 0.0216 * unit_interval;
    assumptions.spacing_s = 5e-12;
    const Trapezoid eye{-0.3, 0.3, 0, 100e-12, 200e-12, 100e-12};
    const double left = eye.first_crossing(0);
    const double right = eye.second_crossing(0);
    const double instant = 0.5 * (left + right);
    const double half = 0.5 * (right - left);
    const double shift = 40e-12;
    for (double direction : {1.0, -1.0}) {
        const std::string name = direction > 0 ? "late" : "early";
        const double answer = std::log(q_function((half - shift - 5e-12) / assumptions.jitter_s) +
                                       q_function((half + shift + 5e-12) / assumptions.jitter_s));
        const double got = log_error_at(eye, 0, 1, instant, direction * shift, assumptions);
        near(got, answer, log_tolerance, name + " instant: Q of its own distances");
        distinct(answer, log_error_at(eye, 0, 1, instant, 0, assumptions), name + " instant: an unshifted one");
    }

    // one bit alone: the margin at 1e-15 is its half width less the spacing error and 7.94 sigma
    const BitWindow window = bit_window(eye, instant, 0, 1, walk_step, walk_reach);
    auto rate = [&](double shift_ui) {
        return log_bit_error(window, eye, 0, 1, instant + shift_ui * unit_interval, assumptions) / std::log(10.0);
    };
    const double x15 = 7.941345;
    near(bathtub_margin(rate, -15, 0.02, 0.5), (half - 5e-12 - x15 * assumptions.jitter_s) / unit_interval, 2e-4,
         "bathtub margin of one trapezoid bit");
}

void test_trapezoid_closed()
{
    EstimateAssumptions assumptions;
    assumptions.jitter_s = 0.0216 * unit_interval;
    const Trapezoid eye{-0.3, 0.3, 0, 100e-12, 200e-12, 100e-12};
    const BitWindow wrong = bit_window(eye, 350e-12, 0, 0, walk_step, walk_reach);
    check(!wrong.open, "a one read as a zero has no window");
    near(log_bit_error(wrong, eye, 0, 0, 350e-12, assumptions), 0, 0, "a bit wrong at its instant counts as an error");
    // a shift that carries the instant past a crossing is an error at least half the time
    const double instant = 200e-12;
    check(log_error_at(eye, 0, 1, instant, 180e-12, assumptions) > std::log(0.5), "an instant past the crossing");
}

// several trapezoid bits on two slicers, each slicer with its residual in its own worse direction
void test_bit_estimate()
{
    EstimateAssumptions assumptions;
    assumptions.jitter_s = 0.0216 * unit_interval;
    const double residual = 20e-3;
    // slicer 0 takes a one (hurt by a raised threshold), slicer 1 a zero (hurt by a lowered one)
    const Trapezoid one{-0.2, 0.2, 0, 200e-12, 60e-12, 200e-12};
    const Trapezoid zero{0.2, -0.2, 1e-9, 200e-12, 60e-12, 200e-12};
    auto voltage = [&](double t) { return t < 0.9e-9 ? one(t) : zero(t); };
    const double one_instant = 0.5 * (one.first_crossing(0) + one.second_crossing(0));
    const double zero_instant = 0.5 * (zero.first_crossing(0) + zero.second_crossing(0));
    const std::vector<SampledBit> bits{{one_instant, 0, 0, 1}, {zero_instant, 1, 0, 0}};
    for (bool reversed : {false, true}) {
        std::vector<SampledBit> ordered = bits;
        if (reversed)
            std::reverse(ordered.begin(), ordered.end());
        const BitEstimate estimate(voltage, ordered, assumptions, residual, walk_step, walk_reach);
        // a 20 mV residual at 2 mV/ps moves each crossing 10 ps toward the instant
        const double each = 2 * q_function((130e-12 - 10e-12) / assumptions.jitter_s);
        near(estimate.log10_rate(0) * std::log(10.0), std::log(each), log_tolerance,
             std::string("each slicer's residual in its own worse direction") + (reversed ? ", reversed" : ""));
        const double shifted = q_function((120e-12 - 30e-12) / assumptions.jitter_s);
        near(estimate.log10_rate(30e-12) * std::log(10.0), std::log(shifted), log_tolerance,
             std::string("both instants shifted alike") + (reversed ? ", reversed" : ""));
    }

    std::vector<std::array<RateEstimate, 2>> slicers(2);
    slicers[0][0].add_log(std::log(1e-20));
    slicers[0][1].add_log(std::log(1e-30));
    slicers[1][0].add_log(std::log(1e-40));
    slicers[1][1].add_log(std::log(1e-24));
    near(log10_mean_worst_residual(slicers), std::log10((1e-20 + 1e-24) / 2), 1e-9, "worse sign per slicer");
}

void test_worst()
{
    for (bool reversed : {false, true}) {
        std::vector<double> values{66.6, 1000, 71.2};
        if (reversed)
            std::reverse(values.begin(), values.end());
        Worst largest(true);
        Worst smallest(false);
        for (double value : values) {
            largest.add(value);
            smallest.add(value);
        }
        near(largest.value(), 1000, 0, "worst as the largest");
        near(smallest.value(), 66.6, 0, "worst as the smallest");
    }
    Worst negative(true);
    negative.add(-300);
    negative.add(-190);
    near(negative.value(), -190, 0, "worst rate of two negative logs");
}

void test_lock_history()
{
    const std::vector<Change> steps{{0, 0}, {1e-6, 1}, {4e-6, 2}, {13e-6, 3}, {61e-6, 4}, {70e-6, 5}};
    const LockResult result = lock_from_history(steps, {{0, 0}, {70e-6, 1}});
    check(result.locked, "lock found");
    near(result.lock_time_s(), 66e-6, 1e-12, "lock time from the band step");

    const LockResult early = lock_from_history(steps, {{0, 1}, {0.5e-6, 0}});
    check(!early.locked, "a lock flag before acquisition does not count");

    const LockResult error = lock_from_history({{0, 0}, {1e-6, 1}, {51e-6, 6}}, {{0, 0}});
    check(!error.locked && error.acquisition_start_s < 0 && error.final_step == 6,
          "the error step is not an acquisition");

    const LockResult restarted = lock_from_history({{0, 0}, {4e-6, 2}, {20e-6, 0}, {24e-6, 2}}, {{0, 0}, {90e-6, 1}});
    near(restarted.lock_time_s(), 86e-6, 1e-12, "a restart counts from the first band step");
}

void test_step_times()
{
    const std::vector<Change> steps{{0, 0}, {1e-6, 1}, {4e-6, 2}, {20e-6, 3}, {68e-6, 4}, {77e-6, 5}};
    const StepTimes times = step_times(steps, 77e-6);
    near(times.band_s, 16e-6, 1e-12, "band step time");
    near(times.frequency_s, 48e-6, 1e-12, "frequency step time");
    near(times.phase_s, 9e-6, 1e-12, "phase step time");

    // a return to the band step after a restart counts from its last entry
    const StepTimes again = step_times({{0, 2}, {3e-6, 0}, {5e-6, 2}, {20e-6, 3}, {60e-6, 4}}, 70e-6);
    near(again.band_s, 15e-6, 1e-12, "band step from its last entry");
    check(step_times({{0, 2}, {20e-6, 4}, {30e-6, 3}}, 40e-6).band_s < 0, "phase before frequency is refused");
    check(step_times(steps, 60e-6).band_s < 0, "no phase step before lock is refused");
}

void test_held_through()
{
    const std::vector<Change> locks{{0, 0}, {70e-6, 1}, {90e-6, 0}, {91e-6, 1}};
    check(held_through(locks, 74e-6, 82e-6), "locked over the whole window");
    check(held_through(locks, 70e-6, 82e-6), "locked from the window's start");
    check(!held_through(locks, 74e-6, 95e-6), "a drop inside the window");
    check(!held_through(locks, 65e-6, 82e-6), "not yet locked at the window's start");
    check(held_through(locks, 92e-6, 99e-6), "locked again before the window");
    check(!held_through({}, 0, 1e-6), "no history is no lock");
}

void test_integral_code()
{
    check(integral_code(112012, 116) == 438, "a fraction and sigma that reach 256 carry one code");
    check(integral_code(112012, 115) == 437, "a fraction and sigma below 256 carry nothing");
    check(integral_code(437 << 8, 255) == 437, "a whole integral carries nothing");
    check(integral_code((1023 << 8) | 255, 255) == 1023, "the carry at the top code is clamped");
    check(integral_code(0, 0) == 0, "zero integral");
}

void test_ring()
{
    Ring ring(2e-9, 0.25);
    ring.set_target(0, 500e6);
    ring.start(0, true);
    near(ring.time_of_phase(1.25), 2e-9, 1e-15, "settled ring period");

    // from rest the phase lags by f tau once settled
    Ring rest(2e-9);
    rest.set_target(0, 500e6);
    rest.start(0);
    rest.advance(100e-9);
    near(rest.phase(), 500e6 * (100e-9 - 2e-9), 1e-6, "phase lag after a start from rest");
    near(rest.time_of_phase(rest.phase() + 0.125), 100e-9 + 0.25e-9, 1e-15, "one phase step");

    rest.set_target(100e-9, 550e6);
    rest.advance(200e-9);
    near(rest.frequency(), 550e6, 1, "settled after a code step");
    rest.stop(200e-9);
    check(rest.time_of_phase(rest.phase() + 1) < 0, "a stopped ring has no next edge");
}

void test_fft()
{
    Random random(11);
    std::vector<std::complex<double>> values(16);
    for (auto& value : values)
        value = {random.normal(), random.normal()};
    for (int sign : {-1, 1}) {
        auto transformed = values;
        fft(transformed, sign);
        double largest = 0;
        for (std::size_t k = 0; k < values.size(); ++k) {
            std::complex<double> direct = 0;
            for (std::size_t n = 0; n < values.size(); ++n)
                direct += values[n] * std::polar(1.0, sign * 2 * M_PI * double(k * n) / 16.0);
            largest = std::max(largest, std::abs(transformed[k] - direct));
        }
        near(largest, 0, 1e-12, "fft of 16 points against the direct sum, sign " + std::to_string(sign));
    }
    std::vector<std::complex<double>> half(9);
    for (std::size_t k = 0; k < half.size(); ++k)
        half[k] = {random.normal(), k == 0 || k == 8 ? 0.0 : random.normal()};
    std::vector<std::complex<double>> full(16);
    for (std::size_t k = 0; k < 16; ++k)
        full[k] = k <= 8 ? half[k] : std::conj(half[16 - k]);
    fft(full, 1);
    const auto samples = hermitian_inverse_fft(half);
    double largest = samples.size() == 16 ? 0 : 1;
    for (std::size_t n = 0; n < samples.size(); ++n)
        largest = std::max({largest, std::fabs(samples[n] - full[n].real()), std::fabs(full[n].imag())});
    near(largest, 0, 1e-12, "inverse fft of a hermitian spectrum against the full transform");

    std::vector<std::complex<double>> odd(12);
    bool refused = false;
    try {
        fft(odd, 1);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check(refused, "fft of 12 points refused");
}

RingNoise noise_table(std::vector<double> frequency_hz, std::vector<double> density)
{
    RingNoise table;
    table.frequency_hz = std::move(frequency_hz);
    table.density = std::move(density);
    return table;
}

void test_noise_table()
{
    const RingNoise table = noise_table({1e6, 1e8, 1e9}, {2e-7, 2e-9, 1e-9});
    near(table.at(1e7) / 2e-8, 1, 1e-9, "log-log half way between two rows");
    near(table.at(3e8) / 2e-9, std::pow(0.5, std::log10(3.0)), 1e-9, "log-log at 300 MHz");
    near(table.at(1e8) / 2e-9, 1, 0, "on a row");
    near(table.at(1e3) / 2e-7, 1, 0, "the first row held below it");
    near(table.at(0) / 2e-7, 1, 0, "the first row held at zero frequency");
    near(table.at(5e9) / 1e-9, 1, 0, "the last row held above it");
}

// one-sided density of a sequence, hann-windowed segments averaged, at each bin of a segment
std::vector<double> periodogram(const std::vector<double>& samples, double step, std::size_t length)
{
    std::vector<double> window(length);
    double power = 0;
    for (std::size_t n = 0; n < length; ++n) {
        window[n] = 0.5 - 0.5 * std::cos(2 * M_PI * double(n) / double(length));
        power += window[n] * window[n];
    }
    std::vector<double> density(length / 2, 0.0);
    const std::size_t segments = samples.size() / length;
    for (std::size_t segment = 0; segment < segments; ++segment) {
        std::vector<std::complex<double>> values(length);
        for (std::size_t n = 0; n < length; ++n)
            values[n] = samples[segment * length + n] * window[n];
        fft(values, -1);
        for (std::size_t k = 1; k < length / 2; ++k)
            density[k] += 2 * step * std::norm(values[k]) / power / double(segments);
    }
    return density;
}

std::vector<double> noise_samples(FrequencyNoise& noise, std::size_t count)
{
    std::vector<double> samples(count);
    for (std::size_t k = 0; k < count; ++k)
        samples[k] = noise.fraction((double(k) + 0.5) * noise.step());
    return samples;
}

void test_noise_flat()
{
    constexpr double step = 0.5e-9;
    const double density = 1e-6;
    FrequencyNoise noise(noise_table({1e3, 1e9}, {density, density}), step, 16384 * step, 3);
    const auto samples = noise_samples(noise, std::size_t(1) << 20);
    double sum = 0;
    double squares = 0;
    for (double sample : samples) {
        sum += sample;
        squares += sample * sample;
    }
    const double mean = sum / double(samples.size());
    const double variance = squares / double(samples.size()) - mean * mean;
    const double expected = density * density / (2 * step);
    near(variance / expected, 1, 0.03, "flat density, variance against S / (2 dt)");
    near(mean / std::sqrt(expected), 0, 0.01, "flat density, mean against the deviation");

    // the integral is the sum of the steps, linear within one
    near(noise.integral(3 * step) / step, samples[0] + samples[1] + samples[2], 1e-15, "integral of three steps");
    near(noise.integral(3.25 * step) / step, samples[0] + samples[1] + samples[2] + 0.25 * samples[3], 1e-15,
         "integral a quarter into a step");

    FrequencyNoise again(noise_table({1e3, 1e9}, {density, density}), step, 16384 * step, 3);
    check(again.fraction(12345 * step) == samples[12345], "the same seed draws the same sequence");
    FrequencyNoise other(noise_table({1e3, 1e9}, {density, density}), step, 16384 * step, 4);
    check(other.fraction(12345 * step) != samples[12345], "another seed draws another sequence");
}

// The mean of a block is its bin 0, which must hold the power from zero to half a bin (976.6 kHz here). The
// density is flat to 1 kHz and falls as 1/f^2 from there, so half of that power lies below 1 kHz.
void test_noise_block_mean()
{
    constexpr double step = 0.5e-9;
    constexpr long length = 1024;
    FrequencyNoise noise(noise_table({1e3, 1e6}, {1e-5, 1e-8}), step, length * step, 7);
    check(noise.block() == length, "a span of 1024 steps draws blocks of 1024");
    check(FrequencyNoise(noise_table({1e3, 1e6}, {1e-5, 1e-8}), step, 12e-6, 7).block() == 32768,
          "a span of 12 us draws blocks of 32768");

    const long blocks = 2048;
    const auto samples = noise_samples(noise, std::size_t(blocks * length));
    double squares = 0;
    for (long block = 0; block < blocks; ++block) {
        double mean = 0;
        for (long k = 0; k < length; ++k)
            mean += samples[block * length + k] / length;
        squares += mean * mean;
    }
    const double half_bin = 0.5 / (length * step);
    const double expected = 1e-10 * 1e3 + 1e-10 * 1e3 * (1 - 1e3 / half_bin);
    near(squares / blocks / expected, 1, 0.12, "variance of a block's mean against the power below half a bin");
}

// 1e-12 /Hz below 100 MHz and 1e-14 /Hz above 110 MHz
void test_noise_two_levels()
{
    constexpr double step = 0.5e-9;
    constexpr std::size_t length = 1024;
    FrequencyNoise noise(noise_table({1e3, 1e8, 1.1e8, 1e9}, {1e-6, 1e-6, 1e-7, 1e-7}), step, 16384 * step, 5);
    const auto density = periodogram(noise_samples(noise, std::size_t(1) << 20), step, length);
    const double bin_hz = 1 / (double(length) * step);
    auto band = [&](double low, double high) {
        double sum = 0;
        int count = 0;
        for (std::size_t k = 1; k < density.size(); ++k)
            if (k * bin_hz >= low && k * bin_hz <= high) {
                sum += density[k];
                ++count;
            }
        return sum / count;
    };
    near(band(10e6, 80e6) / 1e-12, 1, 0.1, "two levels, 10 to 80 MHz, against 1e-12 /Hz");
    near(band(200e6, 900e6) / 1e-14, 1, 0.1, "two levels, 200 to 900 MHz, against 1e-14 /Hz");
}

void test_ring_noise()
{
    // a constant y moves the frequency by y f
    constexpr double step = 0.5e-9;
    FrequencyNoise constant(std::vector<double>(1000, 2e-3), step);
    Ring ring(2e-9, 0.25);
    ring.set_target(0, 500e6);
    ring.start(0, true);
    ring.set_noise(0, &constant);
    near(ring.time_of_phase(1.25) * 1e9, 2 / 1.002, 1e-8, "a period in ns with y = 0.002");
    ring.advance(100e-9);
    near(ring.phase(), 0.25 + 50 * 1.002, 1e-9, "phase after 100 ns with y = 0.002");

    Ring late(2e-9, 0.25);
    late.set_target(0, 500e6);
    late.start(0, true);
    late.set_noise(100e-9, &constant);
    late.advance(200e-9);
    near(late.phase(), 0.25 + 50 + 50 * 1.002, 1e-9, "noise that is switched on half way");
    late.set_noise(200e-9, nullptr);
    late.advance(300e-9);
    near(late.phase(), 0.25 + 100 + 50 * 1.002, 1e-9, "and off again");

    // edges from a start at rest through a code step, with a strong noise
    FrequencyNoise noise(noise_table({1e3, 1e9}, {1e-6, 1e-6}), step, 4096 * step, 9);
    Ring noisy(2e-9);
    Ring quiet(2e-9);
    for (Ring* each : {&noisy, &quiet}) {
        each->set_target(0, 500e6);
        each->start(0);
    }
    noisy.set_noise(0, &noise);
    double worst = 0;
    double moved = 0;
    for (int edge = 1; edge <= 400; ++edge) {
        if (edge == 100) {
            noisy.set_target(noisy.time(), 520e6);
            quiet.set_target(quiet.time(), 520e6);
        }
        const double t = noisy.time_of_phase(edge / 8.0);
        noisy.advance(t);
        worst = std::max(worst, std::fabs(noisy.phase() - edge / 8.0));
        quiet.advance(quiet.time_of_phase(edge / 8.0));
        moved = std::max(moved, std::fabs(noisy.time() - quiet.time()));
    }
    near(worst, 0, 1e-9, "the noisy ring's phase at its own edge times");
    check(moved > 1e-12, "the noise moves the edges, by " + std::to_string(moved * 1e12) + " ps");

    // a ring whose noise is taken off again runs exactly as one that never had any
    Ring detached(2e-9, 0.1);
    Ring plain(2e-9, 0.1);
    for (Ring* each : {&detached, &plain}) {
        each->set_target(0, 480e6);
        each->start(0);
    }
    detached.set_noise(0, &noise);
    detached.set_noise(0, nullptr);
    bool same = true;
    for (int edge = 1; edge <= 100; ++edge) {
        const double t = plain.time_of_phase(edge / 8.0);
        same = same && t == detached.time_of_phase(edge / 8.0);
        plain.advance(t);
        detached.advance(t);
        same = same && plain.phase() == detached.phase();
    }
    check(same, "a ring without noise is unchanged");

    bool refused = false;
    try {
        constant.fraction(1000 * step);
    } catch (const std::out_of_range&) {
        refused = true;
    }
    check(refused, "a given sequence ends where it ends");
}

// the noisy run samples bits 10 to 109, or -10 to 89, and the quiet one 0 to 99
void test_paired_wander()
{
    std::vector<BitPhase> quiet;
    for (long bit = 0; bit < 100; ++bit)
        quiet.push_back({bit, 0.01 * double(bit % 5) - 0.02});
    for (long offset : {10L, -10L}) {
        std::vector<BitPhase> noisy;
        for (long bit = offset; bit < 100 + offset; ++bit) {
            const double own = bit >= 0 && bit < 100 ? 0.01 * double(bit % 5) - 0.02 : 0.4;
            noisy.push_back({bit, own + ((bit % 2 + 2) % 2 == 0 ? 0.03 : -0.01)});
        }
        std::reverse(noisy.begin(), noisy.end());
        const std::string name = "paired wander, offset " + std::to_string(offset);
        near(paired_wander_ui(noisy, quiet), std::sqrt(0.0005), 1e-12, name);
        near(paired_wander_ui(quiet, noisy), std::sqrt(0.0005), 1e-12, name + ", other order");
    }
    bool refused = false;
    try {
        paired_wander_ui({{200, 0.1}}, quiet);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check(refused, "paired wander without a shared bit refused");
}

// instantaneous steps, so the line is a plain nrz waveform of +-0.5 V
void test_edge_cache()
{
    TxSettings tx;
    tx.sj_ui_pp = 0.3;
    tx.ppm = 300;
    Pair in_order(tx, 7, 0, 0.37, 5);
    Pair out_of_order(tx, 7, 0, 0.37, 5);
    const double late = out_of_order.edge_time(300, true);
    bool same = true;
    for (long k = 0; k <= 300; ++k)
        same = same && in_order.edge_time(k, true) == out_of_order.edge_time(k, true) &&
               in_order.edge_time(k, false) == out_of_order.edge_time(k, false);
    check(same && late == in_order.edge_time(300, true), "edge times do not depend on the order of the calls");

    const double ui = tx.unit_interval();
    const double start = in_order.nominal_start(40);
    const double skew = (in_order.bit(40) ? 0.5 : -0.5) * tx.dcd_ui;
    check(in_order.edge_time(40, false) == start + skew * ui + in_order.sinusoidal_shift(start),
          "edge time without random jitter");
    near(in_order.sinusoidal_shift(0.5e-6), 0.15 * ui, 1e-9 * ui, "sinusoidal jitter at its peak");
    check(in_order.edge_time(40, true) != in_order.edge_time(40, false), "random jitter moves an edge");
}

void test_line()
{
    Responses responses;
    responses.step = 1e-12;
    responses.victim.assign(200, 1.0);
    responses.victim[0] = 0;
    responses.aggressor1.assign(200, 0.0);
    responses.aggressor2.assign(200, 0.0);
    const Ctle flat{1.0, 1e15, 1e15, 1e15};

    TxSettings tx;
    tx.rj_ui = 0;
    tx.dcd_ui = 0.1;
    Pair victim(tx, 7, 0, 0.0, 1);
    Line line(responses, flat, &victim, nullptr, nullptr);
    const double ui = tx.unit_interval();

    // prbs7 from all ones starts 0000001 0000011
    near(line.voltage(3.5 * ui, false), -0.5, 1e-6, "a zero");
    near(line.voltage(6.5 * ui, false), 0.5, 1e-6, "a one");
    near(line.voltage(6.02 * ui, false), -0.5, 1e-6, "a rising edge comes 0.05 UI late");
    near(line.voltage(7.02 * ui, false), -0.5, 1e-6, "a falling edge comes 0.05 UI early");
    near(line.voltage(6.08 * ui, false), 0.5, 1e-6, "after the late rising edge");

    std::vector<int> bits;
    for (long k = 0; k < 400; ++k)
        bits.push_back(victim.bit(k));
    const Eye eye = measure_eye([&](double t) { return line.voltage(t, false); }, bits, ui, 8 * ui, 254);
    near(eye.width_ui, 0.9, 1.5 / 64, "eye width with 0.1 UI of duty-cycle distortion");
    near(eye.height_v, 1.0, 1e-6, "eye height");
    check(eye.latency == 0, "eye latency");
    near(eye.centre_s, 0.5 * ui, ui / 32, "eye centre");
}

RingTable ramp_table()
{
    RingTable table;
    for (int band = 0; band < RingTable::bands; ++band)
        for (int code = 0; code < RingTable::codes; ++code)
            table.set(band, code, 400e6 * (1 + 0.05 * band) * (1 + 0.15 * (code - 512) / 512.0));
    return table;
}

void test_ring_variants()
{
    const RingTable table = ramp_table();
    near(scaled_table(table, 0.45).frequency(8, 512), 0.45 * 560e6, 1e-3, "scaled table, band 8 code 512");
    near(scaled_table(table, 2.2).frequency(15, 1023), 2.2 * table.frequency(15, 1023), 1e-3, "scaled table, top");

    near(half_span(table, 7), 0.15 * 1023 / 1024, 1e-9, "half span of the ramp");
    const RingTable slow = table_with_span(table, 0.108, 7);
    near(half_span(slow, 7), 0.108, 1e-9, "half span after spreading");
    near(slow.frequency(3, 512), table.frequency(3, 512), 1e-3, "mid-scale kept by the spread");
    near(slow.frequency(7, 342) / slow.frequency(7, 512) - 1, -0.108 * 1024 / 1023 * 170 / 512, 1e-9,
         "code 342 on the slow lsb");
    check(slow.frequency(7, 682) > slow.frequency(7, 681), "the spread keeps the codes rising");

    near(drift_ratio(0, 4e-6, 200e-6, 1.06), 1, 0, "no drift before the start");
    near(drift_ratio(104e-6, 4e-6, 200e-6, 1.06), 1.03, 1e-12, "half the drift half way");
    near(drift_ratio(300e-6, 4e-6, 200e-6, 1 / 1.06), 1 / 1.06, 1e-12, "the whole drift after its end");

    check(first_range_mismatch({4, 4, 4}, 4) == -1, "every run on the table's range");
    check(first_range_mismatch({4, 4, 5}, 4) == 2, "a differing range last");
    check(first_range_mismatch({3, 4, 4}, 4) == 0, "a differing range first");
    check(first_range_mismatch({}, 4) == -1, "no locked run, no mismatch");

    RingRanges ranges;
    for (int range = 0; range < RingRanges::ranges; ++range)
        ranges.f_hz[range] = 300e6 * std::pow(1.21, range);
    ranges.kept = 3;
    near(ranges.scale(5), 1.21 * 1.21, 1e-12, "range scale two steps up");
    near(ranges.scale(0), std::pow(1.21, -3), 1e-12, "range scale three steps down");
    bool refused = false;
    try {
        ranges.scale(8);
    } catch (const std::out_of_range&) {
        refused = true;
    }
    check(refused, "range 8 refused");
}

void write(const fs::path& path, const std::string& text)
{
    std::ofstream(path) << text;
}

// the input error's message, or nothing when the folder is read or fails otherwise
std::string rejection(const fs::path& folder, const std::string& what)
{
    try {
        read_corner(folder.string());
    } catch (const InputError& error) {
        return error.what();
    } catch (const std::exception& error) {
        std::printf("FAIL %s raised an error that is not an input error: %s\n", what.c_str(), error.what());
        return "";
    }
    return "";
}

void test_inputs(const fs::path& cases)
{
    const fs::path good = cases / "typ";
    Corner corner;
    try {
        corner = read_corner(good.string());
    } catch (const std::exception& error) {
        check(false, std::string("good inputs read: ") + error.what());
        return;
    }
    near(corner.ring.frequency(0, 512), 340e6 * (1 + 0.15 * 6.4 / 512), 1, "ring table, band 0 code 512");
    near(corner.ring.frequency(15, 1023), 340e6 * std::pow(1.055, 15) * (1 + 0.15 * (1023 + 12.6 - 512) / 512), 100,
         "ring table, band 15 code 1023");
    near(corner.slicer_offsets[5], -14e-3, 1e-9, "slicer 5 offset");
    check(corner.ranges.kept == 4, "ring ranges, kept range 4");
    near(corner.frequency(4, 3, 100), corner.ring.frequency(3, 100), 1e-3, "the kept range is the table itself");
    near(corner.frequency(7, 8, 512), 340e6 * std::pow(1.055, 8) * (1 + 0.15 * 6.4 / 512) * std::pow(1.21, 3), 10,
         "range 7 at band 8 code 512");
    near(corner.frequency(0, 15, 1023) / corner.ring.frequency(15, 1023), std::pow(1.21, -4), 1e-6,
         "range 0 scales band 15 code 1023 as the probes");
    near(corner.blocks.ctle_fp2_hz, 1019e6, 1e-3, "ctle second pole");
    near(corner.responses.victim.front(), 0, 0, "responses start at zero change");
    near(corner.responses.victim.back(), 0.74, 0.001, "victim step");
    check(corner.ring_noise.frequency_hz.size() == 61, "ring noise, 61 rows");
    near(corner.ring_noise.at(1e6) / 2.4e-7, 1, 1e-6, "ring noise on its flat part");
    near(corner.ring_noise.at(1e8) / 2.4e-7, std::pow(50.0, -0.4), 1e-4, "ring noise at 100 MHz");

    const fs::path scratch = fs::temp_directory_path() / ("gauro_model_test_" + std::to_string(::getpid()));
    auto variant = [&](const std::string& name, const std::string& file,
                       const std::function<std::string(std::string)>& edit, bool names_file = false) {
        const fs::path folder = scratch / name;
        fs::create_directories(folder);
        for (const char* each :
             {"blocks.txt", "responses.csv", "ring_table.csv", "ring_ranges.csv", "slicers.csv", "ring_noise.csv"})
            fs::copy_file(good / each, folder / each, fs::copy_options::overwrite_existing);
        std::ifstream in(good / file);
        const std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
        if (edit)
            write(folder / file, edit(text));
        else
            fs::remove(folder / file);
        const std::string message = rejection(folder, name);
        check(!message.empty(), "rejects " + name);
        if (names_file)
            check(message.find((folder / file).string()) != std::string::npos, name + " names its file: " + message);
    };
    auto replace = [](std::string text, const std::string& from, const std::string& to) {
        const auto at = text.find(from);
        if (at != std::string::npos)
            text.replace(at, from.size(), to);
        return text;
    };
    variant("missing_ring_table", "ring_table.csv", nullptr);
    variant("missing_blocks", "blocks.txt", nullptr);
    variant("missing_key", "blocks.txt", [&](std::string t) { return replace(t, "trim_lsb_v", "trim_step_v"); });
    variant("garbled_value", "blocks.txt", [&](std::string t) { return replace(t, "= 0.986", "= 0.98x6"); });
    variant("negative_pole", "blocks.txt", [&](std::string t) { return replace(t, "ctle_fp1_hz = ", "ctle_fp1_hz = -"); });
    variant("ring_header", "ring_table.csv", [&](std::string t) { return replace(t, "band,code,f_hz", "band,code,f"); });
    variant("ring_short", "ring_table.csv", [&](std::string t) { return t.substr(0, t.size() / 2); });
    variant("ring_garbled", "ring_table.csv", [&](std::string t) { return replace(t, "\n3,17,", "\n3,17,x"); });
    variant("ring_duplicate", "ring_table.csv", [&](std::string t) { return replace(t, "\n3,17,", "\n3,16,"); });
    variant("missing_ring_ranges", "ring_ranges.csv", nullptr);
    variant("ranges_header", "ring_ranges.csv", [&](std::string t) { return replace(t, "range,f_hz,kept", "range,f_hz"); });
    variant("ranges_garbled", "ring_ranges.csv", [&](std::string t) { return replace(t, "\n5,", "\n5,x"); });
    variant("ranges_short", "ring_ranges.csv", [&](std::string t) { return t.substr(0, t.find("\n7,")); });
    variant("ranges_two_kept", "ring_ranges.csv", [&](std::string t) { return replace(t, ",0\n6,", ",1\n6,"); });
    variant("ranges_none_kept", "ring_ranges.csv", [&](std::string t) { return replace(t, ",1\n5,", ",0\n5,"); });
    variant("ranges_kept_flag", "ring_ranges.csv", [&](std::string t) { return replace(t, ",1\n5,", ",2\n5,"); });
    variant("ranges_swapped", "ring_ranges.csv", [&](std::string t) {
        const auto first = t.find("\n2,") + 3;
        const auto second = t.find("\n3,") + 3;
        const auto a = t.substr(first, t.find(',', first) - first);
        const auto b = t.substr(second, t.find(',', second) - second);
        t.replace(second, b.size(), a);
        return t.replace(first, a.size(), b);
    });
    variant("ranges_kept_elsewhere", "ring_ranges.csv", [&](std::string t) {
        return replace(replace(t, ",1\n5,", ",0\n5,"), ",0\n6,", ",1\n6,");
    });
    variant("responses_grid", "responses.csv", [&](std::string t) { return replace(t, "5.000000e-11,", "5.100000e-11,"); });
    variant("responses_columns", "responses.csv", [&](std::string t) { return replace(t, "aggressor2_v", "other_v"); });
    variant("responses_empty", "responses.csv", [](std::string) { return std::string("time_s,victim_v,aggressor1_v,aggressor2_v\n"); });
    variant("slicers_missing_row", "slicers.csv", [&](std::string t) { return replace(t, "\n7,", "\n6,"); });
    variant("slicers_garbled", "slicers.csv", [&](std::string t) { return replace(t, "\n2,", "\n2,,"); });

    // ring noise, every error naming the file
    auto noise = [&](const std::string& name, const std::function<std::string(std::string)>& edit) {
        variant(name, "ring_noise.csv", edit, true);
    };
    const std::string first_row = "\n1.000000e+03,2.4000e-07";
    const std::string second_row = "\n1.258925e+03,2.4000e-07";
    const std::string row_1mhz = "\n1.000000e+06,2.4000e-07";
    noise("missing_ring_noise", nullptr);
    noise("noise_header", [&](std::string t) { return replace(t, "fractional_fm_per_rthz", "fm_hz"); });
    noise("noise_garbled", [&](std::string t) { return replace(t, row_1mhz, "\n1.000000e+06,x2.4000e-07"); });
    noise("noise_unsorted", [&](std::string t) { return replace(t, first_row + second_row, second_row + first_row); });
    noise("noise_repeated_frequency", [&](std::string t) { return replace(t, second_row, first_row); });
    noise("noise_zero", [&](std::string t) { return replace(t, row_1mhz, "\n1.000000e+06,0"); });
    noise("noise_negative", [&](std::string t) { return replace(t, row_1mhz, "\n1.000000e+06,-2.4000e-07"); });
    noise("noise_negative_frequency", [&](std::string t) { return replace(t, first_row, "\n-1.0e+03,2.4000e-07"); });
    noise("noise_infinite", [&](std::string t) { return replace(t, row_1mhz, "\n1.000000e+06,inf"); });
    noise("noise_one_row", [&](std::string t) { return t.substr(0, t.find(second_row) + 1); });
    noise("noise_no_rows", [](std::string) { return std::string("frequency_hz,fractional_fm_per_rthz\n"); });
    fs::remove_all(scratch);
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: model_test CASES_FOLDER\n");
        return 2;
    }
    test_ctle();
    test_prbs();
    test_estimate();
    test_trapezoid_flat_top();
    test_trapezoid_unequal_edges();
    test_trapezoid_threshold();
    test_trapezoid_shifted();
    test_trapezoid_closed();
    test_bit_estimate();
    test_worst();
    test_lock_history();
    test_integral_code();
    test_step_times();
    test_held_through();
    test_ring();
    test_fft();
    test_noise_table();
    test_noise_flat();
    test_noise_two_levels();
    test_noise_block_mean();
    test_ring_noise();
    test_paired_wander();
    test_ring_variants();
    test_line();
    test_edge_cache();
    test_inputs(argv[1]);
    std::printf("%d checks, %d failed\n", checks, failures);
    return failures ? 1 : 0;
}
