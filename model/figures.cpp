#include "model.h"
#include "sim.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {
constexpr double window_low = 0.35, window_high = 0.80;
}

// LOCK POINTS

bool lock_point(const Params& p, int band, double fref_hz, double& vctrl)
{
    const Curve& curve = p.band_delay[band];
    double period = 1 / fref_hz;
    const int steps = 4500;
    double v0 = window_low, d0 = curve.at(v0) - period;
    for (int i = 1; i <= steps; ++i) {
        double v1 = window_low + (window_high - window_low) * i / steps;
        double d1 = curve.at(v1) - period;
        if (d0 == 0 || d0 * d1 < 0) {
            vctrl = d0 == 0 ? v0 : v0 + (v1 - v0) * d0 / (d0 - d1);
            return true;
        }
        v0 = v1;
        d0 = d1;
    }
    if (d0 == 0) {
        vctrl = v0;
        return true;
    }
    return false;
}

double loop_gain(const Params& p, int band, double vctrl)
{
    return std::fabs(p.band_delay[band].slope(vctrl)) * p.pump_current.at(vctrl) / p.cctrl;
}

int kept_band(const Params& p, double fref_hz)
{
    double period = 1 / fref_hz;
    int kept = 0;
    for (int b = 1; b < 8; ++b)
        if (p.delay(b, p.vpre) < period)
            kept = b;
    return kept;
}

KtRange kt_range(const Params& p)
{
    KtRange range{std::numeric_limits<double>::infinity(), 0, -1, -1, 0, 0};
    for (int b = 0; b < 8; ++b)
        for (int mhz = 300; mhz <= 600; mhz += 10) {
            double vctrl;
            if (!lock_point(p, b, mhz * 1e6, vctrl))
                continue;
            double kt = loop_gain(p, b, vctrl);
            if (kt < range.min)
                range = {kt, range.max, b, range.band_max, mhz * 1e6, range.fref_max};
            if (kt > range.max) {
                range.max = kt;
                range.band_max = b;
                range.fref_max = mhz * 1e6;
            }
        }
    if (range.band_min < 0)
        throw std::runtime_error("kt_range: no band reaches a lock point of 300 to 600 MHz inside 0.35 to 0.80 V");
    return range;
}

// LOCK TIME

LockResult lock_cycles(const Params& p)
{
    const long limit = 8000;
    LockResult result{0, true, ""};
    uint64_t seed = 11;
    for (double mhz : {300.0, 450.0, 600.0})
        for (double duty : {0.40, 0.50, 0.60}) {
            Scenario s;
            s.clock = {{0, mhz * 1e6, duty}};
            s.max_cycles = limit;
            s.cycles_after_lock = 0;
            s.seed = ++seed;
            Trace trace = simulate(p, s);

            std::ostringstream name;
            name << mhz << " MHz " << duty * 100 << " %";
            long cycles = trace.lock_cycles;
            if (cycles < 0) {
                result.all_locked = false;
                cycles = limit;
                name << " (not locked in " << limit << " cycles)";
            }
            if (cycles > result.cycles || result.worst_case.empty()) {
                result.cycles = std::max(result.cycles, cycles);
                result.worst_case = name.str();
            }
        }
    return result;
}

// JITTER
// Sampled-time transfers to the tap, one sample a reference edge. Edge n sees the control
// state delta[n] (line delay minus T) in stages 1 to 4 and delta[n-1] in stage 0, because the
// update of comparison n lands after edge n+1 has left stage 0. The pump's current noise q
// steps the node and is integrated there. Voltage noise u on the control after the node moves
// every stage's delay at once and is not integrated, the flat transfer KVCDL of the sampled-time
// model (Aguiar and Santos, Simulation and Modelling of Digital Delay Locked Loops, section II,
// equation (6)):
//   e[n]     = (j + s0)[n] - (j + s0)[n+1] + s1..s4[n] + 3/4 delta[n] + 1/4 delta[n-1]
//              + KVCDL (5/4 u[n] - 1/4 u[n+1])
//   delta[n+1] = delta[n] - KT e[n] + KVCDL q[n]
//   tap[n]   = j[n] + s0[n] + s1[n] + (delta[n] + delta[n-1]) / 4 + KVCDL u[n] / 2

