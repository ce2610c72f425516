// Slicers, interpolator clocks and sample words
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <random>

#include "cdr.h"
#include "params.h"

namespace jerphi {

constexpr double kClockPeriodPs = 1000.0;
constexpr double kUiPs = 500.0;
constexpr double kCodeStepPs = kClockPeriodPs / kCodes;

// Delay of a fractional code from the table, with the wrap from code 31 to 32
double table_delay(const double* table, double code);

// Sampling instants of one CKD period, ps from the P0 edge at time zero
struct PeriodInstants {
    long period = 0;
    double data_even = 0;  // CKD rise
    double edge_even = 0;  // CKE rise
    double data_odd = 0;   // CKDB rise
    double edge_odd = 0;   // CKEB rise
};

// Decisions of one CKD period
struct PeriodSamples {
    PeriodInstants at;
    bool data_even = false;
    bool edge_even = false;
    bool data_odd = false;
    bool edge_odd = false;
};

// Interpolator clocks: each code's absolute delay, the half-rate phase errors and the aperture
class ClockModel {
public:
    ClockModel(const ModelParams& params, double offset_ps);

    // Move both interpolators to a code; the delay follows the shortest way round
    void set_code(int data_code, int edge_code);
    PeriodInstants instants(long period) const;
    int data_code() const { return data_code_; }

private:
    const ModelParams& params_;
    double offset_ps_;
    int data_code_ = 0;
    int edge_code_ = 0;
    double data_delay_ = 0;
    double edge_delay_ = 0;
};

// Four slicers with one offset and Gaussian noise at the decision
class Slicers {
public:
    Slicers(const ModelParams& params, uint64_t seed, bool noise);
    bool decide(double volts);

private:
    double offset_v_;
    double sigma_v_;
    bool noise_;
    std::mt19937_64 generator_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

// Samples CKD periods in order and packs them into clk250 words. A word of cycle q
// holds periods 4q to 4q+3, with eon[i] from the CKE fall of the period before.
class Sampler {
public:
    Sampler(const ModelParams& params, uint64_t seed, bool noise, double clock_offset_ps);

    // Code from the bus of a cycle, for the periods of a later cycle
    void set_cycle_code(long cycle, int data_code, int edge_code);

    // Instants of the next period, with the code of its cycle applied
    PeriodInstants next_instants();

    // Sample the next period from a signal; a word is returned after each fourth period
    bool sample_next(const std::function<double(double)>& volts_at, SampleWords& word);

    long next_period() const { return period_; }
    const PeriodSamples& last() const { return last_; }

private:
    void apply_code(long period);

    const ModelParams& params_;
    ClockModel clock_;
    Slicers slicers_;
    long period_ = 0;
    std::deque<std::pair<long, std::pair<int, int>>> codes_;
    SampleWords building_;
    bool previous_edge_odd_ = false;
    PeriodSamples last_;
};

}  // namespace jerphi
