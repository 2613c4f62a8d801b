#include "inputs.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace gauro {

namespace {

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::ifstream open(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot be read");
    return file;
}

double number(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw InputError(where + ": not a number: '" + text + "'");
    }
    if (used != text.size() || !std::isfinite(value))
        throw InputError(where + ": not a finite number: '" + text + "'");
    return value;
}

int integer(const std::string& text, const std::string& where)
{
    const double value = number(text, where);
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        throw InputError(where + ": not an integer: '" + text + "'");
    return static_cast<int>(value);
}

std::vector<std::string> split(const std::string& line, char separator)
{
    std::vector<std::string> fields;
    std::stringstream stream(line);
    std::string field;
    while (std::getline(stream, field, separator))
        fields.push_back(trim(field));
    if (!line.empty() && line.back() == separator)
        fields.push_back("");
    return fields;
}

// data rows of a csv after its exact header, blank lines skipped
std::vector<std::pair<int, std::vector<std::string>>> csv_rows(const std::string& path,
                                                               const std::string& header)
{
    auto file = open(path);
    std::string line;
    int line_number = 0;
    std::vector<std::pair<int, std::vector<std::string>>> rows;
    bool seen_header = false;
    const auto columns = split(header, ',').size();
    while (std::getline(file, line)) {
        ++line_number;
        line = trim(line);
        if (line.empty())
            continue;
        if (!seen_header) {
            std::string compact;
            for (char c : line)
                if (c != ' ')
                    compact += c;
            if (compact != header)
                throw InputError(path + ":" + std::to_string(line_number) + ": header must be '" +
                                 header + "', found '" + line + "'");
            seen_header = true;
            continue;
        }
        auto fields = split(line, ',');
        if (fields.size() != columns)
            throw InputError(path + ":" + std::to_string(line_number) + ": expected " +
                             std::to_string(columns) + " fields, found " + std::to_string(fields.size()));
        rows.emplace_back(line_number, fields);
    }
    if (!seen_header)
        throw InputError(path + ": empty file");
    if (rows.empty())
        throw InputError(path + ": no data rows");
    return rows;
}

std::string at(const std::string& path, int line)
{
    return path + ":" + std::to_string(line);
}

}

double RingTable::frequency(int band, int code) const
{
    if (band < 0 || band >= bands || code < 0 || code >= codes)
        throw std::out_of_range("ring table: band " + std::to_string(band) + " code " + std::to_string(code));
    return frequencies_[band * codes + code];
}

double RingRanges::scale(int range) const
{
    if (range < 0 || range >= ranges)
        throw std::out_of_range("ring ranges: range " + std::to_string(range));
    return f_hz[range] / f_hz[kept];
}

double RingNoise::at(double f_hz) const
{
    if (frequency_hz.empty() || frequency_hz.size() != density.size())
        throw std::logic_error("ring noise: no table");
    if (f_hz <= frequency_hz.front())
        return density.front();
    if (f_hz >= frequency_hz.back())
        return density.back();
    const auto above = std::upper_bound(frequency_hz.begin(), frequency_hz.end(), f_hz) - frequency_hz.begin();
    const auto below = above - 1;
    const double fraction = std::log(f_hz / frequency_hz[below]) / std::log(frequency_hz[above] / frequency_hz[below]);
    return density[below] * std::pow(density[above] / density[below], fraction);
}

