#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace gauro {

class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Blocks {
    std::string corner;
    double vdd = 0;
    double temp_c = 0;
    double ctle_a0 = 0;
    double ctle_fz_hz = 0;
    double ctle_fp1_hz = 0;
    double ctle_fp2_hz = 0;
    double decision_delay_s = 0;
    double ring_settle_s = 0;
    double slicer_noise_v_rms = 0;
    double trim_lsb_v = 0;
    double response_step_s = 0;
};

// differential step responses at the ctle input, one column a pair, change from time 0
struct Responses {
    double step = 0;
    std::vector<double> victim;
    std::vector<double> aggressor1;
    std::vector<double> aggressor2;
};

class RingTable {
public:
    static constexpr int bands = 16;
    static constexpr int codes = 1024;

    RingTable() : frequencies_(bands * codes, 0.0) {}
    double frequency(int band, int code) const;
    void set(int band, int code, double f_hz) { frequencies_[band * codes + code] = f_hz; }

private:
    std::vector<double> frequencies_;
};

struct Corner {
    Blocks blocks;
    Responses responses;
    RingTable ring;
    std::array<double, 8> slicer_offsets{};
};

Blocks read_blocks(const std::string& path);
Responses read_responses(const std::string& path, double step);
RingTable read_ring_table(const std::string& path);
std::array<double, 8> read_slicers(const std::string& path);
Corner read_corner(const std::string& folder);

}
