#pragma once

#include <condition_variable>
#include <map>
#include <mutex>
#include <set>
#include <string>
#include <thread>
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
    // Started before every deck in the queue that is not marked so, because decks submitted later
    // take their values from it.
    bool first = false;
};

// Decks run as they are submitted, three ngspice processes at once, each deck marked first
// before the others and then the longest first. submit fills the template, writes NAME.sp and
// queues it; wait returns the raw file's path once the deck has run or come from the deck store,
// build/model_decks, and throws when a run exits non-zero, prints an error or leaves no raw.
// Every deck run here goes into the store; reused, when given, grows by one for each deck taken
// from it. The pool's end waits for the decks still running and drops those not started.
class DeckPool {
public:
    DeckPool(const Setup& setup, int* reused = nullptr);
    ~DeckPool();
    DeckPool(const DeckPool&) = delete;
    DeckPool& operator=(const DeckPool&) = delete;
    size_t submit(const Job& job);
    std::string wait(size_t id);

private:
    struct Deck {
        std::string name, key, raw;
        double cpu_min;
        bool first, finished;
        std::string error;
    };
    void work();
    std::string run(const std::string& name, const std::string& key, const std::string& raw, bool& stored);

    Setup setup_;
    int* reused_;
    std::string store_, header_, init_;
    std::set<std::string> devices_;
    std::map<std::string, std::string> included_;
    std::vector<Deck> decks_;
    std::vector<size_t> queued_;
    bool closing_ = false;
    std::mutex mutex_;
    std::condition_variable wake_, done_;
    std::vector<std::thread> workers_;
};


// The cells that a deck reaches, as its key sees them. The search starts at the deck's own X
// lines outside .control and goes through the subcircuits of the sources (the netlist,
// kit.spice and the project files that the deck includes). It stops at the devices, which the
// header's libraries define. The result holds the reached subcircuits as blocks, without comment
// and blank lines, sorted and the same block kept once, then every line of the sources outside a
// subcircuit. Throws on a subcircuit that neither the sources, the deck nor the devices define.
std::string circuit_text(const std::string& deck, const std::vector<std::string>& sources,
                         const std::set<std::string>& devices);

// The subcircuits that the header's .lib and .include files define, followed through the
// files they include in turn, in lower case.
std::set<std::string> header_devices(const std::string& header_path);

// The deck store's key: FNV-1a over the deck's template, its values (paths left out), the
// corner's header, the circuit text and the kit's .spiceinit, as 16 hex digits.
std::string deck_key(const std::string& deck_template, const std::map<std::string, std::string>& values,
                     const std::string& header, const std::string& circuit, const std::string& init);

// CPU seconds that the finished ngspice runs of this process used.
double child_cpu_seconds();

std::string format(double value);

}
