#pragma once

#include <functional>
#include <vector>

namespace gauro {

double q_function(double x);
double log_q(double x);

// mean of probabilities given as natural logs, kept in logs so that 1e-300 still counts
class RateEstimate {
public:
    void add_log(double log_probability);
    void add_margin(double margin, double sigma) { add_log(log_q(margin / sigma)); }
    long count() const { return count_; }
    double log10_mean() const;

private:
    double largest_ = -1e300;
    double scaled_sum_ = 0;
    long count_ = 0;
};

// noise at the slicer: its own input noise and the random jitter through the local slope
double decision_sigma(double noise_v_rms, double slope_v_per_s, double jitter_s_rms);

// running worst of a figure, the largest or the smallest
class Worst {
public:
    explicit Worst(bool largest) : largest_(largest) {}
    void add(double value)
    {
        if (!seen_ || (largest_ ? value > value_ : value < value_))
            value_ = value;
        seen_ = true;
    }
    bool seen() const { return seen_; }
    double value() const { return value_; }

private:
    bool largest_;
    bool seen_ = false;
    double value_ = 0;
};

// smaller shift, either way, at which log10 of the rate first reaches the target
double bathtub_margin(const std::function<double(double)>& log10_rate, double target_log10, double step,
                      double limit);

}
