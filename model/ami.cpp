// IBIS-AMI entry points
#include <dlfcn.h>

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <deque>
#include <memory>
#include <string>
#include <vector>

#include "ami_tree.h"
#include "ctle.h"
#include "loop.h"
#include "receiver.h"

using namespace jerphi;

namespace {

// Messages for a failed AMI_Init, which has no handle to keep them in
thread_local std::string init_message;

const char* const kCorners[] = {"tt", "ss", "ff"};

struct AmiSettings {
    std::string corner;
    std::string params_file;
    uint64_t seed = 1;
    bool noise = true;
    double clock_offset_ui = 0;
};

bool read_settings(const char* text, AmiSettings& settings, std::string& error) {
    if (!text) {
        error = "no AMI parameter string";
        return false;
    }
    AmiNode root;
    if (!parse_ami_tree(text, root, error)) {
        error = "garbled AMI parameter string: " + error;
        return false;
    }
    if (root.children.empty()) {
        error = "the AMI parameter string holds no parameters";
        return false;
    }
    for (const AmiNode& node : root.children) {
        if (!node.children.empty() || node.values.size() != 1) {
            error = "AMI parameter " + node.name + " needs exactly one value";
            return false;
        }
        const std::string& value = node.values[0];
        char* end = nullptr;
        errno = 0;
        if (node.name == "params_file") {
            settings.params_file = value;
        } else if (node.name == "corner") {
            bool known = false;
            for (const char* corner : kCorners) known = known || value == corner;
            if (!known) {
                error = "unknown corner " + value + ", the kit holds tt, ss and ff";
                return false;
            }
            settings.corner = value;
        } else if (node.name == "seed") {
            long long seed = std::strtoll(value.c_str(), &end, 10);
            if (value.empty() || *end || errno || seed < 0) {
                error = "AMI parameter seed is not a whole number: " + value;
                return false;
            }
            settings.seed = static_cast<uint64_t>(seed);
        } else if (node.name == "noise") {
            if (value != "0" && value != "1") {
                error = "AMI parameter noise must be 0 or 1";
                return false;
            }
            settings.noise = value == "1";
        } else if (node.name == "clock_offset_ui") {
            double offset = std::strtod(value.c_str(), &end);
            if (value.empty() || *end || errno || !std::isfinite(offset) || std::fabs(offset) > 4) {
                error = "AMI parameter clock_offset_ui is not a number within 4 UI: " + value;
                return false;
            }
            settings.clock_offset_ui = offset;
        } else {
            error = "unknown AMI parameter " + node.name;
            return false;
        }
    }
    if (settings.params_file.empty() && settings.corner.empty()) {
        error = "the AMI parameter string names no params_file and no corner";
        return false;
    }
    return true;
}

// Folder of this library, where the kit keeps its parameter files
std::string library_folder() {
    Dl_info info;
    if (!dladdr(reinterpret_cast<void*>(&library_folder), &info) || !info.dli_fname) return ".";
    std::string path = info.dli_fname;
    size_t slash = path.rfind('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

class AmiModel {
public:
    AmiModel(const ModelParams& params, const AmiSettings& settings, double dt_s, double bit_time_s)
        : params_(params),
          dt_ps_(dt_s * 1e12),
          half_ui_s_(bit_time_s / 2),
          ctle_(params_, dt_s),
          sampler_(params_, settings.seed, settings.noise, settings.clock_offset_ui * kUiPs) {
        ctle_.reset_steady();

        // The loop takes empty words until the first word arrives
        for (int k = 0; k < params_.deser_latency_cycles; ++k) apply(loop_.clock(SampleWords()));
    }

    bool get_wave(double* wave, long size, double* clock_times, std::string& error) {
        // Equalise and keep the slicer input
        for (long i = 0; i < size; ++i) {
            wave[i] = ctle_.step(wave[i]);
            buffer_.push_back(wave[i]);
        }
        samples_ += size;

        // Sample every period that the wave now covers
        double covered_ps = (samples_ - 1) * dt_ps_;
        auto volts = [this](double t) { return volts_at(t); };
        while (true) {
            PeriodInstants at = sampler_.next_instants();
            if (std::max(at.data_odd, at.edge_odd) >= covered_ps) break;
            if (at.data_even < first_ps()) {
                error = "a sampling instant fell before the kept wave";
                return false;
            }
            SampleWords word;
            bool done = sampler_.sample_next(volts, word);
            pending_.push_back(at.data_even * 1e-12 - half_ui_s_);
            pending_.push_back(at.data_odd * 1e-12 - half_ui_s_);
            if (done) apply(loop_.clock(word));
        }

        // Hand out about one clock time per bit of this call, the rest next time
        long room = static_cast<long>(std::floor(size * dt_ps_ / kUiPs)) + 1;
        long written = 0;
        while (written < room && !pending_.empty()) {
            clock_times[written++] = pending_.front();
            pending_.pop_front();
        }
        clock_times[written] = -1;

        // Drop the wave before the next instant
        PeriodInstants next = sampler_.next_instants();
        double keep_from = std::min(next.data_even, next.edge_even) - 4 * dt_ps_;
        long drop = static_cast<long>(std::floor(keep_from / dt_ps_)) - base_;
        drop = std::min<long>(drop, static_cast<long>(buffer_.size()) - 2);
        if (drop > 0) {
            buffer_.erase(buffer_.begin(), buffer_.begin() + drop);
            base_ += drop;
        }
        return true;
    }

    std::string out_string() const {
        return "(jerphi (code " + std::to_string(loop_.code()) + ") (edges " + std::to_string(loop_.edges()) +
               "))";
    }

    const ModelParams& params() const { return params_; }

private:
    void apply(const Bus& bus) {
        int data_code = code_for_bus(bus.dg, bus.dm);
        int edge_code = code_for_bus(bus.eg, bus.em);
        if (data_code < 0 || edge_code < 0) {
            bad_bus_ = true;
            return;
        }
        sampler_.set_cycle_code(loop_.edges() - 1 + params_.retime_latency_cycles, data_code, edge_code);
    }

    double first_ps() const { return base_ * dt_ps_; }

    double volts_at(double t_ps) const {
        double index = t_ps / dt_ps_ - base_;
        if (index <= 0) return buffer_.front();
        size_t low = static_cast<size_t>(index);
        if (low + 1 >= buffer_.size()) return buffer_.back();
        double fraction = index - low;
        return buffer_[low] + fraction * (buffer_[low + 1] - buffer_[low]);
    }

public:
    bool bad_bus_ = false;
    std::string message;
    std::string params_out;

private:
    ModelParams params_;
    double dt_ps_;
    double half_ui_s_;
    CtleFilter ctle_;
    Sampler sampler_;
    LoopDriver loop_;
    std::vector<double> buffer_;
    long base_ = 0;
    long samples_ = 0;
    std::deque<double> pending_;
};

}  // namespace

extern "C" {

long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char* AMI_parameters_in, char** AMI_parameters_out, void** AMI_memory_handle, char** msg) {
    std::string error;
    if (AMI_memory_handle) *AMI_memory_handle = nullptr;
    if (AMI_parameters_out) *AMI_parameters_out = nullptr;
    auto fail = [&](const std::string& reason) {
        init_message = "jerphi AMI_Init: " + reason;
        if (msg) *msg = const_cast<char*>(init_message.c_str());
        return 0L;
    };
    if (!AMI_memory_handle) return fail("no memory handle pointer");
    if (!impulse_matrix || row_size < 2 || aggressors < 0)
        return fail("no impulse response, or fewer than two samples");
    if (!(sample_interval > 0) || !(bit_time > 0) || !std::isfinite(sample_interval) || !std::isfinite(bit_time))
        return fail("the sample interval and bit time must be positive");
    if (sample_interval > bit_time / 4) return fail("the sample interval must be at most a quarter of a bit");

    AmiSettings settings;
    if (!read_settings(AMI_parameters_in, settings, error)) return fail(error);

    // An empty params_file takes the kit's file of the corner
    if (settings.params_file.empty())
        settings.params_file = library_folder() + "/params_" + settings.corner + ".txt";
    ModelParams params;
    if (!read_params(settings.params_file, params, error)) return fail(error);
    if (!settings.corner.empty() && params.corner != settings.corner)
        return fail("the parameter file " + settings.params_file + " is for corner " +
                    (params.corner.empty() ? std::string("(none)") : params.corner) + ", not " + settings.corner);

    // Equalise the victim and every aggressor
    for (long row = 0; row <= aggressors; ++row)
        apply_ctle(params, sample_interval, impulse_matrix + row * row_size, row_size);

    auto model = std::make_unique<AmiModel>(params, settings, sample_interval, bit_time);
    model->message = "jerphi model at corner " + (params.corner.empty() ? std::string("unnamed") : params.corner) +
                     " from " + settings.params_file;
    model->params_out = model->out_string();
    if (msg) *msg = const_cast<char*>(model->message.c_str());
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(model->params_out.c_str());
    *AMI_memory_handle = model.release();
    return 1;
}

long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                 void* AMI_memory) {
    auto* model = static_cast<AmiModel*>(AMI_memory);
    if (!model || !wave || wave_size < 1 || !clock_times) return 0;
    std::string error;
    if (!model->get_wave(wave, wave_size, clock_times, error)) {
        model->message = "jerphi AMI_GetWave: " + error;
        return 0;
    }
    if (model->bad_bus_) {
        model->message = "jerphi AMI_GetWave: the loop drove an invalid bus";
        return 0;
    }
    model->params_out = model->out_string();
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(model->params_out.c_str());
    return 1;
}

long AMI_Close(void* AMI_memory) {
    delete static_cast<AmiModel*>(AMI_memory);
    return 1;
}

}  // extern "C"
