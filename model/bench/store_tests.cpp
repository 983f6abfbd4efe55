// Tests of the deck store's key (spice_run.h): what must give the same key and what must not.
#include "spice_run.h"

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace {

int failures = 0;

void check(const std::string& name, const std::function<bool()>& test)
{
    bool ok = false;
    try {
        ok = test();
    } catch (const std::exception& e) {
        std::cout << name << ": threw " << e.what() << "\n";
    }
    std::cout << (ok ? "PASS " : "FAIL ") << name << "\n";
    if (!ok)
        ++failures;
}

const std::set<std::string> devices = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cparasitic"};

const std::string inv = ".subckt inv a y vdd vss\nXN y a vss vss sg13_lv_nmos w=0.5u l=0.13u\n.ends inv\n";
const std::string buf = ".subckt buf a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss inv\n.ends buf\n";
const std::string pump = ".subckt pump up dn out vdd vss\nXP out up vdd vdd sg13_lv_pmos w=2u l=0.5u\n"
                         "XN out dn vss vss sg13_lv_nmos w=1u l=0.5u\n.ends pump\n";
const std::string chain = ".subckt chain a y vdd vss\nX1 a y vdd vss buf\nXW y vss cparasitic c=2f\n.ends\n";

const std::string buf_deck = ".include cells.spice\nXb a y vdd 0 buf\n";
const std::string inv_deck = ".include cells.spice\nXi a y vdd 0 inv\n";

std::string circuit(const std::string& deck, const std::vector<std::string>& sources)
{
    return bench::circuit_text(deck, sources, devices);
}

std::string key(const std::string& circuit, const std::map<std::string, std::string>& values = {{"PERIOD", "1.66667e-09"}},
                const std::string& header = "* tt\n.temp 27\n")
{
    return bench::deck_key("tran @PERIOD@\n", values, header, circuit, "osdi psp103.osdi\n");
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    text.replace(text.find(from), from.size(), to);
    return text;
}

} // namespace

int main()
{
    // NORMALISATION
    check("same cells in another order with other comments give the same circuit", [] {
        return circuit(buf_deck, {"* bench model\n" + inv + buf, ""}) ==
               circuit(buf_deck, {"* bench agree\n\n" + buf, "* kit cells\n" + inv});
    });
    check(".ends with the cell's name and a bare .ends, and other spacing, are the same", [] {
        std::string named = replaced(inv, "XN y a", "XN  y\ta");
        return circuit(inv_deck, {named}) == circuit(inv_deck, {inv.substr(0, inv.rfind(" inv")) + "\n"});
    });
    check("a cell in the netlist and in kit.spice counts once", [] {
        return circuit(buf_deck, {inv + buf, inv}) == circuit(buf_deck, {inv + buf, ""});
    });
    check("a line outside every subcircuit is kept", [] {
        return circuit(inv_deck, {inv + ".param k=1\n"}) != circuit(inv_deck, {inv + ".param k=2\n"});
    });
    check("a netlist that ends inside a subcircuit is refused", [] {
        try {
            circuit(inv_deck, {".subckt open a\nR1 a 0 1k\n"});
        } catch (const std::runtime_error&) {
            return true;
        }
        return false;
    });

    // KEY
    check("another device size gives another key", [] {
        std::string wider = replaced(inv, "w=0.5u", "w=0.6u");
        return key(circuit(buf_deck, {inv + buf})) != key(circuit(buf_deck, {wider + buf}));
    });
    check("another value gives another key", [] {
        std::string c = circuit(inv_deck, {inv});
        return key(c) != key(c, {{"PERIOD", "3.33333e-09"}});
    });
    check("another corner header gives another key", [] {
        std::string c = circuit(inv_deck, {inv});
        return key(c) != key(c, {{"PERIOD", "1.66667e-09"}}, "* ff_cold\n.temp -40\n");
    });
    check("the key is 16 hex digits and the same on every call", [] {
        std::string c = circuit(inv_deck, {inv});
        std::string k = key(c);
        return k.size() == 16 && k.find_first_not_of("0123456789abcdef") == std::string::npos && k == key(c);
    });

    // REACH
    check("a change to a cell that the deck does not reach keeps the key", [] {
        std::string stronger = replaced(pump, "w=2u", "w=4u");
        return key(circuit(buf_deck, {inv + buf + pump})) == key(circuit(buf_deck, {inv + buf + stronger}));
    });
    check("a cell defined beside the reached ones but not instantiated keeps the key", [] {
        std::string top = ".subckt top up dn out vdd vss\nXp up dn out vdd vss pump\n.ends\n";
        return key(circuit(buf_deck, {inv + buf, top, pump})) ==
               key(circuit(buf_deck, {inv + buf, top, replaced(pump, "w=1u", "w=3u")}));
    });
    check("a change two levels below the deck's instance gives another key", [] {
        std::string deck = ".include cells.spice\n.include chain.spice\nXc a y vdd 0 chain\n";
        std::string wider = replaced(inv, "w=0.5u", "w=0.6u");
        return key(circuit(deck, {buf, chain, inv})) != key(circuit(deck, {buf, chain, wider}));
    });
    check("a top-level .param of an included project file is kept", [] {
        std::string deck = ".include cells.spice\n.include chain.spice\nXc a y vdd 0 chain\n";
        return circuit(deck, {inv + buf, chain + ".param kc=1\n"}) != circuit(deck, {inv + buf, chain + ".param kc=2\n"});
    });
    check("an instance continued on + lines and with an inline comment reaches its cell", [] {
        std::string deck = ".include cells.spice\nXb a y\n* the output\n+ vdd 0\n+ buf   ; load buffer\n";
        std::string wider = replaced(inv, "w=0.5u", "w=0.6u");
        return circuit(deck, {inv + buf}) != circuit(deck, {wider + buf}) &&
               circuit(deck, {inv + buf}) == circuit(buf_deck, {inv + buf});
    });
    check("parameters with spaces around '=' do not hide the cell", [] {
        std::string deck = ".include cells.spice\nXb a y vdd 0 buf m = 2\n";
        return circuit(deck, {inv + buf}) == circuit(buf_deck, {inv + buf});
    });
    check("X lines in a .control block are no instances", [] {
        std::string deck = buf_deck + ".control\nxlimit a b\n.endc\n";
        return circuit(deck, {inv + buf}) == circuit(buf_deck, {inv + buf});
    });
    check("a subcircuit defined nowhere is refused with its name", [] {
        try {
            circuit(buf_deck, {buf});
        } catch (const std::runtime_error& e) {
            return std::string(e.what()).find("subcircuit inv,") != std::string::npos;
        }
        return false;
    });
    check("the header's libraries give the devices", [] {
        namespace fs = std::filesystem;
        fs::path folder = fs::temp_directory_path() / ("store_tests_" + std::to_string(::getpid()));
        fs::create_directories(folder / "models");
        std::ofstream(folder / "models/corner.lib") << ".lib mos_tt\n.include mos.lib\n.endl mos_tt\n";
        std::ofstream(folder / "models/mos.lib") << ".subckt sg13_lv_nmos d g s b\n.ends\n";
        std::ofstream(folder / "header.spice") << "* tt\n.lib " + (folder / "models/corner.lib").string() + " mos_tt\n";
        std::set<std::string> found = bench::header_devices((folder / "header.spice").string());
        fs::remove_all(folder);
        return found == std::set<std::string>{"sg13_lv_nmos"};
    });

    std::cout << (failures == 0 ? "store tests: all passed\n" : "store tests: failures\n");
    return failures == 0 ? EXIT_SUCCESS : EXIT_FAILURE;
}
