#include "line.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

// DUTY TRANSFER
// The tables at 600 and 300 MHz are weighted by the period. Within each, the vpre and lock
// points are weighted by D/T, which sets how many stage delays a pulse lasts.
Distortion line_distortion(const Params& p, double input_duty, double period, double delay)
{
    const double periods[2] = {1 / 600e6, 1 / 300e6};
    double by_period = std::clamp((period - periods[duty_600]) / (periods[duty_300] - periods[duty_600]), 0.0, 1.0);
    double weight[2][2];
    for (int f = duty_600; f <= duty_300; ++f) {
        const DutyPoint& vpre = p.duty[f][duty_vpre];
        const DutyPoint& lock = p.duty[f][duty_lock];
        double ratio_vpre = p.delay(vpre.band, vpre.vctrl) / periods[f];
        double ratio_lock = p.delay(lock.band, lock.vctrl) / periods[f];
        double toward_lock = 0.5;
        if (std::fabs(ratio_lock - ratio_vpre) > 0.02)
            toward_lock = std::clamp((delay / period - ratio_vpre) / (ratio_lock - ratio_vpre), 0.0, 1.0);
        double share = f == duty_600 ? 1 - by_period : by_period;
        weight[f][duty_vpre] = share * (1 - toward_lock);
        weight[f][duty_lock] = share * toward_lock;
    }
    auto blend = [&](Curve DutyPoint::*curve) {
        double sum = 0;
        for (int f = duty_600; f <= duty_300; ++f)
            for (int level = duty_vpre; level <= duty_lock; ++level)
                sum += weight[f][level] * (p.duty[f][level].*curve).at(input_duty);
        return sum;
    };

    double spine = blend(&DutyPoint::spine_duty), fb = blend(&DutyPoint::fb_duty);
    Distortion d;
    d.tap_rise = blend(&DutyPoint::tap_shift);
    d.tap_fall = d.tap_rise + (spine - input_duty) * period;
    d.fb_rise = blend(&DutyPoint::fb_shift);
    d.fb_fall = d.fb_rise + (fb - input_duty) * period;
    return d;
}

// LINE

void Line::advance(double t)
{
    double dt = t - time_;
    if (dt <= 0)
        return;
    for (int j = 0; j < stages; ++j)
        for (auto& flight : flights_[j])
            flight.progress += dt / delay(j);
    time_ = t;
}

void Line::set_delays(double stage0, double others)
{
    delay0_ = std::max(stage0, 1e-13);
    delay_ = std::max(others, 1e-13);
}

void Line::set_min_pulse(double width)
{
    min_pulse_ = width;
}

void Line::inject(bool rising, double noise, double input_duty)
{
    flights_[0].push_back({0.0, 1.0 + noise / delay0_, rising, time_, stages, input_duty});
}

// The tap's share of the distortion is added in stage 1, and fb's remainder is spread over
// stages 2 to 4 so that no one stage takes a large negative delay.
double Line::extra_delay(int stage, const Flight& flight) const
{
    if (!distortion_ || stage == 0)
        return 0;
    Distortion d = distortion_(flight.input_duty);
    double tap = flight.rising ? d.tap_rise : d.tap_fall;
    double fb = flight.rising ? d.fb_rise : d.fb_fall;
    return stage == 1 ? tap : (fb - tap) / 3;
}

double Line::exit_time(int stage) const
{
    if (flights_[stage].empty())
        return std::numeric_limits<double>::infinity();
    const Flight& front = flights_[stage].front();
    return time_ + std::max(0.0, front.target - front.progress) * delay(stage);
}

double Line::next_exit() const
{
    double next = std::numeric_limits<double>::infinity();
    for (int j = 0; j < stages; ++j)
        next = std::min(next, exit_time(j));
    return next;
}

Line::Exit Line::pop_exit(const std::function<double(int, bool)>& noise)
{
    int stage = 0;
    for (int j = 1; j < stages; ++j)
        if (exit_time(j) < exit_time(stage))
            stage = j;
    const Flight& front = flights_[stage].front();
    Exit exit{stage, front.rising, exit_time(stage), front.origin};
    int front_dies_at = front.dies_at;
    double front_duty = front.input_duty;
    flights_[stage].pop_front();
    level_[stage] = exit.rising;

    // SHORT PULSES
    // min_pulse_ is measured from ref to fb, so ref keeps a short pulse and the pulse dies
    // further on, where each starved node narrows it. The edge that opened it is taken back
    // from the stage it has reached, and the closing edge ends at that same stage.
    int dies_at = front_dies_at;
    if (stage == 0) {
        bool short_pulse = exit.time - last_ref_ < min_pulse_;
        last_ref_ = exit.time;
        if (short_pulse && last_entered_) {
            for (int j = 1; j < stages; ++j) {
                if (flights_[j].empty())
                    continue;
                if (flights_[j].back().rising != exit.rising) {
                    flights_[j].pop_back();
                    dies_at = j;
                    ++dropped_;
                }
                break;
            }
        }
        last_entered_ = dies_at == stages;
    }

    if (stage + 1 < dies_at && stage + 1 < stages) {
        Flight next{0.0, 1.0, exit.rising, exit.origin, dies_at, front_duty};
        next.target += (noise(stage + 1, exit.rising) + extra_delay(stage + 1, next)) / delay(stage + 1);
        flights_[stage + 1].push_back(next);
    }
    return exit;
}

bool Line::empty() const
{
    for (const auto& stage : flights_)
        if (!stage.empty())
            return false;
    return true;
}

} // namespace model
