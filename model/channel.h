// Channel, transmitter and bit patterns
#pragma once

#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "params.h"

namespace jerphi {

constexpr double kTxEdgePs = 40.0;
constexpr double kTxLevelVolts = 0.8;  // open-circuit, each side of zero, differential

// Impulse response of the channel with its terminations, one sample a dt, each h(t) dt
struct ChannelResponse {
    double dt_ps = 0;
    std::vector<double> impulse;
};

bool read_impulse_file(const std::string& path, ChannelResponse& response, std::string& error);
ChannelResponse through_channel(double gain);

// Response to a unit step with the transmitter's edge, after the channel and the CTLE
class StepResponse {
public:
    StepResponse(const ChannelResponse& channel, const ModelParams& params);
    double at(double t_ps) const;
    double final_value() const { return final_; }
    double length_ps() const { return length_ps_; }

private:
    double dt_ps_ = 0;
    std::vector<double> values_;
    double final_ = 0;
    double length_ps_ = 0;
};

// Eye centre of the pulse response by peak distortion: the middle of the phases
// where the worst-case eye is open, ps after the start of the bit
struct EyeCentre {
    double centre_ps = 0;
    double height_v = 0;
    double width_ps = 0;
};
EyeCentre find_eye_centre(const StepResponse& step, double ui_ps, double level_volts);

enum class Pattern { kPrbs7, kPrbs31, kZeros };

class PatternSource {
public:
    explicit PatternSource(Pattern pattern);
    bool bit(long index);

private:
    Pattern pattern_;
    uint32_t state_;
    std::vector<bool> bits_;
};

// Transmitter bits and edge times with sinusoidal and random jitter
struct TxSettings {
    Pattern pattern = Pattern::kPrbs7;
    double ui_ps = 500.0;
    double t0_ps = 0;
    double sj_uipp = 0;
    double sj_hz = 1e6;
    double rj_ps = 0;
    uint64_t seed = 1;
    std::vector<long> inject;
};

class Transmitter {
public:
    Transmitter(const TxSettings& settings, const StepResponse& step);

    // Slicer-input voltage at a time
    double volts_at(double t_ps);

    // Level of sent bit n, +1 or -1, with and without the injected errors
    int level(long index);
    int pattern_level(long index);

    // Nominal bit start with sinusoidal jitter, no random jitter
    double sj_offset_ps(double t_ps) const;
    double nominal_start_ps(long index) const;
    const TxSettings& settings() const { return settings_; }

private:
    double edge_ps(long index);

    TxSettings settings_;
    const StepResponse& step_;
    PatternSource pattern_;
    std::mt19937_64 generator_;
    std::normal_distribution<double> normal_{0.0, 1.0};
    std::vector<double> edges_;
    std::vector<int> levels_;
};

}  // namespace jerphi
