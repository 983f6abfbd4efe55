#include "model.h"
#include "sim.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

using namespace model;

namespace {

struct Corner {
    std::string name;
    Params params;
};

int failures = 0;
int cold_start_failures = 0; // the cold starts alone, a row of their own

// TRIM CODES
// The pre-trim starts on the mid code, and a low duty_high on its first step sets the next bit.
constexpr int mid_code = 64;
constexpr int second_pretrim_code = 96;

void report(const std::string& name, const std::string& why)
{
    if (why.empty()) {
        std::printf("case %s: pass\n", name.c_str());
    } else {
        ++failures;
        std::printf("case %s: FAIL: %s\n", name.c_str(), why.c_str());
    }
    std::fflush(stdout);
}

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0, double d = 0)
{
    char text[300];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

uint64_t seed_of(const std::string& name)
{
    uint64_t hash = 1469598103934665603ull;
    for (char c : name)
        hash = (hash ^ uint8_t(c)) * 1099511628211ull;
    return hash % 1000003 + 1;
}

Scenario base(double mhz, double duty, const std::string& name, long cycles = 6000)
{
    Scenario s;
    s.clock = {{0, mhz * 1e6, duty}};
    s.max_cycles = cycles;
    s.seed = seed_of(name);
    return s;
}

// TRACE QUERIES

long first_rise(const std::vector<Change>& signal, long from)
{
    for (const auto& change : signal)
        if (change.cycle >= from && change.value)
            return change.cycle;
    return -1;
}

long first_fall(const std::vector<Change>& signal, long from)
{
    for (const auto& change : signal)
        if (change.cycle >= from && !change.value)
            return change.cycle;
    return -1;
}

double first_fall_time(const std::vector<Change>& signal, double from)
{
    for (const auto& change : signal)
        if (change.time >= from && !change.value)
            return change.time;
    return -1;
}

double lock_time(const Trace& trace, long from_cycle)
{
    for (const auto& change : trace.locked)
        if (change.cycle >= from_cycle && change.value)
            return change.time;
    return -1;
}

double ratio_at(const Trace& trace, long cycle)
{
    long index = std::clamp<long>(cycle - 1, 0, long(trace.delay_ratio.size()) - 1);
    return trace.delay_ratio[index];
}

double duty_after(const Trace& trace, long from)
{
    double sum = 0;
    long n = 0;
    for (long i = from + 16; i < long(trace.tap_duty.size()); ++i, ++n)
        sum += trace.tap_duty[i];
    return n ? sum / n : -1;
}

// Every locked interval must sit at D = T.
std::string locked_only_at_t(const Trace& trace)
{
    for (const auto& change : trace.locked)
        if (change.value) {
            double ratio = ratio_at(trace, change.cycle);
            if (std::fabs(ratio - 1) > 0.1)
                return format("locked at D = %.2f T at cycle %.0f", ratio, double(change.cycle));
        }
    return "";
}

// Lock from cycle `from`: within `budget` cycles, at D = T, tap duty 50 +- 2.5 %, no cal_fail
std::string lock_checks(const Trace& trace, long from, long budget, bool check_duty = true)
{
    long lock = first_rise(trace.locked, from);
    if (lock < 0)
        return format("not locked in %.0f cycles (cal_fail %.0f)", double(trace.cycles - from), double(trace.last(trace.cal_fail)));
    if (lock - from > budget)
        return format("locked after %.0f cycles, over %.0f", double(lock - from), double(budget));
    double ratio = ratio_at(trace, lock);
    if (std::fabs(ratio - 1) > 0.1)
        return format("locked at D = %.3f T", ratio);
    if (trace.ever(trace.cal_fail, from))
        return "cal_fail set";
    if (check_duty) {
        double duty = duty_after(trace, lock);
        if (duty < 0)
            return "no tap duty after lock";
        if (std::fabs(duty - 0.5) > 0.025)
            return format("tap duty %.2f %% after the final trim", duty * 100);
    }
    return "";
}

std::string join(const std::string& a, const std::string& b)
{
    if (a.empty())
        return b;
    if (b.empty())
        return a;
    return a + "; " + b;
}

Trace locked_run(const Params& p, double mhz, const std::string& name, double& locked_at)
{
    Scenario s = base(mhz, 0.5, name);
    s.cycles_after_lock = 0;
    Trace trace = simulate(p, s);
    locked_at = lock_time(trace, 0);
    return trace;
}

long clk_cycle_at(double t, double mhz)
{
    return long(t * mhz * 1e6 / 8) + 1;
}

// CASES

void cold_starts(const Corner& corner)
{
    for (double mhz : {300.0, 450.0, 600.0})
        for (double duty : {0.40, 0.50, 0.60}) {
            std::string name = corner.name + format("_cold_%.0f_mhz_%.0f_pct", mhz, duty * 100);
            Scenario s = base(mhz, duty, name);
            s.cycles_after_lock = 300;
            Trace trace = simulate(corner.params, s);
            std::string why = lock_checks(trace, trace.release_cycle, 4000);
            if (!why.empty())
                ++cold_start_failures;
            report(name, why);
        }
}

// The crossing where the line is fastest (ff, 105 C, 1.14 V): its slow bands are shortest, so a
// 300 MHz input needs band 7 there.
void crossing_cold_starts(const Corner& corner)
{
    for (double mhz : {300.0, 450.0, 600.0}) {
        std::string name = corner.name + format("_cold_%.0f_mhz_50_pct", mhz);
        Scenario s = base(mhz, 0.5, name);
        s.cycles_after_lock = 300;
        Trace trace = simulate(corner.params, s);
        report(name, lock_checks(trace, trace.release_cycle, 4000));
    }
}

void swallowing_band(const Corner& corner)
{
    std::string name = corner.name + "_swallowing_band_600_mhz";
    Params p = corner.params;
    int kept = kept_band(p, 600e6);
    if (kept == 0) {
        report(name, "the search keeps band 0 at 600 MHz, so no slower band is left to swallow");
        return;
    }
    // the kept band and every slower one drop a 600 MHz pulse
    for (int b = kept; b < 8; ++b)
        p.pulse_ratio_band[b] = 4.0;
    Scenario s = base(600, 0.5, name);
    s.cycles_after_lock = 300;
    Trace trace = simulate(p, s);
    std::string why = lock_checks(trace, trace.release_cycle, 4000);
    int band = trace.last(trace.band);
    if (band >= kept)
        why = join(why, format("kept band %.0f, which swallows", band));
    if (trace.pulses_dropped == 0)
        why = join(why, "no pulse was dropped, so the variant did not bite");
    report(name, why);
}

void out_of_range(const Corner& corner)
{
    for (double mhz : {200.0, 700.0, 100.0, 1500.0}) {
        std::string name = corner.name + format("_out_of_range_%.0f_mhz", mhz);
        Scenario s = base(mhz, 0.5, name, long(20000 * mhz / 300));
        Trace trace = simulate(corner.params, s);
        std::string why;
        if (trace.ever(trace.locked))
            why = format("locked at cycle %.0f (band %.0f)", double(first_rise(trace.locked, 0)), double(trace.last(trace.band)));
        if (!trace.last(trace.cal_fail))
            why = join(why, "does not end in cal_fail");
        report(name, why);
    }
}

void band7_early(const Corner& corner)
{
    std::string name = corner.name + "_band7_early_300_mhz";
    Params p = corner.params;
    const double period = 1 / 300e6;
    double scale = 0.9 * period / p.delay(7, p.vpre);
    if (kept_band(p, 300e6) != 7) {
        // slow the whole line until band 7 lies at 0.9 T at vpre
        for (auto& curve : p.band_delay)
            for (auto& d : curve.y)
                d *= scale;
    }
    double vctrl;
    if (kept_band(p, 300e6) != 7 || !lock_point(p, 7, 300e6, vctrl)) {
        report(name, "no variant keeps band 7 and reaches T");
        return;
    }
    Scenario s = base(300, 0.5, name);
    s.cycles_after_lock = 300;
    Trace trace = simulate(p, s);
    std::string why = lock_checks(trace, trace.release_cycle, 4000);
    if (trace.last(trace.band) != 7)
        why = join(why, format("locked on band %.0f", trace.last(trace.band)));
    report(name, why);
}

void frequency_steps(const Corner& corner)
{
    for (double to : {600.0, 520.0}) {
        std::string name = corner.name + format("_step_300_to_%.0f_mhz", to);
        double locked_at;
        Trace first = locked_run(corner.params, 300, name, locked_at);
        if (locked_at < 0) {
            report(name, "no lock at 300 MHz before the step");
            continue;
        }
        double step = locked_at + 200e-9;
        Scenario s = base(300, 0.5, name, 12000);
        s.clock.push_back({step, to * 1e6, 0.5});
        s.cycles_after_lock = -1;
        Trace trace = simulate(corner.params, s);

        std::string why;
        double fall = first_fall_time(trace.locked, step);
        if (fall < 0)
            why = "locked never drops";
        else if ((fall - step) * to * 1e6 / 8 > 8)
            why = format("locked drops %.1f clk cycles after the step", (fall - step) * to * 1e6 / 8);
        long from = 0;
        for (const auto& change : trace.locked)
            if (change.time > step && !change.value)
                from = change.cycle;
        if (from > 0)
            why = join(why, lock_checks(trace, from, 4000));
        why = join(why, locked_only_at_t(trace));
        report(name, why);
    }

    // M2: a step that leaves the lock point above the control window
    std::string name = corner.name + "_step_onto_pinning_band";
    double locked_at;
    Trace first = locked_run(corner.params, 600, name, locked_at);
    int band = first.last(first.band);
    // The detector's offset and the pump mismatch make fb lag by about pfd_offset +
    // pump_mismatch * pfd_overlap in lock, so the loop only pins where the top of the window is
    // slower than T by more than that lag. The pinned error must also stay inside the phase
    // window, or the window flags would catch it without vmon.
    const Params& q = corner.params;
    double lag = q.pfd_offset + q.pump_mismatch * q.pfd_overlap;
    double pinning = 0;
    for (double mhz = 610; mhz <= 900; mhz += 10) {
        double excess = q.delay(band, q.vmon_high_set) - 1 / (mhz * 1e6);
        if (excess > lag && excess < q.window_late) {
            pinning = mhz;
            break;
        }
    }
    if (locked_at < 0 || pinning == 0) {
        report(name, locked_at < 0 ? "no lock at 600 MHz" : "no frequency pins the kept band");
        return;
    }
    double step = locked_at + 200e-9;
    Scenario s = base(600, 0.5, name, 8000);
    s.clock.push_back({step, pinning * 1e6, 0.5});
    Trace trace = simulate(corner.params, s);
    std::string why;
    double fall = first_fall_time(trace.locked, step);
    if (fall < 0)
        why = format("locked stays high after the step to %.0f MHz", pinning);
    else if ((fall - step) * pinning * 1e6 / 8 > 40)
        why = format("locked drops %.1f clk cycles after the step", (fall - step) * pinning * 1e6 / 8);
    bool vhigh = false;
    for (const auto& change : trace.flags)
        if (change.time > step && (fall < 0 || change.time <= fall) && (change.value & 1))
            vhigh = true;
    if (!vhigh)
        why = join(why, "vhigh never rose, so the loop did not pin");
    report(name + format("_%.0f_mhz", pinning), why);
}

void overrides(const Corner& corner)
{
    const Params& p = corner.params;

    // every band written while locked at 600 MHz
    for (int b = 0; b < 8; ++b) {
        std::string name = corner.name + format("_override_band_%.0f_600_mhz", b);
        double locked_at;
        Trace first = locked_run(p, 600, name, locked_at);
        if (locked_at < 0) {
            report(name, "no lock before the override");
            continue;
        }
        long write = clk_cycle_at(locked_at, 600) + 10;
        Scenario s = base(600, 0.5, name, 24000);
        s.writes = {{write, 1, b}, {write + 2, 0, 0x15}};
        Trace trace = simulate(p, s);
        long from = (write + 2) * 8;
        double vctrl;
        bool reachable = lock_point(p, b, 600e6, vctrl);
        std::string why = locked_only_at_t(trace);
        if (first_fall(trace.locked, from - 8) < 0)
            why = join(why, "locked does not drop");
        bool relocked = first_rise(trace.locked, from) >= 0;
        bool failed = trace.ever(trace.cal_fail, from);
        if (relocked && trace.last(trace.band) != b)
            why = join(why, format("relocked on band %.0f", trace.last(trace.band)));
        if (!relocked && !failed)
            why = join(why, "neither locked nor cal_fail");
        if (relocked && failed)
            why = join(why, "locked and cal_fail both");
        if (reachable && !relocked)
            why = join(why, format("band reaches T at %.3f V but did not lock", vctrl));
        report(name, why);
    }

    // M3: an override within the first 200 cycles, 40 % input
    {
        std::string name = corner.name + "_override_early_40_pct";
        int band = kept_band(p, 600e6);
        double vctrl;
        if (!lock_point(p, band, 600e6, vctrl) && band > 0)
            --band;
        Scenario s = base(600, 0.40, name);
        s.writes = {{12, 1, band}, {14, 0, 0x15}};
        s.cycles_after_lock = 300;
        Trace trace = simulate(p, s);
        std::string why = lock_checks(trace, 14 * 8, 4000);
        if (trace.last(trace.band) != band)
            why = join(why, format("locked on band %.0f, override %.0f", trace.last(trace.band), band));
        bool pretrim = false;
        for (const auto& change : trace.trim)
            if (change.cycle > 14 * 8 && change.value == second_pretrim_code)
                pretrim = true;
        if (!pretrim)
            why = join(why, "no pre-trim after the override");
        report(name + format("_band_%.0f", band), why);
    }

    // M3: an override to a band that cannot reach T
    for (double mhz : {600.0, 300.0}) {
        int band = -1;
        double vctrl;
        for (int b : {7, 6, 0, 1})
            if (band < 0 && !lock_point(p, b, mhz * 1e6, vctrl))
                band = b;
        std::string name = corner.name + format("_override_unreachable_%.0f_mhz", mhz);
        if (band < 0) {
            report(name, "every band reaches T");
            continue;
        }
        Scenario s = base(mhz, 0.5, name, 24000);
        s.writes = {{12, 1, band}, {14, 0, 0x15}};
        Trace trace = simulate(p, s);
        std::string why;
        if (trace.ever(trace.locked))
            why = "locked";
        if (!trace.last(trace.cal_fail))
            why = join(why, "no cal_fail");
        report(name + format("_band_%.0f", band), why);
    }
}

void clock_stops(const Corner& corner)
{
    for (double after : {600.0, 300.0}) {
        std::string name = corner.name + (after == 600 ? "_stop_200_ns_600_mhz" : "_stop_200_ns_300_then_600_mhz");
        double locked_at;
        Trace first = locked_run(corner.params, after, name, locked_at);
        if (locked_at < 0) {
            report(name, "no lock before the stop");
            continue;
        }
        double stop = locked_at + 100e-9;
        double restart = stop + 200e-9;
        Scenario s = base(after, 0.5, name, 12000);
        s.gaps.push_back({stop, restart});
        s.clock.push_back({restart, 600e6, 0.5});
        Trace trace = simulate(corner.params, s);

        std::string why;
        double fall = first_fall_time(trace.locked, stop);
        if (fall < 0 || fall > restart)
            why = "locked does not drop while the clock is stopped";
        else if (fall - stop > corner.params.clkmon_timeout + 2 / (after * 1e6))
            why = format("locked drops %.1f ns after the stop", (fall - stop) * 1e9);
        long from = 0;
        for (const auto& change : trace.locked)
            if (change.time > stop && !change.value)
                from = change.cycle;
        why = join(why, lock_checks(trace, from, 4000));
        why = join(why, locked_only_at_t(trace));
        report(name, why);
    }
}

void resets(const Corner& corner)
{
    // the phases come from an undisturbed run with the same seed
    std::string name = corner.name + "_reset";
    Scenario plain = base(600, 0.5, name);
    plain.cycles_after_lock = 0;
    Trace reference = simulate(corner.params, plain);
    double search = -1, pretrim = -1, final_trim = -1, pump = -1;
    for (const auto& change : reference.gate)
        if (change.value && search < 0)
            search = change.time;
    for (const auto& change : reference.pump_en)
        if (change.value && pump < 0)
            pump = change.time;
    for (const auto& change : reference.trim) {
        if (change.value == second_pretrim_code && pretrim < 0)
            pretrim = change.time;
        if (pump > 0 && change.time > pump && final_trim < 0)
            final_trim = change.time;
    }

    struct Point {
        const char* label;
        double time;
    };
    for (const Point& point : {Point{"search", search + 60e-9}, Point{"pretrim", pretrim + 100e-9}, Point{"final_trim", final_trim + 100e-9}}) {
        std::string case_name = corner.name + "_reset_in_" + point.label;
        if (point.time < 100e-9) {
            report(case_name, "the reference run never reached this phase");
            continue;
        }
        Scenario s = plain;
        s.resets.push_back({point.time, point.time + 40e-9});
        s.cycles_after_lock = 300;
        Trace trace = simulate(corner.params, s);
        long release = trace.release_cycle;
        std::string why;
        if (trace.ever(trace.locked) && first_rise(trace.locked, 0) < release)
            why = "locked before the reset";
        // every control back at its reset value by the end of the pulse
        double end = point.time + 40e-9;
        int gate = 0, band = 0, trim = mid_code, pump = 0;
        for (const auto& change : trace.gate)
            if (change.time <= end)
                gate = change.value;
        for (const auto& change : trace.band)
            if (change.time <= end)
                band = change.value;
        for (const auto& change : trace.trim)
            if (change.time <= end)
                trim = change.value;
        for (const auto& change : trace.pump_en)
            if (change.time <= end)
                pump = change.value;
        if (gate || band || trim != mid_code || pump)
            why = join(why, format("at the end of the pulse gate %.0f band %.0f trim %.0f pump_en %.0f", gate, band, trim, pump));
        why = join(why, lock_checks(trace, release, 4000));
        report(case_name, why);
    }
}

void register_cases(const Corner& corner)
{
    const Params& p = corner.params;

    // restart by the control register while locked
    {
        std::string name = corner.name + "_restart_while_locked";
        double locked_at;
        Trace first = locked_run(p, 450, name, locked_at);
        long write = clk_cycle_at(locked_at, 450) + 10;
        Scenario s = base(450, 0.5, name, 10000);
        s.writes = {{write, 0, 0x13}};
        Trace trace = simulate(p, s);
        std::string why = locked_at < 0 ? "no first lock" : "";
        long from = write * 8;
        if (first_fall(trace.locked, from - 8) < 0)
            why = join(why, "locked does not drop");
        else
            why = join(why, lock_checks(trace, from, 4000, false));
        report(name, why);
    }

    // enable low holds the sequencer, enable high lets it lock
    {
        std::string name = corner.name + "_disable_then_enable";
        Scenario s = base(600, 0.5, name, 12000);
        s.writes = {{12, 0, 0x10}, {600, 0, 0x11}};
        s.cycles_after_lock = 300;
        Trace trace = simulate(p, s);
        std::string why;
        long lock = first_rise(trace.locked, 0);
        if (lock >= 0 && lock < 600 * 8)
            why = "locked while disabled";
        if (first_rise(trace.gate, 14 * 8) >= 0 && first_rise(trace.gate, 14 * 8) < 600 * 8)
            why = join(why, "gate opened while disabled");
        why = join(why, lock_checks(trace, 600 * 8, 4000));
        report(name, why);
    }

    // L2: the locked band starts to swallow every pulse
    {
        std::string name = corner.name + "_line_dies_while_locked";
        double locked_at;
        Trace first = locked_run(p, 600, name, locked_at);
        int band = first.last(first.band);
        double when = locked_at + 100e-9;
        Scenario s = base(600, 0.5, name, 6000);
        s.changes.push_back({when, [band](Params& q) { q.pulse_ratio_band[band] = 4.0; }});
        Trace trace = simulate(p, s);
        std::string why = locked_at < 0 ? "no first lock" : "";
        double fall = first_fall_time(trace.locked, when);
        if (fall < 0)
            why = join(why, "locked stays high on a dead line");
        else if ((fall - when) * 600e6 / 8 > 40)
            why = join(why, format("locked drops %.1f clk cycles after the line dies", (fall - when) * 600e6 / 8));
        report(name, why);
    }

    // a lock held with the input duty moved after lock (the trim is not redone)
    {
        std::string name = corner.name + "_duty_drift_after_lock";
        double locked_at;
        Trace first = locked_run(p, 600, name, locked_at);
        Scenario s = base(600, 0.5, name, 6000);
        s.clock.push_back({locked_at + 100e-9, 600e6, 0.47});
        Trace trace = simulate(p, s);
        std::string why = locked_at < 0 ? "no first lock" : "";
        if (first_fall(trace.locked, first_rise(trace.locked, 0)) >= 0)
            why = join(why, "lock lost after a 3 % duty drift");
        report(name, why);
    }
}

} // namespace

int main()
{
    std::vector<Corner> corners;
    for (const char* name : {"tt", "ss_hot", "ff_cold"}) {
        std::string path = std::string("tests/cases/params/") + name + ".txt";
        try {
            corners.push_back({name, load_params(path)});
        } catch (const std::exception& error) {
            std::printf("params %s: cannot run: %s\n", name, error.what());
            return 2;
        }
    }

    Corner crossing;
    try {
        crossing = {"ff_hot_low", load_params("tests/cases/params/ff_hot_low.txt")};
    } catch (const std::exception& error) {
        std::printf("params ff_hot_low: cannot run: %s\n", error.what());
        return 2;
    }

    try {
        crossing_cold_starts(crossing);
        for (const Corner& corner : corners) {
            cold_starts(corner);
            swallowing_band(corner);
            out_of_range(corner);
            band7_early(corner);
            frequency_steps(corner);
            overrides(corner);
            clock_stops(corner);
            resets(corner);
            register_cases(corner);
        }
    } catch (const std::exception& error) {
        std::printf("cannot run: %s\n", error.what());
        return 2;
    }

    std::printf("cold_start_failures = %d\n", cold_start_failures);
    std::printf("failures = %d\n", failures);
    return 0;
}
