#include "check.h"

#include <cmath>

namespace {

const double pi = 3.14159265358979323846;
const double ps = 1e-12;
const double ns = 1e-9;

// Samples are jittered by up to 30 % of the step to give an uneven grid, as a simulator does.
std::vector<double> grid(double step, double stop)
{
    std::vector<double> t;
    for (int i = 0; i * step <= stop; ++i)
        t.push_back(i * step + 0.3 * step * std::sin(1.7 * i));
    return t;
}

// 0 to 1 V clock whose 0.5 V rise is at delay + ramp / 2 and whose high time at 0.5 V is
// share * period.
struct Clock {
    double period, share, ramp, delay;

    double operator()(double time) const
    {
        double phase = std::fmod(time - delay, period);
        if (phase < 0)
            phase += period;
        double top = share * period - ramp;
        if (phase < ramp)
            return phase / ramp;
        if (phase < ramp + top)
            return 1;
        if (phase < 2 * ramp + top)
            return 1 - (phase - ramp - top) / ramp;
        return 0;
    }

    double rise(int k) const { return delay + k * period + ramp / 2; }
    double fall(int k) const { return delay + k * period + share * period + ramp / 2; }
};

std::vector<double> sample(const std::vector<double>& t, const Clock& clock)
{
    std::vector<double> v;
    for (double time : t)
        v.push_back(clock(time));
    return v;
}

// SINE CROSSINGS
const double sine_frequency = 0.5e9;
const double sine_level = 0.3;
const double sine_step = 10 * ps;

std::vector<double> sine_times(bool rising)
{
    double omega = 2 * pi * sine_frequency;
    double angle = rising ? std::asin(sine_level) : pi - std::asin(sine_level);
    std::vector<double> times;
    for (int k = 0; k < 5; ++k)
        times.push_back((angle + 2 * pi * k) / omega);
    return times;
}

void sine_test(meas::Edge edge)
{
    std::vector<double> t = grid(sine_step, 10 * ns), v;
    for (double time : t)
        v.push_back(std::sin(2 * pi * sine_frequency * time));

    std::vector<double> wanted;
    std::vector<double> rises = sine_times(true), falls = sine_times(false);
    for (int k = 0; k < 5; ++k) {
        if (edge != meas::Edge::fall)
            wanted.push_back(rises[k]);
        if (edge != meas::Edge::rise)
            wanted.push_back(falls[k]);
    }
    expect_times(meas::crossings(t, v, sine_level, edge), wanted, sine_step / 100, "crossings");
}

// CLOCKS
const Clock clock_40{2 * ns, 0.4, 100 * ps, 0.25 * ns};
const Clock clock_60{2 * ns, 0.6, 100 * ps, 0.25 * ns};
const double clock_step = 7 * ps;
const double clock_stop = 20 * ns;

void trapezoid_window_test()
{
    std::vector<double> t = grid(clock_step, clock_stop);
    std::vector<double> v = sample(t, clock_40);
    std::vector<double> rises, falls;
    for (int k = 0; k < 10; ++k) {
        if (clock_40.rise(k) >= 3 * ns && clock_40.rise(k) <= 9 * ns)
            rises.push_back(clock_40.rise(k));
        if (clock_40.fall(k) >= 3 * ns && clock_40.fall(k) <= 9 * ns)
            falls.push_back(clock_40.fall(k));
    }
    expect_times(meas::crossings(t, v, 0.5, meas::Edge::rise, 3 * ns, 9 * ns), rises, 1e-3 * ps, "rise");
    expect_times(meas::crossings(t, v, 0.5, meas::Edge::fall, 3 * ns, 9 * ns), falls, 1e-3 * ps, "fall");
}

void duty_test(const Clock& clock, double from, double to)
{
    std::vector<double> t = grid(clock_step, clock_stop);
    expect_near(meas::duty(t, sample(t, clock), 0.5, from, to), clock.share, 1e-4, "duty");
}

// a is clock_60 itself and b the same clock shifted by offset
struct Pair {
    std::vector<double> t, a, b;
    explicit Pair(double offset)
    {
        Clock shifted = clock_60;
        shifted.delay += offset;
        t = grid(clock_step, clock_stop);
        a = sample(t, clock_60);
        b = sample(t, shifted);
    }
};

void lag_test()
{
    Pair pair(150 * ps);
    std::vector<double> lag(10, 150 * ps);
    expect_times(meas::delays(pair.t, pair.a, pair.b, 0.5), lag, 1e-3 * ps, "delays");
    expect_times(meas::phase_errors(pair.t, pair.a, pair.b, 0.5), lag, 1e-3 * ps, "phase_errors");
}

// The last edge of a has no later edge of b in the record, so delays gives one value fewer.
void lead_test()
{
    Pair pair(-150 * ps);
    std::vector<double> delay(9, 2 * ns - 150 * ps), lead(10, -150 * ps);
    expect_times(meas::delays(pair.t, pair.a, pair.b, 0.5), delay, 1e-3 * ps, "delays");
    expect_times(meas::phase_errors(pair.t, pair.a, pair.b, 0.5), lead, 1e-3 * ps, "phase_errors");
}

void window_test()
{
    Pair pair(150 * ps);
    std::vector<double> lag(3, 150 * ps);
    expect_times(meas::delays(pair.t, pair.a, pair.b, 0.5, 5 * ns, 11 * ns), lag, 1e-3 * ps, "delays");
    expect_times(meas::phase_errors(pair.t, pair.a, pair.b, 0.5, 5 * ns, 11 * ns), lag, 1e-3 * ps,
                 "phase_errors");
}

void period_test()
{
    Clock clock{3.333 * ns, 0.5, 80 * ps, 0.4 * ns};
    std::vector<double> t = grid(clock_step, 40 * ns);
    expect_near(meas::period(t, sample(t, clock), 0.5), clock.period, 1e-3 * ps, "period");
    expect_near(meas::period(t, sample(t, clock), 0.5, 10 * ns, 30 * ns), clock.period, 1e-3 * ps,
                "period in a window");
}

void worst_test()
{
    std::vector<double> values{3, -7, 5, 1};
    std::vector<double> reversed(values.rbegin(), values.rend());
    expect(meas::worst_max(values) == 5 && meas::worst_max(reversed) == 5, "worst_max");
    expect(meas::worst_min(values) == -7 && meas::worst_min(reversed) == -7, "worst_min");
    expect_error([] { meas::worst_max({}); }, {"worst_max", "empty"});
    expect_error([] { meas::worst_min({}); }, {"worst_min", "empty"});
    expect_error([] { meas::worst_max({1, std::nan(""), 2}); }, {"not a number"});
}

void too_few_edges_test()
{
    std::vector<double> t = grid(clock_step, 2 * ns);
    std::vector<double> v = sample(t, clock_40);
    expect_error([&] { meas::duty(t, v, 0.5); }, {"duty", "rising crossing"});
    expect_error([&] { meas::period(t, v, 0.5); }, {"period", "rising crossing"});
    expect_error([&] { meas::period(t, v, 2.0); }, {"period", "0 rising"});
    std::vector<double> short_wave(v.begin(), v.end() - 1);
    expect_error([&] { meas::crossings(t, short_wave, 0.5, meas::Edge::rise); }, {"samples"});
}

}  // namespace

