#pragma once

#include <functional>
#include <vector>

namespace gauro {

struct Eye {
    double width_ui = 0;
    double height_v = 0;
    double centre_s = 0;  // after the start of a unit interval
    int latency = 0;      // whole bits
};

// the fold of tools/eye.py: latency and centre from the bits sent, width as the open run of phases
Eye measure_eye(const std::function<double(double)>& voltage, const std::vector<int>& bits, double unit_interval,
                double start, int rows, int phases = 64, int max_latency = 64);

}
