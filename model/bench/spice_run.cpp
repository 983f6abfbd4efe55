#include "spice_run.h"

#include <sys/resource.h>
#include <sys/wait.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

namespace bench {

namespace fs = std::filesystem;

namespace {

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string required(const char* name)
{
    const char* value = std::getenv(name);
    if (value == nullptr || *value == '\0')
        throw std::runtime_error(std::string("$") + name + " is not set; run this through signoff");
    return value;
}

std::set<std::string> defined_subcircuits(const std::string& text)
{
    std::set<std::string> names;
    static const std::regex subckt(R"((?:^|\n)\s*\.subckt\s+(\S+))", std::regex::icase);
    for (auto it = std::sregex_iterator(text.begin(), text.end(), subckt); it != std::sregex_iterator(); ++it)
        names.insert(lower((*it)[1]));
    return names;
}

// Lines of the log that void a run, as signoff itself reads them.
std::string first_error(const std::string& log)
{
    static const std::regex bad(R"(^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|)"
                                R"(interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|)"
                                R"(^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit)");
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line))
        if (std::regex_search(line, bad))
            return line;
    return "";
}

} // namespace

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

Setup setup_from_environment()
{
    Setup setup;
    setup.root = fs::current_path().string();
    setup.dir = required("SIGNOFF_DIR");
    setup.header = required("SIGNOFF_HEADER");
    setup.netlist = required("SIGNOFF_NETLIST");
    setup.corner = required("SIGNOFF_CORNER");
    std::string vdd = required("SIGNOFF_VDD");
    char* end = nullptr;
    setup.vdd = std::strtod(vdd.c_str(), &end);
    if (end == vdd.c_str() || *end != '\0' || !(setup.vdd > 0.5 && setup.vdd < 2))
        throw std::runtime_error("$SIGNOFF_VDD is not a supply voltage: " + vdd);
    if (!fs::exists(setup.root + "/benches/model/line.sp"))
        throw std::runtime_error("benches/model/line.sp not found: the bench must start in the project's root");
    return setup;
}

void prepare_folder(const Setup& setup)
{
    std::string pdk = required("PDK_ROOT");
    fs::copy_file(pdk + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit", setup.dir + "/.spiceinit",
                  fs::copy_options::overwrite_existing);

    // KIT CELLS
    const std::vector<std::string> wanted = {"sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_inv_2", "sg13g2_lgcp_1"};
    std::set<std::string> have = defined_subcircuits(read_text(setup.netlist));
    std::string kit = read_text(pdk + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice");
    std::string out = "* kit cells for the model bench, copied from the kit's standard-cell netlist\n";
    for (const std::string& name : wanted) {
        if (have.count(name))
            continue;
        std::regex body("\\.subckt\\s+" + name + "\\s[\\s\\S]*?\\.ends", std::regex::icase);
        std::smatch found;
        if (!std::regex_search(kit, found, body))
            throw std::runtime_error("the kit's standard-cell netlist has no " + name);
        out += found.str() + "\n";
    }
    write_text(setup.dir + "/kit.spice", out);
}

std::vector<std::string> run_decks(const Setup& setup, const std::vector<Job>& jobs)
{
    std::vector<std::string> raws, errors(jobs.size());
    for (const Job& job : jobs) {
        std::string deck = job.deck.empty() ? job.name : job.deck;
        std::string text = read_text(setup.root + "/benches/model/" + deck + ".sp");
        std::map<std::string, std::string> values = job.values;
        values["NAME"] = job.name;
        values["HEADER"] = setup.header;
        values["NETLIST"] = setup.netlist;
        values["KIT"] = setup.dir + "/kit.spice";
        values["ROOT"] = setup.root;
        values["VDD"] = format(setup.vdd);
        values["VSTOP"] = format(0.75 * setup.vdd);
        for (const auto& [key, value] : values) {
            std::string mark = "@" + key + "@";
            for (size_t at = text.find(mark); at != std::string::npos; at = text.find(mark, at + value.size()))
                text.replace(at, mark.size(), value);
        }
        static const std::regex left(R"(@[A-Z0-9]+@)");
        std::smatch missing;
        if (std::regex_search(text, missing, left))
            throw std::runtime_error("benches/model/" + deck + ".sp: no value for " + missing.str());
        write_text(setup.dir + "/" + job.name + ".sp", text);
        std::string raw = setup.dir + "/" + job.name + ".raw";
        fs::remove(raw);
        raws.push_back(raw);
    }

    // Three ngspice processes at once, each on one thread, each taking the next deck when it ends.
    // The decks start longest first, so that no long deck starts last: in the fault check the
    // bench runs at three corners alone on the machine, and its wall time is then the longest
    // chain of decks on one process.
    std::vector<size_t> order(jobs.size());
    for (size_t index = 0; index < jobs.size(); ++index)
        order[index] = index;
    std::stable_sort(order.begin(), order.end(),
                     [&](size_t a, size_t b) { return jobs[a].cpu_min > jobs[b].cpu_min; });
    auto run = [&](size_t index) {
        const std::string& name = jobs[index].name;
        std::string command = "cd '" + setup.dir + "' && PDK=ihp-sg13g2 ngspice -b -r " + name + "_batch.raw " + name +
                              ".sp > " + name + ".log 2>&1";
        int status = std::system(command.c_str());
        std::string log = read_text(setup.dir + "/" + name + ".log");
        std::string bad = first_error(log);
        if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
            errors[index] = "ngspice exited with status " + std::to_string(status) + " on " + name + ".sp";
        else if (!bad.empty())
            errors[index] = name + ".sp: " + bad;
        else if (!fs::exists(raws[index]))
            errors[index] = name + ".sp wrote no " + name + ".raw";
    };
    std::atomic<size_t> next{0};
    auto worker = [&] {
        for (size_t slot = next++; slot < jobs.size(); slot = next++)
            run(order[slot]);
    };
    std::thread second(worker), third(worker);
    worker();
    second.join();
    third.join();
    for (size_t index = 0; index < jobs.size(); ++index)
        if (!errors[index].empty())
            throw std::runtime_error(errors[index] + " (see " + setup.dir + "/" + jobs[index].name + ".log)");
    return raws;
}

double child_cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}
