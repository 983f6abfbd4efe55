#include "model.h"
#include "pump.h"
#include "sim.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace model;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, const std::function<std::string()>& body)
{
    std::string why;
    try {
        why = body();
    } catch (const std::exception& error) {
        why = std::string("exception: ") + error.what();
    }
    if (why.empty()) {
        ++passed;
        std::printf("test %s: pass\n", name.c_str());
    } else {
        ++failed;
        std::printf("test %s: FAIL: %s\n", name.c_str(), why.c_str());
    }
}

std::string format(const char* pattern, double a, double b = 0, double c = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

// IDEAL LOOP
// Every band has D = T - kvcdl (v - 0.6 V), the pump current is flat, and nothing else moves,
// so KT = kvcdl Icp / Cctrl exactly.
constexpr double fref = 500e6, period = 1 / fref, kvcdl = 2e-9, v_lock = 0.6;

// A line that keeps duty, every point at vctrl
std::string duty_text(double vctrl)
{
    std::ostringstream text;
    for (const char* mhz : {"600", "300"})
        for (const char* level : {"vpre", "lock"}) {
            std::string at = std::string(mhz) + " " + level;
            text << "line_point " << at << " 0 " << vctrl << "\n";
            text << "line_spine_duty " << at << " 0.4 0.4 0.5 0.5 0.6 0.6\n";
            text << "line_fb_duty " << at << " 0.4 0.4 0.5 0.5 0.6 0.6\n";
            text << "line_tap_shift " << at << " 0.4 0 0.5 0 0.6 0\n";
            text << "line_fb_shift " << at << " 0.4 0 0.5 0 0.6 0\n";
        }
    return text.str();
}

std::string ideal_text(double kt)
{
    double current = kt * 1e-12 / kvcdl;
    std::ostringstream text;
    text << "# ideal loop for the model tests\ncorner ideal\nvdd 1.2\n";
    for (int b = 0; b < 8; ++b) {
        text << "band_delay " << b;
        for (double v = 0.30; v < 0.91; v += 0.1)
            text << " " << v << " " << period - kvcdl * (v - v_lock);
        text << "\n";
    }
    text << "pump_current";
    for (double v = 0.30; v < 0.91; v += 0.1)
        text << " " << v << " " << current;
    text << "\npump_mismatch 0\npfd_overlap 0\ncctrl 1e-12\nvcbias_tau 0\nmin_pulse_ratio 0.2\n"
            "vpre 0.6\npreset_tau 20e-9\nvctrl_min 0.1\nvctrl_max 1.1\nwindow_early 140e-12\nwindow_late 140e-12\n"
            "vmon_high_set 0.81\nvmon_high_clear 0.8\nvmon_low_set 0.34\nvmon_low_clear 0.35\n"
            "harm_threshold 0.375\nharm_tau 30e-9\npfd_offset 0\n"
            "clkmon_timeout 10e-9\ndca_step 0.004\nduty_tau1 15e-9\nduty_tau2 15e-9\nduty_offset 0\n"
            "input_jitter 0\nnoise_stage 0 0\nnoise_pump 0 0\nnoise_vcbias 0 0\nnoise_reference 0 0\n";
    text << duty_text(v_lock);
    return text.str();
}

Params ideal(double kt, bool stage0_tracks = false)
{
    Params p = parse_params(ideal_text(kt), "ideal");
    p.stage0_tracks = stage0_tracks;
    return p;
}

Params plan()
{
    return load_params("tests/cases/params/plan.txt");
}

// standard deviation of values after the first skip
double spread(const std::vector<double>& values, size_t skip)
{
    double sum = 0, squares = 0;
    size_t n = 0;
    for (size_t i = skip; i < values.size(); ++i, ++n) {
        sum += values[i];
        squares += values[i] * values[i];
    }
    double mean = sum / n;
    return std::sqrt(squares / n - mean * mean);
}

// Locked run with noise, open loop controls, rms of the phase error after the settling
double locked_rms(const Params& p, double mhz, int band, double vctrl, long cycles, uint64_t seed)
{
    Scenario s;
    s.clock = {{0, mhz * 1e6, 0.5}};
    s.use_logic = false;
    s.noise = true;
    s.band = band;
    s.vctrl_start = vctrl;
    s.max_cycles = cycles;
    s.seed = seed;
    Trace trace = simulate(p, s);

    if (trace.phase_error.size() < 4000)
        throw std::runtime_error("too few comparisons");
    return spread(trace.phase_error, 3000);
}

// rms of e over u at unit KVCDL, from the impulse response of KVCDL (3/4 + 1/4 z) (z - 1) / (z - 1 + KT)
double control_gain(double kt)
{
    std::vector<double> g(4000);
    g[0] = 1;
    for (size_t k = 1; k < g.size(); ++k)
        g[k] = -kt * std::pow(1 - kt, double(k - 1));
    double sum = 0.25 * 0.25;
    for (size_t j = 1; j < g.size(); ++j) {
        double h = 0.75 * g[j - 1] + 0.25 * g[j];
        sum += h * h;
    }
    return std::sqrt(sum);
}

// rms of the tap delay in a locked noisy run at the kept band's lock point, ps
double noisy_tap_rms(const Params& p, double fref_hz, uint64_t seed)
{
    double vctrl;
    int band = kept_band(p, fref_hz);
    if (!lock_point(p, band, fref_hz, vctrl))
        throw std::runtime_error("no lock point");
    Scenario s;
    s.clock = {{0, fref_hz, 0.5}};
    s.use_logic = false;
    s.band = band;
    s.vctrl_start = vctrl;
    s.max_cycles = 150000;
    s.seed = seed;
    Trace trace = simulate(p, s);
    if (trace.tap_delay.size() < 15000)
        throw std::runtime_error("too few tap edges");
    return spread(trace.tap_delay, 5000) * 1e12;
}

std::vector<double> step(const Params& p, double error, int cycles)
{
    return step_response(p, fref, 0, v_lock - error / kvcdl, cycles);
}

std::string replace_line(const std::string& text, const std::string& start, const std::string& with)
{
    std::istringstream input(text);
    std::ostringstream output;
    bool found = false;
    for (std::string line; std::getline(input, line);) {
        if (!found && line.rfind(start, 0) == 0) {
            found = true;
            if (!with.empty())
                output << with << "\n";
            continue;
        }
        output << line << "\n";
    }
    if (!found)
        throw std::runtime_error("no line starts with " + start);
    return output.str();
}

std::string expect_error(const std::string& text, const std::string& key)
{
    try {
        parse_params(text, "case");
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        if (message.find(key) == std::string::npos)
            return "message does not name " + key + ": " + message;
        return "";
    }
    return "accepted";
}

} // namespace

