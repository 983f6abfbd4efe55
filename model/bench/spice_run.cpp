#include "spice_run.h"

#include <fcntl.h>
#include <sys/file.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <condition_variable>
#include <mutex>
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

// FNV-1a, 64 bits: a key for the deck store, stable from run to run.
std::uint64_t fnv1a(const std::string& text, std::uint64_t hash = 1469598103934665603ull)
{
    for (unsigned char c : text) {
        hash ^= c;
        hash *= 1099511628211ull;
    }
    return hash;
}

struct Subcircuit {
    std::string name;                    // in lower case
    std::string text;                    // normalised, from .subckt to .ends
    std::vector<std::string> instances;  // the subcircuit names of its X lines
    size_t source = 0;                   // 0 for the deck
};

struct Spice {
    std::vector<Subcircuit> subcircuits;
    std::vector<std::string> instances;  // X lines outside every subcircuit and .control block
    std::string outside;                 // the other lines outside every subcircuit, normalised
};

// The subcircuit of an X line: the last word before the parameters, which begin at the first
// word that holds '='. Inline comments (';' and ' $') are dropped first.
std::string instance_cell(std::string line)
{
    line = line.substr(0, line.find(';'));
    for (size_t at = line.find('$'); at != std::string::npos; at = line.find('$', at + 1))
        if (at == 0 || std::isspace(static_cast<unsigned char>(line[at - 1]))) {
            line.erase(at);
            break;
        }
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        if (lower(word) != "params:")
            words.push_back(word);
    size_t end = words.size();
    for (size_t index = 1; index < words.size(); ++index)
        if (words[index].find('=') != std::string::npos) {
            end = words[index][0] == '=' ? index - 1 : index;
            break;
        }
    if (end < 2)
        throw std::runtime_error("an X line without a subcircuit: " + line);
    return lower(words[end - 1]);
}

// Comment and blank lines are left out, and the words of every other line rejoined by one
// space. .ends with or without the subcircuit's name is the same end, so a kit cell taken from
// the netlist and from kit.spice (where it ends in a bare .ends) gives the same block.
Spice parse_spice(const std::string& text, size_t source = 0)
{
    Spice spice;
    Subcircuit block;
    bool inside = false, control = false;
    std::string instance;
    auto finish = [&] {
        if (instance.empty())
            return;
        (inside ? block.instances : spice.instances).push_back(instance_cell(instance));
        instance.clear();
    };
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;
        std::istringstream words(line);
        std::string word, joined;
        while (words >> word)
            joined += (joined.empty() ? "" : " ") + word;
        word = lower(joined.substr(0, joined.find(' ')));
        if (word == ".ends")
            joined = ".ends";

        // X lines, continued on + lines
        if (line[first] == '+') {
            if (!instance.empty())
                instance += " " + line.substr(first + 1);
        } else {
            finish();
            if (word == ".control")
                control = true;
            if (std::tolower(static_cast<unsigned char>(line[first])) == 'x' && !control)
                instance = line.substr(first);
            if (word == ".endc")
                control = false;
        }

        if (word == ".subckt") {
            if (inside)
                throw std::runtime_error("subcircuit " + block.name + " holds another .subckt");
            inside = true;
            block = Subcircuit();
            std::istringstream header(joined);
            header >> word >> block.name;
            block.name = lower(block.name);
            block.source = source;
        }
        (inside ? block.text : spice.outside) += joined + "\n";
        if (word == ".ends") {
            inside = false;
            spice.subcircuits.push_back(block);
        }
    }
    finish();
    if (inside)
        throw std::runtime_error("the spice text ends inside subcircuit " + block.name);
    return spice;
}

} // namespace

std::string circuit_text(const std::string& deck, const std::vector<std::string>& sources,
                         const std::set<std::string>& devices)
{
    // DEFINITIONS
    std::map<std::string, std::vector<const Subcircuit*>> defined;
    std::vector<Spice> parsed;
    parsed.reserve(sources.size() + 1);
    parsed.push_back(parse_spice(deck));
    for (size_t index = 0; index < sources.size(); ++index)
        parsed.push_back(parse_spice(sources[index], index + 1));
    for (const Spice& spice : parsed)
        for (const Subcircuit& subcircuit : spice.subcircuits)
            defined[subcircuit.name].push_back(&subcircuit);

    // SEARCH
    // The deck's own subcircuits are followed but left out of the text, which its template
    // already gives to the key.
    std::vector<std::pair<std::string, std::string>> pending;
    for (const Spice& spice : parsed)
        for (const std::string& cell : spice.instances)
            pending.push_back({cell, "the top level"});
    std::set<std::string> reached;
    std::vector<std::string> blocks;
    while (!pending.empty()) {
        auto [cell, parent] = pending.back();
        pending.pop_back();
        if (reached.count(cell))
            continue;
        auto found = defined.find(cell);
        if (found == defined.end()) {
            if (devices.count(cell))
                continue;
            throw std::runtime_error("subcircuit " + cell + ", instantiated in " + parent +
                                     ", is defined in none of the deck's files");
        }
        reached.insert(cell);
        for (const Subcircuit* subcircuit : found->second) {
            if (subcircuit->source != 0)
                blocks.push_back(subcircuit->text);
            for (const std::string& inner : subcircuit->instances)
                pending.push_back({inner, cell});
        }
    }

    // TEXT
    std::sort(blocks.begin(), blocks.end());
    blocks.erase(std::unique(blocks.begin(), blocks.end()), blocks.end());
    std::string text;
    for (const std::string& block : blocks)
        text += block;
    for (size_t index = 1; index < parsed.size(); ++index)
        text += parsed[index].outside;
    return text;
}