std::vector<Test> edge_tests()
{
    return {
        {"crossings of a sine, rising", [](const Context&) { sine_test(meas::Edge::rise); }},
        {"crossings of a sine, falling", [](const Context&) { sine_test(meas::Edge::fall); }},
        {"crossings of a sine, either", [](const Context&) { sine_test(meas::Edge::either); }},
        {"crossings of a trapezoid in a window", [](const Context&) { trapezoid_window_test(); }},
        {"duty of a 40 % clock", [](const Context&) { duty_test(clock_40, -1e300, 1e300); }},
        {"duty of a 60 % clock", [](const Context&) { duty_test(clock_60, -1e300, 1e300); }},
        {"duty of a 60 % clock in a window", [](const Context&) { duty_test(clock_60, 3.1 * ns, 15.7 * ns); }},
        {"delays and phase errors, b lags", [](const Context&) { lag_test(); }},
        {"delays and phase errors, b leads", [](const Context&) { lead_test(); }},
        {"delays and phase errors in a window", [](const Context&) { window_test(); }},
        {"period of a 300 MHz clock", [](const Context&) { period_test(); }},
        {"worst_max and worst_min", [](const Context&) { worst_test(); }},
        {"too few edges and bad input", [](const Context&) { too_few_edges_test(); }},
    };
}
