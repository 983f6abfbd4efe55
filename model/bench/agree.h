#pragma once

#include <string>
#include <vector>

namespace bench {

struct LoopRun {
    std::vector<double> error_s;  // fb minus nearest ref, one entry a reference cycle
    double vctrl_end;             // V
    double cpu_s;                 // as ngspice reports it
};

// Whole transistor loop released from vctrl_start. The pump wakes once the line has run for
// 16 periods, and error_s[0] is the first comparison that it makes.
// Throws std::runtime_error when ngspice fails or the run gives fewer cycles than asked.
LoopRun transistor_step(const std::string& root, const std::string& workdir,
                        const std::string& header, const std::string& netlist,
                        double fref_hz, int band, double vctrl_start, int cycles);

}
