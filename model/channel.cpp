// Channel, transmitter and bit patterns
#include "channel.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "ctle.h"

namespace jerphi {

namespace {

bool to_number(const std::string& word, double& value) {
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return !word.empty() && errno == 0 && end == begin + word.size() && std::isfinite(value);
}

}  // namespace

bool read_impulse_file(const std::string& path, ChannelResponse& response, std::string& error) {
    std::string text;
    if (!read_text(path, text)) {
        error = "cannot read the channel file " + path;
        return false;
    }

    // A "dt_s = X" line, then one sample a line
    ChannelResponse result;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        size_t hash = line.find('#');
        if (hash != std::string::npos) line = line.substr(0, hash);
        std::istringstream words(line);
        std::string first, rest;
        if (!(words >> first)) continue;
        if (result.dt_ps == 0) {
            std::string equals, value_text;
            double value = 0;
            if (first != "dt_s" || !(words >> equals >> value_text) || equals != "=" ||
                !to_number(value_text, value) || !(value > 0) || (words >> rest)) {
                error = path + ":" + std::to_string(number) + ": expected 'dt_s = <seconds>' first";
                return false;
            }
            result.dt_ps = value * 1e12;
            continue;
        }
        double value = 0;
        if (!to_number(first, value) || (words >> rest)) {
            error = path + ":" + std::to_string(number) + ": not a single number";
            return false;
        }
        result.impulse.push_back(value);
    }
    if (result.dt_ps == 0 || result.impulse.size() < 16) {
        error = path + ": no dt_s line or fewer than 16 samples";
        return false;
    }
    response = result;
    return true;
}

ChannelResponse through_channel(double gain) {
    ChannelResponse response;
    response.dt_ps = 1.0;
    response.impulse.assign(64, 0.0);
    response.impulse[0] = gain;
    return response;
}

StepResponse::StepResponse(const ChannelResponse& channel, const ModelParams& params)
    : dt_ps_(channel.dt_ps) {
    // Equalise the impulse, then integrate it to a step
    std::vector<double> impulse = channel.impulse;
    apply_ctle(params, channel.dt_ps * 1e-12, impulse.data(), static_cast<long>(impulse.size()));
    std::vector<double> step(impulse.size());
    double sum = 0;
    for (size_t i = 0; i < impulse.size(); ++i) step[i] = sum += impulse[i];

    // Average over the transmitter's linear edge
    const int points = 40;
    auto raw = [&](double t) {
        if (t <= 0) return 0.0;
        double index = t / dt_ps_;
        size_t low = static_cast<size_t>(index);
        if (low + 1 >= step.size()) return step.back();
        double fraction = index - low;
        return step[low] + fraction * (step[low + 1] - step[low]);
    };
    values_.resize(step.size());
    for (size_t k = 0; k < step.size(); ++k) {
        double t = k * dt_ps_;
        double total = 0;
        for (int j = 0; j < points; ++j) total += raw(t - (j + 0.5) * kTxEdgePs / points);
        values_[k] = total / points;
    }
    final_ = values_.back();

    // Keep the part that has not settled
    double peak = 0;
    for (double v : values_) peak = std::max(peak, std::fabs(v));
    size_t last = 0;
    for (size_t k = 0; k < values_.size(); ++k)
        if (std::fabs(values_[k] - final_) > 1e-5 * peak) last = k;
    values_.resize(std::min(values_.size(), last + 2));
    length_ps_ = (values_.size() - 1) * dt_ps_;
}

double StepResponse::at(double t_ps) const {
    if (t_ps <= 0) return 0.0;
    double index = t_ps / dt_ps_;
    size_t low = static_cast<size_t>(index);
    if (low + 1 >= values_.size()) return final_;
    double fraction = index - low;
    return values_[low] + fraction * (values_[low + 1] - values_[low]);
}

