#include "characterise.h"

#include "meas.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <map>
#include <numeric>
#include <set>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace bench {

namespace {

// Spaced evenly in log(vctrl - 0.2 V), because the starved delay goes nearly as 1 / (vctrl - V0)
// and the model takes KVCDL from the slope of a table segment.
const std::vector<double> line_levels = {0.35, 0.375, 0.405, 0.438, 0.476, 0.52, 0.571, 0.63, 0.70, 0.80};
constexpr int pulse_steps = 4;
constexpr int kicks = 5;
constexpr double kick_amp = 20e-6;      // 0.5 fC in 25 ps, about 1 % of a switching node's charge
constexpr double f_lock = 600e6;
constexpr double f_slow = 300e6;
constexpr double pi = 3.14159265358979;
const std::vector<double> duty_sources = {0.40, 0.44, 0.50, 0.56, 0.60};
constexpr int duty_cycles = 12;         // the last 8 are measured
constexpr int front_cycles = 32;        // the last 8 are measured; at ff_cold the dca settles by period 16
constexpr int step_cycles = 32;         // 600 MHz, a run at each of codes 48 and 80, the last 8 measured
const int step_codes[2] = {48, 80};

[[noreturn]] void fail(const std::string& what)
{
    throw std::runtime_error(what);
}

std::string lower(std::string text)
{
    for (char& ch : text)
        ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    return text;
}

std::vector<meas::Plot> plots(const std::string& path, size_t count)
{
    std::vector<meas::Plot> all = meas::read_raw(path);
    if (all.size() != count)
        fail(path + ": " + std::to_string(all.size()) + " plots where " + std::to_string(count) + " were written");
    return all;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.size() < 2 || at < std::min(x.front(), x.back()) || at > std::max(x.front(), x.back()))
        fail("interpolation at " + format(at) + " outside the table");
    bool rising = x.back() > x.front();
    for (size_t i = 1; i < x.size(); ++i) {
        double a = x[i - 1], b = x[i];
        if ((rising && at >= a && at <= b) || (!rising && at <= a && at >= b))
            return b == a ? y[i] : y[i - 1] + (at - a) / (b - a) * (y[i] - y[i - 1]);
    }
    fail("interpolation at " + format(at) + " found no segment");
}

double first(const std::vector<double>& times, const std::string& what)
{
    if (times.empty())
        fail(what);
    return times.front();
}

double mean(const std::vector<double>& x)
{
    if (x.empty())
        fail("mean of an empty list");
    return std::accumulate(x.begin(), x.end(), 0.0) / x.size();
}

// Least squares of S = W + K/f, weighted by 1/S^2 so every point counts alike, over 10 kHz to
// 300 MHz. A term that comes out negative is dropped and the other refitted.
NoiseFit fit(const std::vector<double>& f, const std::vector<double>& s, const std::string& what)
{
    double a11 = 0, a12 = 0, a22 = 0, b1 = 0, b2 = 0;
    int used = 0;
    for (size_t i = 0; i < f.size(); ++i) {
        if (f[i] < 9.9e3 || f[i] > 3.01e8)
            continue;
        if (!std::isfinite(s[i]) || s[i] < 0)
            fail(what + ": density " + format(s[i]) + " at " + format(f[i]) + " Hz");
        if (s[i] == 0)
            continue;
        double w = 1 / (s[i] * s[i]), x = 1 / f[i];
        a11 += w;
        a12 += w * x;
        a22 += w * x * x;
        b1 += w * s[i];
        b2 += w * x * s[i];
        ++used;
    }
    if (used < 5)
        fail(what + ": fewer than 5 points between 10 kHz and 300 MHz");
    NoiseFit result;
    double det = a11 * a22 - a12 * a12;
    result.white = (b1 * a22 - b2 * a12) / det;
    result.flicker = (a11 * b2 - a12 * b1) / det;
    if (result.white < 0) {
        result.white = 0;
        result.flicker = b2 / a22;
    } else if (result.flicker < 0) {
        result.flicker = 0;
        result.white = b1 / a11;
    }
    return result;
}

// Density in A^2/Hz or V^2/Hz from an onoise_spectrum plot (V/sqrt(Hz)).
std::vector<double> density(const meas::Plot& plot)
{
    const std::vector<double>& v = plot["onoise_spectrum"];
    std::vector<double> s(v.size());
    for (size_t i = 0; i < v.size(); ++i)
        s[i] = v[i] * v[i];
    return s;
}

std::string bits(int band, double vdd, int bit)
{
    return format(((band >> bit) & 1) * vdd);
}

// Integral of y over x by trapezoids, x sorted.
double trapezoid(const std::vector<double>& x, const std::vector<double>& y)
{
    double sum = 0;
    for (size_t i = 1; i < x.size(); ++i)
        sum += 0.5 * (y[i] + y[i - 1]) * (x[i] - x[i - 1]);
    return sum;
}

// CONTROL CAPACITOR SIZE
void read_cctrl(const std::string& root, Characterisation& c)
{
    std::ifstream in(root + "/spice/dewtap.spice");
    if (!in)
        fail("cannot read spice/dewtap.spice");
    std::string line;
    static const std::regex instance(R"(^XCctrl\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+))", std::regex::icase);
    while (std::getline(in, line)) {
        std::smatch found;
        if (std::regex_search(line, found, instance)) {
            c.cctrl_w = found[1];
            c.cctrl_l = found[2];
            return;
        }
    }
    fail("spice/dewtap.spice has no XCctrl cap_cmim instance with w= and l=");
}

// LINE TABLE
void read_line(const std::string& raw, Characterisation& c)
{
    std::vector<meas::Plot> all = plots(raw, 8 * line_levels.size());
    double half = 0.5 * c.vdd;
    c.levels = line_levels;
    for (int b = 0; b < 8; ++b) {
        c.band_delay[b].clear();
        for (size_t k = 0; k < line_levels.size(); ++k) {
            const meas::Plot& p = all[b * line_levels.size() + k];
            std::string where = "band " + std::to_string(b) + " at " + format(line_levels[k]) + " V";
            double tr = first(meas::crossings(p.scale(), p["v(ref)"], half, meas::Edge::rise), "ref never rose, " + where);
            double tf = first(meas::crossings(p.scale(), p["v(fb)"], half, meas::Edge::rise), "fb never rose, " + where);
            c.band_delay[b].push_back(tf - tr);
        }
        for (size_t k = 1; k < line_levels.size(); ++k)
            if (!(c.band_delay[b][k] < c.band_delay[b][k - 1]))
                fail("band " + std::to_string(b) + " does not speed up with vctrl between " + format(line_levels[k - 1]) +
                     " and " + format(line_levels[k]) + " V");
    }
}

// The slowest band still short of the period at vpre, as the band search keeps it.
int kept_band(const Characterisation& c, double period)
{
    int kept = -1;
    for (int b = 0; b < 8; ++b)
        if (band_delay_at(c, b, c.vpre) < period)
            kept = b;
    if (kept < 0)
        fail("no band is short of " + format(period * 1e9) + " ns at vpre " + format(c.vpre) + " V");
    return kept;
}

double lock_level(const Characterisation& c, int band, double period)
{
    const std::vector<double>& d = c.band_delay[band];
    if (period > d.front() || period < d.back())
        fail("band " + std::to_string(band) + " cannot delay " + format(period * 1e9) + " ns inside the window");
    return interpolate(d, c.levels, period);
}

// PUMP, BIAS AND DETECTOR
// Part 1 of the blocks deck: the control capacitor, the pump currents and vpre.
void read_blocks_dc(const std::string& raw, Characterisation& c)
{
    std::vector<meas::Plot> all = plots(raw, 3);

    const meas::Plot& ac = all[0];
    if (!ac.complex || ac.imag.size() < 2 || ac.imag[1].empty())
        fail(raw + ": the control capacitor's plot is not complex");
    c.cctrl = std::fabs(ac.imag[1][0]) / (2 * pi * ac.scale()[0]);
    if (!(c.cctrl > 0.1e-12 && c.cctrl < 10e-12))
        fail("control capacitance " + format(c.cctrl) + " F is not believable");

    const meas::Plot& up = all[1];
    const meas::Plot& down = all[2];
    c.vpre = up["v(vpre)"][0];
    std::vector<double> iu = up["i(vam)"], id = down["i(vam)"], ru = up["i(vn)"], rd = down["i(vn)"];
    const std::vector<double>& vu = up["v(vpump)"];
    const std::vector<double>& vd = down["v(vpump)"];
    std::vector<double> alpha_up(vu.size()), alpha_down(vd.size());
    for (size_t k = 0; k < vu.size(); ++k) {
        id[k] = -id[k];
        if (!(-ru[k] > 0 && -rd[k] > 0))
            fail("the line's reference current is not positive in the pump sweep");
        alpha_up[k] = iu[k] / -ru[k];
        alpha_down[k] = id[k] / -rd[k];
    }
    c.pump_levels.clear();
    c.pump_up.clear();
    c.pump_down.clear();
    for (int k = 0; k < 10; ++k) {
        double v = 0.35 + 0.05 * k;
        c.pump_levels.push_back(v);
        c.pump_up.push_back(interpolate(vu, iu, v));
        c.pump_down.push_back(interpolate(vd, id, v));
    }
    double up_mid = interpolate(vu, iu, 0.575), down_mid = interpolate(vd, id, 0.575);
    if (!(up_mid > 1e-6 && down_mid > 1e-6))
        fail("pump currents at 0.575 V are " + format(up_mid) + " and " + format(down_mid) + " A");
    c.pump_mismatch = (down_mid - up_mid) / up_mid;
    c.alpha = interpolate(vu, alpha_up, 0.575);
    for (double i : c.pump_up)
        if (!(i > 0))
            fail("pump up current is not positive inside the window");

    // The pump saturates where its current over the reference has fallen to 90 % of the
    // mid-window ratio, up at the top and down at the bottom.
    double up_ratio = c.alpha, down_ratio = interpolate(vd, alpha_down, 0.575);
    c.vctrl_max = vu.back();
    for (size_t k = 1; k < vu.size(); ++k)
        if (vu[k] > 0.575 && alpha_up[k] < 0.9 * up_ratio) {
            c.vctrl_max = interpolate({alpha_up[k - 1], alpha_up[k]}, {vu[k - 1], vu[k]}, 0.9 * up_ratio);
            break;
        }
    c.vctrl_min = vd.front();
    for (size_t k = vd.size() - 1; k-- > 0;)
        if (vd[k] < 0.575 && alpha_down[k] < 0.9 * down_ratio) {
            c.vctrl_min = interpolate({alpha_down[k + 1], alpha_down[k]}, {vd[k + 1], vd[k]}, 0.9 * down_ratio);
            break;
        }

}

