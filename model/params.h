#pragma once

#include <array>
#include <string>
#include <vector>

namespace model {

struct Curve {
    std::vector<double> x, y;

    double at(double v) const;     // linear, clamped at the ends
    double slope(double v) const;  // of the segment that holds v
};

// Duty and rising-edge delay of the line against the duty at its input, under a running clock,
// at one band and vctrl. The spine's duty stands for the tap's, because the duty detector hangs
// on the spine behind tapbuf.
struct DutyPoint {
    int band = 0;
    double vctrl = 0;
    Curve spine_duty, fb_duty;     // high share of the period
    Curve tap_shift, fb_shift;     // rising-edge delay from ref, less its value at 50 % input, s
};

enum DutyFrequency { duty_600, duty_300 };
enum DutyLevel { duty_vpre, duty_lock };

struct Noise {
    double white = 0, flicker = 0; // S(f) = white + flicker / f
};

struct Params {
    std::string corner;
    double vdd = 0;
    std::array<Curve, 8> band_delay;
    Curve pump_current;
    double pump_mismatch = 0;
    double pfd_overlap = 0;
    double pfd_offset = 0;         // fb lag at which up and dn are equally wide
    double cctrl = 0;
    double vcbias_tau = 0;
    double min_pulse_ratio = 0;
    double vpre = 0, preset_tau = 0;
    double vctrl_min = 0, vctrl_max = 0;
    double window_early = 0, window_late = 0;
    double vmon_high_set = 0, vmon_high_clear = 0, vmon_low_set = 0, vmon_low_clear = 0;
    double harm_threshold = 0, harm_tau = 0;
    double clkmon_timeout = 0;
    double dca_step = 0;
    double front_fall_shift = 0;   // falling edge from the pins to the line at code 64, s
    double duty_tau1 = 0, duty_tau2 = 0, duty_offset = 0;
    double input_jitter = 0;
    DutyPoint duty[2][2];          // [DutyFrequency][DutyLevel]
    Noise noise_stage;             // each stage's delay, s^2/Hz
    Noise noise_pump;              // vctrl steps from the pump's current on Cctrl, V^2/Hz
    Noise noise_vcbias, noise_reference; // voltage on the line's control after the node, V^2/Hz

    // VARIANTS (not in the file format)
    std::array<double, 8> pulse_ratio_band{}; // per band, all set from min_pulse_ratio on load
    bool stage0_tracks = true;                // false holds stage 0 at its delay at vpre

    double delay(int band, double v) const { return band_delay[band].at(v); }
};

Params load_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& origin);

} // namespace model