Blocks read_blocks(const std::string& path)
{
    auto file = open(path);
    std::map<std::string, std::string> values;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        line = trim(line.substr(0, line.find('#')));
        if (line.empty())
            continue;
        const auto equals = line.find('=');
        if (equals == std::string::npos)
            throw InputError(at(path, line_number) + ": expected 'name = value', found '" + line + "'");
        const auto name = trim(line.substr(0, equals));
        const auto value = trim(line.substr(equals + 1));
        if (name.empty() || value.empty())
            throw InputError(at(path, line_number) + ": expected 'name = value', found '" + line + "'");
        if (values.count(name))
            throw InputError(at(path, line_number) + ": " + name + " given twice");
        values[name] = value;
    }

    auto text = [&](const std::string& name) {
        auto found = values.find(name);
        if (found == values.end())
            throw InputError(path + ": " + name + " is missing");
        return found->second;
    };
    auto positive = [&](const std::string& name) {
        const double value = number(text(name), path + ": " + name);
        if (value <= 0)
            throw InputError(path + ": " + name + " must be positive, found " + text(name));
        return value;
    };

    Blocks blocks;
    blocks.corner = text("corner");
    blocks.vdd = positive("vdd");
    blocks.temp_c = number(text("temp_c"), path + ": temp_c");
    blocks.ctle_a0 = positive("ctle_a0");
    blocks.ctle_fz_hz = positive("ctle_fz_hz");
    blocks.ctle_fp1_hz = positive("ctle_fp1_hz");
    blocks.ctle_fp2_hz = positive("ctle_fp2_hz");
    blocks.decision_delay_s = number(text("decision_delay_s"), path + ": decision_delay_s");
    blocks.ring_settle_s = positive("ring_settle_s");
    blocks.slicer_noise_v_rms = number(text("slicer_noise_v_rms"), path + ": slicer_noise_v_rms");
    blocks.trim_lsb_v = positive("trim_lsb_v");
    blocks.response_step_s = positive("response_step_s");
    if (blocks.decision_delay_s < 0 || blocks.decision_delay_s > 1e-9)
        throw InputError(path + ": decision_delay_s must lie in 0 to 1 ns");
    if (blocks.slicer_noise_v_rms < 0)
        throw InputError(path + ": slicer_noise_v_rms must not be negative");
    if (blocks.response_step_s > 20e-12)
        throw InputError(path + ": response_step_s above 20 ps is too coarse for a 500 ps unit interval");
    return blocks;
}

Responses read_responses(const std::string& path, double step)
{
    const auto rows = csv_rows(path, "time_s,victim_v,aggressor1_v,aggressor2_v");
    if (rows.size() < 16)
        throw InputError(path + ": fewer than 16 samples");
    std::vector<double> time;
    std::array<std::vector<double>, 3> columns;
    for (const auto& [line, fields] : rows) {
        time.push_back(number(fields[0], at(path, line)));
        for (int k = 0; k < 3; ++k)
            columns[k].push_back(number(fields[k + 1], at(path, line)));
        if (time.size() > 1) {
            const double gap = time[time.size() - 1] - time[time.size() - 2];
            if (std::fabs(gap - step) > 1e-3 * step)
                throw InputError(at(path, line) + ": time step " + std::to_string(gap) +
                                 " s differs from response_step_s " + std::to_string(step));
        }
    }
    if (time.front() > 1e-3 * step)
        throw InputError(path + ": the grid starts after the step at time 0");

    // resample from time 0 and keep the change from there
    Responses responses;
    responses.step = step;
    const double shift = -time.front() / step;
    const int count = static_cast<int>(std::floor((time.back() / step) + 1e-6)) + 1;
    for (int k = 0; k < 3; ++k) {
        std::vector<double> change(count);
        for (int j = 0; j < count; ++j) {
            const double position = j + shift;
            const int left = std::min(static_cast<int>(position), static_cast<int>(time.size()) - 2);
            const double fraction = position - left;
            change[j] = columns[k][left] + fraction * (columns[k][left + 1] - columns[k][left]);
        }
        const double first = change.front();
        for (auto& value : change)
            value -= first;
        (k == 0 ? responses.victim : k == 1 ? responses.aggressor1 : responses.aggressor2) = change;
    }
    if (std::fabs(responses.victim.back()) < 1e-3)
        throw InputError(path + ": the victim step settles below 1 mV, not a step response");
    return responses;
}

RingTable read_ring_table(const std::string& path)
{
    const auto rows = csv_rows(path, "band,code,f_hz");
    RingTable table;
    std::set<int> seen;
    for (const auto& [line, fields] : rows) {
        const int band = integer(fields[0], at(path, line));
        const int code = integer(fields[1], at(path, line));
        const double f_hz = number(fields[2], at(path, line));
        if (band < 0 || band >= RingTable::bands || code < 0 || code >= RingTable::codes)
            throw InputError(at(path, line) + ": band " + fields[0] + " code " + fields[1] + " out of range");
        if (f_hz <= 0)
            throw InputError(at(path, line) + ": frequency must be positive");
        if (!seen.insert(band * RingTable::codes + code).second)
            throw InputError(at(path, line) + ": band " + fields[0] + " code " + fields[1] + " given twice");
        table.set(band, code, f_hz);
    }
    if (seen.size() != RingTable::bands * RingTable::codes)
        throw InputError(path + ": " + std::to_string(seen.size()) + " rows, needs 16 x 1024");
    return table;
}

