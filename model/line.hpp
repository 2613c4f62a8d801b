#pragma once

#include <cstdint>
#include <vector>

#include "ctle.hpp"
#include "inputs.hpp"
#include "prbs.hpp"
#include "random.hpp"

namespace gauro {

struct TxSettings {
    double rate_hz = 2e9;
    double ppm = 0;
    double dcd_ui = 0.05;
    double rj_ui = 0.018;
    double sj_ui_pp = 0;
    double sj_hz = 500e3;
    int pattern = 7;
    double unit_interval() const { return 1 / (rate_hz * (1 + ppm * 1e-6)); }
};

// filtered step response of one pair at the ctle output
class Response {
public:
    Response() = default;
    Response(const std::vector<double>& change, double step, const Ctle& ctle, double reference_step);

    double value(double tau) const;
    double slope(double tau) const;
    double final_value() const { return final_; }
    double length() const { return length_; }

private:
    double step_ = 1;
    double final_ = 0;
    double length_ = 0;
    std::vector<double> values_;
    std::vector<double> slopes_;
};

// one transmitter pair: bits and the time of the boundary before each bit
class Pair {
public:
    Pair(const TxSettings& settings, int order, std::uint32_t state, double phase_ui, std::uint64_t seed);

    int bit(long k);
    double edge_time(long k, bool random_jitter);
    double nominal_start(long k) const { return (k + phase_ui_) * unit_interval_; }
    double sinusoidal_shift(double t) const;
    double unit_interval() const { return unit_interval_; }
    double phase_ui() const { return phase_ui_; }
    double jitter_reach_ui() const { return 0.5 * settings_.dcd_ui + 8 * settings_.rj_ui + 0.5 * settings_.sj_ui_pp; }

private:
    void extend(long k);
    double clean_edge(long k, int bit) const;

    TxSettings settings_;
    double unit_interval_;
    double phase_ui_;
    Prbs prbs_;
    Random random_;
    std::vector<std::uint8_t> bits_;
    // edge times kept so that sin() runs once a bit and not at every evaluation
    std::vector<double> clean_edges_;
    std::vector<double> jittered_edges_;
};

class Line {
public:
    Line(const Responses& responses, const Ctle& ctle, Pair* victim, Pair* aggressor1, Pair* aggressor2);

    double voltage(double t, bool random_jitter);
    double slope(double t, bool random_jitter);
    double victim_step() const { return victim_.response.final_value(); }

private:
    struct Driven {
        Response response;
        Pair* pair;
    };
    double pair_voltage(Driven& driven, double t, bool random_jitter, bool want_slope);

    Driven victim_;
    Driven aggressor1_;
    Driven aggressor2_;
};

}
