#pragma once

#include <cstdint>
#include <memory>

namespace gauro {

struct LogicInputs {
    bool clk_ref = false;
    bool por_n = false;
    bool clk250 = false;
    bool clk125 = false;
    std::uint8_t dq = 0;
    std::uint8_t eq = 0;
    bool preset_valid = false;
    int preset_range = 0;
    int preset_band = 0;
    int preset_code = 0;
    std::uint32_t preset_integral = 0;
    int preset_sigma = 0;
    std::uint64_t preset_trim = 0;
    bool preset_locked = false;
    int kick_gain = 2;
    bool reg_write = false;
    int reg_addr = 0;
    std::uint16_t reg_wdata = 0;
};

struct LogicOutputs {
    int code = 0;
    int band = 0;
    int range = 0;
    bool ring_en = false;
    bool kick = false;
    bool cal = false;
    bool rstn = false;
    std::uint64_t trim = 0;
    bool locked = false;
    int step = 0;
    int error_step = 0;
    bool rail = false;
    int cal_fail = 0;
    bool prbs_sync = false;
    int prbs_errors = 0;
    int reg_rdata = 0;
    int vote = 0;
    std::uint32_t loop_integral = 0;
    int loop_sigma = 0;
};

// the code that the loop filter's next update writes when it has no vote: the integral's integer part
// plus the carry of its delta-sigma, clamped to the dac's range
inline int integral_code(std::uint32_t integral_q8, int sigma)
{
    const int carry = (int(integral_q8 & 0xff) + (sigma & 0xff)) >> 8;
    const int code = int((integral_q8 >> 8) & 0x3ff) + carry;
    return code > 1023 ? 1023 : code;
}

// the verilated rx_logic behind a plain interface, so the analog parts build without it
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    const LogicOutputs& eval(const LogicInputs& inputs, double time_s);
    const LogicOutputs& outputs() const { return outputs_; }
    long evaluations() const { return evaluations_; }

private:
    struct Verilated;
    std::unique_ptr<Verilated> verilated_;
    LogicOutputs outputs_;
    long evaluations_ = 0;
};

}
