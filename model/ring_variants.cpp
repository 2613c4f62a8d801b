#include "ring_variants.hpp"

#include <algorithm>

namespace gauro {

RingTable scaled_table(const RingTable& table, double scale)
{
    RingTable scaled;
    for (int band = 0; band < RingTable::bands; ++band)
        for (int code = 0; code < RingTable::codes; ++code)
            scaled.set(band, code, scale * table.frequency(band, code));
    return scaled;
}

double half_span(const RingTable& table, int band)
{
    return (table.frequency(band, RingTable::codes - 1) - table.frequency(band, 0)) / (2 * table.frequency(band, 512));
}

RingTable table_with_span(const RingTable& table, double span, int reference_band)
{
    const double ratio = span / half_span(table, reference_band);
    RingTable spread;
    for (int band = 0; band < RingTable::bands; ++band) {
        const double middle = table.frequency(band, 512);
        for (int code = 0; code < RingTable::codes; ++code)
            spread.set(band, code, middle * (1 + ratio * (table.frequency(band, code) / middle - 1)));
    }
    return spread;
}

double drift_ratio(double t, double start_s, double duration_s, double end_ratio)
{
    const double share = std::clamp((t - start_s) / duration_s, 0.0, 1.0);
    return 1 + (end_ratio - 1) * share;
}

int first_range_mismatch(const std::vector<int>& ranges, int table_range)
{
    for (std::size_t k = 0; k < ranges.size(); ++k)
        if (ranges[k] != table_range)
            return static_cast<int>(k);
    return -1;
}

}
