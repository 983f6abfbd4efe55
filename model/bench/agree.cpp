#include "agree.h"

#include "meas.h"

#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace bench {

namespace {

const double first_input_edge_s = 2e-9;  // rising edge of Vckp in benches/agree.sp
const double pump_wake_periods = 18.8;   // tpump in benches/agree.sp, in reference periods

[[noreturn]] void fail(const std::string& what)
{
    throw std::runtime_error("agree: " + what);
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        fail("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string shell_quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text) {
        if (c == '\'')
            quoted += "'\\''";
        else
            quoted += c;
    }
    return quoted + "'";
}

std::string number(double value)
{
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

// Value of ".param vdd=..." in the corner's header.
double header_vdd(const std::string& header)
{
    std::istringstream lines(read_text(header));
    std::string line;
    while (std::getline(lines, line)) {
        std::string text = lower(line);
        text.erase(std::remove_if(text.begin(), text.end(),
                                  [](unsigned char c) { return std::isspace(c); }),
                   text.end());
        if (text.rfind(".paramvdd=", 0) != 0)
            continue;
        std::string value = text.substr(10);
        char* end = nullptr;
        double vdd = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !(vdd > 0))
            fail("cannot read vdd from '" + line + "' in " + header);
        return vdd;
    }
    fail("no .param vdd line in " + header);
}

// DECK FROM THE TEMPLATE
std::string fill_template(const std::string& root, const std::string& header,
                          const std::string& netlist,
                          const std::vector<std::pair<std::string, std::string>>& params)
{
    const std::string path = root + "/benches/agree.sp";
    std::istringstream lines(read_text(path));
    std::ostringstream deck;
    std::vector<int> found(params.size(), 0);
    std::string line;
    bool title = true;
    while (std::getline(lines, line)) {
        if (title) {
            deck << line << "\n"
                 << ".include " << header << "\n"
                 << ".include " << netlist << "\n";
            title = false;
            continue;
        }

        const std::string local = ".include ../spice/";
        if (line.rfind(local, 0) == 0) {
            deck << ".include " << root << "/spice/" << line.substr(local.size()) << "\n";
            continue;
        }

        bool replaced = false;
        for (std::size_t i = 0; i < params.size(); ++i) {
            if (line.rfind(".param " + params[i].first + "=", 0) == 0) {
                deck << ".param " << params[i].first << "=" << params[i].second << "\n";
                ++found[i];
                replaced = true;
            }
        }
        if (!replaced)
            deck << line << "\n";
    }
    if (title)
        fail(path + " is empty");
    for (std::size_t i = 0; i < params.size(); ++i)
        if (found[i] != 1)
            fail(path + " has " + std::to_string(found[i]) + " lines '.param " +
                 params[i].first + "=', exactly one is needed");
    return deck.str();
}

// CPU TIME FROM THE LOG
double analysis_seconds(const std::string& log_path)
{
    std::istringstream lines(read_text(log_path));
    const std::string key = "Total analysis time (seconds) =";
    std::string line;
    double seconds = -1;
    while (std::getline(lines, line)) {
        std::size_t at = line.find(key);
        if (at == std::string::npos)
            continue;
        std::string value = line.substr(at + key.size());
        char* end = nullptr;
        double parsed = std::strtod(value.c_str(), &end);
        while (end && *end && std::isspace(static_cast<unsigned char>(*end)))
            ++end;
        if (end == value.c_str() || *end != '\0' || !(parsed >= 0))
            fail("cannot read the CPU time from '" + line + "' in " + log_path);
        seconds = parsed;
    }
    if (seconds < 0)
        fail("no '" + key + "' line in " + log_path);
    return seconds;
}

// First line of the log that tells of a failure, or an empty string.
std::string failure_line(const std::string& log_path)
{
    std::ifstream in(log_path);
    std::string line;
    while (std::getline(in, line)) {
        std::string text = lower(line);
        if (text.rfind("error", 0) == 0 || text.find("aborted") != std::string::npos ||
            text.find("timestep too small") != std::string::npos)
            return line;
    }
    return "";
}

}

