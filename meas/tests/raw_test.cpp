#include "check.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

// WRITER
// Lays a file out the way ngspice 45 writes it, so that each test can break one thing.
struct Table {
    std::string name;
    bool complex = false;
    std::vector<std::string> variables, types;
    std::vector<std::vector<double>> real, imag;
};

std::string text_value(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.15e", value);
    return buffer;
}

double reparse(double value)
{
    return std::strtod(text_value(value).c_str(), nullptr);
}

std::string render(const std::vector<Table>& tables, bool binary)
{
    std::string out;
    for (const Table& table : tables) {
        std::size_t points = table.real[0].size();
        out += "Title: test raw file\n";
        out += "Date: Thu Jan  1 00:00:00  1970\n";
        out += "Command: ngspice-45\n";
        out += "Plotname: " + table.name + "\n";
        out += std::string("Flags: ") + (table.complex ? "complex" : "real") + "\n";
        out += "No. Variables: " + std::to_string(table.variables.size()) + "\n";
        out += "No. Points: " + std::to_string(points) + "       \n";
        out += "Variables:\n";
        for (std::size_t i = 0; i < table.variables.size(); ++i) {
            out += "\t" + std::to_string(i) + "\t" + table.variables[i] + "\t" + table.types[i];
            out += table.types[i] == "frequency" ? "\tgrid=3\n" : "\n";
        }

        out += binary ? "Binary:\n" : "Values:\n";
        for (std::size_t point = 0; point < points; ++point) {
            if (!binary)
                out += " " + std::to_string(point);
            for (std::size_t i = 0; i < table.variables.size(); ++i) {
                double re = table.real[i][point];
                double im = table.complex ? table.imag[i][point] : 0;
                if (binary) {
                    out.append(reinterpret_cast<const char*>(&re), sizeof re);
                    if (table.complex)
                        out.append(reinterpret_cast<const char*>(&im), sizeof im);
                } else {
                    out += "\t" + text_value(re);
                    out += table.complex ? "," + text_value(im) + "\n" : "\n";
                }
            }
            if (!binary)
                out += "\n";
        }
    }
    return out;
}

Table transient()
{
    Table table;
    table.name = "Transient Analysis";
    table.variables = {"time", "v(xdut.fb)", "i(v1)"};
    table.types = {"time", "voltage", "current"};
    table.real.resize(3);
    for (int point = 0; point < 6; ++point) {
        table.real[0].push_back(point * 1e-10 / 3);
        table.real[1].push_back(1.2 * std::sin(point * 0.7) / 7);
        table.real[2].push_back(-2.5e-6 * std::exp(-point / 3.0));
    }
    return table;
}

Table ac()
{
    Table table;
    table.name = "AC Analysis";
    table.complex = true;
    table.variables = {"frequency", "v(out)"};
    table.types = {"frequency", "voltage"};
    table.real.resize(2);
    table.imag.resize(2);
    for (int point = 0; point < 4; ++point) {
        double frequency = 1e6 * std::pow(10.0, point / 3.0);
        double ratio = frequency / 1.59e8;
        table.real[0].push_back(frequency);
        table.imag[0].push_back(0);
        table.real[1].push_back(1 / (1 + ratio * ratio));
        table.imag[1].push_back(-ratio / (1 + ratio * ratio));
    }
    return table;
}

std::string write(const Context& context, const std::string& name, const std::string& text)
{
    std::string path = context.scratch + "/" + name;
    std::ofstream file(path, std::ios::binary);
    file << text;
    if (!file)
        throw Failure("cannot write " + path);
    return path;
}

std::string replace(std::string text, const std::string& old_text, const std::string& new_text)
{
    std::size_t at = text.find(old_text);
    if (at == std::string::npos)
        throw Failure("test setup: '" + old_text + "' not in the file");
    return text.replace(at, old_text.size(), new_text);
}