std::set<std::string> header_devices(const std::string& header_path)
{
    std::set<std::string> names, seen;
    std::vector<fs::path> files = {fs::path(header_path)};
    while (!files.empty()) {
        fs::path file = files.back();
        files.pop_back();
        if (!seen.insert(file.lexically_normal().string()).second)
            continue;
        std::istringstream lines(read_text(file.string()));
        std::string line;
        while (std::getline(lines, line)) {
            std::istringstream words(line);
            std::string keyword, name, section;
            words >> keyword >> name >> section;
            keyword = lower(keyword);
            if (keyword == ".subckt" && !name.empty()) {
                names.insert(lower(name));
                continue;
            }
            // A .lib line with one word opens a section of the file itself.
            bool include = keyword == ".include" || keyword == ".inc" || (keyword == ".lib" && !section.empty());
            if (!include || name.empty())
                continue;
            if (name.size() > 1 && (name.front() == '"' || name.front() == '\''))
                name = name.substr(1, name.size() - 2);
            fs::path next = fs::path(name).is_absolute() ? fs::path(name) : file.parent_path() / name;
            if (fs::exists(next))
                files.push_back(next);
        }
    }
    return names;
}

std::string deck_key(const std::string& deck_template, const std::map<std::string, std::string>& values,
                     const std::string& header, const std::string& circuit, const std::string& init)
{
    std::uint64_t hash = fnv1a(deck_template);
    for (const auto& [key, value] : values)
        hash = fnv1a(key + "=" + value + "\n", hash);
    hash = fnv1a(header, fnv1a("\nheader\n", hash));
    hash = fnv1a(circuit, fnv1a("\ncircuit\n", hash));
    hash = fnv1a(init, fnv1a("\ninit\n", hash));
    char text[24];
    std::snprintf(text, sizeof text, "%016llx", static_cast<unsigned long long>(hash));
    return text;
}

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

// The deck store's key covers all that a deck's result follows from: its template and values,
// the corner's header, the .spiceinit, and the cells that the deck reaches through the files it
// includes. A change to a cell that a deck does not reach leaves that deck's key as it was.
DeckPool::DeckPool(const Setup& setup, int* reused)
    : setup_(setup), reused_(reused), store_(setup.root + "/build/model_decks")
{
    header_ = read_text(setup.header);
    init_ = read_text(setup.dir + "/.spiceinit");
    devices_ = header_devices(setup.header);
    fs::create_directories(store_);
    for (int k = 0; k < 3; ++k)
        workers_.emplace_back([this] { work(); });
}

DeckPool::~DeckPool()
{
    {
        // Decks not started yet are dropped: the bench leaves early only on an error.
        std::lock_guard<std::mutex> hold(mutex_);
        queued_.clear();
        closing_ = true;
    }
    wake_.notify_all();
    for (std::thread& worker : workers_)
        worker.join();
}

size_t DeckPool::submit(const Job& job)
{
    std::string deck = job.deck.empty() ? job.name : job.deck;
    std::string deck_template = read_text(setup_.root + "/benches/model/" + deck + ".sp");
    std::string text = deck_template;
    std::map<std::string, std::string> values = job.values;
    values["NAME"] = job.name;
    values["VDD"] = format(setup_.vdd);
    values["VSTOP"] = format(0.75 * setup_.vdd);
    std::map<std::string, std::string> key_values = values;
    values["HEADER"] = setup_.header;
    values["NETLIST"] = setup_.netlist;
    values["KIT"] = setup_.dir + "/kit.spice";
    values["ROOT"] = setup_.root;
    for (const auto& [key, value] : values) {
        std::string mark = "@" + key + "@";
        for (size_t at = text.find(mark); at != std::string::npos; at = text.find(mark, at + value.size()))
            text.replace(at, mark.size(), value);
    }
    static const std::regex left(R"(@[A-Z0-9]+@)");
    std::smatch missing;
    if (std::regex_search(text, missing, left))
        throw std::runtime_error("benches/model/" + deck + ".sp: no value for " + missing.str());

    // Files the deck includes, the header aside
    std::vector<std::string> sources;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword, path;
        words >> keyword >> path;
        keyword = lower(keyword);
        if ((keyword != ".include" && keyword != ".inc") || path.empty())
            continue;
        if (path.size() > 1 && (path.front() == '"' || path.front() == '\''))
            path = path.substr(1, path.size() - 2);
        if (path == setup_.header)
            continue;
        if (!included_.count(path))
            included_[path] = read_text(path);
        sources.push_back(included_[path]);
    }
    std::string key;
    try {
        key = deck_key(deck_template, key_values, header_, circuit_text(text, sources, devices_), init_);
    } catch (const std::runtime_error& e) {
        throw std::runtime_error("benches/model/" + deck + ".sp: " + e.what());
    }

    write_text(setup_.dir + "/" + job.name + ".sp", text);
    std::string raw = setup_.dir + "/" + job.name + ".raw";
    fs::remove(raw);

    std::lock_guard<std::mutex> hold(mutex_);
    decks_.push_back({job.name, key, raw, job.cpu_min, job.first, false, ""});
    queued_.push_back(decks_.size() - 1);
    wake_.notify_all();
    return decks_.size() - 1;
}

