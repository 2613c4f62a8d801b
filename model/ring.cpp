#include "ring.hpp"

#include <cmath>

#include "phase_noise.hpp"

namespace gauro {

double Ring::frequency_after(double interval) const
{
    return f_target_ + (f_now_ - f_target_) * std::exp(-interval / settle_s_);
}

double Ring::phase_after(double interval) const
{
    const double phase =
        phase_ + f_target_ * interval + (f_now_ - f_target_) * settle_s_ * (1 - std::exp(-interval / settle_s_));
    if (!noise_)
        return phase;
    return phase + f_target_ * (noise_->integral(time_ + interval) - noise_integral_);
}

double Ring::rate_after(double interval) const
{
    const double rate = frequency_after(interval);
    if (!noise_)
        return rate;
    return rate + f_target_ * noise_->fraction(time_ + interval);
}

void Ring::advance(double t)
{
    const double interval = t - time_;
    if (running_ && interval > 0) {
        phase_ = phase_after(interval);
        f_now_ = frequency_after(interval);
    }
    time_ = t;
    if (noise_)
        noise_integral_ = noise_->integral(t);
}

void Ring::set_target(double t, double f_hz)
{
    advance(t);
    f_target_ = f_hz;
}

void Ring::stop(double t)
{
    advance(t);
    running_ = false;
    f_now_ = 0;
}

void Ring::set_noise(double t, FrequencyNoise* noise)
{
    advance(t);
    noise_ = noise;
    if (noise_)
        noise_integral_ = noise_->integral(t);
}

// a restarted ring starts from rest and settles like a code step
void Ring::start(double t, bool settled)
{
    advance(t);
    if (!running_)
        f_now_ = settled ? f_target_ : 0;
    running_ = true;
}

double Ring::time_of_phase(double phase) const
{
    if (!running_ || f_target_ <= 0)
        return -1;
    const double distance = phase - phase_;
    if (distance <= 0)
        return time_;

    // newton on a monotonic phase, guarded by a bracket
    double low = 0;
    double high = distance / f_target_;
    while (phase_after(high) < phase)
        high *= 2;
    const double rate_now = noise_ ? f_now_ + f_target_ * noise_->fraction(time_) : f_now_;
    double interval = rate_now > 0 ? std::min(high, distance / rate_now) : high;
    for (int iteration = 0; iteration < 50; ++iteration) {
        const double error = phase_after(interval) - phase;
        if (error > 0)
            high = interval;
        else
            low = interval;
        if (std::fabs(error) < 1e-12)
            break;
        const double rate = rate_after(interval);
        double next = rate > 0 ? interval - error / rate : 0.5 * (low + high);
        if (next <= low || next >= high)
            next = 0.5 * (low + high);
        interval = next;
    }
    return time_ + interval;
}

}
