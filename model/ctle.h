// CTLE as a cascade of real poles and zeros
#pragma once

#include <vector>

#include "params.h"

namespace jerphi {

// Exact for an input that is linear between samples (first-order hold)
class CtleFilter {
public:
    CtleFilter(const ModelParams& params, double dt_s);

    // Start from rest, or from the steady state of a constant input
    void reset_rest();
    void reset_steady();

    double step(double input);
    double dc_gain() const { return gain_; }
    int order() const { return order_; }

private:
    int order_ = 0;
    double gain_ = 0;
    double dt_ = 0;
    bool steady_start_ = false;
    bool started_ = false;
    double previous_ = 0;
    std::vector<double> state_;
    std::vector<double> phi_;      // order x order
    std::vector<double> gamma0_;   // input at the sample
    std::vector<double> gamma1_;   // input slope over the step
    std::vector<double> c_;
    double d_ = 0;
};

// Filter a sampled impulse response in place, starting from rest
void apply_ctle(const ModelParams& params, double dt_s, double* samples, long count);

}  // namespace jerphi
