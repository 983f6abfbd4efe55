#pragma once

namespace model {

// gatesync: two flops on the falling input edge, then the clock-gating latch, open while the clock is low
class GateSync {
public:
    void set_gate(bool gate) { gate_ = gate; }
    void on_fall()
    {
        second_ = first_;
        first_ = gate_;
        latch_ = second_;
    }
    bool open() const { return latch_; } // read at the rising edge: the whole pulse passes or none
    bool open_after_fall() const { return first_; }

private:
    bool gate_ = false, first_ = false, second_ = false, latch_ = false;
};

// dca: moves the falling edge by (code - 64) * dca_step * D, with the code taken while the clock is low.
// Its offset at code 64 is in front_fall_shift, measured with rx and the clock gate.
class DutyAdjust {
public:
    void set_code(int code) { code_ = code; }
    void on_rise() { taken_ = code_; }
    double fall_shift(double step, double line_delay) const { return (taken_ - 64) * step * line_delay; }
    int taken() const { return taken_; }

private:
    int code_ = 64, taken_ = 64;
};

} // namespace model
