// Model parameter file
#pragma once

#include <string>
#include <vector>

namespace jerphi {

constexpr int kCodes = 32;

struct ModelParams {
    std::string corner;
    double ctle_dc_gain = 0;
    std::vector<double> ctle_zero_hz;
    std::vector<double> ctle_pole_hz;
    double ctle_noise_mv = 0;
    double pad_r_diff_ohm = 0;
    double pad_c_side_ff = 0;
    double slicer_offset_mv = 0;
    double slicer_noise_mv = 0;
    double slicer_aperture_ps = 0;
    int deser_latency_cycles = 0;
    int retime_latency_cycles = 0;
    double half_phase_ckd_ps = 0;
    double half_phase_cke_ps = 0;
    double delay_ps[kCodes] = {};
    double edge_delay_ps[kCodes] = {};

    // Noise at the slicer decision: the slicer's own and the CTLE's, added in power
    double decision_noise_mv() const;
};

// Parse the text of a parameter file; false and a reason on any fault
bool parse_params(const std::string& text, ModelParams& params, std::string& error);
bool read_params(const std::string& path, ModelParams& params, std::string& error);

// Read a whole text file; false if it can't be opened
bool read_text(const std::string& path, std::string& text);

}  // namespace jerphi
