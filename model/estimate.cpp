#include "estimate.hpp"

#include <algorithm>
#include <cmath>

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

double RateEstimate::log10_mean() const
{
    if (!count_)
        return 0;
    return (largest_ + std::log(scaled_sum_ / count_)) / std::log(10.0);
}

double decision_sigma(double noise_v_rms, double slope_v_per_s, double jitter_s_rms)
{
    const double jitter_v = slope_v_per_s * jitter_s_rms;
    return std::sqrt(noise_v_rms * noise_v_rms + jitter_v * jitter_v);
}

double bathtub_margin(const std::function<double(double)>& log10_rate, double target_log10, double step,
                      double limit)
{
    if (log10_rate(0) >= target_log10)
        return 0;
    double smallest = limit;
    for (double direction : {1.0, -1.0}) {
        double inside = 0;
        double outside = -1;
        for (double shift = step; shift <= limit + 1e-12; shift += step) {
            if (log10_rate(direction * shift) >= target_log10) {
                outside = shift;
                break;
            }
            inside = shift;
        }
        if (outside < 0)
            continue;
        for (int iteration = 0; iteration < 30 && outside - inside > 1e-5; ++iteration) {
            const double middle = 0.5 * (inside + outside);
            (log10_rate(direction * middle) >= target_log10 ? outside : inside) = middle;
        }
        smallest = std::min(smallest, 0.5 * (inside + outside));
    }
    return smallest;
}

}
