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

}