// Part 2 of the blocks deck: the vcbias pole, the detector's overlap and the preset.
void read_blocks_tran(const std::string& raw, Characterisation& c)
{
    std::vector<meas::Plot> all = plots(raw, 2);
    double half = 0.5 * c.vdd;

    // vcbias pole, from the starving current's 10 to 90 % time after the step at 120 ns
    const meas::Plot& slow = all[1];
    const std::vector<double>& ts = slow.scale();
    const std::vector<double>& is = slow["i(vfb)"];
    std::vector<double> before, after;
    for (size_t k = 0; k < ts.size(); ++k) {
        if (ts[k] > 110e-9 && ts[k] < 120e-9)
            before.push_back(is[k]);
        if (ts[k] > 190e-9)
            after.push_back(is[k]);
    }
    double i0 = mean(before), i1 = mean(after);
    if (!(std::fabs(i1 - i0) > 1e-3 * std::fabs(i0)))
        fail("the starving current did not move after the vctrl step");
    std::vector<double> norm(ts.size());
    for (size_t k = 0; k < ts.size(); ++k)
        norm[k] = (is[k] - i0) / (i1 - i0);
    double t10 = first(meas::crossings(ts, norm, 0.1, meas::Edge::rise, 120e-9), "starving current never reached 10 %");
    double t90 = first(meas::crossings(ts, norm, 0.9, meas::Edge::rise, 120e-9), "starving current never reached 90 %");
    c.vcbias_t10_90 = t90 - t10;
    c.vcbias_t90 = t90 - 120e-9;
    c.vcbias_tau = c.vcbias_t10_90 / std::log(9.0);

    // detector overlap, the last four cycles of each output
    const meas::Plot& fast = all[0];
    const std::vector<double>& t = fast.scale();
    std::vector<double> widths[2];
    const char* names[2] = {"v(pup)", "v(pdn)"};
    for (int n = 0; n < 2; ++n) {
        std::vector<double> rises = meas::crossings(t, fast[names[n]], half, meas::Edge::rise, 4e-9);
        std::vector<double> falls = meas::crossings(t, fast[names[n]], half, meas::Edge::fall, 4e-9);
        for (double r : rises) {
            auto f = std::upper_bound(falls.begin(), falls.end(), r);
            if (f != falls.end())
                widths[n].push_back(*f - r);
        }
        if (widths[n].size() < 4)
            fail(std::string("fewer than four ") + names[n] + " pulses in the overlap run");
        widths[n].erase(widths[n].begin(), widths[n].end() - 4);
    }
    c.pfd_overlap = std::min(mean(widths[0]), mean(widths[1]));

    // preset, the time to 63 % of the way from 0.35 V to vpre
    double target = interpolate(ts, slow["v(vpre)"], 110e-9);
    double level = 0.35 + (1 - std::exp(-1.0)) * (target - 0.35);
    c.preset_tau = first(meas::crossings(ts, slow["v(vpr)"], level, meas::Edge::rise, 0, 110e-9),
                         "vctrl never rose 63 % of the way to vpre under preset within 110 ns");
}

// VMON
// Held at 0.6 V to 5 us, then down to 0.2 V, up to 1.0 V and down to 0.6 V at 20 mV/us. Each
// threshold is the first crossing of its flag in the ramp that meets it.
void read_vmon(const std::string& raw, Characterisation& c)
{
    std::vector<meas::Plot> all = plots(raw, 1);
    const meas::Plot& p = all[0];
    const std::vector<double>& t = p.scale();
    const std::vector<double>& v = p["v(vctrl)"];
    double half = 0.5 * c.vdd;
    auto level = [&](double at) { return interpolate(t, v, at); };
    for (const char* flag : {"v(vhigh)", "v(vlow)"}) {
        const std::vector<double>& y = p[flag];
        for (size_t k = 0; k < t.size() && t[k] < 5e-6; ++k)
            if (t[k] > 2e-6 && y[k] > half)
                fail(std::string(flag) + " is high with vctrl held at 0.6 V after start-up");
    }
    std::vector<double> low_up = meas::crossings(t, p["v(vlow)"], half, meas::Edge::rise, 5e-6);
    std::vector<double> low_down = meas::crossings(t, p["v(vlow)"], half, meas::Edge::fall, 5e-6);
    std::vector<double> high_up = meas::crossings(t, p["v(vhigh)"], half, meas::Edge::rise, 5e-6);
    std::vector<double> high_down = meas::crossings(t, p["v(vhigh)"], half, meas::Edge::fall, 5e-6);
    c.vmon_low_set = level(first(low_up, "vlow never rose on the ramp down to 0.2 V"));
    c.vmon_low_clear = level(first(low_down, "vlow never fell on the ramp up"));
    c.vmon_high_set = level(first(high_up, "vhigh never rose on the ramp up to 1.0 V"));
    c.vmon_high_clear = level(first(high_down, "vhigh never fell on the ramp down"));
    c.vmon_edges = int(low_up.size() + low_down.size() + high_up.size() + high_down.size());
}

// LOCK WINDOW
// fbe leads ref and fbl lags it by 4 ps more each period. A flag is read 0.8 T after each ref
// edge, and its edge lies halfway between the error of the last period that left it low and the
// first that raised it.
void read_window(const std::string& raw, Characterisation& c)
{
    std::vector<meas::Plot> all = plots(raw, 1);
    const meas::Plot& p = all[0];
    const std::vector<double>& t = p.scale();
    double half = 0.5 * c.vdd;
    std::vector<double> ref = meas::crossings(t, p["v(ref)"], half, meas::Edge::rise);
    if (ref.size() < 10)
        fail("window run: fewer than 10 ref edges");
    double period = (ref.back() - ref.front()) / (ref.size() - 1);
    const char* fbs[2] = {"v(fbe)", "v(fbl)"};
    const char* flags[2] = {"v(early)", "v(late)"};
    for (int side = 0; side < 2; ++side) {
        std::vector<double> fb = meas::crossings(t, p[fbs[side]], half, meas::Edge::rise);
        const std::vector<double>& flag = p[flags[side]];
        double previous = -1, edge = -1;
        for (double r : ref) {
            if (r + 0.8 * period > t.back())
                break;
            auto nearest = std::min_element(fb.begin(), fb.end(), [r](double a, double b) { return std::fabs(a - r) < std::fabs(b - r); });
            if (nearest == fb.end())
                break;
            double error = std::fabs(*nearest - r);
            bool high = interpolate(t, flag, r + 0.8 * period) > half;
            if (high && previous < 0)
                fail(std::string(flags[side]) + " is already high at the first error of " + format(error * 1e12) + " ps");
            if (high) {
                edge = 0.5 * (previous + error);
                break;
            }
            previous = error;
        }
        if (edge < 0)
            fail(std::string(flags[side]) + " never rose up to an error of " + format(previous * 1e12) + " ps");
        (side == 0 ? c.window_early : c.window_late) = edge;
    }
}

