#pragma once

#include "spice_run.h"

#include <array>
#include <string>
#include <utility>
#include <vector>

namespace bench {

struct NoiseFit {
    double white = 0, flicker = 0;   // S(f) = white + flicker / f
};

struct Characterisation {
    std::string corner;
    double vdd = 0;

    // LINE
    std::vector<double> levels;                      // vctrl of the table, V
    std::array<std::vector<double>, 8> band_delay;   // ref to fb, s
    int band_600 = 0, band_300 = 0;                  // kept by the search at vpre
    double vctrl_600 = 0;                            // where band_600 delays one period

    // PUMP, BIAS AND DETECTOR
    std::vector<double> pump_levels, pump_up, pump_down;
    double pump_mismatch = 0;
    double alpha = 0;                                // up current over the line's reference at 0.575 V
    double vctrl_min = 0, vctrl_max = 0;
    std::string cctrl_w, cctrl_l;                    // XCctrl's size as written in the netlist
    double cctrl = 0;
    double vpre = 0, preset_tau = 0;
    double vcbias_t10_90 = 0, vcbias_t90 = 0, vcbias_tau = 0;
    double pfd_overlap = 0;

    // SHORT PULSES
    std::array<double, 4> pulse_ratio{};             // lock point high, low; vpre high, low
    double min_pulse_ratio = 0;

    // NOISE
    double gamma_mid_int = 0, gamma_mid_sq = 0;      // s/C and s^2/C^2 s, stage 2's mid node
    double gamma_out_int = 0, gamma_out_sq = 0;      // the same for its output
    NoiseFit stage_n, stage_p, vcn, vcp, pump_idle, pump_on;
    NoiseFit noise_stage, noise_bias, noise_vctrl;

    double cpu_s = 0;                                // ngspice, all decks
};

Characterisation characterise(const Setup& setup);

// The parameter file's text, first line naming the generator and the run.
std::string parameter_file(const Characterisation& c, const std::string& run);

// Every measured figure as name and number, for printing.
std::vector<std::pair<std::string, double>> measured_figures(const Characterisation& c);

// Delay of a band at v by linear interpolation in the table; throws outside the table.
double band_delay_at(const Characterisation& c, int band, double v);

// vctrl where a band delays `delay`, held to the ends of the table where it cannot.
double level_for_delay(const Characterisation& c, int band, double delay);

}
