#include "ctle.hpp"

#include <cmath>

namespace gauro {

namespace {
constexpr double two_pi = 2 * M_PI;
}

Ctle Ctle::with_poles_scaled(double factor) const
{
    Ctle scaled = *this;
    scaled.fp1_hz *= factor;
    scaled.fp2_hz *= factor;
    return scaled;
}

std::complex<double> Ctle::response(double f_hz) const
{
    const std::complex<double> s(0, two_pi * f_hz);
    return a0 * (1.0 + s / (two_pi * fz_hz)) / ((1.0 + s / (two_pi * fp1_hz)) * (1.0 + s / (two_pi * fp2_hz)));
}

double low_pass_step(double output, double input_before, double input_after, double wp, double step)
{
    const double slope = (input_after - input_before) / step;
    const double decay = std::exp(-wp * step);
    return input_after - slope / wp + (output - input_before + slope / wp) * decay;
}

// lead-lag (1 + s/wz)/(1 + s/wp1) = wp1/wz + (1 - wp1/wz)/(1 + s/wp1), then 1/(1 + s/wp2)
std::vector<double> Ctle::filter(const std::vector<double>& input, double step) const
{
    const double wz = two_pi * fz_hz;
    const double wp1 = two_pi * fp1_hz;
    const double wp2 = two_pi * fp2_hz;
    const double direct = wp1 / wz;

    std::vector<double> output(input.size());
    if (input.empty())
        return output;
    double lag = input[0];
    double lead = direct * input[0] + (1 - direct) * lag;
    double last_lead = lead;
    double pole2 = lead;
    output[0] = a0 * pole2;
    for (std::size_t k = 1; k < input.size(); ++k) {
        lag = low_pass_step(lag, input[k - 1], input[k], wp1, step);
        lead = direct * input[k] + (1 - direct) * lag;
        pole2 = low_pass_step(pole2, last_lead, lead, wp2, step);
        last_lead = lead;
        output[k] = a0 * pole2;
    }
    return output;
}

}
