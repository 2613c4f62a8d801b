#pragma once

#include <complex>
#include <cstdint>
#include <vector>

#include "inputs.hpp"
#include "random.hpp"

namespace gauro {

// in place and unscaled, sign -1 forward and +1 inverse, the length a power of two
void fft(std::vector<std::complex<double>>& values, int sign);

// the real x[n] = sum of X[k] e^(2 pi i k n / N) over k from 0 to N - 1, with X given from 0 to N/2 and taken as
// hermitian beyond, X[0] and X[N/2] real
std::vector<double> hermitian_inverse_fft(const std::vector<std::complex<double>>& half);

// the ring's fractional frequency deviation y, constant over each step, and its running integral from time 0
class FrequencyNoise {
public:
    // drawn from the table's density in blocks of a power of two steps that hold span_s, as far as it is asked for
    FrequencyNoise(const RingNoise& table, double step_s, double span_s, std::uint64_t seed);
    // a given sequence, which ends where it ends
    FrequencyNoise(std::vector<double> samples, double step_s);

    double step() const { return step_s_; }
    long block() const { return deviations_.empty() ? 0 : static_cast<long>(2 * (deviations_.size() - 1)); }
    double fraction(double t);
    double integral(double t);  // seconds

private:
    long index(double t);
    void draw();

    double step_s_;
    std::vector<double> deviations_;  // per bin of a block, up to the nyquist bin
    Random random_;
    std::vector<double> samples_;
    std::vector<double> sums_;  // integral at the start of each step
};

struct BitPhase {
    long bit;         // transmitted bit index
    double phase_ui;  // against the eye centre, positive late
};

// rms of the phase difference over the bits that both runs sampled, its mean included
double paired_wander_ui(std::vector<BitPhase> first, std::vector<BitPhase> second);

}
