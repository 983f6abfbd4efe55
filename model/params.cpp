#include "params.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace model {

double Curve::at(double v) const
{
    if (v <= x.front())
        return y.front();
    if (v >= x.back())
        return y.back();
    size_t i = std::upper_bound(x.begin(), x.end(), v) - x.begin();
    double f = (v - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + f * (y[i] - y[i - 1]);
}

double Curve::slope(double v) const
{
    size_t i = std::upper_bound(x.begin(), x.end(), v) - x.begin();
    i = std::clamp<size_t>(i, 1, x.size() - 1);
    return (y[i] - y[i - 1]) / (x[i] - x[i - 1]);
}

namespace {

[[noreturn]] void fail(const std::string& origin, int line, const std::string& key, const std::string& what)
{
    std::ostringstream message;
    message << origin << ":" << line << ": key " << key << ": " << what;
    throw std::runtime_error(message.str());
}

double number(const std::string& text, const std::string& origin, int line, const std::string& key)
{
    const char* start = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(start, &end);
    if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        fail(origin, line, key, "malformed number '" + text + "'");
    return value;
}

Curve curve(const std::vector<double>& values, const std::string& origin, int line, const std::string& key)
{
    if (values.size() % 2 != 0)
        fail(origin, line, key, "needs pairs of vctrl and value");
    Curve result;
    for (size_t i = 0; i < values.size(); i += 2) {
        result.x.push_back(values[i]);
        result.y.push_back(values[i + 1]);
    }
    if (result.x.size() < 5)
        fail(origin, line, key, "needs at least 5 points");
    for (size_t i = 1; i < result.x.size(); ++i)
        if (!(result.x[i] > result.x[i - 1]))
            fail(origin, line, key, "table is not increasing in vctrl");
    if (result.x.front() > 0.35 || result.x.back() < 0.80)
        fail(origin, line, key, "table does not span 0.35 to 0.80 V");
    for (double value : result.y)
        if (!(value > 0))
            fail(origin, line, key, "value is not positive");
    return result;
}

// Line duty tables: "KEY MHZ LEVEL" before the numbers, MHZ 600 or 300, LEVEL vpre or lock.
struct DutyKey {
    int frequency, level;
};

DutyKey duty_key(const std::vector<std::string>& fields, const std::string& origin, int line, const std::string& key)
{
    if (fields.size() < 2)
        fail(origin, line, key, "needs a frequency (600 or 300) and a level (vpre or lock)");
    DutyKey result{-1, -1};
    if (fields[0] == "600")
        result.frequency = duty_600;
    else if (fields[0] == "300")
        result.frequency = duty_300;
    if (fields[1] == "vpre")
        result.level = duty_vpre;
    else if (fields[1] == "lock")
        result.level = duty_lock;
    if (result.frequency < 0 || result.level < 0)
        fail(origin, line, key, "'" + fields[0] + " " + fields[1] + "' is not 600 or 300 followed by vpre or lock");
    return result;
}

// Input duty against output duty or shift, at least 3 points, spanning 45 to 55 % input.
Curve duty_curve(const std::vector<double>& values, bool shift, const std::string& origin, int line, const std::string& key)
{
    if (values.size() % 2 != 0)
        fail(origin, line, key, "needs pairs of input duty and value");
    Curve result;
    for (size_t i = 0; i < values.size(); i += 2) {
        result.x.push_back(values[i]);
        result.y.push_back(values[i + 1]);
    }
    if (result.x.size() < 3)
        fail(origin, line, key, "needs at least 3 points");
    for (size_t i = 1; i < result.x.size(); ++i)
        if (!(result.x[i] > result.x[i - 1]))
            fail(origin, line, key, "table is not increasing in input duty");
    if (result.x.front() > 0.45 || result.x.back() < 0.55)
        fail(origin, line, key, "table does not span 45 to 55 % input duty");
    for (double x : result.x)
        if (!(x > 0 && x < 1))
            fail(origin, line, key, "input duty outside 0 to 1");
    for (double y : result.y) {
        if (shift && !(std::fabs(y) < 1e-9))
            fail(origin, line, key, "shift outside +-1 ns");
        if (!shift && !(y > 0 && y < 1))
            fail(origin, line, key, "duty outside 0 to 1");
    }
    if (shift && !(std::fabs(result.at(0.5)) < 1e-12))
        fail(origin, line, key, "shift is not zero at 50 % input");
    return result;
}

} // namespace

Params parse_params(const std::string& text, const std::string& origin)
{
    const std::set<std::string> scalars = {
        "vdd", "pump_mismatch", "pfd_overlap", "pfd_offset", "cctrl", "vcbias_tau", "min_pulse_ratio",
        "vpre", "preset_tau", "vctrl_min", "vctrl_max", "window_early", "window_late", "vmon_high_set",
        "vmon_high_clear", "vmon_low_set", "vmon_low_clear", "harm_threshold", "harm_tau", "clkmon_timeout",
        "dca_step", "duty_tau1", "duty_tau2", "duty_offset", "input_jitter"};
    const std::set<std::string> pairs = {"noise_stage", "noise_pump", "noise_vcbias", "noise_reference"};
    // Files written before the front end was measured have no front_fall_shift and read as 0.
    const std::set<std::string> optional = {"front_fall_shift"};

    Params p;
    std::map<std::string, double> scalar;
    std::map<std::string, Noise> noise;
    std::array<bool, 8> have_band{};
    bool have_corner = false, have_pump = false;
    const std::vector<std::string> duty_keys = {"line_point", "line_spine_duty", "line_fb_duty", "line_tap_shift", "line_fb_shift"};
    std::set<std::string> have_duty;

    std::istringstream input(text);
    std::string raw;
    int line = 0;
    while (std::getline(input, raw)) {
        ++line;
        raw = raw.substr(0, raw.find('#'));
        std::istringstream words(raw);
        std::string key;
        if (!(words >> key))
            continue;
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);

        if (key == "corner") {
            if (fields.size() != 1)
                fail(origin, line, key, "needs exactly one name");
            if (have_corner)
                fail(origin, line, key, "given twice");
            p.corner = fields[0];
            have_corner = true;
            continue;
        }

        if (std::find(duty_keys.begin(), duty_keys.end(), key) != duty_keys.end()) {
            DutyKey at = duty_key(fields, origin, line, key);
            std::string name = key + " " + fields[0] + " " + fields[1];
            if (!have_duty.insert(name).second)
                fail(origin, line, name, "given twice");
            std::vector<double> values;
            for (size_t i = 2; i < fields.size(); ++i)
                values.push_back(number(fields[i], origin, line, name));
            DutyPoint& point = p.duty[at.frequency][at.level];
            if (key == "line_point") {
                if (values.size() != 2)
                    fail(origin, line, name, "needs a band and a vctrl");
                if (values[0] != std::floor(values[0]) || values[0] < 0 || values[0] > 7)
                    fail(origin, line, name, "band must be 0 to 7");
                if (!(values[1] >= 0.3 && values[1] <= 0.9))
                    fail(origin, line, name, "vctrl outside 0.3 to 0.9 V");
                point.band = int(values[0]);
                point.vctrl = values[1];
            } else {
                bool shift = key == "line_tap_shift" || key == "line_fb_shift";
                Curve curve = duty_curve(values, shift, origin, line, name);
                if (key == "line_spine_duty")
                    point.spine_duty = curve;
                else if (key == "line_fb_duty")
                    point.fb_duty = curve;
                else if (key == "line_tap_shift")
                    point.tap_shift = curve;
                else
                    point.fb_shift = curve;
            }
            continue;
        }

        std::vector<double> values;
        for (const auto& field : fields)
            values.push_back(number(field, origin, line, key));

        if (scalars.count(key) || optional.count(key)) {
            if (values.size() != 1)
                fail(origin, line, key, "needs exactly one value");
            if (scalar.count(key))
                fail(origin, line, key, "given twice");
            scalar[key] = values[0];
        } else if (pairs.count(key)) {
            if (values.size() != 2)
                fail(origin, line, key, "needs two values (white, flicker)");
            if (noise.count(key))
                fail(origin, line, key, "given twice");
            if (values[0] < 0 || values[1] < 0)
                fail(origin, line, key, "negative noise density");
            noise[key] = Noise{values[0], values[1]};
        } else if (key == "band_delay") {
            if (values.empty())
                fail(origin, line, key, "needs a band number");
            double band = values[0];
            if (band != std::floor(band) || band < 0 || band > 7)
                fail(origin, line, key, "band must be 0 to 7");
            int b = int(band);
            if (have_band[b])
                fail(origin, line, key, "band " + std::to_string(b) + " given twice");
            values.erase(values.begin());
            p.band_delay[b] = curve(values, origin, line, key + " " + std::to_string(b));
            have_band[b] = true;
        } else if (key == "pump_current") {
            if (have_pump)
                fail(origin, line, key, "given twice");
            p.pump_current = curve(values, origin, line, key);
            have_pump = true;
        } else {
            fail(origin, line, key, "unknown key");
        }
    }

    // REQUIRED KEYS
    if (!have_corner)
        fail(origin, line, "corner", "missing");
    if (!have_pump)
        fail(origin, line, "pump_current", "missing");
    for (int b = 0; b < 8; ++b)
        if (!have_band[b])
            fail(origin, line, "band_delay", "band " + std::to_string(b) + " missing");
    for (const auto& key : scalars)
        if (!scalar.count(key))
            fail(origin, line, key, "missing");
    for (const auto& key : pairs)
        if (!noise.count(key))
            fail(origin, line, key, "missing");
    for (const auto& key : duty_keys)
        for (const char* mhz : {"600", "300"})
            for (const char* level : {"vpre", "lock"}) {
                std::string name = key + " " + mhz + " " + level;
                if (!have_duty.count(name))
                    fail(origin, line, name, "missing");
            }

    p.vdd = scalar["vdd"];
    p.pump_mismatch = scalar["pump_mismatch"];
    p.pfd_overlap = scalar["pfd_overlap"];
    p.pfd_offset = scalar["pfd_offset"];
    p.cctrl = scalar["cctrl"];
    p.vcbias_tau = scalar["vcbias_tau"];
    p.min_pulse_ratio = scalar["min_pulse_ratio"];
    p.vpre = scalar["vpre"];
    p.preset_tau = scalar["preset_tau"];
    p.vctrl_min = scalar["vctrl_min"];
    p.vctrl_max = scalar["vctrl_max"];
    p.window_early = scalar["window_early"];
    p.window_late = scalar["window_late"];
    p.vmon_high_set = scalar["vmon_high_set"];
    p.vmon_high_clear = scalar["vmon_high_clear"];
    p.vmon_low_set = scalar["vmon_low_set"];
    p.vmon_low_clear = scalar["vmon_low_clear"];
    p.harm_threshold = scalar["harm_threshold"];
    p.harm_tau = scalar["harm_tau"];
    p.clkmon_timeout = scalar["clkmon_timeout"];
    p.dca_step = scalar["dca_step"];
    p.duty_tau1 = scalar["duty_tau1"];
    p.duty_tau2 = scalar["duty_tau2"];
    p.duty_offset = scalar["duty_offset"];
    p.input_jitter = scalar["input_jitter"];
    p.front_fall_shift = scalar.count("front_fall_shift") ? scalar["front_fall_shift"] : 0.0;
    p.noise_stage = noise["noise_stage"];
    p.noise_pump = noise["noise_pump"];
    p.noise_vcbias = noise["noise_vcbias"];
    p.noise_reference = noise["noise_reference"];

    // RANGES
    auto positive = [&](const char* key, double value) {
        if (!(value > 0))
            fail(origin, line, key, "must be positive");
    };
    auto not_negative = [&](const char* key, double value) {
        if (value < 0)
            fail(origin, line, key, "must not be negative");
    };
    positive("vdd", p.vdd);
    positive("cctrl", p.cctrl);
    positive("preset_tau", p.preset_tau);
    positive("min_pulse_ratio", p.min_pulse_ratio);
    positive("window_early", p.window_early);
    positive("window_late", p.window_late);
    positive("harm_tau", p.harm_tau);
    positive("clkmon_timeout", p.clkmon_timeout);
    positive("duty_tau1", p.duty_tau1);
    positive("duty_tau2", p.duty_tau2);
    not_negative("pfd_overlap", p.pfd_overlap);
    not_negative("vcbias_tau", p.vcbias_tau);
    not_negative("dca_step", p.dca_step);
    not_negative("input_jitter", p.input_jitter);
    if (!(p.vctrl_max > p.vctrl_min))
        fail(origin, line, "vctrl_max", "must be above vctrl_min");
    if (!(p.vmon_high_set >= p.vmon_high_clear))
        fail(origin, line, "vmon_high_set", "must not be below vmon_high_clear");
    if (!(p.vmon_low_set <= p.vmon_low_clear))
        fail(origin, line, "vmon_low_set", "must not be above vmon_low_clear");
    if (!(p.vmon_high_clear > p.vmon_low_clear))
        fail(origin, line, "vmon_high_clear", "must be above vmon_low_clear");
    if (!(std::fabs(p.front_fall_shift) < 1e-9))
        fail(origin, line, "front_fall_shift", "must lie within +-1 ns");
    if (!(std::fabs(p.pfd_offset) < 1e-9))
        fail(origin, line, "pfd_offset", "must lie within +-1 ns");
    if (!(p.harm_threshold > 0 && p.harm_threshold < 1))
        fail(origin, line, "harm_threshold", "must lie between 0 and 1");

    p.pulse_ratio_band.fill(p.min_pulse_ratio);
    return p;
}

Params load_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open parameter file");
    std::stringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

} // namespace model
