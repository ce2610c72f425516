// Figures of the logic bench
#pragma once

#include <vector>

namespace logicbench {

constexpr double kCodes = 32.0;
constexpr double kUiPerUpdate = 8.0;

// First index from which |error| stays within limit to the end, or -1
long settle_index(const std::vector<double>& error, double limit);

// Phase in codes, unwrapped across the wrap at 32
std::vector<double> unwrap_codes(const std::vector<double>& phase);

// Largest distance of the phase from its centred moving average over 2 * half + 1 updates
double limit_cycle(const std::vector<double>& phase, int half);

// Most frequent code from index first on
int settled_code(const std::vector<int>& codes, long first);

// Largest magnitude and mean of a series
double largest_magnitude(const std::vector<double>& values);
double mean_of(const std::vector<double>& values);

}  // namespace logicbench