// CLKMON
// The clock stops high after its rising edge near 10.5 ns and low after its falling edge near
// 48.3 ns. Each timeout runs from the last edge to lost rising.
void read_clkmon(const std::string& raw, Characterisation& c)
{
    std::vector<meas::Plot> all = plots(raw, 1);
    const meas::Plot& p = all[0];
    const std::vector<double>& t = p.scale();
    double half = 0.5 * c.vdd;
    std::vector<double> rises = meas::crossings(t, p["v(ck)"], half, meas::Edge::rise, 0, 20e-9);
    std::vector<double> falls = meas::crossings(t, p["v(ck)"], half, meas::Edge::fall, 40e-9, 60e-9);
    if (rises.empty() || falls.empty())
        fail("clkmon run: the clock has no edge before a stop");
    double last_high = rises.back(), last_low = falls.back();
    double lost_high = first(meas::crossings(t, p["v(lost)"], half, meas::Edge::rise, last_high, 35e-9),
                             "lost never rose with the clock stopped high");
    double lost_low = first(meas::crossings(t, p["v(lost)"], half, meas::Edge::rise, last_low, 70e-9),
                            "lost never rose with the clock stopped low");
    first(meas::crossings(t, p["v(lost)"], half, meas::Edge::fall, 70e-9), "lost never fell after the clock restarted");
    c.clkmon_timeout_high = lost_high - last_high;
    c.clkmon_timeout_low = lost_low - last_low;
}

// DETECTOR AND PUMP BALANCE
// For each ref edge in the ramps, the error is fb minus ref at mid-rail. Each pulse's width is
// its integral over vdd from 0.45 T before ref to 0.55 T after, as the pfd bench takes it, and
// the pump's charge into vctrl is the integral of its output current over the same span. The net
// width is fitted as gain (error - balance). The charge is fitted as gain (error - balance) plus
// a term in vctrl's change over the span, which is the pump's output capacitance being charged
// by the ramp and vanishes in lock. Least squares in both.
struct Fit {
    double gain, balance, slope;
};

Fit fit_balance(const std::vector<double>& error, const std::vector<double>& y, const std::vector<double>& moved)
{
    // normal equations of y = a error + b + c moved
    double m[3][4] = {};
    for (size_t k = 0; k < error.size(); ++k) {
        double row[3] = {error[k], 1.0, moved.empty() ? 0.0 : moved[k]};
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j)
                m[i][j] += row[i] * row[j];
            m[i][3] += row[i] * y[k];
        }
    }
    int n = moved.empty() ? 2 : 3;
    for (int i = 0; i < n; ++i) {
        if (std::fabs(m[i][i]) < 1e-300)
            fail("balance run: the fit is singular");
        for (int r = 0; r < n; ++r) {
            if (r == i)
                continue;
            double f = m[r][i] / m[i][i];
            for (int j = i; j < 4; ++j)
                if (j < n || j == 3)
                    m[r][j] -= f * m[i][j];
        }
    }
    double a = m[0][3] / m[0][0], b = m[1][3] / m[1][1], c = n == 3 ? m[2][3] / m[2][2] : 0.0;
    return {a, -b / a, c};
}

void read_balance(const std::string& raw, Characterisation& c, double period, double from, double to)
{
    std::vector<meas::Plot> all = plots(raw, 1);
    const meas::Plot& p = all[0];
    const std::vector<double>& t = p.scale();
    double half = 0.5 * c.vdd;
    std::vector<double> ref = meas::crossings(t, p["v(ref)"], half, meas::Edge::rise, from, to);
    std::vector<double> fb = meas::crossings(t, p["v(fb)"], half, meas::Edge::rise, from - 0.5 * period, to + 0.5 * period);
    const std::vector<double>& up = p["v(up)"];
    const std::vector<double>& dn = p["v(dn)"];
    const std::vector<double>& pumped = p["i(vam)"];
    const std::vector<double>& vctrl = p["v(vctrl)"];
    std::vector<double> errors, nets, charges, moved;
    for (double r : ref) {
        if (r - 0.45 * period < from || r + 0.55 * period > t.back())
            continue;
        auto nearest = std::min_element(fb.begin(), fb.end(), [r](double a, double b) { return std::fabs(a - r) < std::fabs(b - r); });
        if (nearest == fb.end() || std::fabs(*nearest - r) > 0.25 * period)
            fail("balance run: the ref edge at " + format(r) + " s has no fb edge within a quarter period");
        std::vector<double> ts, us, ds, is;
        for (size_t k = 0; k < t.size(); ++k)
            if (t[k] >= r - 0.45 * period && t[k] <= r + 0.55 * period) {
                ts.push_back(t[k]);
                us.push_back(up[k]);
                ds.push_back(dn[k]);
                is.push_back(pumped[k]);
            }
        errors.push_back(*nearest - r);
        nets.push_back((trapezoid(ts, us) - trapezoid(ts, ds)) / c.vdd);
        charges.push_back(trapezoid(ts, is));
        moved.push_back(interpolate(t, vctrl, ts.back()) - interpolate(t, vctrl, ts.front()));
    }
    if (errors.size() < 10)
        fail("balance run: fewer than 10 comparisons in the ramp");
    Fit width = fit_balance(errors, nets, {}), charge = fit_balance(errors, charges, moved);
    if (!(width.gain > 0.5 && width.gain < 1.5))
        fail("balance run: net width against error has a gain of " + format(width.gain));
    if (!(charge.gain > 1e-6 && charge.gain < 1e-4))
        fail("balance run: pumped charge against error has a gain of " + format(charge.gain) + " A");
    c.pfd_gain = width.gain;
    c.pfd_width_balance = width.balance;
    c.charge_gain = charge.gain;
    c.charge_balance = charge.balance;
    c.pump_output_cap = -charge.slope;
    c.balance_error_min = *std::min_element(errors.begin(), errors.end());
    c.balance_error_max = *std::max_element(errors.begin(), errors.end());
    c.balance_cycles = int(errors.size());
    for (double balance : {width.balance, charge.balance})
        if (balance < c.balance_error_min - 10e-12 || balance > c.balance_error_max + 10e-12)
            fail("balance run: a balance at " + format(balance * 1e12) + " ps lies outside the swept " +
                 format(c.balance_error_min * 1e12) + " to " + format(c.balance_error_max * 1e12) + " ps");
    c.fb_duty = meas::duty(t, p["v(fb)"], half, from, to);
    c.ref_duty = meas::duty(t, p["v(ref)"], half, from, to);
}

// DUTY UNDER A RUNNING CLOCK
// Each case's last eight periods are split in two halves of four. A node's duty is the mean over
// its whole periods in a half, and a case counts only when the two halves agree, which shows that
// the line and its bias have settled. A node that loses a pulse fails the case too. Near the
// shortest pulse that fb passes, fb's duty can still ring after eight periods (15 % at ff_cold
// for 40 % in), so such a case is left out rather than stopping the bench.
struct Halves {
    double first = 0, second = 0;
    bool whole = false;
};

Halves node_duty(const meas::Plot& p, const char* node, double half, double from, double middle, double to, int periods)
{
    const std::vector<double>& t = p.scale();
    std::vector<double> rises = meas::crossings(t, p[node], half, meas::Edge::rise, from, to);
    std::vector<double> falls = meas::crossings(t, p[node], half, meas::Edge::fall, from, to);
    Halves result;
    std::vector<double> duties[2];
    for (size_t i = 1; i < rises.size(); ++i) {
        auto fall = std::upper_bound(falls.begin(), falls.end(), rises[i - 1]);
        if (fall == falls.end() || *fall > rises[i])
            return result;
        duties[rises[i - 1] < middle ? 0 : 1].push_back((*fall - rises[i - 1]) / (rises[i] - rises[i - 1]));
    }
    if (int(rises.size()) < periods - 1 || duties[0].empty() || duties[1].empty())
        return result;
    result = {mean(duties[0]), mean(duties[1]), true};
    return result;
}

// Rising edges of `to_node` paired with the ref edge that they follow by about `expected`. A ref
// edge whose partner would fall within a quarter period of the run's end is left out.
Halves edge_delay(const meas::Plot& p, const char* to_node, double expected, double period, double half, double from,
                  double middle, double to)
{
    const std::vector<double>& t = p.scale();
    std::vector<double> ref = meas::crossings(t, p["v(ref)"], half, meas::Edge::rise, from,
                                              std::min(to, t.back() - expected - 0.25 * period));
    std::vector<double> out = meas::crossings(t, p[to_node], half, meas::Edge::rise, from);
    std::vector<double> delays[2];
    for (double r : ref) {
        auto nearest = std::min_element(out.begin(), out.end(), [&](double a, double b) {
            return std::fabs(a - r - expected) < std::fabs(b - r - expected);
        });
        if (nearest != out.end())
            delays[r < middle ? 0 : 1].push_back(*nearest - r);
    }
    Halves result;
    if (!delays[0].empty() && !delays[1].empty())
        result = {mean(delays[0]), mean(delays[1]), true};
    return result;
}

