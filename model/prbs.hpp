#pragma once

#include <cstdint>
#include <stdexcept>

namespace gauro {

// fibonacci generator, x^n + x^m + 1, state holds the last n bits with the newest in bit 0
class Prbs {
public:
    explicit Prbs(int order, std::uint32_t state = 0) : order_(order)
    {
        if (order == 7)
            tap_ = 6;
        else if (order == 15)
            tap_ = 14;
        else
            throw std::invalid_argument("prbs order must be 7 or 15");
        mask_ = (1u << order) - 1;
        state_ = state ? state & mask_ : mask_;
        if (!state_)
            throw std::invalid_argument("prbs state must not be zero");
    }

    int next()
    {
        const int bit = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1;
        state_ = ((state_ << 1) | bit) & mask_;
        return bit;
    }

    int order() const { return order_; }

private:
    int order_;
    int tap_ = 0;
    std::uint32_t mask_ = 0;
    std::uint32_t state_ = 0;
};

}
