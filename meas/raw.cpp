#include "meas.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <limits>
#include <sstream>

namespace meas {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool is_space(char c)
{
    return std::isspace(static_cast<unsigned char>(c)) != 0;
}

std::string trim(const std::string& text)
{
    std::size_t first = 0, last = text.size();
    while (first < last && is_space(text[first]))
        ++first;
    while (last > first && is_space(text[last - 1]))
        --last;
    return text.substr(first, last - first);
}

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

std::string quote(const std::string& text)
{
    const std::size_t shown = 60;
    std::string out;
    for (char c : text.substr(0, shown))
        out += std::isprint(static_cast<unsigned char>(c)) ? c : '?';
    return "'" + out + (text.size() > shown ? "...'" : "'");
}

bool parse_double(const std::string& token, double& value)
{
    if (token.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(token.c_str(), &end);
    return end == token.c_str() + token.size() && std::isfinite(value);
}

// Doubles are little-endian in the file whatever the host order.
double decode(const unsigned char* bytes)
{
    std::uint64_t bits = 0;
    for (int b = 7; b >= 0; --b)
        bits = (bits << 8) | bytes[b];
    double value;
    std::memcpy(&value, &bits, sizeof value);
    return value;
}

class Reader {
public:
    Reader(const std::string& path, std::string data) : path_(path), data_(std::move(data)) {}

    std::vector<Plot> plots()
    {
        std::vector<Plot> result;
        std::string title;
        while (skip_blank_lines()) {
            const Plot* previous = result.empty() ? nullptr : &result.back();
            result.push_back(read_plot(result.size() + 1, title, previous));
            title = result.back().title;
        }
        if (result.empty())
            fail(data_.empty() ? "file is empty" : "file holds no plot");
        return result;
    }

private:
    [[noreturn]] void fail(const std::string& what) const
    {
        throw Error(path_ + ": " + what);
    }

    std::string at_line() const
    {
        return "line " + std::to_string(line_);
    }

    // a token sits on the line after the last newline passed
    std::string at_token_line() const
    {
        return "line " + std::to_string(line_ + 1);
    }

    // LINES AND TOKENS
    bool next_line(std::string& line)
    {
        if (pos_ >= data_.size())
            return false;
        std::size_t end = data_.find('\n', pos_);
        unterminated_ = end == std::string::npos;
        if (unterminated_)
            end = data_.size();
        line = data_.substr(pos_, end - pos_);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        pos_ = unterminated_ ? end : end + 1;
        ++line_;
        return true;
    }

    bool skip_blank_lines()
    {
        while (pos_ < data_.size()) {
            std::size_t end = data_.find('\n', pos_);
            if (end == std::string::npos)
                end = data_.size();
            if (!std::all_of(data_.begin() + pos_, data_.begin() + end, is_space))
                return true;
            pos_ = std::min(end + 1, data_.size());
            ++line_;
        }
        return false;
    }

    // Returns false when no whole token is left. A token that runs into the end of the file
    // counts as cut short, because ngspice ends every value with a newline.
    bool next_token(std::string& token)
    {
        while (pos_ < data_.size() && is_space(data_[pos_])) {
            if (data_[pos_] == '\n')
                ++line_;
            ++pos_;
        }
        if (pos_ >= data_.size())
            return false;
        std::size_t start = pos_;
        while (pos_ < data_.size() && !is_space(data_[pos_]))
            ++pos_;
        token = data_.substr(start, pos_ - start);
        return pos_ < data_.size();
    }

    long parse_count(const std::string& value, const std::string& key) const
    {
        if (value.empty())
            fail(at_line() + ": " + key + " has no count");
        long count = -1;
        auto [end, status] = std::from_chars(value.data(), value.data() + value.size(), count);
        if (status != std::errc() || end != value.data() + value.size() || count < 0)
            fail(at_line() + ": " + key + " is not a count: " + quote(value));
        return count;
    }

    // HEADER
    Plot read_plot(std::size_t number, const std::string& previous_title, const Plot* previous)
    {
        Plot plot;
        plot.path = path_;
        plot.title = previous_title;
        std::string where = "header of plot " + std::to_string(number);
        bool have_name = false, have_flags = false, have_variables = false, padded = true;
        bool first_line = true;
        long variables = -1, points = -1;
        bool binary = false;

        for (;;) {
            std::string line;
            if (!next_line(line))
                fail("truncated: " + where + " ends before its Values: or Binary: line");
            std::size_t colon = line.find(':');
            bool header_line = colon != std::string::npos && colon > 0 &&
                               std::isalpha(static_cast<unsigned char>(line[0])) &&
                               std::all_of(line.begin(), line.begin() + colon,
                                           [](char c) { return std::isprint(static_cast<unsigned char>(c)); });
            if (first_line && previous && !header_line)
                fail(at_line() + " follows the data of plot '" + previous->name +
                     "' but is not a header line (more data than its No. Points?): " + quote(line));
            if (unterminated_)
                fail("truncated: " + where + " ends inside " + at_line() + " " + quote(line));
            if (trim(line).empty())
                continue;
            if (!header_line)
                fail(at_line() + " is not a header line: " + quote(line));
            first_line = false;
            std::string key = lower(trim(line.substr(0, colon)));
            std::string value = trim(line.substr(colon + 1));

            if (key == "title") {
                plot.title = value;
            } else if (key == "date" || key == "command" || key == "option" || key == "dimensions") {
                // not needed, the data are flat by point
            } else if (key == "plotname") {
                plot.name = value;
                have_name = true;
                where = "header of plot '" + value + "'";
            } else if (key == "flags") {
                have_flags = true;
                for (const std::string& flag : split(lower(value))) {
                    if (flag == "real")
                        plot.complex = false;
                    else if (flag == "complex")
                        plot.complex = true;
                    else if (flag == "padded")
                        padded = true;
                    else if (flag == "unpadded")
                        padded = false;
                    else
                        fail(at_line() + ": unknown flag " + quote(flag));
                }
            } else if (key == "no. variables") {
                variables = parse_count(value, "No. Variables");
                if (variables == 0)
                    fail(at_line() + ": No. Variables is 0, so the plot has no scale");
            } else if (key == "no. points") {
                points = parse_count(value, "No. Points");
            } else if (key == "variables") {
                if (variables < 0)
                    fail(at_line() + ": Variables: comes before No. Variables");
                read_variables(plot, variables, value, padded);
                have_variables = true;
            } else if (key == "values" || key == "binary") {
                binary = key == "binary";
                break;
            } else {
                fail(at_line() + ": unknown header line " + quote(line));
            }
        }

        if (!have_name)
            fail(where + " has no Plotname line");
        if (!have_flags)
            fail(where + " has no Flags line");
        if (variables < 0)
            fail(where + " has no No. Variables line");
        if (points < 0)
            fail(where + " has no No. Points line");
        if (!have_variables)
            fail(where + " has no Variables section");

        if (binary)
            read_binary(plot, points);
        else
            read_ascii(plot, points);
        return plot;
    }

    void read_variables(Plot& plot, long count, const std::string& rest, bool padded)
    {
        // old writers put the first variable on the Variables: line itself
        std::string pending = rest;
        for (long index = 0; index < count; ++index) {
            std::string line = pending;
            pending.clear();
            if (trim(line).empty()) {
                if (!next_line(line) || unterminated_)
                    fail("truncated: file ends inside the Variables section of plot '" + plot.name + "'");
            }
            std::vector<std::string> words = split(line);
            if (words.size() < 3 || words[0] != std::to_string(index))
                fail(at_line() + ": expected variable " + std::to_string(index) + " of " +
                     std::to_string(count) + " as 'index name type', found " + quote(line));
            for (std::size_t w = 3; w < words.size(); ++w) {
                if (!padded && lower(words[w]).rfind("dims=", 0) == 0)
                    fail(at_line() + ": variable " + quote(words[1]) +
                         " is shorter than the scale in an unpadded plot, which is not supported");
            }
            plot.variables.push_back(words[1]);
        }
    }

    // DATA
    void read_binary(Plot& plot, long points)
    {
        const std::size_t variables = plot.variables.size();
        const std::size_t per_value = plot.complex ? 2 : 1;
        const std::size_t limit = std::numeric_limits<std::size_t>::max() / 16;
        std::size_t count = static_cast<std::size_t>(points);
        if (count != 0 && variables * per_value > limit / count)
            fail("No. Points " + std::to_string(points) + " of plot '" + plot.name + "' is too large");
        std::size_t needed = count * variables * per_value * sizeof(double);
        std::size_t remaining = data_.size() - pos_;
        if (remaining < needed)
            fail("truncated: binary data of plot '" + plot.name + "' need " + std::to_string(needed) +
                 " bytes for " + std::to_string(points) + " points, the file holds " +
                 std::to_string(remaining));

        plot.real.assign(variables, std::vector<double>(count));
        if (plot.complex)
            plot.imag.assign(variables, std::vector<double>(count));
        const auto* bytes = reinterpret_cast<const unsigned char*>(data_.data() + pos_);
        for (std::size_t point = 0; point < count; ++point) {
            for (std::size_t variable = 0; variable < variables; ++variable) {
                double re = decode(bytes);
                bytes += sizeof(double);
                check_finite(plot, re, variable, point);
                plot.real[variable][point] = re;
                if (plot.complex) {
                    double im = decode(bytes);
                    bytes += sizeof(double);
                    check_finite(plot, im, variable, point);
                    plot.imag[variable][point] = im;
                }
            }
        }
        line_ += static_cast<int>(std::count(data_.begin() + pos_, data_.begin() + pos_ + needed, '\n'));
        pos_ += needed;
    }

    void check_finite(const Plot& plot, double value, std::size_t variable, std::size_t point) const
    {
        if (!std::isfinite(value))
            fail("binary value of " + quote(plot.variables[variable]) + " at point " +
                 std::to_string(point) + " of plot '" + plot.name + "' is not a number");
    }

    void read_ascii(Plot& plot, long points)
    {
        const std::size_t variables = plot.variables.size();
        std::size_t count = static_cast<std::size_t>(points);

        // every point needs at least an index and one character per value, each with a separator
        std::size_t remaining = data_.size() - pos_;
        if (count != 0 && remaining / count / 2 < variables + 1)
            fail("truncated: ascii data of plot '" + plot.name + "' are too short for " +
                 std::to_string(points) + " points");

        plot.real.assign(variables, std::vector<double>(count));
        if (plot.complex)
            plot.imag.assign(variables, std::vector<double>(count));
        auto cut = [&](std::size_t point) {
            fail("truncated: ascii data of plot '" + plot.name + "' end inside point " +
                 std::to_string(point) + " of " + std::to_string(points));
        };

        std::string token;
        for (std::size_t point = 0; point < count; ++point) {
            if (!next_token(token))
                cut(point);
            long index = -1;
            auto [end, status] = std::from_chars(token.data(), token.data() + token.size(), index);
            if (status != std::errc() || end != token.data() + token.size() ||
                index != static_cast<long>(point))
                fail(at_token_line() + ": expected point index " + std::to_string(point) + " of plot '" +
                     plot.name + "', found " + quote(token));

            for (std::size_t variable = 0; variable < variables; ++variable) {
                if (!next_token(token))
                    cut(point);
                std::string what = at_token_line() + ": value of " + quote(plot.variables[variable]) +
                                   " at point " + std::to_string(point);
                if (!plot.complex) {
                    if (!parse_double(token, plot.real[variable][point]))
                        fail(what + " is not a number: " + quote(token));
                    continue;
                }
                std::size_t comma = token.find(',');
                if (comma == std::string::npos)
                    fail(what + " is not a complex 're,im' pair: " + quote(token));
                if (!parse_double(token.substr(0, comma), plot.real[variable][point]) ||
                    !parse_double(token.substr(comma + 1), plot.imag[variable][point]))
                    fail(what + " is not a number: " + quote(token));
            }
        }
    }

    const std::string path_;
    const std::string data_;
    std::size_t pos_ = 0;
    int line_ = 0;
    bool unterminated_ = false;
};

std::string plot_origin(const Plot& plot)
{
    return (plot.path.empty() ? std::string("(no file)") : plot.path) + ": plot '" + plot.name + "'";
}

}  // namespace

const std::vector<double>& Plot::scale() const
{
    if (real.empty())
        throw Error(plot_origin(*this) + " has no variables");
    return real[0];
}

const std::vector<double>& Plot::operator[](const std::string& wanted) const
{
    std::string key = lower(wanted);
    for (std::size_t i = 0; i < variables.size() && i < real.size(); ++i) {
        if (lower(variables[i]) == key)
            return real[i];
    }
    throw Error(plot_origin(*this) + " has no variable '" + wanted + "'");
}

std::vector<Plot> read_raw(const std::string& path)
{
    std::error_code code;
    if (std::filesystem::is_directory(path, code))
        throw Error(path + ": is a folder, not a raw file");
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw Error(path + ": cannot open file (" + std::strerror(errno) + ")");
    std::string data((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    if (file.bad())
        throw Error(path + ": cannot read file");
    return Reader(path, std::move(data)).plots();
}

}  // namespace meas
