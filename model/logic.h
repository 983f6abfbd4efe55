#pragma once

#include <cstdint>
#include <memory>

namespace model {

struct LogicInputs {
    bool rst_n = false, clk_lost = false;
    bool vhigh = false, vlow = false, early = false, late = false, duty_high = false, harm_high = false;
    uint8_t reg_addr = 3, reg_wdata = 0;
    bool reg_write = false;
};

struct LogicOutputs {
    int band = 0, trim = 64;
    bool gate = false, mode = false, preset = true, pump_en = false, locked = false, cal_fail = false;
    uint8_t reg_rdata = 0;
};

// The Verilated dewtap_ctrl
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    LogicOutputs eval(const LogicInputs& in, bool clk); // an edge when clk changes, else a settle
    LogicOutputs outputs() const;

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

} // namespace model