// READ BACK
// Binary files must come back bit for bit and ascii files as the decimal text that was written.
void compare(const meas::Plot& plot, const Table& table, bool binary)
{
    expect(plot.name == table.name, "plot name '" + plot.name + "'");
    expect(plot.title == "test raw file", "title '" + plot.title + "'");
    expect(plot.complex == table.complex, "complex flag of " + table.name);
    expect(plot.variables == table.variables, "variable names of " + table.name);
    expect(plot.real.size() == table.real.size(), "variable count of " + table.name);
    expect(plot.imag.size() == (table.complex ? table.real.size() : 0), "imag size of " + table.name);
    for (std::size_t i = 0; i < table.real.size(); ++i) {
        expect(plot.real[i].size() == table.real[i].size(), "point count of " + table.variables[i]);
        for (std::size_t point = 0; point < table.real[i].size(); ++point) {
            double re = table.real[i][point];
            expect(plot.real[i][point] == (binary ? re : reparse(re)),
                   "real value of " + table.variables[i] + " at point " + std::to_string(point));
            if (table.complex) {
                double im = table.imag[i][point];
                expect(plot.imag[i][point] == (binary ? im : reparse(im)),
                       "imag value of " + table.variables[i] + " at point " + std::to_string(point));
            }
        }
    }
}

void round_trip_test(const Context& context, bool binary)
{
    std::vector<Table> tables{transient(), ac()};
    std::string path = write(context, binary ? "both_binary.raw" : "both_ascii.raw", render(tables, binary));
    std::vector<meas::Plot> plots = meas::read_raw(path);
    expect(plots.size() == 2, "plot count " + std::to_string(plots.size()));
    compare(plots[0], tables[0], binary);
    compare(plots[1], tables[1], binary);

    expect(&plots[0]["V(XDUT.FB)"] == &plots[0].real[1], "lookup ignores case");
    expect(&plots[0].scale() == &plots[0].real[0], "scale is variable 0");
    expect_error([&] { plots[0]["v(nowhere)"]; }, {path, "v(nowhere)", "Transient Analysis"});
}

// BROKEN FILES
void broken_test(const Context& context, const std::string& name, const std::string& text,
                 const std::vector<std::string>& words)
{
    std::string path = write(context, name, text);
    std::vector<std::string> wanted = words;
    wanted.push_back(path);
    expect_error([&] { meas::read_raw(path); }, wanted);
}

std::string both(bool binary)
{
    return render({transient(), ac()}, binary);
}

void truncated_data_test(const Context& context, bool binary)
{
    std::string text = both(binary);
    std::size_t cut = binary ? 5 : 30;
    broken_test(context, binary ? "cut_data.raw" : "cut_data_ascii.raw",
                text.substr(0, text.size() - cut), {"truncated", "AC Analysis"});
}

void truncated_header_test(const Context& context, bool binary)
{
    std::string text = both(binary);
    std::size_t second = text.find("Title:", 1);
    std::size_t cut = text.find("No. Poi", second) + 7;
    broken_test(context, binary ? "cut_header.raw" : "cut_header_ascii.raw", text.substr(0, cut),
                {"truncated", "AC Analysis"});
    broken_test(context, binary ? "cut_variables.raw" : "cut_variables_ascii.raw",
                text.substr(0, text.find("\t1\tv(out)", second) + 5), {"truncated", "AC Analysis"});
}

void extra_point_test(const Context& context, bool binary)
{
    std::string text = render({transient()}, binary);
    broken_test(context, binary ? "extra_point.raw" : "extra_point_ascii.raw",
                replace(text, "No. Points: 6", "No. Points: 5"), {"Transient Analysis", "No. Points"});
}

void binary_nan_test(const Context& context)
{
    Table table = transient();
    table.real[1][3] = std::nan("");
    broken_test(context, "nan.raw", render({table}, true), {"not a number", "v(xdut.fb)", "point 3"});
}

