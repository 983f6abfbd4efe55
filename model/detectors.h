#pragma once

#include "params.h"

#include <limits>

namespace model {

// phsamp: race for the band search (mode 0), window for lock (mode 1)
class PhaseSampler {
public:
    explicit PhaseSampler(const Params& p) : p_(p) {}

    void set_gate(bool gate);
    void set_mode(bool window);
    void on_ref(double t, bool rising);
    void on_fb(double t, bool rising);

    bool early() const { return early_; }
    bool late() const { return late_; }

private:
    void clear();

    const Params& p_;
    bool gate_ = false, window_ = false;
    bool early_ = false, late_ = false;
    int ref_count_ = 0;      // ref edges since the gate opened
    int verdict_ = 0;        // race: 0 none, 1 early, 2 late
    bool ref_high_ = false, fb_high_ = false;
    double ref_rise_ = -1, fb_rise_ = -1;
};

// harmdet: ref-to-tap latch averaged by an RC, judged on the falling clk
class HarmonicDetector {
public:
    explicit HarmonicDetector(const Params& p) : p_(p) {}

    void advance(double t);
    void on_ref_rise() { latch_ = true; }
    void on_tap_rise() { latch_ = false; }
    void fire() { high_ = average_ > p_.harm_threshold; }

    bool high() const { return high_; }
    double average() const { return average_; }

private:
    const Params& p_;
    bool latch_ = false, high_ = false;
    double average_ = 0, time_ = 0;
};

// clkmon: high from the timeout after the last input edge until the next edge
class ClockMonitor {
public:
    explicit ClockMonitor(const Params& p) : p_(p) {}

    void on_edge(double t) { last_ = t; lost_ = false; }
    double next_time() const { return lost_ ? std::numeric_limits<double>::infinity() : last_ + p_.clkmon_timeout; }
    void expire() { lost_ = true; }
    bool lost() const { return lost_; }

private:
    const Params& p_;
    double last_ = 0;
    bool lost_ = false;
};

// vmon: two thresholds with hysteresis on vctrl
class VoltageMonitor {
public:
    explicit VoltageMonitor(const Params& p) : p_(p) {}

    void update(double vctrl);
    bool high() const { return high_; }
    bool low() const { return low_; }

private:
    const Params& p_;
    bool high_ = false, low_ = false;
};

// dutydet and its comparator: two poles on the tap, an offset, judged on the falling clk
class DutyDetector {
public:
    explicit DutyDetector(const Params& p) : p_(p) {}

    void advance(double t);
    void set_tap(bool level) { tap_ = level; }
    void fire() { high_ = second_ > 0.5 + p_.duty_offset; }

    bool high() const { return high_; }
    double output() const { return second_; }

private:
    const Params& p_;
    bool tap_ = false, high_ = false;
    double first_ = 0, second_ = 0, time_ = 0;
};

} // namespace model
