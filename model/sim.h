#pragma once

#include "detectors.h"
#include "dca.h"
#include "line.h"
#include "logic.h"
#include "noise.h"
#include "params.h"
#include "pump.h"
#include "refclock.h"

#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace model {

// SCENARIO

struct RegWrite {
    long clk_cycle; // driven at this rising clk edge, counted from t = 0
    int addr, data;
};

struct ResetPulse {
    double assert_time, release_time;
};

struct ParamChange {
    double time;
    std::function<void(Params&)> apply;
};

struct Scenario {
    std::vector<ClockSegment> clock;       // frequency and duty from set times
    std::vector<ClockGap> gaps;            // input stopped and restarted
    double reset_release = 30e-9;          // rst_n is low from t = 0 until then
    std::vector<ResetPulse> resets;        // later assertions
    std::vector<RegWrite> writes;
    std::vector<ParamChange> changes;
    long max_cycles = 6000;                // reference cycles from t = 0
    long cycles_after_lock = -1;           // stop this many cycles after locked first rises
    uint64_t seed = 1;
    bool noise = true;

    // without the logic, the controls stay as set here
    bool use_logic = true;
    int band = 0;
    int trim = 64;
    bool preset = false, pump_en = true, gate = true, window_mode = true;
    double vctrl_start = -1;               // below zero: vpre
};

// TRACE

struct Change {
    long cycle;  // reference cycle
    double time;
    int value;
};

struct Trace {
    std::vector<Change> locked, cal_fail, band, trim, gate, lost, clk_lost, pump_en, preset;
    std::vector<Change> flags;             // logic inputs at each rising clk, vhigh in bit 0 to duty_high in bit 5
    std::vector<double> phase_error;       // fb minus nearest ref, one a comparison
    std::vector<long> phase_cycle;
    std::vector<double> vctrl, delay_ratio, tap_duty; // one a reference cycle: vctrl, D/T, last tap duty
    std::vector<double> tap_delay;         // each tap rise after its edge entered the line, until a pulse is dropped
    long release_cycle = -1;               // reference cycle of the last rst_n release
    long lock_cycles = -1;                 // from that release to the first rise of locked after it
    long cycles = 0;
    long pulses_dropped = 0;               // pulses that ref kept and stage 1 lost

    bool ever(const std::vector<Change>& signal, long from = 0) const;
    int last(const std::vector<Change>& signal, int initial = 0) const;
};

class Simulator {
public:
    Simulator(const Params& p, const Scenario& s);
    ~Simulator();

    Trace run();

    const Params& params() const { return params_; }

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
    Params params_;
};

Trace simulate(const Params& p, const Scenario& s);

} // namespace model
