#include "logic.h"

#include "Vdewtap_ctrl.h"
#include "verilated.h"

namespace model {

struct Logic::Impl {
    VerilatedContext context;
    Vdewtap_ctrl top{&context};
};

Logic::Logic() : impl_(new Impl)
{
    auto& top = impl_->top;
    top.clk = 0;
    top.rst_n = 0;
    top.reg_addr = 3;
    top.eval();
}

Logic::~Logic()
{
    impl_->top.final();
}

LogicOutputs Logic::eval(const LogicInputs& in, bool clk)
{
    auto& top = impl_->top;
    top.rst_n = in.rst_n;
    top.clk_lost = in.clk_lost;
    top.vhigh = in.vhigh;
    top.vlow = in.vlow;
    top.early = in.early;
    top.late = in.late;
    top.duty_high = in.duty_high;
    top.harm_high = in.harm_high;
    top.reg_addr = in.reg_addr;
    top.reg_wdata = in.reg_wdata;
    top.reg_write = in.reg_write;

    // settle the inputs first, so an edge sees them as they stand
    top.eval();
    top.clk = clk;
    top.eval();
    return outputs();
}

LogicOutputs Logic::outputs() const
{
    const auto& top = impl_->top;
    LogicOutputs out;
    out.band = top.band;
    out.trim = top.trim;
    out.gate = top.gate;
    out.mode = top.mode;
    out.preset = top.preset;
    out.pump_en = top.pump_en;
    out.locked = top.locked;
    out.cal_fail = top.cal_fail;
    out.reg_rdata = top.reg_rdata;
    return out;
}

} // namespace model
