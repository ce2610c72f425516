// Tests of the logic bench figures
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <vector>

#include "measure.h"

using namespace logicbench;

namespace {

int failures = 0;

void expect(bool condition, const char* what) {
    std::printf("test_measure: %-60s %s\n", what, condition ? "ok" : "FAIL");
    if (!condition) {
        ++failures;
    }
}

template <typename F>
bool throws(F function) {
    try {
        function();
    } catch (const std::invalid_argument&) {
        return true;
    }
    return false;
}

}  // namespace

int main() {
    // Settling: the last excursion decides, wherever it is
    expect(settle_index({0.5, 0.3, 0.1, 0.05, -0.1, 0.02}, 0.12) == 2, "settles at the first index that stays inside");
    expect(settle_index({0.01, 0.5, 0.01, 0.01}, 0.12) == 2, "a late excursion moves the settling point");
    expect(settle_index({0.01, 0.02}, 0.12) == 0, "settled from the start");
    expect(settle_index({0.01, -0.2}, 0.12) == -1, "not settled at the end");
    expect(throws([] { settle_index({}, 0.1); }), "no samples fail");
    expect(throws([] { settle_index({0.1, NAN}, 0.1); }), "a NaN fails");

    // Unwrapping across code 31 to 0 in both directions
    const std::vector<double> wrapped = {30.5, 31.6, 0.4, 1.2, 0.9, 31.8, 30.9};
    const std::vector<double> unwrapped = unwrap_codes(wrapped);
    expect(std::fabs(unwrapped[2] - 32.4) < 1e-12 && std::fabs(unwrapped[5] - 31.8) < 1e-12 &&
               std::fabs(unwrapped[6] - 30.9) < 1e-12,
           "unwraps up and down across the wrap");

    // A triangle of 0.3 code on a ramp: the average over 33 updates (three periods of 11) removes both
    std::vector<double> phase;
    const double triangle[11] = {0.0, 0.12, 0.24, 0.3, 0.18, 0.06, -0.06, -0.18, -0.3, -0.24, -0.12};
    double mean = 0.0;
    for (double t : triangle) {
        mean += t / 11;
    }
    for (int i = 0; i < 400; ++i) {
        phase.push_back(5.0 + 0.038 * i + triangle[i % 11]);
    }
    const double cycle = limit_cycle(phase, 16);
    std::printf("test_measure: triangle of 0.3 code on a 0.038 code ramp gives %.4f\n", cycle);
    expect(std::fabs(cycle - (0.3 + std::fabs(mean))) < 1e-9, "limit cycle of a triangle on a ramp");
    std::vector<double> doubled(phase);
    for (int i = 0; i < 400; ++i) {
        doubled[i] = 5.0 + 0.038 * i + 2 * triangle[i % 11];
    }
    expect(std::fabs(limit_cycle(doubled, 16) - 2 * cycle) < 1e-9, "twice the triangle, twice the figure");
    std::vector<double> spike(200, 3.0);
    spike[150] = 3.6;
    expect(std::fabs(limit_cycle(spike, 16) - 0.6 * 32 / 33) < 1e-9, "one late excursion is found");
    std::vector<double> early_spike(200, 3.0);
    early_spike[40] = 2.4;
    expect(std::fabs(limit_cycle(early_spike, 16) - 0.6 * 32 / 33) < 1e-9, "one early excursion is found");
    expect(throws([] { limit_cycle(std::vector<double>(40, 1.0), 16); }), "a series shorter than two windows fails");

    // Settled code: the most frequent, ties to the lower code
    expect(settled_code({3, 4, 4, 5, 5, 5, 4, 4}, 2) == 4, "most frequent code after the start");
    expect(settled_code({7, 7, 7, 9, 9}, 3) == 9, "codes before the start are ignored");
    expect(throws([] { settled_code({1, 2}, 2); }), "no codes after the start fails");
    expect(throws([] { settled_code({1, 40}, 0); }), "a code outside 0 to 31 fails");

    expect(largest_magnitude({0.1, -0.4, 0.3}) == 0.4 && largest_magnitude({0.4, -0.1}) == 0.4,
           "largest magnitude in either order and sign");
    expect(std::fabs(mean_of({1.0, 2.0, 6.0}) - 3.0) < 1e-12, "mean");
    expect(throws([] { mean_of({}); }), "mean of nothing fails");

    std::printf("test_measure: %d failures\n", failures);
    return failures == 0 ? 0 : 1;
}
