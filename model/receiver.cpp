// Slicers, interpolator clocks and sample words
#include "receiver.h"

#include <cmath>

namespace jerphi {

double table_delay(const double* table, double code) {
    double wrapped = std::fmod(code, static_cast<double>(kCodes));
    if (wrapped < 0) wrapped += kCodes;
    int low = static_cast<int>(std::floor(wrapped));
    if (low >= kCodes) low = kCodes - 1;
    double fraction = wrapped - low;
    double first = table[low];
    double second = low + 1 < kCodes ? table[low + 1] : table[0] + kClockPeriodPs;
    return first + fraction * (second - first);
}

ClockModel::ClockModel(const ModelParams& params, double offset_ps)
    : params_(params), offset_ps_(offset_ps) {
    data_delay_ = params_.delay_ps[0];
    edge_delay_ = params_.edge_delay_ps[0];
    set_code(0, 0);
}

void ClockModel::set_code(int data_code, int edge_code) {
    // Follow the data delay by the shortest way round the 32 codes
    int step = ((data_code - data_code_) % kCodes + kCodes + kCodes / 2) % kCodes - kCodes / 2;
    double expected = data_delay_ + step * kCodeStepPs;
    double table = params_.delay_ps[data_code];
    data_delay_ = table + std::round((expected - table) / kClockPeriodPs) * kClockPeriodPs;

    // Keep CKE a quarter period after CKD
    double edge_table = params_.edge_delay_ps[edge_code];
    double edge_expected = data_delay_ + (edge_code - data_code) * kCodeStepPs + kClockPeriodPs / 4;
    edge_delay_ = edge_table + std::round((edge_expected - edge_table) / kClockPeriodPs) * kClockPeriodPs;
    data_code_ = data_code;
    edge_code_ = edge_code;
}

PeriodInstants ClockModel::instants(long period) const {
    double start = period * kClockPeriodPs + params_.slicer_aperture_ps + offset_ps_;
    PeriodInstants at;
    at.period = period;
    at.data_even = start + data_delay_;
    at.data_odd = start + data_delay_ + kClockPeriodPs / 2 + params_.half_phase_ckd_ps;
    at.edge_even = start + edge_delay_;
    at.edge_odd = start + edge_delay_ + kClockPeriodPs / 2 + params_.half_phase_cke_ps;
    return at;
}

Slicers::Slicers(const ModelParams& params, uint64_t seed, bool noise)
    : offset_v_(params.slicer_offset_mv * 1e-3),
      sigma_v_(params.decision_noise_mv() * 1e-3),
      noise_(noise),
      generator_(seed) {}

bool Slicers::decide(double volts) {
    double input = volts - offset_v_;
    if (noise_) input += sigma_v_ * normal_(generator_);
    return input > 0;
}

Sampler::Sampler(const ModelParams& params, uint64_t seed, bool noise, double clock_offset_ps)
    : params_(params), clock_(params, clock_offset_ps), slicers_(params, seed, noise) {}

void Sampler::set_cycle_code(long cycle, int data_code, int edge_code) {
    codes_.push_back({cycle, {data_code, edge_code}});
}

void Sampler::apply_code(long period) {
    if (period % 4 != 0) return;
    long cycle = period / 4;
    while (!codes_.empty() && codes_.front().first <= cycle) {
        clock_.set_code(codes_.front().second.first, codes_.front().second.second);
        codes_.pop_front();
    }
}

PeriodInstants Sampler::next_instants() {
    apply_code(period_);
    return clock_.instants(period_);
}

bool Sampler::sample_next(const std::function<double(double)>& volts_at, SampleWords& word) {
    PeriodSamples samples;
    samples.at = next_instants();
    samples.data_even = slicers_.decide(volts_at(samples.at.data_even));
    samples.edge_even = slicers_.decide(volts_at(samples.at.edge_even));
    samples.data_odd = slicers_.decide(volts_at(samples.at.data_odd));
    samples.edge_odd = slicers_.decide(volts_at(samples.at.edge_odd));

    // Pack bit i of the word from period 4q + i
    int bit = static_cast<int>(period_ % 4);
    unsigned mask = 1u << bit;
    if (samples.data_even) building_.den |= mask;
    if (samples.edge_even) building_.een |= mask;
    if (samples.data_odd) building_.don |= mask;
    if (previous_edge_odd_) building_.eon |= mask;
    previous_edge_odd_ = samples.edge_odd;
    last_ = samples;
    ++period_;
    if (bit != 3) return false;
    word = building_;
    building_ = SampleWords();
    return true;
}

}  // namespace jerphi
