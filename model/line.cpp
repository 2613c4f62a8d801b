#include "line.hpp"

#include <algorithm>
#include <cmath>

namespace gauro {

namespace {
constexpr double settle_tolerance = 1e-4;
}

Response::Response(const std::vector<double>& change, double step, const Ctle& ctle, double reference_step)
    : step_(step)
{
    // hold the last input long enough for the slowest pole to settle
    const double slowest = 1 / (2 * M_PI * std::min(ctle.fp1_hz, ctle.fp2_hz));
    std::vector<double> input = change;
    const auto extra = static_cast<std::size_t>(20 * slowest / step) + 1;
    input.resize(change.size() + extra, change.back());
    values_ = ctle.filter(input, step);
    final_ = values_.back();

    const double tolerance = settle_tolerance * std::fabs(reference_step);
    std::size_t last = values_.size() - 1;
    while (last > 1 && std::fabs(values_[last] - final_) <= tolerance)
        --last;
    values_.resize(std::min(values_.size(), last + 2));
    values_.back() = final_;
    length_ = (values_.size() - 1) * step;

    slopes_.resize(values_.size());
    for (std::size_t k = 0; k < values_.size(); ++k) {
        const std::size_t before = k ? k - 1 : 0;
        const std::size_t after = std::min(k + 1, values_.size() - 1);
        slopes_[k] = (values_[after] - values_[before]) / ((after - before) * step);
    }
}

double Response::value(double tau) const
{
    if (tau <= 0)
        return 0;
    if (tau >= length_)
        return final_;
    const double position = tau / step_;
    const auto left = static_cast<std::size_t>(position);
    const double fraction = position - left;
    return values_[left] + fraction * (values_[left + 1] - values_[left]);
}

double Response::slope(double tau) const
{
    if (tau <= 0 || tau >= length_)
        return 0;
    const double position = tau / step_;
    const auto left = static_cast<std::size_t>(position);
    const double fraction = position - left;
    return slopes_[left] + fraction * (slopes_[left + 1] - slopes_[left]);
}

Pair::Pair(const TxSettings& settings, int order, std::uint32_t state, double phase_ui, std::uint64_t seed)
    : settings_(settings), unit_interval_(settings.unit_interval()), phase_ui_(phase_ui), prbs_(order, state),
      random_(seed)
{
}

void Pair::extend(long k)
{
    while (static_cast<long>(bits_.size()) <= k) {
        const long index = static_cast<long>(bits_.size());
        const int bit = prbs_.next();
        const double jitter_ui = settings_.rj_ui * random_.normal();
        bits_.push_back(static_cast<std::uint8_t>(bit));

        const double clean = clean_edge(index, bit);
        clean_edges_.push_back(clean);
        jittered_edges_.push_back(clean + jitter_ui * unit_interval_);
    }
}

int Pair::bit(long k)
{
    if (k < 0)
        return 0;
    if (k >= static_cast<long>(bits_.size()))
        extend(k);
    return bits_[k];
}

double Pair::sinusoidal_shift(double t) const
{
    if (settings_.sj_ui_pp == 0)
        return 0;
    return 0.5 * settings_.sj_ui_pp * unit_interval_ * std::sin(2 * M_PI * settings_.sj_hz * t);
}

// ones are shortened by the duty-cycle distortion
double Pair::clean_edge(long k, int bit) const
{
    const double start = nominal_start(k);
    const double skew = (bit ? 0.5 : -0.5) * settings_.dcd_ui;
    return start + skew * unit_interval_ + sinusoidal_shift(start);
}

// bits before the pattern have no random jitter drawn
double Pair::edge_time(long k, bool random_jitter)
{
    if (k < 0)
        return clean_edge(k, 0);
    if (k >= static_cast<long>(bits_.size()))
        extend(k);
    return random_jitter ? jittered_edges_[k] : clean_edges_[k];
}

Line::Line(const Responses& responses, const Ctle& ctle, Pair* victim, Pair* aggressor1, Pair* aggressor2)
{
    const double reference = ctle.a0 * responses.victim.back();
    victim_ = {Response(responses.victim, responses.step, ctle, reference), victim};
    aggressor1_ = {Response(responses.aggressor1, responses.step, ctle, reference), aggressor1};
    aggressor2_ = {Response(responses.aggressor2, responses.step, ctle, reference), aggressor2};
}

// levels are taken as symmetric about zero, so the line starts at minus half a step
double Line::pair_voltage(Driven& driven, double t, bool random_jitter, bool want_slope)
{
    Pair* pair = driven.pair;
    if (!pair)
        return 0;
    const Response& response = driven.response;
    const double ui = pair->unit_interval();
    const double reach = pair->jitter_reach_ui() + 1;
    const long newest = static_cast<long>(std::floor(t / ui - pair->phase_ui() + reach));
    if (newest < 0)
        return want_slope ? 0 : -0.5 * response.final_value();
    const long oldest = std::max(0L, static_cast<long>(std::floor((t - response.length()) / ui - pair->phase_ui() - reach)));

    double sum = want_slope ? 0 : response.final_value() * (pair->bit(oldest - 1) - 0.5);
    int previous = pair->bit(oldest - 1);
    for (long k = oldest; k <= newest; ++k) {
        const int current = pair->bit(k);
        if (current != previous) {
            const double tau = t - pair->edge_time(k, random_jitter);
            const double change = current - previous;
            sum += change * (want_slope ? response.slope(tau) : response.value(tau));
        }
        previous = current;
    }
    return sum;
}

double Line::voltage(double t, bool random_jitter)
{
    return pair_voltage(victim_, t, random_jitter, false) + pair_voltage(aggressor1_, t, random_jitter, false) +
           pair_voltage(aggressor2_, t, random_jitter, false);
}

double Line::slope(double t, bool random_jitter)
{
    return pair_voltage(victim_, t, random_jitter, true) + pair_voltage(aggressor1_, t, random_jitter, true) +
           pair_voltage(aggressor2_, t, random_jitter, true);
}

}
