#include "refclock.h"

#include <algorithm>
#include <stdexcept>

namespace model {

RefClock::RefClock(std::vector<ClockSegment> segments, std::vector<ClockGap> gaps, double jitter, uint64_t seed)
    : segments_(std::move(segments)), gaps_(std::move(gaps)), jitter_(jitter), gauss_(seed)
{
    if (segments_.empty())
        throw std::runtime_error("reference clock: no frequency given");
    std::sort(segments_.begin(), segments_.end(), [](auto& a, auto& b) { return a.time < b.time; });
    std::sort(gaps_.begin(), gaps_.end(), [](auto& a, auto& b) { return a.stop < b.stop; });
    for (const auto& segment : segments_)
        if (!(segment.fref_hz > 0) || !(segment.duty > 0 && segment.duty < 1))
            throw std::runtime_error("reference clock: bad frequency or duty");
    ideal_rise_ = segments_.front().time + 0.25 / segments_.front().fref_hz;
}

const ClockSegment& RefClock::segment_at(double t) const
{
    const ClockSegment* found = &segments_.front();
    for (const auto& segment : segments_)
        if (segment.time <= t)
            found = &segment;
    return *found;
}

double RefClock::period_at(double t) const { return 1.0 / segment_at(t).fref_hz; }
double RefClock::duty_at(double t) const { return segment_at(t).duty; }

void RefClock::extend()
{
    const ClockSegment& segment = segment_at(ideal_rise_);
    double period = 1.0 / segment.fref_hz;
    double rise = ideal_rise_;
    double fall = rise + segment.duty * period;

    // jittered edges, kept in order
    double jittered_rise = std::max(rise + jitter_ * gauss_(), last_time_ + 1e-13);
    double jittered_fall = std::max(fall + jitter_ * gauss_(), jittered_rise + 1e-13);
    queue_.push_back({jittered_rise, true});
    queue_.push_back({jittered_fall, false});
    last_time_ = jittered_fall;

    // next ideal rise, skipping a stop
    double next = rise + period;
    for (const auto& gap : gaps_)
        if (next >= gap.stop && next < gap.restart)
            next = gap.restart;
    ideal_rise_ = next;
}

const Edge& RefClock::peek(size_t ahead)
{
    while (queue_.size() <= ahead)
        extend();
    return queue_[ahead];
}

Edge RefClock::pop()
{
    Edge edge = peek();
    queue_.pop_front();
    return edge;
}

} // namespace model
