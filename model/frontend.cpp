// Slice front end for the logic bench and the model runs
#include "frontend.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <memory>
#include <sstream>
#include <string>

#include "channel.h"
#include "loop.h"
#include "receiver.h"

using namespace jerphi;

namespace {

thread_local std::string last_error;

bool to_double(const std::string& text, double& value) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return !text.empty() && errno == 0 && end == begin + text.size() && std::isfinite(value);
}

bool to_long(const std::string& text, long& value) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtol(begin, &end, 10);
    return !text.empty() && errno == 0 && end == begin + text.size();
}

struct Options {
    TxSettings tx;
    double ppm = 0;
    bool noise = true;
    double centre_code = 0;
    double clock_offset_ui = 0;
    std::string channel;
};

bool parse_options(const char* text, Options& options, std::string& error) {
    std::string all = text ? text : "";
    std::istringstream stream(all);
    std::string item;
    while (std::getline(stream, item, ';')) {
        size_t first = item.find_first_not_of(" \t");
        if (first == std::string::npos) continue;
        size_t last = item.find_last_not_of(" \t");
        item = item.substr(first, last - first + 1);
        size_t equals = item.find('=');
        if (equals == std::string::npos) {
            error = "option '" + item + "' is not key=value";
            return false;
        }
        std::string key = item.substr(0, equals), value = item.substr(equals + 1);
        double number = 0;
        long whole = 0;
        bool ok = true;
        if (key == "pattern") {
            if (value == "prbs7") options.tx.pattern = Pattern::kPrbs7;
            else if (value == "prbs31") options.tx.pattern = Pattern::kPrbs31;
            else if (value == "zeros") options.tx.pattern = Pattern::kZeros;
            else ok = false;
        } else if (key == "seed") {
            ok = to_long(value, whole) && whole >= 0;
            options.tx.seed = static_cast<uint64_t>(whole);
        } else if (key == "ppm") {
            ok = to_double(value, number) && std::fabs(number) <= 5000;
            options.ppm = number;
        } else if (key == "sj_uipp") {
            ok = to_double(value, number) && number >= 0 && number <= 10;
            options.tx.sj_uipp = number;
        } else if (key == "sj_hz") {
            ok = to_double(value, number) && number > 0;
            options.tx.sj_hz = number;
        } else if (key == "rj_ps") {
            ok = to_double(value, number) && number >= 0 && number <= 100;
            options.tx.rj_ps = number;
        } else if (key == "noise") {
            ok = value == "0" || value == "1";
            options.noise = value == "1";
        } else if (key == "centre_code") {
            ok = to_double(value, number) && number >= 0 && number < kCodes;
            options.centre_code = number;
        } else if (key == "clock_offset_ui") {
            ok = to_double(value, number) && std::fabs(number) <= 4;
            options.clock_offset_ui = number;
        } else if (key == "inject") {
            std::istringstream list(value);
            std::string index;
            options.tx.inject.clear();
            while (std::getline(list, index, ',')) {
                if (!to_long(index, whole) || whole < 0) {
                    ok = false;
                    break;
                }
                options.tx.inject.push_back(whole);
            }
        } else if (key == "channel") {
            ok = !value.empty();
            options.channel = value;
        } else {
            error = "unknown option " + key;
            return false;
        }
        if (!ok) {
            error = "bad value for option " + key + ": '" + value + "'";
            return false;
        }
    }
    return true;
}

}  // namespace

struct jfe_link {
    ModelParams params;
    ChannelResponse channel;
    std::unique_ptr<StepResponse> step;
    std::unique_ptr<Transmitter> tx;
    std::unique_ptr<Sampler> sampler;
    EyeCentre eye;
    long cycle = 0;
    long bits_sent = 0;
    long bit_errors = 0;
    double phase_error_ui = 0;
    double phase_even_ui = NAN;
    double phase_odd_ui = NAN;

    // Score one data decision against the pattern bit whose eye it samples
    double score(double t_ps, bool decision) {
        const TxSettings& settings = tx->settings();
        double from_start = t_ps - eye.centre_ps - settings.t0_ps;
        long index = std::lround((from_start - tx->sj_offset_ps(t_ps - eye.centre_ps)) / settings.ui_ps);
        double centre = tx->nominal_start_ps(index) + eye.centre_ps;
        ++bits_sent;
        if (decision != (tx->pattern_level(index) > 0)) ++bit_errors;
        return (t_ps - centre) / kUiPs;
    }
};

