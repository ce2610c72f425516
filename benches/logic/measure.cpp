// Figures of the logic bench
#include "measure.h"

#include <cmath>
#include <stdexcept>

namespace logicbench {

namespace {

void check_finite(const std::vector<double>& values, const char* what) {
    if (values.empty()) {
        throw std::invalid_argument(std::string(what) + ": no values");
    }
    for (double value : values) {
        if (!std::isfinite(value)) {
            throw std::invalid_argument(std::string(what) + ": a value is not finite");
        }
    }
}

}  // namespace

long settle_index(const std::vector<double>& error, double limit) {
    check_finite(error, "settle_index");
    if (!(limit > 0)) {
        throw std::invalid_argument("settle_index: the limit must be positive");
    }
    long index = static_cast<long>(error.size());
    while (index > 0 && std::fabs(error[index - 1]) <= limit) {
        --index;
    }
    return index == static_cast<long>(error.size()) ? -1 : index;
}

std::vector<double> unwrap_codes(const std::vector<double>& phase) {
    check_finite(phase, "unwrap_codes");
    std::vector<double> result(phase);
    double shift = 0.0;
    for (size_t i = 1; i < phase.size(); ++i) {
        const double step = phase[i] - phase[i - 1];
        if (step > kCodes / 2) {
            shift -= kCodes;
        } else if (step < -kCodes / 2) {
            shift += kCodes;
        }
        result[i] = phase[i] + shift;
    }
    return result;
}

double limit_cycle(const std::vector<double>& phase, int half) {
    check_finite(phase, "limit_cycle");
    if (half < 1 || phase.size() < static_cast<size_t>(4 * half + 1)) {
        throw std::invalid_argument("limit_cycle: the series is shorter than two windows");
    }
    const long window = 2 * half + 1;
    double sum = 0.0;
    for (long i = 0; i < window; ++i) {
        sum += phase[i];
    }
    double largest = 0.0;
    for (long centre = half; centre + half < static_cast<long>(phase.size()); ++centre) {
        if (centre > half) {
            sum += phase[centre + half] - phase[centre - half - 1];
        }
        largest = std::fmax(largest, std::fabs(phase[centre] - sum / window));
    }
    return largest;
}

int settled_code(const std::vector<int>& codes, long first) {
    if (first < 0 || first >= static_cast<long>(codes.size())) {
        throw std::invalid_argument("settled_code: no codes after the start");
    }
    long counts[32] = {};
    for (long i = first; i < static_cast<long>(codes.size()); ++i) {
        if (codes[i] < 0 || codes[i] > 31) {
            throw std::invalid_argument("settled_code: a code is outside 0 to 31");
        }
        ++counts[codes[i]];
    }
    int best = 0;
    for (int code = 1; code < 32; ++code) {
        if (counts[code] > counts[best]) {
            best = code;
        }
    }
    return best;
}

double largest_magnitude(const std::vector<double>& values) {
    check_finite(values, "largest_magnitude");
    double largest = 0.0;
    for (double value : values) {
        largest = std::fmax(largest, std::fabs(value));
    }
    return largest;
}

double mean_of(const std::vector<double>& values) {
    check_finite(values, "mean_of");
    double sum = 0.0;
    for (double value : values) {
        sum += value;
    }
    return sum / static_cast<double>(values.size());
}

}  // namespace logicbench