void read_duty(const std::string& raw, Characterisation& c, int frequency)
{
    size_t cases = duty_sources.size();
    std::vector<meas::Plot> all = plots(raw, 2 * cases);
    double half = 0.5 * c.vdd;
    for (int level = 0; level < 2; ++level) {
        DutyRuns& runs = c.duty[frequency][level];
        double period = runs.period;
        double from = 1e-9 + (duty_cycles - 8) * period, middle = from + 4 * period, to = 1e-9 + duty_cycles * period;
        double expected = level == 0 ? band_delay_at(c, runs.band, runs.vctrl) : period;
        std::string where = format(1e-6 / period) + " MHz, band " + std::to_string(runs.band) + " at " +
                            format(runs.vctrl) + " V";
        runs.source = duty_sources;
        for (size_t k = 0; k < cases; ++k) {
            const meas::Plot& p = all[level * cases + k];
            Halves input = node_duty(p, "v(gclk)", half, from, middle, to, 8);
            Halves tap = node_duty(p, "v(tap)", half, from, middle, to, 8);
            Halves spine = node_duty(p, "v(spine)", half, from, middle, to, 8);
            Halves fb = node_duty(p, "v(fb)", half, from, middle, to, 8);
            Halves tap_delay = edge_delay(p, "v(tap)", expected / 4, period, half, from, middle, to);
            Halves fb_delay = edge_delay(p, "v(fb)", expected, period, half, from, middle, to);
            if (!input.whole || std::fabs(input.first - input.second) > 0.005)
                fail("duty run at " + where + ": the line's input lost a pulse or did not settle at " +
                     format(100 * duty_sources[k]) + " %");
            std::string why;
            if (!(tap.whole && spine.whole && fb.whole && tap_delay.whole && fb_delay.whole))
                why = "lost a pulse";
            for (const Halves& h : {tap, spine, fb})
                if (why.empty() && std::fabs(h.first - h.second) > 0.005)
                    why = "did not settle";
            for (const Halves& h : {tap_delay, fb_delay})
                if (why.empty() && std::fabs(h.first - h.second) > 2e-12)
                    why = "did not settle";
            bool passed = why.empty();
            runs.left_out.push_back(why);
            auto both = [](const Halves& h) { return 0.5 * (h.first + h.second); };
            runs.passed.push_back(passed);
            runs.input.push_back(both(input));
            runs.tap.push_back(passed ? both(tap) : 0.0);
            runs.spine.push_back(passed ? both(spine) : 0.0);
            runs.fb.push_back(passed ? both(fb) : 0.0);
            runs.tap_delay.push_back(passed ? both(tap_delay) : 0.0);
            runs.fb_delay.push_back(passed ? both(fb_delay) : 0.0);
        }

        // Shifts from the delay at 50 % input, interpolated between the cases that passed.
        std::vector<double> x, tap_delay, fb_delay;
        for (size_t k = 0; k < cases; ++k)
            if (runs.passed[k]) {
                x.push_back(runs.input[k]);
                tap_delay.push_back(runs.tap_delay[k]);
                fb_delay.push_back(runs.fb_delay[k]);
            }
        for (size_t k = 1; k < x.size(); ++k)
            if (!(x[k] > x[k - 1]))
                fail("duty run at " + where + ": the input duty at the line does not rise with the source's");
        if (x.size() < 3 || x.front() > 0.45 || x.back() < 0.55)
            fail("duty run at " + where + ": fewer than three cases passed, or they do not span 45 to 55 % input");
        double tap_mid = interpolate(x, tap_delay, 0.5), fb_mid = interpolate(x, fb_delay, 0.5);
        for (size_t k = 0; k < cases; ++k) {
            runs.tap_shift.push_back(runs.passed[k] ? runs.tap_delay[k] - tap_mid : 0.0);
            runs.fb_shift.push_back(runs.passed[k] ? runs.fb_delay[k] - fb_mid : 0.0);
        }
    }
}

// FRONT END AT MID CODE
// The pins' duty is read where ckp crosses ckn. Both halves of the last eight periods must agree
// to 0.1 % of duty at the line's input.
void read_front(const std::string& raw, Characterisation& c, double period)
{
    std::vector<meas::Plot> all = plots(raw, 1);
    const meas::Plot& p = all[0];
    const std::vector<double>& t = p.scale();
    const std::vector<double>& ckp = p["v(ckp)"];
    const std::vector<double>& ckn = p["v(ckn)"];
    std::vector<double> pins(t.size());
    for (size_t i = 0; i < t.size(); ++i)
        pins[i] = ckp[i] - ckn[i];

    double from = 1e-9 + (front_cycles - 8) * period, middle = from + 4 * period, to = 1e-9 + front_cycles * period;
    double half = 0.5 * c.vdd;
    double first = meas::duty(t, p["v(lin)"], half, from, middle);
    double second = meas::duty(t, p["v(lin)"], half, middle, to);
    if (std::fabs(first - second) > 0.001)
        fail("front run: the duty at the line's input moved from " + format(100 * first) + " to " +
             format(100 * second) + " % over the last eight periods");
    c.front_duty = 0.5 * (first + second);
    c.front_input_duty = meas::duty(t, pins, 0.0, from, to);
    c.front_fall_shift = (c.front_duty - c.front_input_duty) * period;
}

// DCA STEP
// After a code change the dca's duty settles over about ten periods at ff_cold, so each code
// runs from the operating point on its own. At 600 MHz code 80 still moves 0.025 % a period after
// 18 periods there, so those runs are as long as the front deck's. Both halves of the last eight
// periods must agree to 0.1 % of duty at the line's input.
double read_step_duty(const std::string& raw, const DcaStep& step, int cycles, int code, double vdd)
{
    std::vector<meas::Plot> all = plots(raw, 1);
    const meas::Plot& p = all[0];
    const std::vector<double>& t = p.scale();
    double to = 1e-9 + cycles * step.period, middle = to - 4 * step.period, from = to - 8 * step.period;
    double first = meas::duty(t, p["v(lin)"], 0.5 * vdd, from, middle);
    double second = meas::duty(t, p["v(lin)"], 0.5 * vdd, middle, to);
    if (std::fabs(first - second) > 0.001)
        fail("dca step run on band " + std::to_string(step.band) + " at code " + std::to_string(code) +
             ": the duty at the line's input moved from " + format(100 * first) + " to " + format(100 * second) +
             " % over the last eight periods");
    return 0.5 * (first + second);
}

void read_dca_step(const std::string& low, const std::string& high, DcaStep& step, int cycles, double vdd)
{
    step.duty_low = read_step_duty(low, step, cycles, step_codes[0], vdd);
    step.duty_high = read_step_duty(high, step, cycles, step_codes[1], vdd);
    step.step = (step.duty_high - step.duty_low) / (step_codes[1] - step_codes[0]);
    if (!(step.step > 0))
        fail("dca step run on band " + std::to_string(step.band) + ": the duty does not rise from code " +
             std::to_string(step_codes[0]) + " to " + std::to_string(step_codes[1]));
}

// DUTY DETECTOR
// Two poles from one AC point well below them, where 1/H = 1 + s (tau1 + tau2) + s^2 tau1 tau2.
// The mean-voltage duty (avgp - avgn) / 2 vdd + 0.5 is compared with the spine's crossing duty
// over the run's last 16 periods, and must agree with the 16 before to 0.05 % of duty.
void read_dutydet(const std::string& raw, Characterisation& c)
{
    std::vector<meas::Plot> all = plots(raw, 2);
    const meas::Plot& ac = all[0];
    if (!ac.complex)
        fail(raw + ": the detector's AC plot is not complex");
    auto index = [&](const std::string& name) {
        for (size_t i = 0; i < ac.variables.size(); ++i)
            if (lower(ac.variables[i]) == name)
                return i;
        fail(raw + ": no " + name + " in the AC plot");
    };
    std::complex<double> out(ac.real[index("v(acp)")][0], ac.imag[index("v(acp)")][0]);
    std::complex<double> in(ac.real[index("v(acin)")][0], ac.imag[index("v(acin)")][0]);
    std::complex<double> inverse = in / out;
    double w = 2 * pi * ac.scale()[0];
    double sum = inverse.imag() / w, product = (1 - inverse.real()) / (w * w);
    double discriminant = sum * sum - 4 * product;
    if (!(sum > 0 && product > 0 && discriminant >= 0))
        fail("the duty detector's response is not two real poles (sum " + format(sum) + " s, product " + format(product) + " s^2)");
    c.duty_tau1 = 0.5 * (sum + std::sqrt(discriminant));
    c.duty_tau2 = 0.5 * (sum - std::sqrt(discriminant));

    const meas::Plot& p = all[1];
    const std::vector<double>& t = p.scale();
    const std::vector<double>& ap = p["v(avgp)"];
    const std::vector<double>& an = p["v(avgn)"];
    double period = 1 / f_lock, end = t.back();
    auto detector = [&](double from, double to) {
        std::vector<double> ts, diff;
        for (size_t k = 0; k < t.size(); ++k)
            if (t[k] >= from && t[k] <= to) {
                ts.push_back(t[k]);
                diff.push_back(ap[k] - an[k]);
            }
        return trapezoid(ts, diff) / (ts.back() - ts.front()) / (2 * c.vdd) + 0.5;
    };
    double earlier = detector(end - 32 * period, end - 16 * period), last = detector(end - 16 * period, end);
    if (std::fabs(last - earlier) > 0.0005)
        fail("the duty detector moved from " + format(100 * earlier) + " to " + format(100 * last) + " % over its last 32 periods");
    c.dutydet_spine_duty = meas::duty(t, p["v(spine)"], 0.5 * c.vdd, end - 16 * period, end);
    c.dutydet_error = last - c.dutydet_spine_duty;
}

