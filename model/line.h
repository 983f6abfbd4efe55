#pragma once

#include "noise.h"
#include "params.h"

#include <array>
#include <deque>
#include <functional>

namespace model {

// Extra delay of each edge at the tap (stage 1) and at fb (stage 4) over the line that keeps
// duty, from the measured duty transfer, s.
struct Distortion {
    double tap_rise = 0, tap_fall = 0;
    double fb_rise = 0, fb_fall = 0;
};

// At the input duty of the pulse, the present period and line delay D.
Distortion line_distortion(const Params& p, double input_duty, double period, double delay);

// Stages 0 to 4. An edge moves through a stage at the rate 1/d, where d is the stage delay at
// the present v_eff, so a vctrl step reaches the edges already in flight.
class Line {
public:
    static constexpr int stages = 5;

    struct Exit {
        int stage;
        bool rising;
        double time;
        double origin; // when the edge entered stage 0
    };

    void advance(double t);                        // integrate progress up to t at the old delays
    void set_delays(double stage0, double others); // from now on
    void set_min_pulse(double width);              // shortest pulse at ref that reaches fb
    void set_distortion(std::function<Distortion(double)> of_input_duty) { distortion_ = std::move(of_input_duty); }
    void inject(bool rising, double noise, double input_duty = 0.5); // at the present time, into stage 0
    double next_exit() const;
    Exit pop_exit(const std::function<double(int, bool)>& noise); // noise of the stage the edge enters next

    bool empty() const;
    long dropped() const { return dropped_; }
    double time() const { return time_; }
    bool level(int stage) const { return level_[stage]; }

private:
    struct Flight {
        double progress, target;
        bool rising;
        double origin;
        int dies_at;       // the stage that this edge never enters
        double input_duty; // of the pulse that the edge belongs to
    };
    double delay(int stage) const { return stage == 0 ? delay0_ : delay_; }
    double exit_time(int stage) const;
    double extra_delay(int stage, const Flight& flight) const;

    std::array<std::deque<Flight>, stages> flights_;
    std::array<bool, stages> level_{};
    double time_ = 0;
    double delay0_ = 1e-9, delay_ = 1e-9;
    double min_pulse_ = 0;
    double last_ref_ = -1e300;   // last edge out of stage 0
    bool last_entered_ = false;  // that edge is still on its way to fb
    long dropped_ = 0;
    std::function<Distortion(double)> distortion_;
};

} // namespace model
