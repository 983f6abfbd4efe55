#include "detectors.h"
#include "pump.h"

#include <cmath>

namespace model {

// PHSAMP

void PhaseSampler::clear()
{
    early_ = late_ = false;
    ref_count_ = 0;
    verdict_ = 0;
    ref_rise_ = fb_rise_ = -1;
}

void PhaseSampler::set_gate(bool gate)
{
    if (gate == gate_)
        return;
    gate_ = gate;
    clear();
}

void PhaseSampler::set_mode(bool window)
{
    if (window == window_)
        return;
    window_ = window;
    clear();
}

void PhaseSampler::on_ref(double t, bool rising)
{
    ref_high_ = rising;
    if (!rising || !gate_)
        return;
    ref_rise_ = t;

    if (window_) {
        early_ = fb_high_ && fb_rise_ >= 0 && t - fb_rise_ > p_.window_early;
        return;
    }

    // race: arm, decide at the second edge, show at the third
    ++ref_count_;
    if (ref_count_ == 2 && verdict_ == 0)
        verdict_ = 2;
    if (ref_count_ == 3) {
        early_ = verdict_ == 1;
        late_ = verdict_ != 1;
    }
}

void PhaseSampler::on_fb(double t, bool rising)
{
    fb_high_ = rising;
    if (!rising || !gate_)
        return;
    fb_rise_ = t;

    if (window_) {
        late_ = ref_high_ && ref_rise_ >= 0 && t - ref_rise_ > p_.window_late;
        return;
    }
    if (ref_count_ == 1 && verdict_ == 0)
        verdict_ = 1;
}

// HARMDET

void HarmonicDetector::advance(double t)
{
    double dt = t - time_;
    if (dt <= 0)
        return;
    double level = latch_ ? 1.0 : 0.0;
    average_ = level + (average_ - level) * std::exp(-dt / p_.harm_tau);
    time_ = t;
}

// VMON

void VoltageMonitor::update(double vctrl)
{
    if (vctrl > p_.vmon_high_set)
        high_ = true;
    else if (vctrl < p_.vmon_high_clear)
        high_ = false;

    if (vctrl < p_.vmon_low_set)
        low_ = true;
    else if (vctrl > p_.vmon_low_clear)
        low_ = false;
}

// DUTYDET

void DutyDetector::advance(double t)
{
    double dt = t - time_;
    if (dt <= 0)
        return;
    double level = tap_ ? 1.0 : 0.0;
    second_ = lag_step(second_, first_, level, p_.duty_tau1, p_.duty_tau2, dt);
    first_ = level + (first_ - level) * std::exp(-dt / p_.duty_tau1);
    time_ = t;
}

} // namespace model