// COMPARATOR OFFSET
// The deck's bisection repeated from its runs: out high after the second decision means inp
// was above inn by more than the offset.
void read_sacmp(const std::string& raw, Characterisation& c)
{
    const int steps = 10;
    std::vector<meas::Plot> all = plots(raw, steps);
    double low = -0.02, high = 0.02;
    for (const meas::Plot& p : all) {
        double middle = 0.5 * (low + high);
        (p["v(out)"].back() > 0.5 * c.vdd ? high : low) = middle;
    }
    if (high > 0.0199 || low < -0.0199)
        fail("the comparator's offset lies beyond +-20 mV");
    c.sacmp_offset = 0.5 * (low + high);
}

// SHORT PULSES
void read_pulses(const std::string& raw, Characterisation& c, const std::array<double, 2>& stage)
{
    std::vector<meas::Plot> all = plots(raw, 4 * pulse_steps);
    double half = 0.5 * c.vdd;
    for (int series = 0; series < 4; ++series) {
        bool high = series % 2 == 0;
        double shortest = 1e300;
        for (int n = 0; n < pulse_steps; ++n) {
            const meas::Plot& p = all[series * pulse_steps + n];
            std::vector<double> lead = meas::crossings(p.scale(), p["v(ref)"], half, high ? meas::Edge::rise : meas::Edge::fall);
            std::vector<double> trail = meas::crossings(p.scale(), p["v(ref)"], half, high ? meas::Edge::fall : meas::Edge::rise);
            std::vector<double> out = meas::crossings(p.scale(), p["v(fb)"], half, meas::Edge::either);
            if (lead.empty() || trail.empty() || out.size() < 2)
                continue;
            shortest = std::min(shortest, trail.front() - lead.front());
        }
        if (shortest == 1e300)
            fail(std::string("no ") + (high ? "high" : "low") + " pulse up to 3 stage delays passed the line at the " +
                 (series < 2 ? "lock point" : "vpre point"));
        c.pulse_ratio[series] = shortest / stage[series / 2];
    }
    c.min_pulse_ratio = *std::max_element(c.pulse_ratio.begin(), c.pulse_ratio.end());
}

// IMPULSE SENSITIVITY
void read_kicks(const std::string& raw, Characterisation& c)
{
    std::vector<meas::Plot> all = plots(raw, 1 + 2 * kicks);
    double half = 0.5 * c.vdd;
    auto delay = [&](const meas::Plot& p) {
        double tr = first(meas::crossings(p.scale(), p["v(ref)"], half, meas::Edge::rise), "ref never rose in the kick run");
        double tf = first(meas::crossings(p.scale(), p["v(fb)"], half, meas::Edge::rise), "fb never rose in the kick run");
        return tf - tr;
    };
    double base = delay(all[0]);
    const char* nodes[2] = {"v(xline.xstage2.mid)", "v(xline.n2)"};
    const char* currents[2] = {"i(vkm)", "i(vko)"};
    for (int node = 0; node < 2; ++node) {
        double crossing = first(meas::crossings(all[0].scale(), all[0][nodes[node]], half, meas::Edge::either),
                                std::string(nodes[node]) + " never switched");
        std::vector<double> tau, gamma;
        for (int j = 0; j < kicks; ++j) {
            const meas::Plot& p = all[1 + node * kicks + j];
            const std::vector<double>& t = p.scale();
            const std::vector<double>& i = p[currents[node]];
            std::vector<double> it(t.size());
            for (size_t k = 0; k < t.size(); ++k)
                it[k] = i[k] * t[k];
            double q = trapezoid(t, i);
            if (!(q > 0.1e-15))
                fail("kick " + std::to_string(j) + " on " + nodes[node] + " carried " + format(q) + " C");
            tau.push_back(trapezoid(t, it) / q - crossing);
            gamma.push_back((delay(p) - base) / q);
        }
        std::vector<double> square(gamma.size());
        for (size_t k = 0; k < gamma.size(); ++k)
            square[k] = gamma[k] * gamma[k];
        (node == 0 ? c.gamma_mid_int : c.gamma_out_int) = trapezoid(tau, gamma);
        (node == 0 ? c.gamma_mid_sq : c.gamma_out_sq) = trapezoid(tau, square);
    }
}

// CONTROL VOLTAGE NOISE
// Each device's share of the noise at vcn and at vcp, referred to vctrl by the gain that the
// noise run's own input source sees. A stage's edge passes one inverter starved from vcn and
// one from vcp, so a device moves the delay by KVCDL times the mean of its two referred shares,
// which one source drives alike. Devices are independent. The bias block is the reference that
// vcbias follows; the bench's vctrl and enable resistors stand in for the loop and are left out.
std::map<std::string, const std::vector<double>*> device_totals(const meas::Plot& plot)
{
    std::set<std::string> names;
    for (const std::string& name : plot.variables)
        names.insert(lower(name));
    std::map<std::string, const std::vector<double>*> totals;
    const std::string prefix = "onoise_";
    for (size_t i = 1; i < plot.variables.size(); ++i) {
        std::string name = lower(plot.variables[i]);
        if (name.rfind(prefix, 0) != 0 || name == "onoise_spectrum")
            continue;
        bool share = false;
        for (size_t at = name.find('_', prefix.size()); at != std::string::npos && !share; at = name.find('_', at + 1))
            share = names.count(name.substr(0, at)) > 0;
        if (!share)
            totals[name.substr(prefix.size())] = &plot.real[i];
    }
    return totals;
}

enum class Group { vcbias, reference, bench };

Group group_of(const std::string& device)
{
    std::string path = device.substr(device.find('.') + 1);
    if (path.rfind("xrc.", 0) == 0 || path.rfind("xren.", 0) == 0)
        return Group::bench;
    if (path.rfind("xbias.", 0) == 0)
        return Group::reference;
    return Group::vcbias;
}

void control_noise(const meas::Plot& vcn, const meas::Plot& vcp, Characterisation& c)
{
    const std::vector<double>& f = vcn.scale();
    const meas::Plot* plots[2] = {&vcn, &vcp};
    std::map<std::string, const std::vector<double>*> totals[2];
    std::vector<double> gain[2];
    for (int n = 0; n < 2; ++n) {
        const meas::Plot& plot = *plots[n];
        totals[n] = device_totals(plot);
        if (totals[n].size() < 10)
            fail(plot.path + ": the control voltage's noise run has no device shares");
        const std::vector<double>& out = plot["onoise_spectrum"];
        const std::vector<double>& in = plot["inoise_spectrum"];
        gain[n].resize(f.size());
        for (size_t k = 0; k < f.size(); ++k) {
            double sum = 0;
            for (const auto& [name, values] : totals[n])
                sum += (*values)[k] * (*values)[k];
            if (!(std::fabs(sum / (out[k] * out[k]) - 1) < 0.02))
                fail(plot.path + ": device shares add up to " + format(sum / (out[k] * out[k])) +
                     " of the output noise at " + format(f[k]) + " Hz");
            if (!(in[k] > 0))
                fail(plot.path + ": no input-referred noise at " + format(f[k]) + " Hz");
            gain[n][k] = out[k] / in[k];
        }
    }

    std::set<std::string> devices;
    for (int n = 0; n < 2; ++n)
        for (const auto& [name, values] : totals[n])
            devices.insert(name);
    std::vector<double> vcbias(f.size()), reference(f.size());
    double bench_share = 0, whole = 0, f_share = -1;
    for (size_t k = 0; k < f.size(); ++k) {
        bool share_point = f_share < 0 && f[k] >= 1e6;
        for (const std::string& device : devices) {
            double referred[2] = {0, 0};
            for (int n = 0; n < 2; ++n) {
                auto it = totals[n].find(device);
                if (it != totals[n].end())
                    referred[n] = (*it->second)[k] / gain[n][k];
            }
            double mean = 0.5 * (referred[0] + referred[1]);
            Group group = group_of(device);
            if (group == Group::vcbias)
                vcbias[k] += mean * mean;
            else if (group == Group::reference)
                reference[k] += mean * mean;
            if (share_point) {
                double at_vcn = referred[0] * referred[0];
                whole += at_vcn;
                if (group == Group::bench)
                    bench_share += at_vcn;
            }
        }
        if (share_point)
            f_share = f[k];
    }
    if (f_share < 0 || !(whole > 0))
        fail(vcn.path + ": no point at or above 1 MHz in the control voltage's noise");
    c.control_bench_share = bench_share / whole;
    c.noise_vcbias = fit(f, vcbias, "vcbias noise referred to vctrl");
    c.noise_reference = fit(f, reference, "bias reference noise referred to vctrl");
}

