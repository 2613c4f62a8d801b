#pragma once

#include <array>
#include <functional>
#include <vector>

namespace gauro {

double q_function(double x);
double log_q(double x);

// log(exp(a) + exp(b)) without overflow or underflow
double log_add(double a, double b);

// mean of probabilities given as natural logs, kept in logs so that 1e-300 still counts
class RateEstimate {
public:
    void add_log(double log_probability);
    long count() const { return count_; }
    double log_sum() const;
    double log10_mean() const;

private:
    double largest_ = -1e300;
    double scaled_sum_ = 0;
    long count_ = 0;
};

// mean over the bits of every slicer, each slicer with its residual in the direction that gives it more errors
double log10_mean_worst_residual(const std::vector<std::array<RateEstimate, 2>>& slicers);

double combined_jitter(double transmitter_rms, double ring_rms);

struct EstimateAssumptions {
    double jitter_s = 0;   // rms, between the data and the sampling instant
    double noise_v = 0;    // rms at the slicer input
    double spacing_s = 0;  // phase spacing error, moved toward the nearer crossing of every bit
};

// the stretch about a bit's sampling instant over which the waveform lies on the bit's side of the threshold
struct BitWindow {
    bool open = false;       // the bit is right at its own instant
    double left_s = 0;       // crossing before the instant, or the search's reach when there is none
    double right_s = 0;
    double left_slope = 0;   // |dv/dt| at each crossing, zero at a reach
    double right_slope = 0;
};

BitWindow bit_window(const std::function<double(double)>& voltage, double instant, double threshold, int bit,
                     double step, double reach);
// the same for several thresholds from one walk of the waveform
std::vector<BitWindow> bit_windows(const std::function<double(double)>& voltage, double instant,
                                   const std::vector<double>& thresholds, int bit, double step, double reach);

// natural log of the error probability of a bit sampled at instant, which may lie shifted from the one
// that its window was found from
double log_bit_error(const BitWindow& window, const std::function<double(double)>& voltage, double threshold,
                     int bit, double instant, const EstimateAssumptions& assumptions);

struct SampledBit {
    double time;
    int slicer;
    double threshold;  // the slicer's own, before its residual
    int bit;
};

// the estimate over a set of sampled bits of one waveform, with every instant shifted alike
class BitEstimate {
public:
    BitEstimate(std::function<double(double)> voltage, std::vector<SampledBit> bits,
                const EstimateAssumptions& assumptions, double residual_v, double step_s, double reach_s);
    double log10_rate(double shift_s) const;
    long count() const { return static_cast<long>(bits_.size()); }

private:
    std::function<double(double)> voltage_;
    std::vector<SampledBit> bits_;
    EstimateAssumptions assumptions_;
    double residual_v_;
    int slicers_ = 0;
    // per bit, its window with the slicer's residual raised and lowered
    std::vector<std::array<BitWindow, 2>> windows_;
};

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
