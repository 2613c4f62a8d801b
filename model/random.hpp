#pragma once

#include <cmath>
#include <cstdint>
#include <random>

namespace gauro {

// mt19937_64 is fixed by the standard, and box-muller keeps the normals the same on every library
class Random {
public:
    explicit Random(std::uint64_t seed) : engine_(seed) {}

    double uniform() { return (engine_() >> 11) * (1.0 / 9007199254740992.0); }

    double normal()
    {
        if (has_spare_) {
            has_spare_ = false;
            return spare_;
        }
        double u = 0;
        do
            u = uniform();
        while (u <= 0);
        const double radius = std::sqrt(-2 * std::log(u));
        const double angle = 2 * M_PI * uniform();
        spare_ = radius * std::sin(angle);
        has_spare_ = true;
        return radius * std::cos(angle);
    }

    std::uint64_t integer() { return engine_(); }

private:
    std::mt19937_64 engine_;
    double spare_ = 0;
    bool has_spare_ = false;
};

}
