// CTLE as a cascade of real poles and zeros
#include "ctle.h"

#include <algorithm>
#include <cmath>

namespace jerphi {

namespace {

using Matrix = std::vector<double>;

Matrix multiply(const Matrix& a, const Matrix& b, int n) {
    Matrix c(n * n, 0.0);
    for (int i = 0; i < n; ++i)
        for (int k = 0; k < n; ++k) {
            double aik = a[i * n + k];
            if (aik == 0) continue;
            for (int j = 0; j < n; ++j) c[i * n + j] += aik * b[k * n + j];
        }
    return c;
}

// Scaling and squaring with a Taylor series, enough for the small systems here
Matrix expm(Matrix m, int n) {
    double norm = 0;
    for (int i = 0; i < n; ++i) {
        double row = 0;
        for (int j = 0; j < n; ++j) row += std::fabs(m[i * n + j]);
        norm = std::max(norm, row);
    }
    int squarings = 0;
    while (norm > 0.25) {
        norm /= 2;
        ++squarings;
    }
    double scale = std::ldexp(1.0, -squarings);
    for (double& x : m) x *= scale;

    Matrix result(n * n, 0.0), term(n * n, 0.0);
    for (int i = 0; i < n; ++i) result[i * n + i] = term[i * n + i] = 1.0;
    for (int k = 1; k <= 18; ++k) {
        term = multiply(term, m, n);
        for (double& x : term) x /= k;
        for (int i = 0; i < n * n; ++i) result[i] += term[i];
    }
    for (int s = 0; s < squarings; ++s) result = multiply(result, result, n);
    return result;
}

}  // namespace

CtleFilter::CtleFilter(const ModelParams& params, double dt_s) : dt_(dt_s) {
    std::vector<double> zeros = params.ctle_zero_hz, poles = params.ctle_pole_hz;
    std::sort(zeros.begin(), zeros.end());
    std::sort(poles.begin(), poles.end());
    order_ = static_cast<int>(poles.size());
    gain_ = params.ctle_dc_gain;
    int n = order_;

    // Each section: x' = p (in - x), out = a in + (1 - a) x, with a = p / z
    Matrix a(n * n, 0.0);
    std::vector<double> b(n, 0.0);
    std::vector<double> in_c(n, 0.0);
    double in_d = gain_;
    for (int j = 0; j < n; ++j) {
        double p = 2 * M_PI * poles[j];
        double ratio = j < static_cast<int>(zeros.size()) ? poles[j] / zeros[j] : 0.0;
        for (int k = 0; k < n; ++k) a[j * n + k] = p * in_c[k];
        a[j * n + j] -= p;
        b[j] = p * in_d;
        for (int k = 0; k < n; ++k) in_c[k] *= ratio;
        in_c[j] += 1 - ratio;
        in_d *= ratio;
    }
    c_ = in_c;
    d_ = in_d;

    // First-order hold: expm of [[A, B, 0], [0, 0, 1], [0, 0, 0]] dt
    int m = n + 2;
    Matrix big(m * m, 0.0);
    for (int i = 0; i < n; ++i) {
        for (int k = 0; k < n; ++k) big[i * m + k] = a[i * n + k] * dt_;
        big[i * m + n] = b[i] * dt_;
    }
    big[n * m + n + 1] = dt_;
    Matrix e = expm(big, m);
    phi_.assign(n * n, 0.0);
    gamma0_.assign(n, 0.0);
    gamma1_.assign(n, 0.0);
    for (int i = 0; i < n; ++i) {
        for (int k = 0; k < n; ++k) phi_[i * n + k] = e[i * m + k];
        gamma0_[i] = e[i * m + n];
        gamma1_[i] = e[i * m + n + 1] / dt_;
    }
    state_.assign(n, 0.0);
}

// The input is zero before the first sample, so a lone first sample is a full
// triangle of one sample's area, as an impulse response needs
void CtleFilter::reset_rest() {
    steady_start_ = false;
    started_ = true;
    previous_ = 0.0;
    std::fill(state_.begin(), state_.end(), 0.0);
}

void CtleFilter::reset_steady() {
    steady_start_ = true;
    started_ = false;
}

double CtleFilter::step(double input) {
    int n = order_;
    if (!started_) {
        // Every section's state equals its input at DC
        if (steady_start_) std::fill(state_.begin(), state_.end(), gain_ * input);
        started_ = true;
    } else {
        std::vector<double> next(n, 0.0);
        double slope = input - previous_;
        for (int i = 0; i < n; ++i) {
            double sum = gamma0_[i] * previous_ + gamma1_[i] * slope;
            for (int k = 0; k < n; ++k) sum += phi_[i * n + k] * state_[k];
            next[i] = sum;
        }
        state_.swap(next);
    }
    previous_ = input;
    double output = d_ * input;
    for (int i = 0; i < n; ++i) output += c_[i] * state_[i];
    return output;
}

void apply_ctle(const ModelParams& params, double dt_s, double* samples, long count) {
    CtleFilter filter(params, dt_s);
    filter.reset_rest();
    for (long i = 0; i < count; ++i) samples[i] = filter.step(samples[i]);
}

}  // namespace jerphi