EyeCentre find_eye_centre(const StepResponse& step, double ui_ps, double level_volts) {
    auto pulse = [&](double t) { return level_volts * (step.at(t) - step.at(t - ui_ps)); };

    // Peak of the pulse on a 1 ps grid
    double peak_time = 0, peak = -1e30;
    for (double t = 0; t <= step.length_ps() + ui_ps; t += 1.0) {
        double v = pulse(t);
        if (v > peak) {
            peak = v;
            peak_time = t;
        }
    }

    // Worst-case half height for main-cursor times within a UI of the peak, which may lie
    // at either end of a flat top
    int span = static_cast<int>(std::ceil((step.length_ps() + ui_ps) / ui_ps)) + 1;
    std::vector<double> times, heights;
    for (double t = peak_time - ui_ps; t < peak_time + ui_ps; t += 1.0) {
        double height = pulse(t);
        for (int k = -span; k <= span; ++k) {
            if (k == 0 || t + k * ui_ps < 0) continue;
            height -= std::fabs(pulse(t + k * ui_ps));
        }
        times.push_back(t);
        heights.push_back(height);
    }
    size_t best = std::max_element(heights.begin(), heights.end()) - heights.begin();
    EyeCentre result;
    result.height_v = 2 * heights[best];
    if (heights[best] <= 0) {
        result.centre_ps = times[best];
        return result;
    }
    size_t first = best, last = best;
    while (first > 0 && heights[first - 1] > 0) --first;
    while (last + 1 < heights.size() && heights[last + 1] > 0) ++last;
    result.centre_ps = (times[first] + times[last]) / 2;
    result.width_ps = times[last] - times[first] + 1.0;
    return result;
}

PatternSource::PatternSource(Pattern pattern)
    : pattern_(pattern), state_(pattern == Pattern::kPrbs31 ? 0x7FFFFFFFu : 0x7Fu) {}

bool PatternSource::bit(long index) {
    while (static_cast<long>(bits_.size()) <= index) {
        uint32_t next = 0;
        switch (pattern_) {
            case Pattern::kPrbs7:
                next = ((state_ >> 6) ^ (state_ >> 5)) & 1u;
                state_ = ((state_ << 1) | next) & 0x7Fu;
                break;
            case Pattern::kPrbs31:
                next = ((state_ >> 30) ^ (state_ >> 27)) & 1u;
                state_ = ((state_ << 1) | next) & 0x7FFFFFFFu;
                break;
            case Pattern::kZeros:
                next = 0;
                break;
        }
        bits_.push_back(next != 0);
    }
    return index >= 0 && bits_[index];
}

Transmitter::Transmitter(const TxSettings& settings, const StepResponse& step)
    : settings_(settings),
      step_(step),
      pattern_(settings.pattern),
      generator_(settings.seed ^ 0x5851F42D4C957F2Dull) {
    std::sort(settings_.inject.begin(), settings_.inject.end());
}

double Transmitter::sj_offset_ps(double t_ps) const {
    if (settings_.sj_uipp == 0) return 0.0;
    return settings_.sj_uipp / 2 * settings_.ui_ps * std::sin(2 * M_PI * settings_.sj_hz * t_ps * 1e-12);
}

double Transmitter::nominal_start_ps(long index) const {
    double t = settings_.t0_ps + index * settings_.ui_ps;
    return t + sj_offset_ps(t);
}

int Transmitter::pattern_level(long index) { return pattern_.bit(index < 0 ? 0 : index) ? 1 : -1; }

int Transmitter::level(long index) {
    if (index < 0) index = 0;
    while (static_cast<long>(levels_.size()) <= index) {
        long n = static_cast<long>(levels_.size());
        int value = pattern_.bit(n) ? 1 : -1;
        if (std::binary_search(settings_.inject.begin(), settings_.inject.end(), n)) value = -value;
        levels_.push_back(value);
    }
    return levels_[index];
}

double Transmitter::edge_ps(long index) {
    while (static_cast<long>(edges_.size()) <= index) {
        long n = static_cast<long>(edges_.size());
        double random = settings_.rj_ps > 0 ? settings_.rj_ps * normal_(generator_) : 0.0;
        edges_.push_back(nominal_start_ps(n) + random);
    }
    return edges_[index];
}

double Transmitter::volts_at(double t_ps) {
    // Last bit that has started
    long k = static_cast<long>(std::floor((t_ps - settings_.t0_ps) / settings_.ui_ps)) + 2;
    if (k < 0) return kTxLevelVolts * level(0) * step_.final_value();
    while (k >= 0 && edge_ps(k) > t_ps) --k;
    if (k < 0) return kTxLevelVolts * level(0) * step_.final_value();

    // Settled part, then the transitions still inside the step response
    double volts = level(k) * step_.final_value();
    for (long n = k; n > 0; --n) {
        double age = t_ps - edge_ps(n);
        if (age >= step_.length_ps()) break;
        int change = level(n) - level(n - 1);
        if (change != 0) volts += change * (step_.at(age) - step_.final_value());
    }
    return kTxLevelVolts * volts;
}

}  // namespace jerphi
