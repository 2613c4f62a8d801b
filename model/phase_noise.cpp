#include "phase_noise.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace gauro {

void fft(std::vector<std::complex<double>>& values, int sign)
{
    const std::size_t n = values.size();
    if (n == 0 || (n & (n - 1)) != 0)
        throw std::invalid_argument("fft: length " + std::to_string(n) + " is not a power of two");

    // bit reversal
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(values[i], values[j]);
    }

    std::vector<std::complex<double>> twiddles(n / 2);
    for (std::size_t k = 0; k < n / 2; ++k)
        twiddles[k] = std::polar(1.0, sign * 2 * M_PI * double(k) / double(n));

    // butterflies on the real and imaginary parts as plain doubles, about four times faster than std::complex here
    double* data = reinterpret_cast<double*>(values.data());
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const std::size_t half = length / 2;
        const std::size_t stride = n / length;
        for (std::size_t start = 0; start < n; start += length)
            for (std::size_t k = 0; k < half; ++k) {
                const double w_real = twiddles[k * stride].real();
                const double w_imag = twiddles[k * stride].imag();
                double* even = data + 2 * (start + k);
                double* odd = data + 2 * (start + k + half);
                const double odd_real = odd[0] * w_real - odd[1] * w_imag;
                const double odd_imag = odd[0] * w_imag + odd[1] * w_real;
                odd[0] = even[0] - odd_real;
                odd[1] = even[1] - odd_imag;
                even[0] += odd_real;
                even[1] += odd_imag;
            }
    }
}

// the even samples come out as the real parts of one transform of half the length, and the odd ones as its
// imaginary parts
std::vector<double> hermitian_inverse_fft(const std::vector<std::complex<double>>& half)
{
    if (half.size() < 2)
        throw std::invalid_argument("inverse fft: fewer than two bins");
    const std::size_t m = half.size() - 1;
    std::vector<std::complex<double>> packed(m);
    for (std::size_t k = 0; k < m; ++k) {
        const std::complex<double> mirror = std::conj(half[m - k]);
        const std::complex<double> twiddle = std::polar(1.0, M_PI * double(k) / double(m));
        packed[k] = half[k] + mirror + std::complex<double>(0, 1) * twiddle * (half[k] - mirror);
    }
    fft(packed, 1);

    std::vector<double> samples(2 * m);
    for (std::size_t k = 0; k < m; ++k) {
        samples[2 * k] = packed[k].real();
        samples[2 * k + 1] = packed[k].imag();
    }
    return samples;
}

namespace {

// integral of the density squared from zero to each of the rising edges, exact for the table's power laws
std::vector<double> power_below(const RingNoise& table, const std::vector<double>& edges)
{
    const auto& f = table.frequency_hz;
    const auto& d = table.density;
    auto segment = [&](std::size_t row, double upper) {
        const double slope = 2 * std::log(d[row + 1] / d[row]) / std::log(f[row + 1] / f[row]);
        const double level = d[row] * d[row] * f[row];
        if (std::fabs(slope + 1) < 1e-9)
            return level * std::log(upper / f[row]);
        return level * (std::pow(upper / f[row], slope + 1) - 1) / (slope + 1);
    };

    std::vector<double> power;
    power.reserve(edges.size());
    std::size_t row = 0;
    double below_row = d.front() * d.front() * f.front();
    for (double edge : edges) {
        if (edge <= f.front()) {
            power.push_back(d.front() * d.front() * edge);
            continue;
        }
        while (row + 1 < f.size() && f[row + 1] <= edge) {
            below_row += segment(row, f[row + 1]);
            ++row;
        }
        if (row + 1 < f.size())
            power.push_back(below_row + segment(row, edge));
        else
            power.push_back(below_row + d.back() * d.back() * (edge - f.back()));
    }
    return power;
}

}

