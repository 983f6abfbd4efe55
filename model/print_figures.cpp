#include "model.h"

#include <cstdio>
#include <exception>

using namespace model;

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: model_figures PARAMS\n");
        return 2;
    }
    try {
        Params p = load_params(argv[1]);

        KtRange kt = kt_range(p);
        std::printf("kt_min = %.4f\nkt_min_band = %d\nkt_min_fref_mhz = %.0f\n", kt.min, kt.band_min, kt.fref_min / 1e6);
        std::printf("kt_max = %.4f\nkt_max_band = %d\nkt_max_fref_mhz = %.0f\n", kt.max, kt.band_max, kt.fref_max / 1e6);

        LockResult lock = lock_cycles(p);
        std::printf("lock_cycles = %ld\nall_locked = %d\n", lock.cycles, lock.all_locked ? 1 : 0);
        std::printf("# worst case: %s\n", lock.worst_case.c_str());

        for (double mhz : {300.0, 450.0, 600.0}) {
            JitterResult j = jitter(p, mhz * 1e6);
            std::printf("jitter_%.0f_rms_ps = %.3f\njitter_%.0f_stage_ps = %.3f\njitter_%.0f_pump_ps = %.3f\n", mhz, j.rms_ps, mhz,
                        j.stage_ps, mhz, j.pump_ps);
            std::printf("jitter_%.0f_vcbias_ps = %.3f\njitter_%.0f_reference_ps = %.3f\njitter_%.0f_input_ps = %.3f\n", mhz,
                        j.vcbias_ps, mhz, j.reference_ps, mhz, j.input_ps);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_figures: %s\n", error.what());
        return 1;
    }
    return 0;
}
