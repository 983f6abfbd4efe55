#include "line.h"

#include <algorithm>
#include <limits>

namespace model {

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

void Line::inject(bool rising, double noise)
{
    flights_[0].push_back({0.0, 1.0 + noise / delay0_, rising, time_, stages});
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

    if (stage + 1 < dies_at && stage + 1 < stages)
        flights_[stage + 1].push_back({0.0, 1.0 + noise(stage + 1, exit.rising) / delay(stage + 1), exit.rising, exit.origin, dies_at});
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