FrequencyNoise::FrequencyNoise(const RingNoise& table, double step_s, double span_s, std::uint64_t seed)
    : step_s_(step_s), random_(seed), sums_{0.0}
{
    if (!(step_s > 0) || !(span_s > 0) || span_s > step_s * double(1 << 26))
        throw std::invalid_argument("frequency noise: step " + std::to_string(step_s) + " s, span " +
                                    std::to_string(span_s) + " s");
    if (table.frequency_hz.empty() || table.frequency_hz.size() != table.density.size())
        throw std::invalid_argument("frequency noise: no table");
    std::size_t n = 16;
    while (double(n) * step_s < span_s)
        n *= 2;

    // Bin k carries the power over its width about k / (n dt), bin 0 from zero to half a bin and bin n/2 the last half
    // bin, so a flat density S gives exactly S / (2 dt). A bin between them reaches the samples twice, through its
    // conjugate, so each of its parts is drawn with a quarter of its power.
    const double bin_hz = 1 / (double(n) * step_s);
    std::vector<double> edges;
    for (std::size_t bin = 0; bin <= n / 2; ++bin)
        edges.push_back((double(bin) + 0.5) * bin_hz);
    edges.back() = double(n / 2) * bin_hz;
    const auto power = power_below(table, edges);
    deviations_.resize(n / 2 + 1);
    deviations_[0] = std::sqrt(power[0]);
    for (std::size_t bin = 1; bin < n / 2; ++bin)
        deviations_[bin] = std::sqrt(std::max(0.0, power[bin] - power[bin - 1]) / 4);
    deviations_[n / 2] = std::sqrt(std::max(0.0, power[n / 2] - power[n / 2 - 1]));
}

FrequencyNoise::FrequencyNoise(std::vector<double> samples, double step_s)
    : step_s_(step_s), random_(0), sums_{0.0}
{
    if (!(step_s > 0) || samples.empty())
        throw std::invalid_argument("frequency noise: no samples or no step");
    for (double sample : samples) {
        samples_.push_back(sample);
        sums_.push_back(sums_.back() + sample * step_s_);
    }
}

void FrequencyNoise::draw()
{
    const std::size_t half = deviations_.size() - 1;
    std::vector<std::complex<double>> spectrum(half + 1);
    spectrum[0] = deviations_[0] * random_.normal();
    for (std::size_t k = 1; k < half; ++k) {
        const double real = random_.normal();
        spectrum[k] = {deviations_[k] * real, deviations_[k] * random_.normal()};
    }
    spectrum[half] = deviations_[half] * random_.normal();

    const auto block = hermitian_inverse_fft(spectrum);
    samples_.reserve(samples_.size() + block.size());
    sums_.reserve(sums_.size() + block.size());
    for (double sample : block) {
        samples_.push_back(sample);
        sums_.push_back(sums_.back() + sample * step_s_);
    }
}

long FrequencyNoise::index(double t)
{
    if (!(t >= 0))
        throw std::out_of_range("frequency noise: time " + std::to_string(t) + " s before the start");
    const long k = static_cast<long>(t / step_s_);
    while (k >= static_cast<long>(samples_.size())) {
        if (deviations_.empty())
            throw std::out_of_range("frequency noise: time " + std::to_string(t) + " s past the given samples");
        draw();
    }
    return k;
}

double FrequencyNoise::fraction(double t)
{
    return samples_[index(t)];
}

double FrequencyNoise::integral(double t)
{
    const long k = index(t);
    return sums_[k] + samples_[k] * (t - double(k) * step_s_);
}

double paired_wander_ui(std::vector<BitPhase> first, std::vector<BitPhase> second)
{
    auto by_bit = [](const BitPhase& a, const BitPhase& b) { return a.bit < b.bit; };
    std::stable_sort(first.begin(), first.end(), by_bit);
    std::stable_sort(second.begin(), second.end(), by_bit);

    // a bit that one run sampled twice and the other once pairs once
    double sum = 0;
    long pairs = 0;
    auto a = first.begin();
    auto b = second.begin();
    while (a != first.end() && b != second.end()) {
        if (a->bit < b->bit) {
            ++a;
        } else if (b->bit < a->bit) {
            ++b;
        } else {
            const double difference = a->phase_ui - b->phase_ui;
            sum += difference * difference;
            ++pairs;
            ++a;
            ++b;
        }
    }
    if (pairs == 0)
        throw std::invalid_argument("paired wander: the two runs share no sampled bit");
    return std::sqrt(sum / double(pairs));
}

}
