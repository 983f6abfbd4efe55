#include "agree.h"
#include "characterise.h"
#include "spice_run.h"

#include "model.h"
#include "params.h"

#include <cmath>
#include <ctime>
#include <fstream>
#include <future>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

using Figures = std::vector<std::pair<std::string, double>>;

constexpr double f_lock = 600e6;
constexpr int agree_cycles = 100;

std::string run_line(const bench::Setup& setup, const std::string& mode)
{
    std::time_t now = std::time(nullptr);
    char date[32];
    std::strftime(date, sizeof date, "%Y-%m-%d %H:%M UTC", std::gmtime(&now));
    return "signoff bench " + mode + ", corner " + setup.corner + ", run " + date;
}

Figures model_figures(const model::Params& p)
{
    model::KtRange kt = model::kt_range(p);
    model::LockResult lock = model::lock_cycles(p);
    model::JitterResult jitter = model::jitter(p, f_lock);

    Figures out = {
        {"kt_min", kt.min},
        {"kt_max", kt.max},
        {"kt_min_band", double(kt.band_min)},
        {"kt_min_fref_mhz", kt.fref_min * 1e-6},
        {"kt_max_band", double(kt.band_max)},
        {"kt_max_fref_mhz", kt.fref_max * 1e-6},
        {"lock_cycles", double(lock.cycles)},
        {"lock_all_locked", lock.all_locked ? 1.0 : 0.0},
        {"jitter_rms_ps", jitter.rms_ps},
        {"jitter_stage_ps", jitter.stage_ps},
        {"jitter_pump_ps", jitter.pump_ps},
        {"jitter_vcbias_ps", jitter.vcbias_ps},
        {"jitter_reference_ps", jitter.reference_ps},
        {"jitter_input_ps", jitter.input_ps},
    };
    std::cout << "worst lock case: " << lock.worst_case << (lock.all_locked ? "" : " (did not lock)") << "\n";
    return out;
}

// The transistor loop's start: the line a fifth of a period too fast, on the band that the search
// keeps. It needs only the line's tables, so it is known once the opening decks are read.
struct AgreeStart {
    int band = 0;
    double vctrl = 0;
};

AgreeStart agree_start(const bench::Characterisation& c)
{
    return {c.band_600, bench::level_for_delay(c, c.band_600, 0.8 / f_lock)};
}

// The transistor loop runs in its own folder, loop/, beside the closing decks of the
// characterisation, which it does not depend on.
std::future<bench::LoopRun> start_transistor_loop(const bench::Setup& setup, const bench::Characterisation& c)
{
    AgreeStart start = agree_start(c);
    return std::async(std::launch::async, [setup, start] {
        return bench::transistor_step(setup.root, setup.dir + "/loop", setup.header, setup.netlist, f_lock, start.band,
                                      start.vctrl, agree_cycles);
    });
}

Figures agree_figures(const bench::Characterisation& c, const model::Params& p, const bench::LoopRun& loop)
{
    double period = 1 / f_lock;
    AgreeStart start_point = agree_start(c);
    int band = start_point.band;
    double start = start_point.vctrl;

    std::vector<double> response = model::step_response(p, f_lock, band, start, agree_cycles);
    if (loop.error_s.empty() || response.empty())
        throw std::runtime_error("the transistor loop or the model gave no cycles");
    double agreement = model::agreement_pct(response, loop.error_s);

    return {
        {"step_error_pct", agreement},
        {"start_error_model_ps", response.front() * 1e12},
        {"start_error_transistors_ps", loop.error_s.front() * 1e12},
        {"start_error_transistors_pct", 100 * loop.error_s.front() / period},
        {"cycles", double(std::min(response.size(), loop.error_s.size()))},
        {"band", double(band)},
        {"vctrl_start_v", start},
        {"vctrl_end_v", loop.vctrl_end},
        {"loop_cpu_s", loop.cpu_s},
    };
}

} // namespace

int main(int argc, char** argv)
{
    std::string mode = argc == 2 ? argv[1] : "";
    if (mode != "model" && mode != "agree") {
        std::cerr << "usage: dewtap_bench model|agree (as a signoff command bench)\n";
        return 2;
    }
    try {
        bench::Setup setup = bench::setup_from_environment();
        std::future<bench::LoopRun> loop;
        bench::Characterisation c = bench::characterise(setup, mode == "model", [&](const bench::Characterisation& opened) {
            if (mode == "agree")
                loop = start_transistor_loop(setup, opened);
        });
        std::string path = setup.dir + "/params.txt";
        {
            std::ofstream out(path);
            out << bench::parameter_file(c, run_line(setup, mode));
            if (!out)
                throw std::runtime_error("cannot write " + path);
        }
        model::Params p = model::load_params(path);

        Figures figures = mode == "model" ? model_figures(p) : agree_figures(c, p, loop.get());
        for (const auto& [name, value] : bench::measured_figures(c))
            figures.push_back({name, value});
        for (const auto& [name, value] : figures) {
            if (!std::isfinite(value))
                throw std::runtime_error(name + " is not a number");
        }
        for (const auto& [name, value] : figures)
            std::cout << name << " = " << bench::format(value) << "\n";
    } catch (const std::exception& error) {
        std::cerr << "dewtap_bench " << mode << ": " << error.what() << "\n";
        return 1;
    }
    return 0;
}
