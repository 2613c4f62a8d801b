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

// band 8 at code 512 at every range, and the range that the table was measured at
struct RingRanges {
    static constexpr int ranges = 8;
    std::array<double, ranges> f_hz{};
    int kept = 4;

    // a range scales the whole dac, so every band and code of the table moves by the probes' ratio
    double scale(int range) const;
};

// one-sided amplitude density of the ring's fractional frequency deviation, rows rising in frequency
struct RingNoise {
    std::vector<double> frequency_hz;
    std::vector<double> density;  // 1/sqrt(Hz)

    // log-log between rows, the end rows held flat beyond them
    double at(double f_hz) const;
};

struct Corner {
    Blocks blocks;
    Responses responses;
    RingTable ring;
    RingRanges ranges;
    RingNoise ring_noise;
    std::array<double, 8> slicer_offsets{};

    double frequency(int range, int band, int code) const { return ring.frequency(band, code) * ranges.scale(range); }
};

Blocks read_blocks(const std::string& path);
Responses read_responses(const std::string& path, double step);
RingTable read_ring_table(const std::string& path);
RingRanges read_ring_ranges(const std::string& path);
void check_ranges_against_table(const RingRanges& ranges, const RingTable& table, const std::string& where);
std::array<double, 8> read_slicers(const std::string& path);
RingNoise read_ring_noise(const std::string& path);
Corner read_corner(const std::string& folder);

}
