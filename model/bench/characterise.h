#pragma once

#include "spice_run.h"

#include <array>
#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace bench {

struct NoiseFit {
    double white = 0, flicker = 0;   // S(f) = white + flicker / f
};

// One operating point of the duty runs: a case per input duty, each measured from its crossings.
struct DutyRuns {
    int band = 0;
    double vctrl = 0;
    double period = 0;
    std::vector<double> source;                      // the clock source's duty of each case
    std::vector<bool> passed;                        // tap, spine and fb kept every pulse and settled
    std::vector<std::string> left_out;               // why a case did not pass
    std::vector<double> input, tap, spine, fb;       // duty at the line's input (gclk) and outputs
    std::vector<double> tap_delay, fb_delay;         // rising edge from ref, s
    std::vector<double> tap_shift, fb_shift;         // less the delay at 50 % input, s
};

// Duty at the line's input at trim codes 48 and 80, on one band at its lock point.
struct DcaStep {
    int band = 0;
    double vctrl = 0;
    double period = 0;
    double duty_low = 0, duty_high = 0;              // codes 48 and 80
    double step = 0;                                 // duty change a code, share of T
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

    // DETECTOR ON THE LINE'S OWN EDGES AT THE LOCK POINT
    double pfd_width_balance = 0, pfd_gain = 0;      // net width = gain (error - balance)
    double charge_balance = 0, charge_gain = 0;      // charge into vctrl = gain (error - balance), A
    double pump_output_cap = 0;                      // charge drawn by vctrl's change, F
    double pfd_offset = 0;                           // charge balance less the model's own pump lag
    double balance_error_min = 0, balance_error_max = 0; // the swept error, s
    double fb_duty = 0, ref_duty = 0;                // high share of the period
    int balance_cycles = 0;

    // MONITORS
    double vmon_high_set = 0, vmon_high_clear = 0, vmon_low_set = 0, vmon_low_clear = 0;
    int vmon_edges = 0;                              // flag edges over the three ramps
    double window_early = 0, window_late = 0;
    double clkmon_timeout_high = 0, clkmon_timeout_low = 0;

    // SHORT PULSES
    std::array<double, 4> pulse_ratio{};             // lock point high, low; vpre high, low
    double min_pulse_ratio = 0;

    // DUTY TRANSFER
    std::array<std::array<DutyRuns, 2>, 2> duty;     // [600, 300 MHz][vpre, lock point]

    // CORRECTOR
    double duty_tau1 = 0, duty_tau2 = 0;             // dutydet's poles, s
    double dutydet_error = 0;                        // its mean-voltage duty less the spine's crossing duty
    double dutydet_spine_duty = 0;
    double sacmp_offset = 0;                         // inp less inn where the decision flips, V
    double duty_offset = 0;                          // as the model takes it, share of T
    double front_duty = 0, front_input_duty = 0;     // at the line's input and at the pins, mid trim code
    double front_fall_shift = 0;                     // falling edge at the line less the pins', s
    bool dca_step_measured = false;
    DcaStep dca_step;                                // 600 MHz lock point

    // NOISE
    double gamma_mid_int = 0, gamma_mid_sq = 0;      // s/C and s^2/C^2 s, stage 2's mid node
    double gamma_out_int = 0, gamma_out_sq = 0;      // the same for its output
    NoiseFit stage_n, stage_p, vcn, vcp, pump_idle, pump_on;
    NoiseFit noise_stage, noise_pump, noise_vcbias, noise_reference; // as the model takes them
    double control_bench_share = 0;                  // of vcn's noise at 1 MHz, the bench's own resistors

    double cpu_s = 0;                                // ngspice, all decks
    int decks_reused = 0;                            // taken from the deck store, not run here
};

// The agree run holds the trim at code 64, where the dca's step moves no edge, so it passes
// with_dca_step false and the step runs are left out. after_opening, when given, is called
// once the opening decks are read and the lock points found (line tables, bands, vpre), before
// the closing decks start; the agree bench starts its transistor loop there.
Characterisation characterise(const Setup& setup, bool with_dca_step = true,
                              const std::function<void(const Characterisation&)>& after_opening = {});

// The parameter file's text, first line naming the generator and the run.
std::string parameter_file(const Characterisation& c, const std::string& run);

// Every measured figure as name and number, for printing.
std::vector<std::pair<std::string, double>> measured_figures(const Characterisation& c);

// Delay of a band at v by linear interpolation in the table; throws outside the table.
double band_delay_at(const Characterisation& c, int band, double v);

// vctrl where a band delays `delay`, held to the ends of the table where it cannot.
double level_for_delay(const Characterisation& c, int band, double delay);

}
