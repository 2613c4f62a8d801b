#include "logic.hpp"

#include "Vrx_logic.h"
#include "verilated.h"

namespace gauro {

struct Logic::Verilated {
    VerilatedContext context;
    Vrx_logic top{&context};
};

Logic::Logic() : verilated_(std::make_unique<Verilated>()) {}

Logic::~Logic()
{
    verilated_->top.final();
}

const LogicOutputs& Logic::eval(const LogicInputs& in, double time_s)
{
    auto& top = verilated_->top;
    verilated_->context.time(static_cast<std::uint64_t>(time_s * 1e12));
    top.clk_ref = in.clk_ref;
    top.por_n = in.por_n;
    top.clk250 = in.clk250;
    top.clk125 = in.clk125;
    top.dq = in.dq;
    top.eq = in.eq;
    top.preset_valid = in.preset_valid;
    top.preset_range = in.preset_range & 7;
    top.preset_band = in.preset_band & 0xf;
    top.preset_code = in.preset_code & 0x3ff;
    top.preset_integral = in.preset_integral & 0x3ffff;
    top.preset_sigma = in.preset_sigma & 0xff;
    top.preset_trim = in.preset_trim & 0xffffffffffffULL;
    top.preset_locked = in.preset_locked;
    top.kick_gain = in.kick_gain & 7;
    top.reg_write = in.reg_write;
    top.reg_addr = in.reg_addr & 0x1f;
    top.reg_wdata = in.reg_wdata;
    top.eval();
    ++evaluations_;

    auto& out = outputs_;
    out.code = top.code;
    out.band = top.band;
    out.range = top.dac_range;
    out.ring_en = top.ring_en;
    out.kick = top.kick;
    out.cal = top.cal;
    out.rstn = top.rstn;
    out.trim = top.trim;
    out.locked = top.locked;
    out.step = top.step;
    out.error_step = top.error_step;
    out.rail = top.rail;
    out.cal_fail = top.cal_fail;
    out.prbs_sync = top.prbs_sync;
    out.prbs_errors = top.prbs_errors;
    out.reg_rdata = top.reg_rdata;
    out.vote = (top.vote & 2) ? int(top.vote) - 4 : int(top.vote);
    out.loop_integral = top.loop_integral;
    out.loop_sigma = top.loop_sigma;
    return out;
}

}
