#pragma once

#include "noise.h"

#include <deque>
#include <vector>

namespace model {

struct ClockSegment {
    double time;    // s, from then on
    double fref_hz;
    double duty;    // high share of the period
};

struct ClockGap {
    double stop, restart; // the clock finishes its pulse and stays low
};

struct Edge {
    double time;
    bool rising;
};

// div8 on the receiver output
class Divider {
public:
    // returns +1 when clk rises, -1 when it falls, 0 otherwise
    int on_rise()
    {
        int phase = count_++ % 8;
        if (phase == 0)
            return +1;
        if (phase == 4)
            return -1;
        return 0;
    }

private:
    long count_ = 0;
};

class RefClock {
public:
    RefClock(std::vector<ClockSegment> segments, std::vector<ClockGap> gaps, double jitter, uint64_t seed);

    const Edge& peek(size_t ahead = 0); // next edges, in order
    Edge pop();
    double period_at(double t) const;
    double duty_at(double t) const;

private:
    void extend();
    const ClockSegment& segment_at(double t) const;

    std::vector<ClockSegment> segments_;
    std::vector<ClockGap> gaps_;
    double jitter_;
    Gauss gauss_;
    std::deque<Edge> queue_;
    double ideal_rise_ = 0;
    double last_time_ = -1;
};

} // namespace model