JitterResult jitter(const Params& p, double fref_hz)
{
    int band = kept_band(p, fref_hz);
    double vctrl;
    if (!lock_point(p, band, fref_hz, vctrl))
        throw std::runtime_error("jitter: the kept band " + std::to_string(band) + " has no lock point at this frequency");
    const double kvcdl = std::fabs(p.band_delay[band].slope(vctrl));
    const double kt = kvcdl * p.pump_current.at(vctrl) / p.cctrl;

    using complex = std::complex<double>;
    auto density = [](const Noise& n, double f) { return n.white + n.flicker / f; };
    const double input_density = p.input_jitter * p.input_jitter / (fref_hz / 2);

    double stage = 0, pump = 0, vcbias = 0, reference = 0, input = 0;
    const double f_low = 1e4, f_high = fref_hz / 2;
    const int points = 20000;
    const double ratio = std::log(f_high / f_low) / points;
    for (int i = 0; i < points; ++i) {
        double f = f_low * std::exp((i + 0.5) * ratio);
        double df = f * ratio;
        complex z = std::polar(1.0, 2 * M_PI * f / fref_hz);
        complex zinv = 1.0 / z;
        complex den = z - 1.0 + kt * (0.75 + 0.25 * zinv);
        complex tap_of_delta = (1.0 + zinv) / 4.0; // delta to tap
        complex loop = -kt / den;                   // error source to delta

        complex h_s0 = 1.0 + tap_of_delta * loop * (1.0 - z);
        complex h_s1 = 1.0 + tap_of_delta * loop;
        complex h_s234 = tap_of_delta * loop;
        complex h_pump = tap_of_delta * kvcdl / den;
        complex h_control = kvcdl * (0.5 + tap_of_delta * loop * (1.25 - 0.25 * z));
        complex h_input = 1.0 + tap_of_delta * loop * (1.0 - z);

        double s = density(p.noise_stage, f);
        stage += (std::norm(h_s0) + std::norm(h_s1) + 3 * std::norm(h_s234)) * s * df;
        pump += std::norm(h_pump) * density(p.noise_pump, f) * df;
        vcbias += std::norm(h_control) * density(p.noise_vcbias, f) * df;
        reference += std::norm(h_control) * density(p.noise_reference, f) * df;
        input += std::norm(h_input) * input_density * df;
    }

    JitterResult result;
    result.stage_ps = std::sqrt(stage) * 1e12;
    result.pump_ps = std::sqrt(pump) * 1e12;
    result.vcbias_ps = std::sqrt(vcbias) * 1e12;
    result.reference_ps = std::sqrt(reference) * 1e12;
    result.input_ps = std::sqrt(input) * 1e12;
    result.rms_ps = std::sqrt(stage + pump + vcbias + reference) * 1e12;
    return result;
}

// STEP RESPONSE

std::vector<double> step_response(const Params& p, double fref_hz, int band, double vctrl_start, int cycles)
{
    if (band < 0 || band > 7 || cycles <= 0)
        throw std::runtime_error("step_response: bad band or cycle count");
    Scenario s;
    s.clock = {{0, fref_hz, 0.5}};
    s.use_logic = false;
    s.noise = false;
    s.band = band;
    s.vctrl_start = vctrl_start;
    s.preset = false;
    s.pump_en = true;
    s.gate = true;
    s.max_cycles = cycles + 8;
    Trace trace = simulate(p, s);
    if (trace.phase_error.size() < size_t(cycles))
        throw std::runtime_error("step_response: fewer comparisons than cycles asked for");
    trace.phase_error.resize(cycles);
    return trace.phase_error;
}

double agreement_pct(const std::vector<double>& a, const std::vector<double>& b)
{
    if (a.empty() || b.empty())
        throw std::runtime_error("agreement_pct: empty response");
    if (a[0] == 0 || b[0] == 0)
        throw std::runtime_error("agreement_pct: response starts at zero");
    size_t n = std::min(a.size(), b.size());
    double worst = 0;
    for (size_t i = 0; i < n; ++i)
        worst = std::max(worst, std::fabs(a[i] / a[0] - b[i] / b[0]) * 100);
    return worst;
}

} // namespace model