// NOISE SOURCES
void read_noise(const std::string& raw, Characterisation& c)
{
    std::vector<meas::Plot> all = plots(raw, 7);
    const meas::Plot& op = all[0];
    auto slope = [](const std::vector<double>& y, const std::vector<double>& x) { return (y[2] - y[0]) / (x[2] - x[0]); };
    double in = std::fabs(op["i(vsn)"][1]), ip = std::fabs(op["i(vsp)"][1]);
    double gn = std::fabs(slope(op["i(vsn)"], op["v(vcn)"])), gp = std::fabs(slope(op["i(vsp)"], op["v(vcp)"]));
    if (!(in > 1e-7 && ip > 1e-7))
        fail("the held stages carry " + format(in) + " and " + format(ip) + " A");

    const std::vector<double>& f = all[1].scale();
    for (int k = 2; k < 7; ++k)
        if (all[k].scale().size() != f.size())
            fail(raw + ": the noise plots differ in frequency points");
    std::vector<double> sn = density(all[1]), sp = density(all[2]), svn = density(all[3]), svp = density(all[4]);
    std::vector<double> idle = density(all[5]), on = density(all[6]);

    // The held stage's current noise less what vcn or vcp brings, which the control path carries.
    std::vector<double> own_n(f.size()), own_p(f.size());
    for (size_t k = 0; k < f.size(); ++k) {
        own_n[k] = std::max(sn[k] - gn * gn * svn[k], 0.0);
        own_p[k] = std::max(sp[k] - gp * gp * svp[k], 0.0);
    }
    c.stage_n = fit(f, own_n, "stage nmos current noise");
    c.stage_p = fit(f, own_p, "stage pmos current noise");
    c.vcn = fit(f, svn, "vcn noise");
    c.vcp = fit(f, svp, "vcp noise");
    c.pump_idle = fit(f, idle, "idle pump noise");
    c.pump_on = fit(f, on, "pump noise with both halves on");
    control_noise(all[3], all[4], c);
}

// Stage and control-node noise as sequences sampled once a reference cycle at 600 MHz.
void combine_noise(Characterisation& c)
{
    // The mid node is pulled down by a half-width copy of the output's nmos starving device,
    // at the same current density, so it carries half its noise.
    double white = 0.5 * (0.5 * c.stage_n.white) * c.gamma_mid_sq + 0.5 * c.stage_p.white * c.gamma_out_sq;
    c.noise_stage.white = 2 * white / f_lock;
    c.noise_stage.flicker = 0.5 * c.stage_n.flicker * c.gamma_mid_int * c.gamma_mid_int +
                            c.stage_p.flicker * c.gamma_out_int * c.gamma_out_int;

    double period = 1 / f_lock, on = std::min(c.pfd_overlap, period), off = period - on;
    double charge = 0.5 * c.pump_on.white * on + 0.5 * c.pump_idle.white * off;
    c.noise_pump.white = 2 * charge / (c.cctrl * c.cctrl * f_lock);
    c.noise_pump.flicker = (c.pump_on.flicker * on * on + c.pump_idle.flicker * off * off) / (c.cctrl * c.cctrl);
}

} // namespace

double band_delay_at(const Characterisation& c, int band, double v)
{
    return interpolate(c.levels, c.band_delay[band], v);
}

// As level_for_delay, but carried past the table's ends on its end segments, to 0.30 and 0.90 V.
double level_beyond(const Characterisation& c, int band, double delay)
{
    const std::vector<double>& d = c.band_delay[band];
    const std::vector<double>& v = c.levels;
    size_t last = d.size() - 1;
    if (delay > d.front())
        return std::max(0.30, v[0] + (delay - d[0]) * (v[1] - v[0]) / (d[1] - d[0]));
    if (delay < d.back())
        return std::min(0.90, v[last] + (delay - d[last]) * (v[last] - v[last - 1]) / (d[last] - d[last - 1]));
    return interpolate(d, v, delay);
}

double level_for_delay(const Characterisation& c, int band, double delay)
{
    const std::vector<double>& d = c.band_delay[band];
    if (delay >= d.front())
        return c.levels.front();
    if (delay <= d.back())
        return c.levels.back();
    return interpolate(d, c.levels, delay);
}

Characterisation characterise(const Setup& setup, bool with_dca_step,
                              const std::function<void(const Characterisation&)>& after_opening)
{
    Characterisation c;
    c.corner = setup.corner;
    c.vdd = setup.vdd;
    read_cctrl(setup.root, c);
    prepare_folder(setup);
    double cpu0 = child_cpu_seconds();

    // OPENING DECKS
    // The line's tables and part 1 of the blocks deck (vpre) give every value that the closing
    // decks take, so those start as soon as the two have ended, beside the rest of the opening.
    DeckPool pool(setup, &c.decks_reused);
    std::ostringstream levels;
    for (size_t k = 0; k < line_levels.size(); ++k)
        levels << "let volts[" << k << "] = " << format(line_levels[k]) << "\n";
    std::map<std::string, std::string> blocks = {
        {"CW", c.cctrl_w}, {"CL", c.cctrl_l}, {"VSWEEP", format(setup.vdd - 0.05)}};
    std::map<std::string, std::string> blocks_dc = blocks, blocks_tran = blocks;
    blocks_dc["PART"] = "1";
    blocks_tran["PART"] = "2";
    size_t line_id = pool.submit({"line", {{"NLEVELS", std::to_string(line_levels.size())}, {"LEVELS", levels.str()}}, "", 5.5});
    size_t dc_id = pool.submit({"blocks_dc", blocks_dc, "blocks", 0.3, true});
    size_t tran_id = pool.submit({"blocks_tran", blocks_tran, "blocks", 3.2});
    size_t vmon_id = pool.submit({"vmon", {}, "", 0.1});
    size_t window_id = pool.submit({"window", {}, "", 2.7});
    size_t clkmon_id = pool.submit({"clkmon", {}, "", 0.1});
    size_t dutydet_id = pool.submit({"dutydet", {}, "", 4});
    size_t sacmp_id = pool.submit({"sacmp", {}, "", 0.3});
    read_line(pool.wait(line_id), c);
    read_blocks_dc(pool.wait(dc_id), c);

    // POINTS
    c.band_600 = kept_band(c, 1 / f_lock);
    c.band_300 = kept_band(c, 1 / f_slow);
    c.vctrl_600 = lock_level(c, c.band_600, 1 / f_lock);
    double band1_level = level_for_delay(c, 1, 1 / f_lock);
    std::array<double, 2> stage = {band_delay_at(c, 1, band1_level) / 4, band_delay_at(c, c.band_300, c.vpre) / 4};

    if (after_opening)
        after_opening(c);

    // The balance run starts the line 120 ps slow of T, ramps it to 120 ps fast over 26 periods and
    // back over 26, after 16 periods in which the line's delay under a running clock settles.
    const double t_lock = 1 / f_lock, start = 1e-9;
    const double ramp_from = start + 16 * t_lock, ramp_to = start + 42 * t_lock, ramp_back = start + 68 * t_lock;
    const double stop = start + 69 * t_lock;
    std::map<std::string, std::string> balance = {
        {"PERIOD", format(t_lock)}, {"CW", c.cctrl_w}, {"CL", c.cctrl_l},
        {"BIT0", bits(c.band_600, setup.vdd, 0)}, {"BIT1", bits(c.band_600, setup.vdd, 1)},
        {"BIT2", bits(c.band_600, setup.vdd, 2)},
        {"VSTART", format(level_beyond(c, c.band_600, t_lock + 120e-12))},
        {"VEND", format(level_beyond(c, c.band_600, t_lock - 120e-12))},
        {"TRAMP0", format(ramp_from)}, {"TRAMP1", format(ramp_to)}, {"TRAMP2", format(ramp_back)}, {"TSTOP", format(stop)},
        {"TPUMP", format(start + 10.8 * t_lock)}, {"TSTEP", format(t_lock / 100)}};

    std::vector<Job> closing = {
        {"pulse", {{"BAND1", "1"}, {"VCTRL1", format(band1_level)}, {"STAGE1", format(stage[0])},
                   {"BAND2", std::to_string(c.band_300)}, {"VCTRL2", format(c.vpre)}, {"STAGE2", format(stage[1])},
                   {"STEPS", std::to_string(pulse_steps)}}, "", 3},
        {"kick", {{"VCTRL1", format(c.vctrl_600)}, {"CW", c.cctrl_w}, {"CL", c.cctrl_l},
                  {"BIT0", bits(c.band_600, setup.vdd, 0)}, {"BIT1", bits(c.band_600, setup.vdd, 1)},
                  {"BIT2", bits(c.band_600, setup.vdd, 2)}, {"KICKS", std::to_string(kicks)}, {"AMP", format(kick_amp)}},
         "", 1.6},
        {"noise", {{"VCTRL1", format(c.vctrl_600)}, {"VLOW", format(c.vctrl_600 - 0.005)},
                   {"VHIGH", format(c.vctrl_600 + 0.0051)}, {"CW", c.cctrl_w}, {"CL", c.cctrl_l},
                   {"BIT0", bits(c.band_600, setup.vdd, 0)}, {"BIT1", bits(c.band_600, setup.vdd, 1)},
                   {"BIT2", bits(c.band_600, setup.vdd, 2)}}, "", 0.3},
        {"balance", balance, "", 10},
    };

    // Band 1 at 600 MHz and band 5 at 300 MHz, at vpre and where each delays one period.
    const int duty_bands[2] = {1, 5};
    const double duty_periods[2] = {1 / f_lock, 1 / f_slow};
    const char* duty_names[2] = {"duty600", "duty300"};
    std::ostringstream duties;
    for (size_t k = 0; k < duty_sources.size(); ++k)
        duties << "let duties[" << k << "] = " << format(duty_sources[k]) << "\n";
    for (int f = 0; f < 2; ++f) {
        int band = duty_bands[f];
        double lock = level_beyond(c, band, duty_periods[f]);
        c.duty[f][0].vctrl = c.vpre;
        c.duty[f][1].vctrl = lock;
        for (DutyRuns& runs : c.duty[f]) {
            runs.band = band;
            runs.period = duty_periods[f];
        }
        closing.push_back({duty_names[f],
                           {{"PERIOD", format(duty_periods[f])}, {"VPRE", format(c.vpre)}, {"VLOCK", format(lock)},
                            {"BIT0", bits(band, setup.vdd, 0)}, {"BIT1", bits(band, setup.vdd, 1)},
                            {"BIT2", bits(band, setup.vdd, 2)}, {"CYCLES", std::to_string(duty_cycles)},
                            {"NDUTIES", std::to_string(duty_sources.size())}, {"DUTIES", duties.str()}},
                           "duty", f == 0 ? 4.2 : 4.7});
    }

    closing.push_back({"front",
                       {{"PERIOD", format(t_lock)}, {"VLOCK", format(c.vctrl_600)},
                        {"BIT0", bits(c.band_600, setup.vdd, 0)}, {"BIT1", bits(c.band_600, setup.vdd, 1)},
                        {"BIT2", bits(c.band_600, setup.vdd, 2)}, {"CYCLES", std::to_string(front_cycles)}}, "", 8.3});

    // DCA STEP AT THE 600 MHZ DUTY DECK'S LOCK POINT
    // The model takes one step at every frequency. The 300 MHz step is left out to keep the bench
    // within its time, as the model does not use it.
    c.dca_step_measured = with_dca_step;
    if (with_dca_step) {
        DcaStep& step = c.dca_step;
        step.band = duty_bands[0];
        step.period = duty_periods[0];
        step.vctrl = c.duty[0][1].vctrl;
        for (int code : step_codes) {
            std::map<std::string, std::string> values = {
                {"PERIOD", format(step.period)}, {"VLOCK", format(step.vctrl)}, {"CODE", std::to_string(code)},
                {"BIT0", bits(step.band, setup.vdd, 0)}, {"BIT1", bits(step.band, setup.vdd, 1)},
                {"BIT2", bits(step.band, setup.vdd, 2)}, {"CYCLES", std::to_string(step_cycles)}};
            for (int bit = 0; bit < 7; ++bit)
                values["T" + std::to_string(bit)] = bits(code, setup.vdd, bit);
            closing.push_back({"dca600_" + std::to_string(code), values, "dcastep", 8});
        }
    }

    std::vector<size_t> closing_ids;
    for (const Job& job : closing)
        closing_ids.push_back(pool.submit(job));
    read_blocks_tran(pool.wait(tran_id), c);
    read_vmon(pool.wait(vmon_id), c);
    read_window(pool.wait(window_id), c);
    read_clkmon(pool.wait(clkmon_id), c);
    read_dutydet(pool.wait(dutydet_id), c);
    read_sacmp(pool.wait(sacmp_id), c);
    c.duty_offset = c.sacmp_offset / (2 * c.vdd) - c.dutydet_error;
    std::vector<std::string> raws;
    for (size_t id : closing_ids)
        raws.push_back(pool.wait(id));
    read_pulses(raws[0], c, stage);
    read_kicks(raws[1], c);
    read_noise(raws[2], c);
    read_balance(raws[3], c, t_lock, ramp_from + t_lock, stop - 0.6 * t_lock);
    read_duty(raws[4], c, 0);
    read_duty(raws[5], c, 1);
    read_front(raws[6], c, t_lock);
    if (with_dca_step)
        read_dca_step(raws[7], raws[8], c.dca_step, step_cycles, c.vdd);

    // The model charges pump_mismatch * pfd_overlap of lag by itself, so its detector carries the
    // rest of the loop's charge balance.
    c.pfd_offset = c.charge_balance - c.pump_mismatch * c.pfd_overlap;
    combine_noise(c);

    c.cpu_s = child_cpu_seconds() - cpu0;
    return c;
}

