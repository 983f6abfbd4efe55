#include "meas.h"

#include <cmath>
#include <cstdlib>
#include <sstream>

namespace meas {

namespace {

struct Crossing {
    double time;
    bool rising;
};

std::string number(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string window(double from, double to)
{
    return "[" + number(from) + ", " + number(to) + "]";
}

void check_trace(const char* caller, const std::vector<double>& t, const std::vector<double>& v,
                 double level)
{
    if (t.size() != v.size())
        throw Error(std::string(caller) + ": time has " + std::to_string(t.size()) +
                    " samples and the waveform " + std::to_string(v.size()));
    if (!std::isfinite(level))
        throw Error(std::string(caller) + ": level is not a number");
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (!std::isfinite(t[i]) || !std::isfinite(v[i]))
            throw Error(std::string(caller) + ": sample " + std::to_string(i) + " is not a number");
        if (i > 0 && t[i] < t[i - 1])
            throw Error(std::string(caller) + ": time runs backwards at sample " + std::to_string(i));
    }
}

// A sample at the level counts as high, so crossings strictly alternate between rising and
// falling and a flat touch of the level gives a rise and a fall at the same time.
std::vector<Crossing> all_crossings(const char* caller, const std::vector<double>& t,
                                    const std::vector<double>& v, double level)
{
    check_trace(caller, t, v, level);
    std::vector<Crossing> result;
    for (std::size_t i = 1; i < t.size(); ++i) {
        bool was_high = v[i - 1] >= level;
        bool is_high = v[i] >= level;
        if (was_high == is_high)
            continue;
        double fraction = (level - v[i - 1]) / (v[i] - v[i - 1]);
        result.push_back({t[i - 1] + fraction * (t[i] - t[i - 1]), is_high});
    }
    return result;
}

std::vector<double> rising(const char* caller, const std::vector<double>& t,
                           const std::vector<double>& v, double level, double from, double to)
{
    std::vector<double> times;
    for (const Crossing& crossing : all_crossings(caller, t, v, level)) {
        if (crossing.rising && crossing.time >= from && crossing.time <= to)
            times.push_back(crossing.time);
    }
    return times;
}

}  // namespace

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge edge, double from, double to)
{
    std::vector<double> times;
    for (const Crossing& crossing : all_crossings("crossings", t, v, level)) {
        bool wanted = edge == Edge::either || (edge == Edge::rise) == crossing.rising;
        if (wanted && crossing.time >= from && crossing.time <= to)
            times.push_back(crossing.time);
    }
    return times;
}

double duty(const std::vector<double>& t, const std::vector<double>& v, double level,
            double from, double to)
{
    std::vector<Crossing> edges = all_crossings("duty", t, v, level);

    // whole periods between the first and last rise in the window
    double first = 0, last = 0;
    int rises = 0;
    for (const Crossing& crossing : edges) {
        if (!crossing.rising || crossing.time < from || crossing.time > to)
            continue;
        if (rises++ == 0)
            first = crossing.time;
        last = crossing.time;
    }
    if (rises < 2)
        throw Error("duty: " + std::to_string(rises) + " rising crossing(s) of " + number(level) +
                    " in " + window(from, to) + ", at least two are needed");
    if (!(last > first))
        throw Error("duty: first and last rising crossings coincide at " + number(first));

    // high time from each rise to the fall after it
    double high = 0;
    for (std::size_t i = 0; i + 1 < edges.size(); ++i) {
        const Crossing& rise = edges[i];
        if (rise.rising && rise.time >= first && rise.time < last)
            high += edges[i + 1].time - rise.time;
    }
    return high / (last - first);
}

std::vector<double> delays(const std::vector<double>& t, const std::vector<double>& a,
                           const std::vector<double>& b, double level, double from, double to)
{
    std::vector<double> a_rises = rising("delays", t, a, level, from, to);
    std::vector<double> b_rises = rising("delays", t, b, level, -1e300, 1e300);

    std::vector<double> result;
    std::size_t next = 0;
    for (double a_time : a_rises) {
        while (next < b_rises.size() && b_rises[next] < a_time)
            ++next;
        if (next == b_rises.size())
            break;
        result.push_back(b_rises[next] - a_time);
    }
    return result;
}

std::vector<double> phase_errors(const std::vector<double>& t, const std::vector<double>& a,
                                 const std::vector<double>& b, double level,
                                 double from, double to)
{
    std::vector<double> a_rises = rising("phase_errors", t, a, level, -1e300, 1e300);
    std::vector<double> b_rises = rising("phase_errors", t, b, level, from, to);
    if (a_rises.empty() && !b_rises.empty())
        throw Error("phase_errors: reference has no rising crossing of " + number(level));

    std::vector<double> result;
    std::size_t after = 0;  // first a rise at or after the b rise
    for (double b_time : b_rises) {
        while (after < a_rises.size() && a_rises[after] < b_time)
            ++after;
        double error = 0;
        if (after == a_rises.size())
            error = b_time - a_rises.back();
        else if (after == 0)
            error = b_time - a_rises.front();
        else {
            double lag = b_time - a_rises[after - 1];
            double lead = b_time - a_rises[after];
            error = std::abs(lead) < std::abs(lag) ? lead : lag;
        }
        result.push_back(error);
    }
    return result;
}

double period(const std::vector<double>& t, const std::vector<double>& v, double level,
              double from, double to)
{
    std::vector<double> rises = rising("period", t, v, level, from, to);
    if (rises.size() < 2)
        throw Error("period: " + std::to_string(rises.size()) + " rising crossing(s) of " +
                    number(level) + " in " + window(from, to) + ", at least two are needed");
    return (rises.back() - rises.front()) / static_cast<double>(rises.size() - 1);
}

double worst_max(const std::vector<double>& x)
{
    if (x.empty())
        throw Error("worst_max: empty list");
    double worst = x[0];
    for (std::size_t i = 0; i < x.size(); ++i) {
        if (std::isnan(x[i]))
            throw Error("worst_max: entry " + std::to_string(i) + " is not a number");
        if (x[i] > worst)
            worst = x[i];
    }
    return worst;
}

double worst_min(const std::vector<double>& x)
{
    if (x.empty())
        throw Error("worst_min: empty list");
    double worst = x[0];
    for (std::size_t i = 0; i < x.size(); ++i) {
        if (std::isnan(x[i]))
            throw Error("worst_min: entry " + std::to_string(i) + " is not a number");
        if (x[i] < worst)
            worst = x[i];
    }
    return worst;
}

}  // namespace meas