extern "C" {

jfe_link* jfe_open(const char* params_path, const char* options_text) {
    if (!params_path) {
        last_error = "no parameter file given";
        return nullptr;
    }
    auto link = std::make_unique<jfe_link>();
    std::string error;
    Options options;
    if (!read_params(params_path, link->params, error) || !parse_options(options_text, options, error)) {
        last_error = error;
        return nullptr;
    }
    if (options.channel.empty()) {
        link->channel = through_channel(0.5);
    } else if (!read_impulse_file(options.channel, link->channel, error)) {
        last_error = error;
        return nullptr;
    }

    // Channel and CTLE step, and the eye centre of its pulse
    link->step = std::make_unique<StepResponse>(link->channel, link->params);
    options.tx.ui_ps = kUiPs / (1 + options.ppm * 1e-6);
    link->eye = find_eye_centre(*link->step, options.tx.ui_ps, kTxLevelVolts);

    // Put a settled bit's eye centre on the first data sample of the centre code
    double first_sample = table_delay(link->params.delay_ps, options.centre_code) +
                          link->params.slicer_aperture_ps;
    long history = static_cast<long>(std::ceil(link->step->length_ps() / options.tx.ui_ps)) + 8;
    options.tx.t0_ps = first_sample - link->eye.centre_ps - history * options.tx.ui_ps;
    link->tx = std::make_unique<Transmitter>(options.tx, *link->step);
    link->sampler = std::make_unique<Sampler>(link->params, options.tx.seed, options.noise,
                                              options.clock_offset_ui * kUiPs);
    return link.release();
}

const char* jfe_last_error(void) { return last_error.c_str(); }

int jfe_cycle(jfe_link* link, int dg, int dm, int eg, int em, int* den, int* don, int* een, int* eon) {
    if (!link || !den || !don || !een || !eon) {
        last_error = "null argument to jfe_cycle";
        return -1;
    }
    int data_code = code_for_bus(static_cast<unsigned>(dg), static_cast<unsigned>(dm));
    int edge_code = code_for_bus(static_cast<unsigned>(eg), static_cast<unsigned>(em));
    if (data_code < 0 || edge_code < 0) {
        last_error = "invalid bus at cycle " + std::to_string(link->cycle) + ": dg " + std::to_string(dg) +
                     " dm " + std::to_string(dm) + " eg " + std::to_string(eg) + " em " + std::to_string(em);
        return -1;
    }
    // The bus was driven during the cycle before this edge
    long cycle = link->cycle++;
    link->sampler->set_cycle_code(cycle - 1 + link->params.retime_latency_cycles, data_code, edge_code);

    // Deliver the word of an earlier cycle, nothing before the first
    *den = *don = *een = *eon = 0;
    long word_cycle = cycle - link->params.deser_latency_cycles;
    if (word_cycle < 0) return 0;
    SampleWords word;
    double even = 0, odd = 0;
    auto volts = [&](double t) { return link->tx->volts_at(t); };
    while (link->sampler->next_period() < 4 * (word_cycle + 1)) {
        bool done = link->sampler->sample_next(volts, word);
        const PeriodSamples& last = link->sampler->last();
        even += link->score(last.at.data_even, last.data_even) / 4;
        odd += link->score(last.at.data_odd, last.data_odd) / 4;
        if (done) break;
    }
    link->phase_even_ui = even;
    link->phase_odd_ui = odd;
    link->phase_error_ui = (even + odd) / 2;
    *den = static_cast<int>(word.den);
    *don = static_cast<int>(word.don);
    *een = static_cast<int>(word.een);
    *eon = static_cast<int>(word.eon);
    return 0;
}

double jfe_phase_error_ui(const jfe_link* link) { return link ? link->phase_error_ui : NAN; }

long jfe_bits_sent(const jfe_link* link) { return link ? link->bits_sent : -1; }

long jfe_bit_errors(const jfe_link* link) { return link ? link->bit_errors : -1; }

int jfe_run_loop(jfe_link* link, long cycles, double* even_ui, double* odd_ui) {
    if (!link || cycles < 0 || (cycles > 0 && (!even_ui || !odd_ui))) {
        last_error = "bad argument to jfe_run_loop";
        return -1;
    }
    LoopDriver loop;
    Bus bus = loop.bus();
    for (long k = 0; k < cycles; ++k) {
        int words[4];
        long before = link->bits_sent;
        if (jfe_cycle(link, static_cast<int>(bus.dg), static_cast<int>(bus.dm), static_cast<int>(bus.eg),
                      static_cast<int>(bus.em), &words[0], &words[1], &words[2], &words[3]) != 0)
            return -1;
        bool sampled = link->bits_sent > before;
        even_ui[k] = sampled ? link->phase_even_ui : NAN;
        odd_ui[k] = sampled ? link->phase_odd_ui : NAN;
        SampleWords sample;
        sample.den = static_cast<unsigned>(words[0]);
        sample.don = static_cast<unsigned>(words[1]);
        sample.een = static_cast<unsigned>(words[2]);
        sample.eon = static_cast<unsigned>(words[3]);
        bus = loop.clock(sample);
    }
    return 0;
}

double jfe_eye_centre_ps(const jfe_link* link) { return link ? link->eye.centre_ps : NAN; }

double jfe_eye_height_v(const jfe_link* link) { return link ? link->eye.height_v : NAN; }

void jfe_close(jfe_link* link) { delete link; }

}  // extern "C"