LoopRun transistor_step(const std::string& root_path, const std::string& workdir_path,
                        const std::string& header_path, const std::string& netlist_path,
                        double fref_hz, int band, double vctrl_start, int cycles)
{
    // ngspice runs in the work folder, so every path it reads is made absolute.
    const std::string root = fs::absolute(root_path).lexically_normal().string();
    const std::string workdir = fs::absolute(workdir_path).lexically_normal().string();
    const std::string header = fs::absolute(header_path).lexically_normal().string();
    const std::string netlist = fs::absolute(netlist_path).lexically_normal().string();

    if (!(fref_hz > 0) || band < 0 || band > 7 || cycles < 1 || !std::isfinite(vctrl_start))
        fail("bad arguments: fref " + number(fref_hz) + " Hz, band " + std::to_string(band) +
             ", vctrl_start " + number(vctrl_start) + " V, cycles " + std::to_string(cycles));
    const double vdd = header_vdd(header);
    const double tref = 1.0 / fref_hz;
    const double tpump = first_input_edge_s + pump_wake_periods * tref;

    // WORK FOLDER
    std::error_code status;
    fs::create_directories(workdir, status);
    if (status)
        fail("cannot create " + workdir + ": " + status.message());
    const std::string deck_path = workdir + "/agree.sp";
    const std::string raw_path = workdir + "/agree.raw";
    const std::string log_path = workdir + "/agree.log";
    fs::remove(raw_path, status);
    fs::remove(log_path, status);

    const std::string deck = fill_template(
        root, header, netlist,
        {{"fref_hz", number(fref_hz)},
         {"band", std::to_string(band)},
         {"vctrl_start", number(vctrl_start)},
         {"cycles", std::to_string(cycles)},
         {"tpump", number(tpump)}});
    {
        std::ofstream out(deck_path);
        out << deck;
        if (!out)
            fail("cannot write " + deck_path);
    }

    // KIT INIT
    // The kit's .spiceinit loads the PSP models but leaves ngspice on several threads.
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root)
        fail("PDK_ROOT is not set");
    const std::string init = std::string(pdk_root) + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit";
    {
        std::string text = read_text(init);
        std::ofstream out(workdir + "/.spiceinit");
        out << text << "\nset num_threads=1\n";
        if (!out)
            fail("cannot write " + workdir + "/.spiceinit");
    }

    // RUN
    const std::string command = "cd " + shell_quote(workdir) +
                                " && PDK=ihp-sg13g2 OMP_NUM_THREADS=1"
                                " ngspice -b -r agree.raw agree.sp > agree.log 2>&1";
    int code = std::system(command.c_str());
    if (code == -1 || !WIFEXITED(code))
        fail("ngspice did not run to its end (log " + log_path + ")");
    // ngspice can report a failed analysis and still exit 0, so its log is read as well.
    const std::string failure = failure_line(log_path);
    if (WEXITSTATUS(code) != 0)
        fail("ngspice exited with " + std::to_string(WEXITSTATUS(code)) +
             (failure.empty() ? "" : ", '" + failure + "'") + " (log " + log_path + ")");
    if (!failure.empty())
        fail("ngspice reported '" + failure + "' (log " + log_path + ")");
    if (!fs::exists(raw_path))
        fail("ngspice wrote no " + raw_path);

    LoopRun run;
    run.cpu_s = analysis_seconds(log_path);

    // EDGES
    try {
        std::vector<meas::Plot> plots = meas::read_raw(raw_path);
        if (plots.size() != 1)
            fail(raw_path + " holds " + std::to_string(plots.size()) + " plots, one is expected");
        const meas::Plot& plot = plots[0];
        const std::vector<double>& t = plot.scale();
        const std::vector<double>& ref = plot["v(xdut.ref)"];
        const std::vector<double>& fb = plot["v(xdut.fb)"];
        const std::vector<double>& vctrl = plot["v(xdut.vctrl)"];
        if (t.empty())
            fail(raw_path + " has no points");
        const double level = vdd / 2;

        // The detector wakes on the first ref edge after pump_en, and the cycles count from the
        // first fb edge after that.
        std::vector<double> ref_rises = meas::crossings(t, ref, level, meas::Edge::rise);
        auto wake = std::upper_bound(ref_rises.begin(), ref_rises.end(), tpump);
        if (wake == ref_rises.end())
            fail("no ref edge after pump_en at " + number(tpump) + " s in " + raw_path);
        const double from = *wake;
        const double to = ref_rises.back();
        std::vector<double> fb_rises = meas::crossings(t, fb, level, meas::Edge::rise, from, to);
        std::vector<double> errors = meas::phase_errors(t, ref, fb, level, from, to);
        if (errors.size() != fb_rises.size())
            fail("phase_errors gave " + std::to_string(errors.size()) + " values for " +
                 std::to_string(fb_rises.size()) + " fb edges");
        if (fb_rises.size() < static_cast<std::size_t>(cycles))
            fail(std::to_string(fb_rises.size()) + " fb edges between " + number(from) + " and " +
                 number(to) + " s, " + std::to_string(cycles) + " cycles were asked");

        // Each cycle must have exactly one fb edge, paired with the ref edge after the last one.
        const long wake_index = wake - ref_rises.begin();
        long previous = wake_index - 1;
        for (int n = 0; n < cycles; ++n) {
            double nearest = fb_rises[n] - errors[n];
            auto match = std::lower_bound(ref_rises.begin(), ref_rises.end(), nearest - tref / 4);
            if (match == ref_rises.end() || std::abs(*match - nearest) > tref / 4)
                fail("fb edge at " + number(fb_rises[n]) + " s has no ref edge near it");
            long index = match - ref_rises.begin();
            bool next = n == 0 ? index == wake_index || index == wake_index + 1
                               : index == previous + 1;
            if (!next)
                fail("cycle " + std::to_string(n) + ": fb edge at " + number(fb_rises[n]) +
                     " s pairs with ref edge " + std::to_string(index) + " after " +
                     std::to_string(previous) + ", so an fb edge is " +
                     (index > previous + 1 ? "missing" : "doubled"));
            previous = index;
        }

        run.error_s.assign(errors.begin(), errors.begin() + cycles);
        run.vctrl_end = vctrl.back();
    } catch (const meas::Error& error) {
        fail(error.what());
    }
    return run;
}

}
