#pragma once

#include <complex>
#include <vector>

namespace gauro {

// H(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))
struct Ctle {
    double a0 = 1;
    double fz_hz = 1;
    double fp1_hz = 1;
    double fp2_hz = 1;

    Ctle with_poles_scaled(double factor) const;
    std::complex<double> response(double f_hz) const;
    std::vector<double> filter(const std::vector<double>& input, double step) const;
};

// first-order low pass 1 / (1 + s/wp), exact for an input linear between samples
double low_pass_step(double output, double input_before, double input_after, double wp, double step);

}
