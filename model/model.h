#pragma once

#include "params.h"

#include <string>
#include <vector>

namespace model {

struct KtRange {
    double min, max;
    int band_min, band_max;
    double fref_min, fref_max;
};
KtRange kt_range(const Params& p);

struct LockResult {
    long cycles;        // worst case, or the run limit if a case did not lock
    bool all_locked;
    std::string worst_case;
};
LockResult lock_cycles(const Params& p);

struct JitterResult {
    double rms_ps;      // every source but the input
    double stage_ps;    // the stages' own noise
    double pump_ps;     // pump current integrated on Cctrl
    double vcbias_ps, reference_ps; // voltage on the line's control after the node
    double input_ps;
};
JitterResult jitter(const Params& p, double fref_hz);

std::vector<double> step_response(const Params& p, double fref_hz, int band, double vctrl_start, int cycles);
double agreement_pct(const std::vector<double>& a, const std::vector<double>& b);

// HELPERS SHARED WITH THE BENCHES AND TESTS
int kept_band(const Params& p, double fref_hz);                 // the band search's result at vpre
bool lock_point(const Params& p, int band, double fref_hz, double& vctrl); // D = T inside 0.35 to 0.80 V
double loop_gain(const Params& p, int band, double vctrl);      // KT = |dD/dv| Icp / Cctrl

} // namespace model
