#include "history.hpp"

namespace gauro {

LockResult lock_from_history(const std::vector<Change>& steps, const std::vector<Change>& locks)
{
    LockResult result;
    if (!steps.empty())
        result.final_step = steps.back().value;
    for (const Change& change : steps)
        if (change.value >= step_band && change.value != step_error) {
            result.acquisition_start_s = change.time;
            break;
        }
    if (result.acquisition_start_s < 0)
        return result;
    for (const Change& change : locks)
        if (change.value && change.time >= result.acquisition_start_s) {
            result.locked = true;
            result.lock_s = change.time;
            break;
        }
    return result;
}

StepTimes step_times(const std::vector<Change>& steps, double lock_s)
{
    double entered[step_error + 1] = {-1, -1, -1, -1, -1, -1, -1};
    for (const Change& change : steps)
        if (change.time <= lock_s && change.value >= 0 && change.value <= step_error)
            entered[change.value] = change.time;
    const double band = entered[step_band];
    const double frequency = entered[step_frequency];
    const double phase = entered[step_phase];
    StepTimes times;
    if (band < 0 || frequency < band || phase < frequency || lock_s < phase)
        return times;
    times.band_s = frequency - band;
    times.frequency_s = phase - frequency;
    times.phase_s = lock_s - phase;
    return times;
}

bool held_through(const std::vector<Change>& changes, double start, double end)
{
    bool held = false;
    for (const Change& change : changes) {
        if (change.time > end)
            break;
        if (change.time <= start)
            held = change.value != 0;
        else if (change.value == 0)
            return false;
    }
    return held;
}

}