std::string parameter_file(const Characterisation& c, const std::string& run)
{
    std::ostringstream out;
    out << "# generated by build/model/dewtap_bench model: " << run << "\n";
    out << "corner " << c.corner << "\n";
    out << "vdd " << format(c.vdd) << "\n\n";

    out << "# line bench of the model, ref to fb, isolated rising edges\n";
    for (int b = 0; b < 8; ++b) {
        out << "band_delay " << b;
        for (size_t k = 0; k < c.levels.size(); ++k)
            out << " " << format(c.levels[k]) << " " << format(c.band_delay[b][k]);
        out << "\n";
    }
    out << "\n# pump on the line's bias, DC, output at the line's vctrl\n";
    out << "pump_current";
    for (size_t k = 0; k < c.pump_levels.size(); ++k)
        out << " " << format(c.pump_levels[k]) << " " << format(c.pump_up[k]);
    out << "\n";
    out << "pump_mismatch " << format(c.pump_mismatch) << "\n";
    out << "vctrl_min " << format(c.vctrl_min) << "   # down current over the reference at 90 % of its mid-window ratio\n";
    out << "vctrl_max " << format(c.vctrl_max) << "   # up current over the reference at 90 % of its mid-window ratio\n";
    out << "pfd_overlap " << format(c.pfd_overlap) << "   # pfd at zero phase error, 600 MHz\n";
    out << "cctrl " << format(c.cctrl) << "   # XCctrl cap_cmim w=" << c.cctrl_w << " l=" << c.cctrl_l << ", AC at 100 MHz\n";
    out << "vcbias_tau " << format(c.vcbias_tau) << "   # 10 to 90 % time of the starving current over ln 9\n";
    out << "min_pulse_ratio " << format(c.min_pulse_ratio) << "   # shortest pulse at ref that reaches fb, over D/4\n";
    out << "vpre " << format(c.vpre) << "\n";
    out << "preset_tau " << format(c.preset_tau) << "   # 63 % of the way from 0.35 V to vpre\n";

    out << "pfd_offset " << format(c.pfd_offset) << "   # pfd and pump on the line's edges at the 600 MHz lock point (fb duty "
        << format(100 * c.fb_duty) << " %): no charge at " << format(c.charge_balance * 1e12)
        << " ps, less pump_mismatch * pfd_overlap; equal widths at " << format(c.pfd_width_balance * 1e12) << " ps\n";
    out << "window_early " << format(c.window_early) << "   # phsamp in mode 1, fb leading 4 ps more each period\n";
    out << "window_late " << format(c.window_late) << "   # phsamp in mode 1, fb lagging 4 ps more each period\n";
    out << "vmon_high_set " << format(c.vmon_high_set) << "   # vmon, vctrl ramped at 20 mV/us\n";
    out << "vmon_high_clear " << format(c.vmon_high_clear) << "\n";
    out << "vmon_low_set " << format(c.vmon_low_set) << "\n";
    out << "vmon_low_clear " << format(c.vmon_low_clear) << "\n";
    out << "clkmon_timeout " << format(c.clkmon_timeout_low) << "   # clkmon, clock stopped low, last edge to lost\n";

    out << "\n# line under a running clock, the loop deck's preset band at vpre and at D = T, by input duty at the line\n";
    out << "# (duty at the spine behind tapbuf and at fb, rising-edge shift from ref to tap and to fb)\n";
    const char* mhz[2] = {"600", "300"};
    const char* levels[2] = {"vpre", "lock"};
    for (int f = 0; f < 2; ++f)
        for (int level = 0; level < 2; ++level) {
            const DutyRuns& runs = c.duty[f][level];
            std::string at = std::string(mhz[f]) + " " + levels[level];
            auto curve = [&](const char* key, const std::vector<double>& y) {
                out << key << " " << at;
                for (size_t k = 0; k < y.size(); ++k)
                    if (runs.passed[k])
                        out << " " << format(runs.input[k]) << " " << format(y[k]);
                out << "\n";
            };
            out << "line_point " << at << " " << runs.band << " " << format(runs.vctrl);
            std::string left_out;
            for (size_t k = 0; k < runs.passed.size(); ++k)
                if (!runs.passed[k])
                    left_out += (left_out.empty() ? "" : ", ") + format(100 * runs.source[k]) + " % (" + runs.left_out[k] + ")";
            if (!left_out.empty())
                out << "   # left out at the source's " << left_out;
            out << "\n";
            curve("line_spine_duty", runs.spine);
            curve("line_fb_duty", runs.fb);
            curve("line_tap_shift", runs.tap_shift);
            curve("line_fb_shift", runs.fb_shift);
        }

    out << "\n# corrector\n";
    const DcaStep& fast = c.dca_step;
    if (!c.dca_step_measured)
        out << "dca_step 0   # not measured in this run: the trim holds code 64, where the step moves no edge\n";
    else
        out << "dca_step " << format(fast.step) << "   # line input duty " << format(100 * fast.duty_low) << " % at code 48 and "
        << format(100 * fast.duty_high) << " % at 80, band " << fast.band << " at " << format(fast.vctrl)
        << " V, 600 MHz lock point\n";
    out << "front_fall_shift " << format(c.front_fall_shift) << "   # rx, dca at code 64 and clock gate, 600 MHz lock point (line input duty "
        << format(100 * c.front_duty) << " % from " << format(100 * c.front_input_duty) << " % at the pins)\n";
    out << "duty_tau1 " << format(c.duty_tau1) << "   # dutydet on the spine, AC at 2 MHz\n";
    out << "duty_tau2 " << format(c.duty_tau2) << "\n";
    out << "duty_offset " << format(c.duty_offset) << "   # sacmp offset " << format(c.sacmp_offset * 1e3)
        << " mV over 2 vdd, less dutydet's mean-voltage error " << format(100 * c.dutydet_error) << " % at 600 MHz\n";

    out << "\n# not simulated by the model bench\n";
    out << "harm_threshold 0.375   # the plan's value, 3/8 vdd\n";
    out << "harm_tau 19e-9   # spice/harmdet.spice, 50 kohm against 380 fF\n";
    out << "input_jitter 1.5e-12   # the plan's receiver budget, rx noise is not simulated\n";

    out << "\n# noise estimate at the 600 MHz lock point, band " << c.band_600 << " at " << format(c.vctrl_600) << " V\n";
    out << "noise_stage " << format(c.noise_stage.white) << " " << format(c.noise_stage.flicker) << "\n";
    out << "noise_pump " << format(c.noise_pump.white) << " " << format(c.noise_pump.flicker) << "   # pump current on Cctrl\n";
    out << "noise_vcbias " << format(c.noise_vcbias.white) << " " << format(c.noise_vcbias.flicker)
        << "   # vcbias, referred to vctrl\n";
    out << "noise_reference " << format(c.noise_reference.white) << " " << format(c.noise_reference.flicker)
        << "   # bias block, referred to vctrl\n";
    return out.str();
}