int main()
{
    // CLOSED-FORM JITTER
    // Pump current noise steps the node: e[n+1] = (1 - KT) e[n] + KVCDL v[n] gives
    // sigma_e^2 = (KVCDL sigma_v)^2 / (KT (2 - KT)).
    for (double kt : {0.05, 0.5}) {
        check(format("pump_noise_closed_form_kt_%.2f", kt), [kt] {
            Params p = ideal(kt);
            const double sigma_v = 1e-3;
            p.noise_pump.white = sigma_v * sigma_v / (fref / 2);
            double expected = kvcdl * sigma_v / std::sqrt(kt * (2 - kt));
            double measured = locked_rms(p, fref / 1e6, 0, v_lock, 200000, 3);
            double error = measured / expected - 1;
            if (std::fabs(error) > 0.03)
                return format("rms %.3f ps against %.3f ps closed form (%.1f %%)", measured * 1e12, expected * 1e12, error * 100);
            return std::string();
        });
    }

    // With white stage noise s (every stage, every edge), e = (z-1)/(z-1+KT) (s1+..+s4) - (z-1)^2/(z-1+KT) s0,
    // so sigma_e^2 = sigma_s^2 (8/(2-KT) + 1 + (1+KT)^2 + KT^3/(2-KT)).
    for (double kt : {0.05, 0.5}) {
        check(format("stage_noise_closed_form_kt_%.2f", kt), [kt] {
            Params p = ideal(kt);
            const double sigma_s = 1e-12;
            p.noise_stage.white = sigma_s * sigma_s / (fref / 2);
            double gain = 8 / (2 - kt) + 1 + (1 + kt) * (1 + kt) + kt * kt * kt / (2 - kt);
            double expected = sigma_s * std::sqrt(gain);
            double measured = locked_rms(p, fref / 1e6, 0, v_lock, 200000, 5);
            double error = measured / expected - 1;
            if (std::fabs(error) > 0.03)
                return format("rms %.3f ps against %.3f ps closed form (%.1f %%)", measured * 1e12, expected * 1e12, error * 100);
            return std::string();
        });
    }

    // FLAT TRANSFER OF CONTROL VOLTAGE NOISE (P14)
    // Voltage noise u on the control after the node is not integrated. An fb edge spends 3/4 of
    // its flight through stages 1 to 4 in the cycle that it entered and 1/4 in the next, so
    // w[n] = KVCDL (3/4 u[n] + 1/4 u[n+1]) and e = w (z - 1) / (z - 1 + KT). For a small KT this is
    // flat, KVCDL sqrt(10) / 4 sigma_u, as in the sampled-time model's J_VC = KVCDL.
    for (double kt : {0.05, 0.5}) {
        check(format("control_noise_closed_form_kt_%.2f", kt), [kt] {
            Params p = ideal(kt);
            const double sigma_u = 1e-3;
            p.noise_vcbias.white = sigma_u * sigma_u / (fref / 2);
            double expected = kvcdl * sigma_u * control_gain(kt);
            double measured = locked_rms(p, fref / 1e6, 0, v_lock, 200000, 13);
            double error = measured / expected - 1;
            if (std::fabs(error) > 0.03)
                return format("rms %.3f ps against %.3f ps closed form (%.1f %%)", measured * 1e12, expected * 1e12, error * 100);
            return std::string();
        });
    }
    check("control_noise_flat_kt_0.05_against_0.50", [] {
        const double sigma = 1e-3;
        double control[2], pump[2];
        const double kts[2] = {0.05, 0.5};
        for (int k = 0; k < 2; ++k) {
            Params p = ideal(kts[k]);
            p.noise_reference.white = sigma * sigma / (fref / 2);
            control[k] = locked_rms(p, fref / 1e6, 0, v_lock, 200000, 17 + k);
            Params q = ideal(kts[k]);
            q.noise_pump.white = sigma * sigma / (fref / 2);
            pump[k] = locked_rms(q, fref / 1e6, 0, v_lock, 200000, 19 + k);
        }
        double flat = control[0] / control[1], integrated = pump[0] / pump[1];
        if (std::fabs(flat - 1) > 0.15 || integrated < 2.5)
            return format("rms ratio KT 0.05 over 0.5: %.3f for control voltage noise, %.3f for pump noise", flat, integrated);
        return std::string();
    });
    check("control_noise_estimate_against_noisy_run_600_mhz", [] {
        Params p = plan();
        p.noise_stage = p.noise_pump = Noise{};
        p.noise_vcbias.flicker = p.noise_reference.flicker = 0;
        p.input_jitter = 0;
        JitterResult estimate = jitter(p, 600e6);
        double measured = noisy_tap_rms(p, 600e6, 23);
        double expected = std::hypot(estimate.vcbias_ps, estimate.reference_ps);
        if (std::fabs(measured / expected - 1) > 0.05)
            return format("noisy run %.3f ps rms, estimate %.3f ps", measured, expected);
        return std::string();
    });

    // DETECTOR OFFSET
    // The loop settles where the detector balances, fb pfd_offset late.
    for (double offset : {40e-12, -60e-12}) {
        check(format("pfd_offset_sets_lock_error_%.0f_ps", offset * 1e12), [offset] {
            Params p = ideal(0.2, true);
            p.pfd_offset = offset;
            auto e = step(p, 20e-12, 120);
            double end = e.back();
            if (std::fabs(end - offset) > 0.5e-12)
                return format("error %.2f ps after 120 cycles, offset %.2f ps", end * 1e12, offset * 1e12);
            return std::string();
        });
    }

    // LINEAR IN CONTROL-NODE NOISE
    for (double factor : {2.0, 0.5}) {
        check(format("pump_noise_linear_x%.1f", factor), [factor] {
            Params p = plan();
            p.noise_stage = p.noise_vcbias = p.noise_reference = Noise{};
            p.input_jitter = 0;
            double vctrl;
            int band = kept_band(p, 600e6);
            if (!lock_point(p, band, 600e6, vctrl))
                return std::string("no lock point");
            Params scaled = p;
            scaled.noise_pump.white *= factor * factor;
            scaled.noise_pump.flicker *= factor * factor;
            double base = locked_rms(p, 600, band, vctrl, 120000, 7);
            double moved = locked_rms(scaled, 600, band, vctrl, 120000, 8);
            double ratio = moved / base;
            if (std::fabs(ratio / factor - 1) > 0.05)
                return format("rms ratio %.3f for a noise ratio of %.1f", ratio, factor);
            return std::string();
        });
    }

    // JITTER ESTIMATE AGAINST A NOISY RUN
    // White sources only, so the band below 10 kHz that the estimate leaves out holds nothing.
    check("jitter_estimate_against_noisy_run_600_mhz", [] {
        Params p = plan();
        p.noise_stage.flicker = p.noise_pump.flicker = p.noise_vcbias.flicker = p.noise_reference.flicker = 0;
        p.input_jitter = 0;
        JitterResult estimate = jitter(p, 600e6);
        double measured = noisy_tap_rms(p, 600e6, 9);
        if (std::fabs(measured / estimate.rms_ps - 1) > 0.05)
            return format("noisy run %.3f ps rms, estimate %.3f ps", measured, estimate.rms_ps);
        return std::string();
    });

    // RINGING AND DIVERGENCE
    check("no_ringing_kt_0.5", [] {
        auto e = step(ideal(0.5), 50e-12, 12);
        for (size_t i = 1; i < e.size(); ++i)
            if (e[i] * e[0] < 0 || std::fabs(e[i]) >= std::fabs(e[i - 1]))
                return format("cycle %.0f: %.2f ps after %.2f ps", double(i), e[i] * 1e12, e[i - 1] * 1e12);
        if (std::fabs(e[1] / e[0] - 0.5) > 0.02)
            return format("decay %.3f a cycle, 0.5 expected", e[1] / e[0]);
        return std::string();
    });
    // A small start keeps the error far below D, so the part of an update that misses an edge
    // already inside stage 1 (error / D of it) stays under 0.2 %.
    check("ringing_kt_1.5", [] {
        auto e = step(ideal(1.5), 2e-12, 12);
        for (size_t i = 1; i < e.size(); ++i)
            if (e[i] * e[i - 1] >= 0 || std::fabs(e[i]) >= std::fabs(e[i - 1]))
                return format("cycle %.0f: %.4f ps after %.4f ps", double(i), e[i] * 1e12, e[i - 1] * 1e12);
        if (std::fabs(e[1] / e[0] + 0.5) > 0.01)
            return format("ratio %.3f a cycle, -0.5 expected", e[1] / e[0]);
        return std::string();
    });
    check("no_decay_kt_2.0", [] {
        auto e = step(ideal(2.0), 0.5e-12, 12);
        for (size_t i = 1; i < e.size(); ++i)
            if (e[i] * e[i - 1] >= 0 || std::fabs(e[i]) < 0.99 * std::fabs(e[0]))
                return format("cycle %.0f: %.4f ps after %.4f ps", double(i), e[i] * 1e12, e[i - 1] * 1e12);
        return std::string();
    });
    for (double kt : {2.2, 2.5}) {
        check(format("divergence_kt_%.1f", kt), [kt] {
            auto e = step(ideal(kt), 2e-12, 10);
            for (size_t i = 1; i < e.size(); ++i)
                if (e[i] * e[i - 1] >= 0 || std::fabs(e[i]) < std::fabs(e[i - 1]) * (1 + (kt - 2) / 2))
                    return format("cycle %.0f: %.4f ps after %.4f ps", double(i), e[i] * 1e12, e[i - 1] * 1e12);
            return std::string();
        });
    }

    // Stage 0 on the bias moves ref as well: e[n+1] = e[n] - 3/4 KT e[n] - 1/4 KT e[n-1]
    check("stage0_on_bias_recursion", [] {
        const double kt = 0.5;
        auto e = step(ideal(kt, true), 50e-12, 12);
        double previous = e[0], present = e[1];
        if (std::fabs(e[1] / e[0] - (1 - 0.75 * kt)) > 0.02)
            return format("first ratio %.3f, %.3f expected", e[1] / e[0], 1 - 0.75 * kt);
        for (size_t i = 2; i < e.size(); ++i) {
            double next = present - 0.75 * kt * present - 0.25 * kt * previous;
            if (std::fabs(e[i] - next) > 0.02 * std::fabs(e[0]))
                return format("cycle %.0f: %.3f ps, recursion %.3f ps", double(i), e[i] * 1e12, next * 1e12);
            previous = present;
            present = e[i];
        }
        return std::string();
    });

    // R11: THREE TIMES KT MUST SHOW
    check("agreement_kt_against_3kt", [] {
        double pct = agreement_pct(step(ideal(0.06, true), 60e-12, 60), step(ideal(0.18, true), 60e-12, 60));
        return pct > 20 ? std::string() : format("%.1f %%, over 20 %% expected", pct);
    });
    check("agreement_kt_against_kt_over_3", [] {
        double pct = agreement_pct(step(ideal(0.06, true), 60e-12, 60), step(ideal(0.02, true), 60e-12, 60));
        return pct > 20 ? std::string() : format("%.1f %%, over 20 %% expected", pct);
    });
    check("agreement_plan_cctrl_over_3", [] {
        Params p = plan();
        double vctrl;
        int band = kept_band(p, 600e6);
        if (!lock_point(p, band, 600e6, vctrl))
            return std::string("no lock point");
        Params fast = p;
        fast.cctrl /= 3;
        double start = vctrl - 0.03;
        double pct = agreement_pct(step_response(p, 600e6, band, start, 60), step_response(fast, 600e6, band, start, 60));
        return pct > 20 ? std::string() : format("%.1f %%, over 20 %% expected", pct);
    });
    check("agreement_same_response", [] {
        auto e = step(ideal(0.06, true), 60e-12, 40);
        double pct = agreement_pct(e, e);
        return pct == 0 ? std::string() : format("%.3f %% against itself", pct);
    });
    check("agreement_rejects_bad_input", [] {
        int thrown = 0;
        try { agreement_pct({}, {1.0}); } catch (const std::runtime_error&) { ++thrown; }
        try { agreement_pct({0.0, 1.0}, {1.0, 1.0}); } catch (const std::runtime_error&) { ++thrown; }
        return thrown == 2 ? std::string() : std::string("an empty list or a zero start was accepted");
    });

    // KT FROM THE TABLES
    check("kt_range_ideal", [] {
        KtRange range = kt_range(ideal(0.07));
        if (std::fabs(range.min / 0.07 - 1) > 1e-6 || std::fabs(range.max / 0.07 - 1) > 1e-6)
            return format("KT %.5f to %.5f, 0.07 set", range.min, range.max);
        return std::string();
    });

    // SIGN
    check("fb_lagging_raises_vctrl", [] {
        Params p = ideal(0.05);
        Scenario s;
        s.clock = {{0, fref, 0.5}};
        s.use_logic = false;
        s.noise = false;
        s.vctrl_start = v_lock - 0.05; // slower line, fb lags
        s.max_cycles = 6;
        Trace trace = simulate(p, s);
        if (trace.phase_error.empty() || trace.phase_error[0] <= 0)
            return std::string("fb does not lag at the start");
        if (!(trace.vctrl.back() > s.vctrl_start + 1e-4))
            return format("vctrl %.4f V from %.4f V", trace.vctrl.back(), s.vctrl_start);
        return std::string();
    });
    check("pump_up_dominates", [] {
        Params p = plan();
        ControlNode node(p, 0.5);
        PumpDetector pump(p, node);
        pump.set_enable(true, false);
        pump.on_ref(0);          // retimes the enable
        pump.on_ref(1e-9);       // ref first
        pump.on_fb(1.1e-9);      // fb 100 ps late
        if (!(pump.last_charge() > 0 && node.vctrl() > 0.5))
            return format("charge %.3g C, vctrl %.5f V", pump.last_charge(), node.vctrl());
        return std::string();
    });

    // PULSES THAT A STAGE CANNOT PASS
    check("short_pulse_dropped", [] {
        Params p = ideal(0.05);
        p.pulse_ratio_band.fill(2.5); // half a period is shorter than 2.5 D/4
        Scenario s;
        s.clock = {{0, fref, 0.5}};
        s.use_logic = false;
        s.noise = false;
        s.pump_en = false;
        s.vctrl_start = v_lock;
        s.max_cycles = 40;
        Trace trace = simulate(p, s);
        if (trace.pulses_dropped == 0 || !trace.phase_error.empty())
            return format("%.0f dropped, %.0f comparisons", double(trace.pulses_dropped), double(trace.phase_error.size()));
        return std::string();
    });
    check("long_pulse_passes", [] {
        Params p = ideal(0.05);
        p.pulse_ratio_band.fill(1.9);
        Scenario s;
        s.clock = {{0, fref, 0.5}};
        s.use_logic = false;
        s.noise = false;
        s.vctrl_start = v_lock;
        s.max_cycles = 40;
        Trace trace = simulate(p, s);
        if (trace.pulses_dropped != 0 || trace.phase_error.size() < 30)
            return format("%.0f dropped, %.0f comparisons", double(trace.pulses_dropped), double(trace.phase_error.size()));
        return std::string();
    });

    // MEASURED DUTY TRANSFER
    // A known transfer at every point, the pump off at D = T, so the tap's duty and fb's lag
    // read the curves at the input duty directly.
    for (double duty : {0.50, 0.56}) {
        check(format("duty_transfer_applied_%.0f_pct", duty * 100), [duty] {
            Params p = ideal(0.05);
            p.dca_step = 0;
            for (auto& row : p.duty)
                for (DutyPoint& point : row) {
                    point.spine_duty = {{0.4, 0.5, 0.6}, {0.30, 0.42, 0.55}};
                    point.fb_duty = {{0.4, 0.5, 0.6}, {0.33, 0.46, 0.58}};
                    point.fb_shift = {{0.4, 0.5, 0.6}, {-20e-12, 0, 30e-12}};
                    point.tap_shift = {{0.4, 0.5, 0.6}, {-5e-12, 0, 8e-12}};
                }
            Scenario s;
            s.clock = {{0, fref, duty}};
            s.use_logic = false;
            s.noise = false;
            s.pump_en = false;
            s.vctrl_start = v_lock;
            s.max_cycles = 40;
            Trace trace = simulate(p, s);
            double tap = p.duty[0][0].spine_duty.at(duty), lag = p.duty[0][0].fb_shift.at(duty);
            if (trace.tap_duty.empty() || std::fabs(trace.tap_duty.back() - tap) > 1e-3)
                return format("tap duty %.4f, %.4f expected", trace.tap_duty.empty() ? -1 : trace.tap_duty.back(), tap);
            if (trace.phase_error.empty() || std::fabs(trace.phase_error.back() - lag) > 0.1e-12)
                return format("fb lags ref by %.2f ps, %.2f ps expected", trace.phase_error.empty() ? -1 : trace.phase_error.back() * 1e12,
                              lag * 1e12);
            return std::string();
        });
    }

    // FRONT END AT MID CODE
    // A 56 % clock with the falling edge 6 % of T early at the line reads the transfer at 50 %.
    check("front_shift_moves_line_input", [] {
        Params p = ideal(0.05);
        p.dca_step = 0;
        p.front_fall_shift = -0.06 * period;
        for (auto& row : p.duty)
            for (DutyPoint& point : row) {
                point.spine_duty = {{0.4, 0.5, 0.6}, {0.30, 0.42, 0.55}};
                point.fb_duty = {{0.4, 0.5, 0.6}, {0.33, 0.46, 0.58}};
                point.fb_shift = {{0.4, 0.5, 0.6}, {-20e-12, 0, 30e-12}};
                point.tap_shift = {{0.4, 0.5, 0.6}, {-5e-12, 0, 8e-12}};
            }
        Scenario s;
        s.clock = {{0, fref, 0.56}};
        s.use_logic = false;
        s.noise = false;
        s.pump_en = false;
        s.vctrl_start = v_lock;
        s.max_cycles = 40;
        Trace trace = simulate(p, s);
        if (trace.tap_duty.empty() || std::fabs(trace.tap_duty.back() - 0.42) > 1e-3)
            return format("tap duty %.4f, 0.42 expected", trace.tap_duty.empty() ? -1 : trace.tap_duty.back());
        if (trace.phase_error.empty() || std::fabs(trace.phase_error.back()) > 0.1e-12)
            return format("fb lags ref by %.2f ps, 0 expected", trace.phase_error.empty() ? -1 : trace.phase_error.back() * 1e12);
        return std::string();
    });

    // PARAMETER FILE
    std::ifstream file("tests/cases/params/plan.txt");
    std::stringstream buffer;
    buffer << file.rdbuf();
    const std::string text = buffer.str();
    check("params_plan_loads", [&] {
        parse_params(text, "plan");
        return std::string();
    });
    check("params_missing_key", [&] { return expect_error(replace_line(text, "cctrl ", ""), "cctrl"); });
    check("params_unknown_key", [&] { return expect_error(text + "pump_gain 3\n", "pump_gain"); });
    check("params_front_shift", [&] {
        Params without = parse_params(text, "plan");
        Params with = parse_params(text + "front_fall_shift -2e-11\n", "plan");
        if (without.front_fall_shift != 0 || with.front_fall_shift != -2e-11)
            return format("%.3g s without the key, %.3g s with it", without.front_fall_shift, with.front_fall_shift);
        return expect_error(text + "front_fall_shift 2e-9\n", "front_fall_shift");
    });
    check("params_malformed_number", [&] { return expect_error(replace_line(text, "vpre ", "vpre 0.7.5"), "vpre"); });
    check("params_decreasing_table", [&] {
        return expect_error(replace_line(text, "band_delay 2 ", "band_delay 2 0.35 3e-9 0.30 3.5e-9 0.5 2e-9 0.6 1.8e-9 0.8 1.5e-9"),
                            "band_delay 2");
    });
    check("params_missing_band", [&] { return expect_error(replace_line(text, "band_delay 5 ", ""), "band_delay"); });
    check("params_missing_duty_curve", [&] {
        return expect_error(replace_line(text, "line_fb_duty 300 lock ", ""), "line_fb_duty 300 lock");
    });
    check("params_odd_duty_curve", [&] {
        return expect_error(replace_line(text, "line_spine_duty 600 vpre ", "line_spine_duty 600 vpre 0.40 0.40 0.50 0.50 0.60"),
                            "line_spine_duty 600 vpre");
    });
    check("params_duty_curve_over_one", [&] {
        return expect_error(replace_line(text, "line_fb_duty 600 lock ", "line_fb_duty 600 lock 0.40 0.40 0.50 0.50 0.60 60"),
                            "line_fb_duty 600 lock");
    });
    check("params_duty_curve_bad_level", [&] {
        return expect_error(replace_line(text, "line_tap_shift 300 vpre ", "line_tap_shift 300 pre 0.40 0 0.50 0 0.60 0"),
                            "line_tap_shift");
    });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