void real_rc_test(const Context& context)
{
    if (std::system("command -v ngspice > /dev/null 2>&1") != 0)
        throw Failure("ngspice is not on PATH");
    std::string deck = context.cases + "/rc_step.cir";
    std::string raw = context.scratch + "/rc_step.raw";
    std::string log = context.scratch + "/rc_step.log";
    std::string command = "OMP_NUM_THREADS=1 ngspice -b -r '" + raw + "' '" + deck + "' > '" + log + "' 2>&1";
    if (std::system(command.c_str()) != 0)
        throw Failure("ngspice failed, see " + log);

    std::vector<meas::Plot> plots = meas::read_raw(raw);
    expect(plots.size() == 1 && plots[0].name == "Transient Analysis", "one transient plot");
    const meas::Plot& plot = plots[0];
    const std::vector<double>& t = plot.scale();
    const std::vector<double>& out = plot["v(out)"];
    expect(t.size() > 100, "point count " + std::to_string(t.size()));

    // R1 = 1k and C1 = 1n in the deck
    const double rc = 1e-6;
    for (std::size_t i = 0; i < t.size(); ++i)
        expect_near(out[i], 1 - std::exp(-t[i] / rc), 0.01, "v(out) at " + std::to_string(t[i]));
    std::vector<double> half = meas::crossings(t, out, 0.5, meas::Edge::rise);
    expect(half.size() == 1, "one 50 % crossing, got " + std::to_string(half.size()));
    expect_near(half[0], rc * std::log(2.0), 0.01 * rc * std::log(2.0), "50 % crossing");
}

}  // namespace

std::vector<Test> raw_tests()
{
    std::string transient_ascii = render({transient()}, false);
    std::string transient_binary = render({transient()}, true);

    return {
        {"raw binary, real and complex plots read back", [](const Context& c) { round_trip_test(c, true); }},
        {"raw ascii, real and complex plots read back", [](const Context& c) { round_trip_test(c, false); }},
        {"raw binary truncated in the data", [](const Context& c) { truncated_data_test(c, true); }},
        {"raw ascii truncated in the data", [](const Context& c) { truncated_data_test(c, false); }},
        {"raw binary truncated in the header", [](const Context& c) { truncated_header_test(c, true); }},
        {"raw ascii truncated in the header", [](const Context& c) { truncated_header_test(c, false); }},
        {"raw binary with more points than No. Points", [](const Context& c) { extra_point_test(c, true); }},
        {"raw ascii with more points than No. Points", [](const Context& c) { extra_point_test(c, false); }},
        {"raw count that is not a number", [=](const Context& c) {
             broken_test(c, "bad_count.raw", replace(transient_binary, "No. Points: 6", "No. Points: six"),
                         {"No. Points", "not a count", "six"});
         }},
        {"raw count missing", [=](const Context& c) {
             broken_test(c, "no_count.raw", replace(transient_ascii, "No. Variables: 3", "No. Variables:"),
                         {"No. Variables", "no count"});
         }},
        {"raw header line missing", [=](const Context& c) {
             broken_test(c, "no_points.raw", replace(transient_ascii, "No. Points: 6       \n", ""),
                         {"no No. Points line"});
         }},
        {"raw unknown section", [=](const Context& c) {
             broken_test(c, "unknown.raw", replace(transient_ascii, "Variables:\n", "Frobnicate: 1\nVariables:\n"),
                         {"unknown header line", "Frobnicate"});
         }},
        {"raw ascii value that is not a number", [=](const Context& c) {
             std::string bad = text_value(transient().real[2][4]);
             broken_test(c, "bad_value.raw", replace(transient_ascii, bad, bad.substr(0, 10) + "q"),
                         {"not a number", "i(v1)", "point 4"});
         }},
        {"raw binary value that is not a number", [](const Context& c) { binary_nan_test(c); }},
        {"raw missing file", [](const Context& c) {
             std::string path = c.scratch + "/no_such.raw";
             expect_error([&] { meas::read_raw(path); }, {path, "cannot open"});
         }},
        {"raw empty file", [](const Context& c) { broken_test(c, "empty.raw", "", {"empty"}); }},
        {"ngspice RC step against 1 - exp(-t/RC)", [](const Context& c) { real_rc_test(c); }},
    };
}