std::vector<std::pair<std::string, double>> measured_figures(const Characterisation& c)
{
    std::vector<std::pair<std::string, double>> out;
    for (int b = 0; b < 8; ++b) {
        out.push_back({"d" + std::to_string(b) + "_035_ns", c.band_delay[b].front() * 1e9});
        out.push_back({"d" + std::to_string(b) + "_080_ns", c.band_delay[b].back() * 1e9});
    }
    out.push_back({"band_600", double(c.band_600)});
    out.push_back({"band_300", double(c.band_300)});
    out.push_back({"vctrl_600_v", c.vctrl_600});
    out.push_back({"pump_up_035_ua", c.pump_up.front() * 1e6});
    out.push_back({"pump_up_080_ua", c.pump_up.back() * 1e6});
    out.push_back({"pump_mismatch_pct", c.pump_mismatch * 100});
    out.push_back({"pump_alpha", c.alpha});
    out.push_back({"vctrl_min_v", c.vctrl_min});
    out.push_back({"vctrl_max_v", c.vctrl_max});
    out.push_back({"cctrl_pf", c.cctrl * 1e12});
    out.push_back({"vpre_v", c.vpre});
    out.push_back({"preset_tau_ns", c.preset_tau * 1e9});
    out.push_back({"vcbias_t10_90_ns", c.vcbias_t10_90 * 1e9});
    out.push_back({"vcbias_t90_ns", c.vcbias_t90 * 1e9});
    out.push_back({"pfd_overlap_ps", c.pfd_overlap * 1e12});
    out.push_back({"pfd_offset_ps", c.pfd_offset * 1e12});
    out.push_back({"pfd_width_balance_ps", c.pfd_width_balance * 1e12});
    out.push_back({"pfd_gain_pct", c.pfd_gain * 100});
    out.push_back({"charge_balance_ps", c.charge_balance * 1e12});
    out.push_back({"charge_gain_ua", c.charge_gain * 1e6});
    out.push_back({"pump_output_cap_ff", c.pump_output_cap * 1e15});
    out.push_back({"balance_error_min_ps", c.balance_error_min * 1e12});
    out.push_back({"balance_error_max_ps", c.balance_error_max * 1e12});
    out.push_back({"balance_cycles", double(c.balance_cycles)});
    out.push_back({"fb_duty_pct", c.fb_duty * 100});
    out.push_back({"ref_duty_pct", c.ref_duty * 100});
    out.push_back({"vmon_high_set_v", c.vmon_high_set});
    out.push_back({"vmon_high_clear_v", c.vmon_high_clear});
    out.push_back({"vmon_low_set_v", c.vmon_low_set});
    out.push_back({"vmon_low_clear_v", c.vmon_low_clear});
    out.push_back({"vmon_edges", double(c.vmon_edges)});
    out.push_back({"window_early_ps", c.window_early * 1e12});
    out.push_back({"window_late_ps", c.window_late * 1e12});
    out.push_back({"clkmon_timeout_high_ns", c.clkmon_timeout_high * 1e9});
    out.push_back({"clkmon_timeout_low_ns", c.clkmon_timeout_low * 1e9});
    out.push_back({"pulse_ratio_lock_high", c.pulse_ratio[0]});
    out.push_back({"pulse_ratio_lock_low", c.pulse_ratio[1]});
    out.push_back({"pulse_ratio_vpre_high", c.pulse_ratio[2]});
    out.push_back({"pulse_ratio_vpre_low", c.pulse_ratio[3]});
    out.push_back({"min_pulse_ratio", c.min_pulse_ratio});
    out.push_back({"stage_in2_white", c.stage_n.white});
    out.push_back({"stage_in2_flicker", c.stage_n.flicker});
    out.push_back({"stage_ip2_white", c.stage_p.white});
    out.push_back({"stage_ip2_flicker", c.stage_p.flicker});
    out.push_back({"pump_idle_in2_white", c.pump_idle.white});
    out.push_back({"pump_idle_in2_flicker", c.pump_idle.flicker});
    out.push_back({"pump_on_in2_white", c.pump_on.white});
    out.push_back({"pump_on_in2_flicker", c.pump_on.flicker});
    out.push_back({"gamma_mid_area_ps_per_ua", c.gamma_mid_int * 1e12 * 1e-6});
    out.push_back({"gamma_out_area_ps_per_ua", c.gamma_out_int * 1e12 * 1e-6});
    out.push_back({"noise_stage_white", c.noise_stage.white});
    out.push_back({"noise_stage_flicker", c.noise_stage.flicker});
    out.push_back({"noise_pump_white", c.noise_pump.white});
    out.push_back({"noise_pump_flicker", c.noise_pump.flicker});
    out.push_back({"noise_vcbias_white", c.noise_vcbias.white});
    out.push_back({"noise_vcbias_flicker", c.noise_vcbias.flicker});
    out.push_back({"noise_reference_white", c.noise_reference.white});
    out.push_back({"noise_reference_flicker", c.noise_reference.flicker});
    out.push_back({"control_noise_bench_share", c.control_bench_share});
    const char* names[2][2] = {{"duty600_vpre", "duty600_lock"}, {"duty300_vpre", "duty300_lock"}};
    for (int f = 0; f < 2; ++f)
        for (int level = 0; level < 2; ++level) {
            const DutyRuns& runs = c.duty[f][level];
            std::string name = names[f][level];
            out.push_back({name + "_vctrl_v", runs.vctrl});
            for (size_t k = 0; k < runs.source.size(); ++k) {
                if (!runs.passed[k])
                    continue;
                std::string pct = format(std::round(100 * runs.source[k]));
                out.push_back({name + "_in" + pct + "_pct", 100 * runs.input[k]});
                out.push_back({name + "_in" + pct + "_tap_pct", 100 * runs.tap[k]});
                out.push_back({name + "_in" + pct + "_spine_pct", 100 * runs.spine[k]});
                out.push_back({name + "_in" + pct + "_fb_pct", 100 * runs.fb[k]});
                out.push_back({name + "_in" + pct + "_fb_shift_ps", 1e12 * runs.fb_shift[k]});
            }
        }
    out.push_back({"duty_tau1_ns", c.duty_tau1 * 1e9});
    out.push_back({"duty_tau2_ns", c.duty_tau2 * 1e9});
    out.push_back({"dutydet_spine_duty_pct", 100 * c.dutydet_spine_duty});
    out.push_back({"dutydet_error_pct", 100 * c.dutydet_error});
    out.push_back({"sacmp_offset_mv", c.sacmp_offset * 1e3});
    out.push_back({"duty_offset_pct", 100 * c.duty_offset});
    out.push_back({"front_duty_pct", 100 * c.front_duty});
    out.push_back({"front_input_duty_pct", 100 * c.front_input_duty});
    out.push_back({"front_fall_shift_ps", c.front_fall_shift * 1e12});
    if (c.dca_step_measured) {
        out.push_back({"dca_duty48_600_pct", 100 * c.dca_step.duty_low});
        out.push_back({"dca_duty80_600_pct", 100 * c.dca_step.duty_high});
        out.push_back({"dca_step_600_pct", 100 * c.dca_step.step});
    }
    out.push_back({"charac_cpu_s", c.cpu_s});
    out.push_back({"decks_reused", double(c.decks_reused)});
    return out;
}

}