RingRanges read_ring_ranges(const std::string& path)
{
    const auto rows = csv_rows(path, "range,f_hz,kept");
    RingRanges ranges;
    std::set<int> seen;
    std::vector<int> kept;
    for (const auto& [line, fields] : rows) {
        const int range = integer(fields[0], at(path, line));
        const double f_hz = number(fields[1], at(path, line));
        const int flag = integer(fields[2], at(path, line));
        if (range < 0 || range >= RingRanges::ranges)
            throw InputError(at(path, line) + ": range " + fields[0] + " is not 0 to 7");
        if (f_hz <= 0)
            throw InputError(at(path, line) + ": frequency must be positive");
        if (flag != 0 && flag != 1)
            throw InputError(at(path, line) + ": kept must be 0 or 1");
        if (!seen.insert(range).second)
            throw InputError(at(path, line) + ": range " + fields[0] + " given twice");
        ranges.f_hz[range] = f_hz;
        if (flag)
            kept.push_back(range);
    }
    if (seen.size() != RingRanges::ranges)
        throw InputError(path + ": " + std::to_string(seen.size()) + " ranges, needs 0 to 7");
    if (kept.size() != 1)
        throw InputError(path + ": " + std::to_string(kept.size()) + " ranges marked kept, needs exactly one");
    ranges.kept = kept.front();
    for (int range = 1; range < RingRanges::ranges; ++range)
        if (ranges.f_hz[range] <= ranges.f_hz[range - 1])
            throw InputError(path + ": range " + std::to_string(range) + " is not faster than range " +
                             std::to_string(range - 1) + ", so the probes are not a range sweep");
    return ranges;
}

// a neighbouring range lies about 21% away, so 5% catches a table taken at another range
void check_ranges_against_table(const RingRanges& ranges, const RingTable& table, const std::string& where)
{
    constexpr double largest = 0.05;
    const double ratio = table.frequency(8, 512) / ranges.f_hz[ranges.kept];
    if (std::fabs(ratio - 1) > largest)
        throw InputError(where + ": the table at band 8 code 512 lies " + std::to_string((ratio - 1) * 100) +
                         "% from the probe of its kept range " + std::to_string(ranges.kept) +
                         ", so the table was not measured at that range");
}

std::array<double, 8> read_slicers(const std::string& path)
{
    const auto rows = csv_rows(path, "slicer,offset_v");
    std::array<double, 8> offsets{};
    std::set<int> seen;
    for (const auto& [line, fields] : rows) {
        const int slicer = integer(fields[0], at(path, line));
        if (slicer < 0 || slicer > 7)
            throw InputError(at(path, line) + ": slicer must be 0 to 7");
        if (!seen.insert(slicer).second)
            throw InputError(at(path, line) + ": slicer " + fields[0] + " given twice");
        offsets[slicer] = number(fields[1], at(path, line));
        if (std::fabs(offsets[slicer]) > 0.5)
            throw InputError(at(path, line) + ": offset above 0.5 V");
    }
    if (seen.size() != 8)
        throw InputError(path + ": needs slicers 0 to 7, found " + std::to_string(seen.size()));
    return offsets;
}

RingNoise read_ring_noise(const std::string& path)
{
    const auto rows = csv_rows(path, "frequency_hz,fractional_fm_per_rthz");
    if (rows.size() < 2)
        throw InputError(path + ": needs at least two rows");
    RingNoise noise;
    for (const auto& [line, fields] : rows) {
        const double f_hz = number(fields[0], at(path, line));
        const double density = number(fields[1], at(path, line));
        if (f_hz <= 0 || density <= 0)
            throw InputError(at(path, line) + ": frequency and density must be positive");
        if (!noise.frequency_hz.empty() && f_hz <= noise.frequency_hz.back())
            throw InputError(at(path, line) + ": frequency " + fields[0] + " does not rise from the row before");
        noise.frequency_hz.push_back(f_hz);
        noise.density.push_back(density);
    }
    return noise;
}

Corner read_corner(const std::string& folder)
{
    Corner corner;
    corner.blocks = read_blocks(folder + "/blocks.txt");
    corner.responses = read_responses(folder + "/responses.csv", corner.blocks.response_step_s);
    corner.ring = read_ring_table(folder + "/ring_table.csv");
    corner.ranges = read_ring_ranges(folder + "/ring_ranges.csv");
    check_ranges_against_table(corner.ranges, corner.ring, folder);
    corner.slicer_offsets = read_slicers(folder + "/slicers.csv");
    corner.ring_noise = read_ring_noise(folder + "/ring_noise.csv");
    return corner;
}

}
