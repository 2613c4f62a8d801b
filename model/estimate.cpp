#include "estimate.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <utility>

namespace gauro {

double q_function(double x)
{
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

// erfc underflows near x = 37, so the asymptotic series takes over well before
double log_q(double x)
{
    if (x < 20)
        return std::log(q_function(x));
    const double inverse_square = 1 / (x * x);
    return -0.5 * x * x - std::log(x) - 0.5 * std::log(2 * M_PI) +
           std::log(1 - inverse_square + 3 * inverse_square * inverse_square);
}

double log_add(double a, double b)
{
    const double larger = std::max(a, b);
    if (larger == -std::numeric_limits<double>::infinity())
        return larger;
    return larger + std::log1p(std::exp(std::min(a, b) - larger));
}

void RateEstimate::add_log(double log_probability)
{
    if (log_probability > largest_) {
        scaled_sum_ = scaled_sum_ * std::exp(largest_ - log_probability) + 1;
        largest_ = log_probability;
    } else {
        scaled_sum_ += std::exp(log_probability - largest_);
    }
    ++count_;
}

double RateEstimate::log_sum() const
{
    return largest_ + std::log(scaled_sum_);
}

double RateEstimate::log10_mean() const
{
    if (!count_)
        return 0;
    return (log_sum() - std::log(double(count_))) / std::log(10.0);
}

// The sign of a slicer's residual is fixed but unknown, so each slicer takes the sign that gives its own
// bits more errors, which is the worst of every combination of signs.
double log10_mean_worst_residual(const std::vector<std::array<RateEstimate, 2>>& slicers)
{
    double total = -std::numeric_limits<double>::infinity();
    long count = 0;
    for (const auto& signs : slicers) {
        if (signs[0].count() != signs[1].count())
            throw std::invalid_argument("rate estimate: both residual signs must hold the same bits");
        if (!signs[0].count())
            continue;
        total = log_add(total, std::max(signs[0].log_sum(), signs[1].log_sum()));
        count += signs[0].count();
    }
    if (!count)
        return 0;
    return (total - std::log(double(count))) / std::log(10.0);
}

double combined_jitter(double transmitter_rms, double ring_rms)
{
    return std::hypot(transmitter_rms, ring_rms);
}

namespace {

struct Bracket {
    double inside;
    double inside_value;   // positive
    double outside;
    double outside_value;  // zero or negative
};

// regula falsi (Illinois) on a function that is positive inside the bracket's first end and not outside
Bracket narrow(const std::function<double(double)>& function, Bracket bracket, double tolerance, int iterations)
{
    double inside_weight = bracket.inside_value;
    double outside_weight = bracket.outside_value;
    int kept = 0;
    for (int k = 0; k < iterations && std::fabs(bracket.outside - bracket.inside) > tolerance; ++k) {
        const double t = bracket.inside +
                         inside_weight / (inside_weight - outside_weight) * (bracket.outside - bracket.inside);
        const double value = function(t);
        if (value > 0) {
            bracket.inside = t;
            bracket.inside_value = inside_weight = value;
            if (kept == 1)
                outside_weight *= 0.5;
            kept = 1;
        } else {
            bracket.outside = t;
            bracket.outside_value = outside_weight = value;
            if (kept == -1)
                inside_weight *= 0.5;
            kept = -1;
        }
        if (value == 0)
            break;
    }
    return bracket;
}

// crossing search: steps out from the instant, then narrows the step that crosses
constexpr double crossing_tolerance_s = 0.02e-12;
constexpr int crossing_iterations = 40;

struct Crossing {
    double time;
    double slope;
};

Crossing refine(const std::function<double(double)>& margin, double inside, double inside_margin, double outside,
                double outside_margin)
{
    const Bracket found =
        narrow(margin, {inside, inside_margin, outside, outside_margin}, crossing_tolerance_s, crossing_iterations);
    const double fraction = found.inside_value / (found.inside_value - found.outside_value);
    const double time = found.inside + fraction * (found.outside - found.inside);
    const double width = std::fabs(found.outside - found.inside);
    if (width <= crossing_tolerance_s && width >= 1e-3 * crossing_tolerance_s)
        return {time, (found.inside_value - found.outside_value) / width};
    // a step that lands on the crossing leaves a bracket too wide or too narrow to give the slope
    const double slope = std::fabs(margin(time + crossing_tolerance_s) - margin(time - crossing_tolerance_s)) /
                         (2 * crossing_tolerance_s);
    return {time, slope};
}

}

std::vector<BitWindow> bit_windows(const std::function<double(double)>& voltage, double instant,
                                   const std::vector<double>& thresholds, int bit, double step, double reach)
{
    if (step <= 0 || reach < step)
        throw std::invalid_argument("bit window: the step must be positive and within the reach");
    const double sign = bit ? 1 : -1;
    std::vector<BitWindow> windows(thresholds.size());
    const double at_instant = voltage(instant);
    std::size_t open = 0;
    for (std::size_t j = 0; j < thresholds.size(); ++j)
        if (sign * (at_instant - thresholds[j]) > 0) {
            windows[j].open = true;
            windows[j].left_s = instant - reach;
            windows[j].right_s = instant + reach;
            ++open;
        }
    if (!open)
        return windows;

    for (int direction : {-1, 1}) {
        std::vector<bool> found(thresholds.size(), false);
        std::size_t left = open;
        double inside = instant;
        double inside_value = at_instant;
        for (double distance = step; distance <= reach + 1e-6 * step && left; distance += step) {
            const double t = instant + direction * distance;
            const double value = voltage(t);
            for (std::size_t j = 0; j < thresholds.size(); ++j) {
                if (!windows[j].open || found[j] || sign * (value - thresholds[j]) > 0)
                    continue;
                const double threshold = thresholds[j];
                auto margin = [&](double time) { return sign * (voltage(time) - threshold); };
                const Crossing crossing =
                    refine(margin, inside, sign * (inside_value - threshold), t, sign * (value - threshold));
                (direction < 0 ? windows[j].left_s : windows[j].right_s) = crossing.time;
                (direction < 0 ? windows[j].left_slope : windows[j].right_slope) = crossing.slope;
                found[j] = true;
                --left;
            }
            inside = t;
            inside_value = value;
        }
    }
    return windows;
}

BitWindow bit_window(const std::function<double(double)>& voltage, double instant, double threshold, int bit,
                     double step, double reach)
{
    return bit_windows(voltage, instant, {threshold}, bit, step, reach).front();
}

// The two timing terms are disjoint tails of one jitter, so they add. Near a crossing the slicer noise
// acts through that crossing's own slope, so it joins the jitter there in quadrature. The noise at the
// instant itself is added as a third term, which counts the noise near an edge at most twice but keeps a
// shallow flat top from passing on its width alone.
double log_bit_error(const BitWindow& window, const std::function<double(double)>& voltage, double threshold,
                     int bit, double instant, const EstimateAssumptions& assumptions)
{
    if (!window.open)
        return 0;
    double left = instant - window.left_s;
    double right = window.right_s - instant;
    double moved = instant;
    if (left <= right) {
        moved -= assumptions.spacing_s;
        left -= assumptions.spacing_s;
        right += assumptions.spacing_s;
    } else {
        moved += assumptions.spacing_s;
        left += assumptions.spacing_s;
        right -= assumptions.spacing_s;
    }

    auto timing = [&](double distance, double slope) {
        const double noise_s = slope > 0 ? assumptions.noise_v / slope : 0;
        const double sigma = std::hypot(assumptions.jitter_s, noise_s);
        if (sigma <= 0)
            return distance > 0 ? -std::numeric_limits<double>::infinity() : 0.0;
        return log_q(distance / sigma);
    };
    const double value = voltage(moved);
    const double margin = bit ? value - threshold : threshold - value;
    double noise = margin > 0 ? -std::numeric_limits<double>::infinity() : 0.0;
    if (assumptions.noise_v > 0)
        noise = log_q(margin / assumptions.noise_v);

    const double total = log_add(log_add(timing(left, window.left_slope), timing(right, window.right_slope)), noise);
    return std::min(0.0, total);
}

BitEstimate::BitEstimate(std::function<double(double)> voltage, std::vector<SampledBit> bits,
                         const EstimateAssumptions& assumptions, double residual_v, double step_s, double reach_s)
    : voltage_(std::move(voltage)), bits_(std::move(bits)), assumptions_(assumptions), residual_v_(residual_v)
{
    windows_.reserve(bits_.size());
    for (const SampledBit& sampled : bits_) {
        if (sampled.slicer < 0)
            throw std::invalid_argument("rate estimate: negative slicer index");
        slicers_ = std::max(slicers_, sampled.slicer + 1);
        const auto both = bit_windows(voltage_, sampled.time, {sampled.threshold + residual_v, sampled.threshold - residual_v},
                                      sampled.bit, step_s, reach_s);
        windows_.push_back({both[0], both[1]});
    }
}

double BitEstimate::log10_rate(double shift_s) const
{
    // both residual signs mostly move a bit's instant the same way, so the last voltage is kept
    double last_t = std::numeric_limits<double>::quiet_NaN();
    double last_v = 0;
    const std::function<double(double)> voltage = [&](double t) {
        if (t != last_t) {
            last_t = t;
            last_v = voltage_(t);
        }
        return last_v;
    };
    std::vector<std::array<RateEstimate, 2>> slicers(slicers_);
    for (std::size_t k = 0; k < bits_.size(); ++k) {
        const SampledBit& sampled = bits_[k];
        for (int sign = 0; sign < 2; ++sign) {
            const double threshold = sampled.threshold + (sign ? -residual_v_ : residual_v_);
            slicers[sampled.slicer][sign].add_log(log_bit_error(windows_[k][sign], voltage, threshold, sampled.bit,
                                                                sampled.time + shift_s, assumptions_));
        }
    }
    return log10_mean_worst_residual(slicers);
}

double bathtub_margin(const std::function<double(double)>& log10_rate, double target_log10, double step,
                      double limit)
{
    const double centre = log10_rate(0) - target_log10;
    if (centre >= 0)
        return 0;
    double smallest = limit;
    const int steps = static_cast<int>(std::floor(limit / step + 1e-9));
    for (double direction : {1.0, -1.0}) {
        double inside = 0;
        double inside_value = centre;
        double outside = -1;
        double outside_value = 0;
        // shifts on the grid k * step, so that a caller can keep the rates it has already estimated
        for (int k = 1; k <= steps; ++k) {
            const double shift = k * step;
            const double value = log10_rate(direction * shift) - target_log10;
            if (value >= 0) {
                outside = shift;
                outside_value = value;
                break;
            }
            inside = shift;
            inside_value = value;
        }
        if (outside < 0)
            continue;

        // narrowed on the log of the rate, which is smooth near the target, with its sign turned so that
        // the side below the target is the inside
        const auto below = [&](double shift) { return target_log10 - log10_rate(direction * shift); };
        const Bracket found = narrow(below, {inside, -inside_value, outside, -outside_value}, 1e-5, 30);
        smallest = std::min(smallest, 0.5 * (found.inside + found.outside));
    }
    return smallest;
}

}
