#pragma once

#include "params.h"

namespace model {

// Second state of a one-pole lag whose input relaxes exponentially, over dt.
// The input is u(t) = target + (u0 - target) exp(-t / input_tau), with input_tau <= 0 for a constant input.
double lag_step(double output, double u0, double target, double input_tau, double lag_tau, double dt);

// vctrl on Cctrl, the preset switch and vcbias's pole (v_eff)
class ControlNode {
public:
    ControlNode(const Params& p, double vctrl) : p_(p), vctrl_(vctrl), veff_(vctrl) {}

    void advance(double t);
    void kick(double dv);
    void set(double vctrl);
    void set_preset(bool on) { preset_ = on; }

    double vctrl() const { return vctrl_; }
    double veff() const { return veff_; }
    double time() const { return time_; }

private:
    void clamp();

    const Params& p_;
    double vctrl_, veff_;
    double time_ = 0;
    bool preset_ = false;
};

// Tri-state detector and pump, as charge per comparison
class PumpDetector {
public:
    PumpDetector(const Params& p, ControlNode& node) : p_(p), node_(node) {}

    void set_enable(bool pump_en, bool clk_lost); // pump_en low or clk_lost disables at once
    void on_ref(double t);
    void on_fb(double t);

    bool enabled() const { return active_; }
    long comparisons() const { return comparisons_; }
    double last_charge() const { return last_charge_; }

private:
    enum class State { idle, up, down };
    void deposit(double up_time, double down_time);
    void compare(double up_time, double down_time); // a pair of edges, with the detector's offset

    const Params& p_;
    ControlNode& node_;
    bool request_ = false, active_ = false;
    State state_ = State::idle;
    double mark_ = 0;      // start of the open pulse
    bool extended_ = false; // the open pulse has run past a second edge of its own input
    long comparisons_ = 0;
    double last_charge_ = 0;
};

} // namespace model