std::string DeckPool::wait(size_t id)
{
    std::unique_lock<std::mutex> hold(mutex_);
    done_.wait(hold, [&] { return decks_.at(id).finished; });
    const Deck& deck = decks_[id];
    if (!deck.error.empty())
        throw std::runtime_error(deck.error + " (see " + setup_.dir + "/" + deck.name + ".log)");
    return deck.raw;
}

// Three ngspice processes at once, each on one thread, each taking the next deck when it ends.
// A deck marked first starts before every other deck in the queue, because later decks take their
// values from it; the others start longest first, so that no long deck starts last: in the fault
// check the bench runs at three corners alone on the machine, and its wall time is then the
// longest chain of decks on one process.
// A deck whose key is in the store is not run again: its raw and log are copied from there.
// Each key has a lock file, held while its deck runs, so a second bench at the same corner
// (the agree bench beside the model bench) waits for the first and then takes its result.
void DeckPool::work()
{
    for (;;) {
        size_t id = 0;
        {
            std::unique_lock<std::mutex> hold(mutex_);
            wake_.wait(hold, [&] { return closing_ || !queued_.empty(); });
            if (queued_.empty())
                return;
            auto before = [&](size_t a, size_t b) {
                if (decks_[a].first != decks_[b].first)
                    return decks_[a].first;
                return decks_[a].cpu_min > decks_[b].cpu_min;
            };
            auto pick = queued_.begin();
            for (auto at = queued_.begin(); at != queued_.end(); ++at)
                if (before(*at, *pick))
                    pick = at;
            id = *pick;
            queued_.erase(pick);
        }
        std::string name, key, raw;
        {
            std::lock_guard<std::mutex> hold(mutex_);
            name = decks_[id].name;
            key = decks_[id].key;
            raw = decks_[id].raw;
        }
        bool stored = false;
        std::string error = run(name, key, raw, stored);
        {
            std::lock_guard<std::mutex> hold(mutex_);
            decks_[id].error = error;
            decks_[id].finished = true;
            if (stored && reused_ != nullptr)
                ++*reused_;
        }
        done_.notify_all();
    }
}

std::string DeckPool::run(const std::string& name, const std::string& key, const std::string& raw, bool& stored)
{
    auto simulate = [&]() -> std::string {
        std::string command = "cd '" + setup_.dir + "' && PDK=ihp-sg13g2 ngspice -b -r " + name + "_batch.raw " + name +
                              ".sp > " + name + ".log 2>&1";
        int status = std::system(command.c_str());
        std::string log = read_text(setup_.dir + "/" + name + ".log");
        std::string bad = first_error(log);
        if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
            return "ngspice exited with status " + std::to_string(status) + " on " + name + ".sp";
        if (!bad.empty())
            return name + ".sp: " + bad;
        if (!fs::exists(raw))
            return name + ".sp wrote no " + name + ".raw";
        return "";
    };
    const std::string entry = store_ + "/" + key;
    const std::string lock_path = entry + ".lock";
    int lock = ::open(lock_path.c_str(), O_RDWR | O_CREAT, 0644);
    if (lock < 0 || ::flock(lock, LOCK_EX) != 0) {
        if (lock >= 0)
            ::close(lock);
        return "cannot lock " + lock_path;
    }
    std::string error;
    try {
        if (fs::exists(entry + "/done")) {
            fs::copy_file(entry + "/" + name + ".raw", raw, fs::copy_options::overwrite_existing);
            fs::copy_file(entry + "/" + name + ".log", setup_.dir + "/" + name + ".log",
                          fs::copy_options::overwrite_existing);
            write_text(setup_.dir + "/" + name + ".from_store",
                       "result copied from " + entry + ", written by the run in " + read_text(entry + "/done"));
            stored = true;
        } else {
            error = simulate();
            if (error.empty()) {
                fs::remove_all(entry);
                fs::create_directories(entry);
                fs::copy_file(raw, entry + "/" + name + ".raw");
                fs::copy_file(setup_.dir + "/" + name + ".log", entry + "/" + name + ".log");
                write_text(entry + "/done", setup_.dir + "\n");
            }
        }
    } catch (const std::exception& e) {
        error = name + ": deck store: " + e.what();
    }
    ::flock(lock, LOCK_UN);
    ::close(lock);
    return error;
}

double child_cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}
