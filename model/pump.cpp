#include "pump.h"

#include <algorithm>
#include <cmath>

namespace model {

double lag_step(double output, double u0, double target, double input_tau, double lag_tau, double dt)
{
    if (dt <= 0)
        return output;
    double input_end = input_tau > 0 ? target + (u0 - target) * std::exp(-dt / input_tau) : u0;
    if (lag_tau <= 0)
        return input_end;
    if (input_tau <= 0)
        return u0 + (output - u0) * std::exp(-dt / lag_tau);

    double u = u0 - target, y = output - target;
    if (std::fabs(input_tau - lag_tau) < 1e-6 * lag_tau)
        return target + (y + u * dt / lag_tau) * std::exp(-dt / lag_tau);
    double c = u * input_tau / (input_tau - lag_tau);
    return target + c * std::exp(-dt / input_tau) + (y - c) * std::exp(-dt / lag_tau);
}

// CONTROL NODE

void ControlNode::advance(double t)
{
    double dt = t - time_;
    if (dt <= 0)
        return;
    if (preset_) {
        veff_ = lag_step(veff_, vctrl_, p_.vpre, p_.preset_tau, p_.vcbias_tau, dt);
        vctrl_ = p_.vpre + (vctrl_ - p_.vpre) * std::exp(-dt / p_.preset_tau);
    } else {
        veff_ = lag_step(veff_, vctrl_, vctrl_, 0, p_.vcbias_tau, dt);
    }
    time_ = t;
}

void ControlNode::kick(double dv)
{
    vctrl_ += dv;
    clamp();
    if (p_.vcbias_tau <= 0)
        veff_ = vctrl_;
}

void ControlNode::set(double vctrl)
{
    vctrl_ = vctrl;
    clamp();
    veff_ = vctrl_;
}

void ControlNode::clamp()
{
    vctrl_ = std::clamp(vctrl_, p_.vctrl_min, p_.vctrl_max);
}

// DETECTOR AND PUMP

void PumpDetector::set_enable(bool pump_en, bool clk_lost)
{
    request_ = pump_en && !clk_lost;
    if (!request_) {
        active_ = false;
        state_ = State::idle;
    }
}

void PumpDetector::deposit(double up_time, double down_time)
{
    double up = p_.pump_current.at(node_.vctrl());
    double down = up * (1 + p_.pump_mismatch);
    last_charge_ = up * up_time - down * down_time;
    node_.kick(last_charge_ / p_.cctrl);
}

// The detector balances with fb pfd_offset late, so a completed comparison holds the pulse of
// the side that the offset favours on for that much longer.
void PumpDetector::compare(double up_time, double down_time)
{
    if (p_.pfd_offset > 0)
        down_time += p_.pfd_offset;
    else
        up_time -= p_.pfd_offset;
    deposit(up_time, down_time);
    ++comparisons_;
}

void PumpDetector::on_ref(double t)
{
    // the enable is retimed by this edge, so the first comparison starts at the next one
    if (!active_) {
        if (request_) {
            active_ = true;
            state_ = State::idle;
        }
        return;
    }

    switch (state_) {
    case State::idle:
        state_ = State::up;
        mark_ = t;
        extended_ = false;
        break;
    case State::down:
        compare(p_.pfd_overlap, t - mark_ + (extended_ ? 0 : p_.pfd_overlap));
        state_ = State::idle;
        break;
    case State::up:
        // fb missing: up stays on, so charge what has flowed
        deposit(t - mark_ + (extended_ ? 0 : p_.pfd_overlap), 0);
        mark_ = t;
        extended_ = true;
        break;
    }
}

void PumpDetector::on_fb(double t)
{
    if (!active_)
        return;

    switch (state_) {
    case State::idle:
        state_ = State::down;
        mark_ = t;
        extended_ = false;
        break;
    case State::up:
        compare(t - mark_ + (extended_ ? 0 : p_.pfd_overlap), p_.pfd_overlap);
        state_ = State::idle;
        break;
    case State::down:
        deposit(0, t - mark_ + (extended_ ? 0 : p_.pfd_overlap));
        mark_ = t;
        extended_ = true;
        break;
    }
}

} // namespace model
