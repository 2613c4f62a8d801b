#pragma once

#include <vector>

namespace gauro {

constexpr int step_start = 0;
constexpr int step_calibrate = 1;
constexpr int step_band = 2;
constexpr int step_frequency = 3;
constexpr int step_phase = 4;
constexpr int step_track = 5;
constexpr int step_error = 6;

struct Change {
    double time;
    int value;
};

struct LockResult {
    bool locked = false;
    double acquisition_start_s = -1;
    double lock_s = -1;
    int final_step = 0;
    double lock_time_s() const { return lock_s - acquisition_start_s; }
};

// acquisition starts when the logic first enters the band step, and lock counts only after that
LockResult lock_from_history(const std::vector<Change>& steps, const std::vector<Change>& locks);

// time from the last entry into the band, frequency and phase steps before lock to the next step, or
// negative when the steps before lock are not in that order
struct StepTimes {
    double band_s = -1;
    double frequency_s = -1;
    double phase_s = -1;
};
StepTimes step_times(const std::vector<Change>& steps, double lock_s);

// the value was non-zero from start to end, both included
bool held_through(const std::vector<Change>& changes, double start, double end);

}
