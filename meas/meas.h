#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace meas {
struct Error : std::runtime_error { using std::runtime_error::runtime_error; };

struct Plot {
    std::string title, name;                 // Title: and Plotname: lines
    bool complex = false;                    // Flags: complex
    std::vector<std::string> variables;      // variable names as written (v(xdut.fb), time, frequency, ...)
    std::vector<std::vector<double>> real;   // real[variable][point]; variable 0 is the scale
    std::vector<std::vector<double>> imag;   // empty unless complex
    std::string path;                        // file the plot was read from
    const std::vector<double>& scale() const;
    const std::vector<double>& operator[](const std::string& name) const;  // exact name, case-insensitive; throws Error naming the missing variable and the file
};

// Every plot of an ngspice raw file, binary or ascii. A truncated file, a header that cannot be
// parsed, a point count that does not match the data, or a value that is not a number throws
// Error with the file's path and what was wrong.
std::vector<Plot> read_raw(const std::string& path);

enum class Edge { rise, fall, either };

// Times where v crosses level, by linear interpolation between samples, within [from, to].
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge edge, double from = -1e300, double to = 1e300);

// Share of time that v spends above level over the whole periods between the first and last
// rising crossing in [from, to]; throws Error if fewer than two rising crossings.
double duty(const std::vector<double>& t, const std::vector<double>& v, double level,
            double from = -1e300, double to = 1e300);

// For each rising crossing of a in [from, to], the time to the first rising crossing of b at or
// after it (b - a, so positive when b lags). Edges of a with no later b edge are left out.
std::vector<double> delays(const std::vector<double>& t, const std::vector<double>& a,
                           const std::vector<double>& b, double level,
                           double from = -1e300, double to = 1e300);

// For each rising crossing of b in [from, to], b minus the nearest rising crossing of a
// (signed phase error; negative when b leads).
std::vector<double> phase_errors(const std::vector<double>& t, const std::vector<double>& a,
                                 const std::vector<double>& b, double level,
                                 double from = -1e300, double to = 1e300);

// Mean period of v's rising crossings in [from, to]; throws Error if fewer than two.
double period(const std::vector<double>& t, const std::vector<double>& v, double level,
              double from = -1e300, double to = 1e300);

// Largest and smallest of a list; throw Error on an empty list (pick-a-worst helpers).
double worst_max(const std::vector<double>& x);
double worst_min(const std::vector<double>& x);
}
