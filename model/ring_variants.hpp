#pragma once

#include <vector>

#include "inputs.hpp"

namespace gauro {

RingTable scaled_table(const RingTable& table, double scale);

// every band's codes spread about its code 512 so that the reference band spans `span` either side
RingTable table_with_span(const RingTable& table, double span, int reference_band);
double half_span(const RingTable& table, int band);

// ratio of the ring's frequency to the table's during a drift that moves linearly from 1 to end_ratio
double drift_ratio(double t, double start_s, double duration_s, double end_ratio);

// index of the first range that is not the table's own, or -1
int first_range_mismatch(const std::vector<int>& ranges, int table_range);

}
