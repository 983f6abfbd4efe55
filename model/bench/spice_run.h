#pragma once

#include <map>
#include <string>
#include <vector>

namespace bench {

struct Setup {
    std::string root;     // project root, where the decks' templates live
    std::string dir;      // $SIGNOFF_DIR
    std::string header;   // $SIGNOFF_HEADER
    std::string netlist;  // $SIGNOFF_NETLIST
    std::string corner;   // $SIGNOFF_CORNER
    double vdd = 0;       // $SIGNOFF_VDD
};

// From the environment that signoff gives a command; throws on a missing or malformed entry.
Setup setup_from_environment();

// The kit's .spiceinit beside the decks, and kit.spice with the standard cells that the
// decks use and the netlist does not define.
void prepare_folder(const Setup& setup);

struct Job {
    std::string name;                              // NAME.sp, NAME.raw and NAME.log in the work folder
    std::map<std::string, std::string> values;     // @KEY@ replacements beyond the common ones
    std::string deck = "";                         // benches/model/DECK.sp, NAME when empty
    // A relative CPU weight for the order of starts only, from the analysis times in the logs of
    // one model run at tt (the dca step decks' from their T/200 form; at T/100 they cost about
    // 0.6 of that and still start after the front deck and before the duty decks).
    double cpu_min = 1;
};

// Fills each template, runs ngspice on it in the work folder, three at a time, the longest
// first, and returns the raw file's path for each in the order of jobs. Throws when a run exits
// non-zero, prints an error or leaves no raw.
std::vector<std::string> run_decks(const Setup& setup, const std::vector<Job>& jobs);

// CPU seconds that the finished ngspice runs of this process used.
double child_cpu_seconds();

std::string format(double value);

}
