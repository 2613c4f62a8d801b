#pragma once

namespace gauro {

class FrequencyNoise;

// phase in ring periods, frequency settling to its target with one time constant
class Ring {
public:
    Ring(double settle_s, double phase = 0) : settle_s_(settle_s), phase_(phase) {}

    void advance(double t);
    void set_target(double t, double f_hz);
    void stop(double t);
    void start(double t, bool settled = false);

    // the target frequency times the noise's fractional deviation adds to the frequency from t on, none when null
    void set_noise(double t, FrequencyNoise* noise);
    bool noisy() const { return noise_ != nullptr; }

    double phase() const { return phase_; }
    void set_phase(double phase) { phase_ = phase; }
    double frequency() const { return f_now_; }
    double target() const { return f_target_; }
    bool running() const { return running_; }
    double time() const { return time_; }

    // time at which the phase reaches `phase`, or a negative time when stopped
    double time_of_phase(double phase) const;

private:
    double phase_after(double interval) const;
    double frequency_after(double interval) const;
    double rate_after(double interval) const;

    double settle_s_;
    double phase_;
    double time_ = 0;
    double f_now_ = 0;
    double f_target_ = 0;
    bool running_ = false;
    FrequencyNoise* noise_ = nullptr;
    double noise_integral_ = 0;  // at time_
};

}
