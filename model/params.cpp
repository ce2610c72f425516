// Model parameter file
#include "params.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace jerphi {

namespace {

bool parse_number(const std::string& word, double& value) {
    if (word.empty()) return false;
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return errno == 0 && end == begin + word.size() && std::isfinite(value);
}

bool parse_list(const std::string& text, std::vector<double>& values) {
    std::istringstream stream(text);
    std::string word;
    values.clear();
    while (stream >> word) {
        double value = 0;
        if (!parse_number(word, value)) return false;
        values.push_back(value);
    }
    return !values.empty();
}

std::string trim(const std::string& text) {
    const char* space = " \t\r";
    size_t first = text.find_first_not_of(space);
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

std::string code_name(const char* prefix, int code) {
    char name[40];
    std::snprintf(name, sizeof name, "%s_c%02d_ps", prefix, code);
    return name;
}

}  // namespace

double ModelParams::decision_noise_mv() const {
    return std::sqrt(slicer_noise_mv * slicer_noise_mv + ctle_noise_mv * ctle_noise_mv);
}

bool read_text(const std::string& path, std::string& text) {
    std::ifstream file(path, std::ios::binary);
    if (!file) return false;
    std::ostringstream buffer;
    buffer << file.rdbuf();
    text = buffer.str();
    return true;
}

bool parse_params(const std::string& text, ModelParams& params, std::string& error) {
    // Collect name = value lines
    std::map<std::string, std::string> values;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        size_t hash = line.find('#');
        if (hash != std::string::npos) line = line.substr(0, hash);
        line = trim(line);
        if (line.empty()) continue;
        size_t equals = line.find('=');
        if (equals == std::string::npos) {
            error = "line " + std::to_string(number) + " is not 'name = value'";
            return false;
        }
        std::string name = trim(line.substr(0, equals));
        std::string value = trim(line.substr(equals + 1));
        if (name.empty() || value.empty()) {
            error = "line " + std::to_string(number) + " has an empty name or value";
            return false;
        }
        if (values.count(name)) {
            error = "parameter " + name + " is given twice";
            return false;
        }
        values[name] = value;
    }

    // Check the names
    std::set<std::string> known = {
        "corner", "ctle_dc_gain", "ctle_zero_hz", "ctle_pole_hz", "ctle_fit_error_db",
        "ctle_fit_error_deg", "ctle_noise_mv", "pad_r_diff_ohm", "pad_c_side_ff",
        "slicer_offset_mv", "slicer_noise_mv", "slicer_aperture_ps", "slicer_integration_ps",
        "deser_latency_cycles", "retime_latency_cycles", "half_phase_ckd_ps", "half_phase_cke_ps"};
    for (int code = 0; code < kCodes; ++code) {
        known.insert(code_name("delay", code));
        known.insert(code_name("edge_delay", code));
    }
    for (const auto& entry : values) {
        if (!known.count(entry.first)) {
            error = "unknown parameter " + entry.first;
            return false;
        }
    }

    ModelParams result;
    auto number_of = [&](const std::string& name, double& value) {
        auto found = values.find(name);
        if (found == values.end()) {
            error = "missing parameter " + name;
            return false;
        }
        if (!parse_number(found->second, value)) {
            error = "parameter " + name + " is not a number: " + found->second;
            return false;
        }
        return true;
    };
    auto list_of = [&](const std::string& name, std::vector<double>& list) {
        auto found = values.find(name);
        if (found == values.end()) {
            error = "missing parameter " + name;
            return false;
        }
        if (!parse_list(found->second, list)) {
            error = "parameter " + name + " is not a list of numbers: " + found->second;
            return false;
        }
        return true;
    };

    // Read every value
    if (values.count("corner")) result.corner = values["corner"];
    double deser = 0, retime = 0;
    if (!number_of("ctle_dc_gain", result.ctle_dc_gain) ||
        !list_of("ctle_zero_hz", result.ctle_zero_hz) ||
        !list_of("ctle_pole_hz", result.ctle_pole_hz) ||
        !number_of("ctle_noise_mv", result.ctle_noise_mv) ||
        !number_of("pad_r_diff_ohm", result.pad_r_diff_ohm) ||
        !number_of("pad_c_side_ff", result.pad_c_side_ff) ||
        !number_of("slicer_offset_mv", result.slicer_offset_mv) ||
        !number_of("slicer_noise_mv", result.slicer_noise_mv) ||
        !number_of("slicer_aperture_ps", result.slicer_aperture_ps) ||
        !number_of("deser_latency_cycles", deser) ||
        !number_of("retime_latency_cycles", retime) ||
        !number_of("half_phase_ckd_ps", result.half_phase_ckd_ps) ||
        !number_of("half_phase_cke_ps", result.half_phase_cke_ps))
        return false;
    for (int code = 0; code < kCodes; ++code) {
        if (!number_of(code_name("delay", code), result.delay_ps[code]) ||
            !number_of(code_name("edge_delay", code), result.edge_delay_ps[code]))
            return false;
    }

    // Check the ranges
    if (!(result.ctle_dc_gain > 0)) {
        error = "ctle_dc_gain must be positive";
        return false;
    }
    if (result.ctle_zero_hz.size() > result.ctle_pole_hz.size() || result.ctle_pole_hz.size() > 12) {
        error = "the CTLE needs no more zeros than poles, and at most 12 poles";
        return false;
    }
    for (double f : result.ctle_zero_hz)
        if (!(f > 0)) { error = "a CTLE zero is not a positive frequency"; return false; }
    for (double f : result.ctle_pole_hz)
        if (!(f > 0)) { error = "a CTLE pole is not a positive frequency"; return false; }
    if (result.ctle_noise_mv < 0 || result.slicer_noise_mv < 0) {
        error = "a noise figure is negative";
        return false;
    }
    if (!(result.pad_r_diff_ohm > 0) || !(result.pad_c_side_ff >= 0)) {
        error = "the pad needs a positive resistance and a capacitance of at least zero";
        return false;
    }
    if (std::fabs(result.slicer_offset_mv) > 200 || std::fabs(result.slicer_aperture_ps) > 500) {
        error = "the slicer offset or aperture is out of range";
        return false;
    }
    if (deser != std::floor(deser) || retime != std::floor(retime) || deser < 0 || retime < 0 ||
        deser + retime < 1 || deser > 8 || retime > 8) {
        error = "the latencies must be whole cycles from 0 to 8, at least one in all";
        return false;
    }
    result.deser_latency_cycles = static_cast<int>(deser);
    result.retime_latency_cycles = static_cast<int>(retime);
    if (!(std::fabs(result.half_phase_ckd_ps) <= 100 && std::fabs(result.half_phase_cke_ps) <= 100)) {
        error = "a half-rate phase error is outside +/-100 ps";
        return false;
    }
    for (int code = 0; code < kCodes; ++code) {
        if (result.delay_ps[code] < 0 || result.delay_ps[code] > 5000 || result.edge_delay_ps[code] < 0 ||
            result.edge_delay_ps[code] > 5000) {
            error = "delay of code " + std::to_string(code) + " is outside 0 to 5000 ps";
            return false;
        }
    }
    params = result;
    return true;
}

bool read_params(const std::string& path, ModelParams& params, std::string& error) {
    std::string text;
    if (!read_text(path, text)) {
        error = "cannot read the parameter file " + path;
        return false;
    }
    if (!parse_params(text, params, error)) {
        error = path + ": " + error;
        return false;
    }
    return true;
}

}  // namespace jerphi
