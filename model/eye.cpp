#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace gauro {

namespace {

using Fold = std::vector<std::vector<double>>;

Fold fold(const std::function<double(double)>& voltage, double unit_interval, double start, double centre,
          int rows, int phases)
{
    Fold samples(rows, std::vector<double>(phases));
    for (int k = 0; k < rows; ++k)
        for (int j = 0; j < phases; ++j)
            samples[k][j] = voltage(start + k * unit_interval + centre + (double(j) / phases - 0.5) * unit_interval);
    return samples;
}

struct Judged {
    bool valid = false;
    double width_ui = 0;
    double height_v = 0;
    int middle = 0;
};

std::pair<int, int> longest_run(const std::vector<bool>& open, bool circular)
{
    const int count = static_cast<int>(open.size());
    if (std::all_of(open.begin(), open.end(), [](bool value) { return value; }))
        return {0, count};
    int best_start = 0;
    int best_length = 0;
    int length = 0;
    const int span = circular ? 2 * count : count;
    for (int index = 0; index < span; ++index) {
        if (open[index % count]) {
            ++length;
            if (length > best_length) {
                best_start = index - length + 1;
                best_length = length;
            }
        } else {
            length = 0;
        }
    }
    return {best_start % count, std::min(best_length, count)};
}

// rows whose bit index falls outside the bits sent are left out
Judged judge(const Fold& samples, const std::vector<int>& bits, long first_bit, int phases, bool circular)
{
    std::vector<double> low_of_ones(phases, 1e300);
    std::vector<double> high_of_zeros(phases, -1e300);
    bool any_one = false;
    bool any_zero = false;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        const long index = first_bit + static_cast<long>(k);
        if (index < 0 || index >= static_cast<long>(bits.size()))
            continue;
        for (int j = 0; j < phases; ++j) {
            if (bits[index]) {
                low_of_ones[j] = std::min(low_of_ones[j], samples[k][j]);
                any_one = true;
            } else {
                high_of_zeros[j] = std::max(high_of_zeros[j], samples[k][j]);
                any_zero = true;
            }
        }
    }
    Judged judged;
    if (!any_one || !any_zero)
        return judged;
    judged.valid = true;
    std::vector<bool> open(phases);
    int best_height = 0;
    for (int j = 0; j < phases; ++j) {
        open[j] = low_of_ones[j] > 0 && high_of_zeros[j] < 0;
        if (low_of_ones[j] - high_of_zeros[j] > low_of_ones[best_height] - high_of_zeros[best_height])
            best_height = j;
    }
    judged.height_v = low_of_ones[best_height] - high_of_zeros[best_height];
    const auto [first, length] = longest_run(open, circular);
    if (length == 0) {
        judged.middle = best_height;
        return judged;
    }
    judged.width_ui = double(length) / phases;
    judged.middle = (first + length / 2) % phases;
    return judged;
}

}

Eye measure_eye(const std::function<double(double)>& voltage, const std::vector<int>& bits, double unit_interval,
                double start, int rows, int phases, int max_latency)
{
    if (unit_interval <= 0 || rows < 2 || phases < 2)
        throw std::invalid_argument("eye: unit interval, rows and phases must be positive");
    start = unit_interval * std::ceil(start / unit_interval - 1e-9);
    const long first_ui = std::lround(start / unit_interval);

    const Fold coarse = fold(voltage, unit_interval, start, unit_interval / 2, rows, phases);
    bool found = false;
    Judged best;
    int latency = 0;
    for (int candidate = 0; candidate <= max_latency; ++candidate) {
        const long first_bit = first_ui - candidate;
        const long usable = std::min<long>(rows, static_cast<long>(bits.size()) - first_bit) - std::max(0L, -first_bit);
        if (usable < 16)
            continue;
        const Judged judged = judge(coarse, bits, first_bit, phases, true);
        if (!judged.valid)
            continue;
        if (!found || judged.width_ui > best.width_ui ||
            (judged.width_ui == best.width_ui && judged.height_v > best.height_v)) {
            best = judged;
            latency = candidate;
            found = true;
        }
    }
    if (!found)
        throw std::runtime_error("eye: no latency gives both ones and zeros");

    // refold around the centre while it moves
    double centre = double(best.middle) / phases * unit_interval;
    double shift = 0;
    Judged fine;
    for (int iteration = 0; iteration < 4; ++iteration) {
        fine = judge(fold(voltage, unit_interval, start, centre, rows, phases), bits, first_ui - latency, phases, false);
        shift = (fine.middle - phases / 2) * unit_interval / phases;
        if (std::fabs(shift) <= unit_interval / phases)
            break;
        centre += shift;
    }
    return {fine.width_ui, fine.height_v, centre + shift, latency};
}

}
