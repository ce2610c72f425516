// Self-checking logic bench on the model's front end
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vtb_logic.h"
#include "cdr.h"
#include "frontend.h"
#include "frontend_dpi.h"
#include "measure.h"
#include "verilated.h"

namespace {

using logicbench::kUiPerUpdate;

// Register map
constexpr unsigned kRegLoop = 0x00;
constexpr unsigned kRegKpAcquire = 0x01;
constexpr unsigned kRegKiAcquire = 0x02;
constexpr unsigned kRegKpTrack = 0x03;
constexpr unsigned kRegKiTrack = 0x04;
constexpr unsigned kRegAcquireCycles = 0x05;
constexpr unsigned kRegChecker = 0x06;
constexpr unsigned kRegCommand = 0x07;
constexpr unsigned kRegStatus = 0x10;
constexpr unsigned kRegCode = 0x11;
constexpr unsigned kRegPhase = 0x12;
constexpr unsigned kRegFrequency = 0x13;
constexpr unsigned kRegErrors = 0x14;
constexpr unsigned kRegVote = 0x15;
constexpr unsigned kRegId = 0x3f;

// Sequencer states and status codes
constexpr int kStateRun = 4;
constexpr int kStateFail = 6;
constexpr unsigned kStatusNoInput = 1;
constexpr unsigned kStatusNoSync = 3;

// Lock: the data sample stays within two codes of where it settles
constexpr double kLockUi = 2.0 / 16.0;
constexpr double kLimitCycleCodes = 0.5;
constexpr int kLimitCycleHalfWindow = 16;

struct BenchError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Sample {
    int code = 0;
    double phase = 0;
    double error_ui = 0;
    bool locked = false;
    bool fault = false;
    bool sync = false;
    int state = 0;
    int vote = 0;
    jerphi::Bus bus;
    long bits = 0;
    long bit_errors = 0;
};

class Bench {
public:
    Bench() : context_(new VerilatedContext), top_(new Vtb_logic(context_.get())) {
        context_->fatalOnError(false);
        top_->clk250 = 1;
        top_->rst_n = 1;
        top_->closed = 0;
        top_->eval();

        // Verilator starts every flop at 0, so run the reset synchroniser high once to give reset an edge
        for (int i = 0; i < 3; ++i) {
            tick();
        }
        samples.clear();
    }

    ~Bench() {
        top_->final();
        close();
    }

    void open(const std::string& params, const std::string& options) {
        close();
        link_ = jfe_open(params.c_str(), options.c_str());
        if (link_ == nullptr) {
            throw BenchError("the front end did not open (" + options + "): " + jfe_last_error());
        }
        frontend_attach(link_);
        top_->closed = 1;
        samples.clear();
    }

    void close() {
        if (link_ != nullptr) {
            frontend_attach(nullptr);
            jfe_close(link_);
            link_ = nullptr;
        }
    }

    // Words straight from the ports instead of the front end
    void open_loop() {
        close();
        top_->closed = 0;
        samples.clear();
    }

    void words(unsigned den, unsigned don, unsigned een, unsigned eon) {
        top_->den_in = den;
        top_->don_in = don;
        top_->een_in = een;
        top_->eon_in = eon;
    }

    // One clk250 period: the falling edge calls the front end, register inputs change with it
    void tick() {
        top_->clk250 = 0;
        top_->eval();
        if (top_->closed && (top_->frontend_status != 0 || !frontend_failure().empty())) {
            throw BenchError("the front end failed: " + frontend_failure());
        }
        top_->reg_write = write_pending_;
        top_->reg_addr = address_;
        top_->reg_wdata = data_;
        write_pending_ = false;
        top_->clk250 = 1;
        top_->eval();
        if (context_->gotError()) {
            throw BenchError("the simulation stopped on an error");
        }
        record();
    }

    void run(long updates) {
        for (long i = 0; i < updates; ++i) {
            tick();
        }
    }

    // Asynchronous assertion, release at a falling edge, two edges to leave the synchroniser
    void reset() {
        top_->rst_n = 0;
        top_->eval();
        for (int i = 0; i < 4; ++i) {
            tick();
        }
        top_->clk250 = 0;
        top_->eval();
        top_->rst_n = 1;
        top_->eval();
        top_->clk250 = 1;
        top_->eval();
        record();
        tick();
    }

    void write(unsigned address, unsigned data) {
        address_ = address;
        data_ = data;
        write_pending_ = true;
        tick();
    }

    // Read data is registered, so it is valid after the edge that takes the address
    unsigned read(unsigned address) {
        address_ = address;
        tick();
        return top_->reg_rdata;
    }

    void assert_reset(bool low) {
        top_->rst_n = low ? 0 : 1;
        top_->eval();
    }

    Vtb_logic& top() { return *top_; }
    jfe_link* link() { return link_; }
    std::vector<Sample> samples;

private:
    void record() {
        Sample sample;
        sample.phase = top_->phase / 1024.0;
        sample.code = top_->phase >> 10;
        sample.error_ui = link_ ? jfe_phase_error_ui(link_) : 0.0;
        sample.locked = top_->locked;
        sample.fault = top_->fault;
        sample.sync = top_->checker_sync;
        sample.state = top_->state;
        sample.vote = top_->up ? 1 : (top_->dn ? -1 : 0);
        sample.bus.dg = top_->dg;
        sample.bus.dm = top_->dm;
        sample.bus.eg = top_->eg;
        sample.bus.em = top_->em;
        sample.bits = link_ ? jfe_bits_sent(link_) : 0;
        sample.bit_errors = link_ ? jfe_bit_errors(link_) : 0;
        samples.push_back(sample);
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vtb_logic> top_;
    jfe_link* link_ = nullptr;
    bool write_pending_ = false;
    unsigned address_ = 0;
    unsigned data_ = 0;
};

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// One printed check of a case
struct Verdict {
    bool pass = true;
    void check(bool condition, const std::string& what) {
        std::printf("  %-62s %s\n", what.c_str(), condition ? "ok" : "FAIL");
        pass = pass && condition;
    }
};

// Channel impulse for every case, or none for the front end's lossless default
std::string channel_path;

std::string base_options(const std::string& pattern, int seed, double centre, bool noise = true) {
    std::ostringstream text;
    text << "pattern=" << pattern << ";seed=" << seed << ";noise=" << (noise ? 1 : 0) << ";centre_code=" << centre;
    if (!channel_path.empty()) {
        text << ";channel=" << channel_path;
    }
    return text.str();
}

constexpr double kCentreCode = 6.6;

// Walk to a code in the forced-code mode, checking every step
bool walk_to(Bench& bench, int target, int limit) {
    bench.write(kRegLoop, (static_cast<unsigned>(target) << 8) | jerphi::kLoopForcedCode);
    int previous = bench.samples.back().code;
    for (int i = 0; i < limit; ++i) {
        bench.tick();
        const int code = bench.samples.back().code;
        const int step = ((code - previous) + 32) % 32;
        if (step != 0 && step != 1 && step != 31) {
            return false;
        }
        previous = code;
        if (code == target) {
            bench.tick();
            return bench.samples.back().code == target;
        }
    }
    return false;
}

struct LockResult {
    double settled_error_ui = 0;
    long lock_update = -1;
    long locked_update = -1;
    int settled = -1;
    long errors_after_lock = -1;
};

// Release the loop into the sequencer at the current code and follow it
LockResult lock_from_here(Bench& bench, long updates, std::ofstream* trace, int start) {
    const size_t first = bench.samples.size();
    bench.write(kRegLoop, jerphi::kLoopTrack);
    bench.run(updates);

    std::vector<double> errors;
    std::vector<int> codes;
    LockResult result;
    for (size_t i = first; i < bench.samples.size(); ++i) {
        const Sample& s = bench.samples[i];
        errors.push_back(s.error_ui);
        codes.push_back(s.code);
        if (result.locked_update < 0 && s.locked) {
            result.locked_update = static_cast<long>(i - first);
        }
        if (trace != nullptr) {
            *trace << start << ' ' << (i - first) << ' ' << (i - first) * kUiPerUpdate << ' ' << s.code << ' '
                   << s.phase << ' ' << s.error_ui << '\n';
        }
    }
    // Settled phase error: the mean over the second half of the run
    const std::vector<double> second_half(errors.begin() + errors.size() / 2, errors.end());
    result.settled_error_ui = logicbench::mean_of(second_half);
    for (double& error : errors) {
        error -= result.settled_error_ui;
    }
    result.lock_update = logicbench::settle_index(errors, kLockUi);
    if (result.lock_update >= 0) {
        result.settled = logicbench::settled_code(codes, result.lock_update + (codes.size() - result.lock_update) / 2);
        const Sample& at_lock = bench.samples[first + result.lock_update];
        result.errors_after_lock = bench.samples.back().bit_errors - at_lock.bit_errors;
    }
    return result;
}

// Case 1
bool case_lock(Bench& bench, const std::string& params) {
    std::printf("case lock_from_codes: lock from codes 0, 8, 16 and 24, eye centre at code %.1f\n", kCentreCode);
    Verdict verdict;
    long worst = 0;
    for (int start : {0, 8, 16, 24}) {
        bench.open(params, base_options("prbs7", 11 + start, kCentreCode));
        bench.reset();
        verdict.check(walk_to(bench, start, 40), "walk to code " + std::to_string(start) + " one code per update");
        const LockResult result = lock_from_here(bench, 4000, nullptr, start);
        const bool locked = result.lock_update >= 0 && result.locked_update >= 0;
        std::printf("  from code %2d: lock_ui = %ld, locked output after %ld UI, settled code %d, "
                    "settled phase error %+.3f UI, bit errors after lock %ld\n",
                    start, locked ? static_cast<long>(result.lock_update * kUiPerUpdate) : -1,
                    static_cast<long>(result.locked_update * kUiPerUpdate), result.settled, result.settled_error_ui,
                    result.errors_after_lock);
        verdict.check(locked, "from code " + std::to_string(start) + ": phase settled and locked asserted");
        verdict.check(result.errors_after_lock == 0, "from code " + std::to_string(start) + ": no bit errors after lock");
        if (locked) {
            worst = std::max(worst, static_cast<long>(result.lock_update * kUiPerUpdate));
        }
    }
    std::printf("  worst lock_ui = %ld\n", worst);
    return verdict.pass;
}

// Case 2
bool case_tracking(Bench& bench, const std::string& params) {
    std::printf("case tracking: +-300 ppm, 0.1 UIpp at 1 MHz, 1.5 ps rms random jitter\n");
    std::printf("  limit cycle: largest distance of the loop phase (code and fraction) from its centred\n"
                "  %d-update average, after lock; bits counted from 256 updates after locked rises\n",
                2 * kLimitCycleHalfWindow + 1);
    Verdict verdict;
    for (double ppm : {300.0, -300.0}) {
        std::ostringstream options;
        options << base_options("prbs7", ppm > 0 ? 21 : 22, kCentreCode) << ";ppm=" << ppm
                << ";sj_uipp=0.1;sj_hz=1e6;rj_ps=1.5";
        bench.open(params, options.str());
        bench.reset();
        bench.run(16000);

        long locked_at = -1;
        for (size_t i = 0; i < bench.samples.size(); ++i) {
            if (bench.samples[i].locked) {
                locked_at = static_cast<long>(i);
                break;
            }
        }
        const std::string name = format("%+.0f ppm", ppm);
        verdict.check(locked_at >= 0, name + ": locked asserted");
        if (locked_at < 0) {
            continue;
        }
        const size_t from = static_cast<size_t>(locked_at) + 256;
        std::vector<double> phase;
        std::vector<double> errors;
        bool stayed = true;
        for (size_t i = from; i < bench.samples.size(); ++i) {
            phase.push_back(bench.samples[i].phase);
            errors.push_back(bench.samples[i].error_ui * 16.0);
            stayed = stayed && bench.samples[i].locked;
        }
        const long bits = bench.samples.back().bits - bench.samples[from].bits;
        const long errors_count = bench.samples.back().bit_errors - bench.samples[from].bit_errors;
        const double cycle = logicbench::limit_cycle(logicbench::unwrap_codes(phase), kLimitCycleHalfWindow);
        std::printf("  %s: locked after %ld UI, bits %ld, bit errors %ld, limit cycle %.3f codes, "
                    "phase error mean %.3f codes, largest %.3f codes\n",
                    name.c_str(), static_cast<long>(locked_at * kUiPerUpdate), bits, errors_count, cycle,
                    logicbench::mean_of(errors), logicbench::largest_magnitude(errors));
        verdict.check(stayed, name + ": stayed locked");
        verdict.check(bits >= 100000, name + ": at least 100,000 bits compared");
        verdict.check(errors_count == 0, name + ": no bit errors");
        verdict.check(cycle <= kLimitCycleCodes, name + format(": limit cycle within %.1f code", kLimitCycleCodes));
    }
    return verdict.pass;
}

// Case 3
bool case_prbs(Bench& bench, const std::string& params) {
    std::printf("case prbs: checker sync, no errors, then injected errors counted exactly (slicer noise off)\n");
    Verdict verdict;
    const std::vector<long> injected = {40000, 40003, 52000, 64001, 76007};
    for (const std::string pattern : {"prbs7", "prbs31"}) {
        std::ostringstream options;
        options << base_options(pattern, pattern == "prbs7" ? 31 : 32, kCentreCode, false) << ";inject=";
        for (size_t i = 0; i < injected.size(); ++i) {
            options << (i ? "," : "") << injected[i];
        }
        bench.open(params, options.str());
        bench.reset();
        bench.write(kRegChecker, pattern == "prbs7" ? 1 : 2);

        // Clear the count once locked, as a user would
        long waited = 0;
        while (!bench.samples.back().locked && waited < 4000) {
            bench.tick();
            ++waited;
        }
        bench.run(200);
        bench.write(kRegCommand, 2);
        bench.run(4800 - waited - 200);
        const long bits_before = bench.samples.back().bits;
        const unsigned errors_before = bench.read(kRegErrors);
        const bool synced = bench.samples.back().sync && bench.samples.back().locked;
        const long slicer_before = bench.samples.back().bit_errors;
        bench.run(5200);
        const unsigned errors_after = bench.read(kRegErrors);
        const long bits_after = bench.samples.back().bits;
        const long slicer_errors = bench.samples.back().bit_errors - slicer_before;
        long expected = 0;
        for (long index : injected) {
            expected += (index > bits_before && index < bits_after - 64) ? 1 : 0;
        }
        bool stayed = true;
        for (size_t i = bench.samples.size() - 5200; i < bench.samples.size(); ++i) {
            stayed = stayed && bench.samples[i].sync;
        }
        std::printf("  %s: sync and locked by bit %ld, errors %u before the first injected bit, %u after bit %ld, "
                    "expected %ld of %zu injected (the front end counted %ld)\n",
                    pattern.c_str(), bits_before, errors_before, errors_after, bits_after, expected,
                    injected.size(), slicer_errors);
        verdict.check(synced && bench.samples.back().state == kStateRun, pattern + ": checker in sync and locked");
        verdict.check(errors_before == 0, pattern + ": zero errors before injection");
        verdict.check(stayed, pattern + ": sync held through the injected errors");
        verdict.check(expected == static_cast<long>(injected.size()), pattern + ": every injected bit was sent");
        verdict.check(static_cast<long>(errors_after) == expected, pattern + ": errors counted exactly");
    }
    return verdict.pass;
}

// Case 4
bool case_failed_calibration(Bench& bench, const std::string& params) {
    std::printf("case failed_calibration: no lock on dead or wrong data\n");
    Verdict verdict;
    struct Run {
        const char* name;
        const char* pattern;
        unsigned checker;
        unsigned status;
    };
    for (const Run& run : {Run{"all zeros", "zeros", 1, kStatusNoInput}, Run{"PRBS31 into the PRBS7 checker", "prbs31", 1,
                                                                          kStatusNoSync}}) {
        bench.open(params, base_options(run.pattern, 41, kCentreCode));
        bench.reset();
        bench.write(kRegChecker, run.checker);
        bench.run(6000);
        bool ever_sync = false;
        bool ever_locked = false;
        long failed_at = -1;
        for (size_t i = 0; i < bench.samples.size(); ++i) {
            ever_sync = ever_sync || bench.samples[i].sync;
            ever_locked = ever_locked || bench.samples[i].locked;
            if (failed_at < 0 && bench.samples[i].fault) {
                failed_at = static_cast<long>(i);
            }
        }
        const unsigned status = bench.read(kRegStatus);
        std::printf("  %s: fault after %ld cycles, state %u, status code %u\n", run.name, failed_at, status & 7,
                    (status >> 4) & 3);
        verdict.check(!ever_sync, std::string(run.name) + ": checker never in sync");
        verdict.check(!ever_locked, std::string(run.name) + ": locked never asserted");
        verdict.check(bench.top().fault && (status & 7) == kStateFail, std::string(run.name) + ": failure state, fault asserted");
        verdict.check(((status >> 4) & 3) == run.status, std::string(run.name) + ": status code " + std::to_string(run.status));
    }
    return verdict.pass;
}

// Case 5
bool case_registers(Bench& bench, const std::string& params) {
    std::printf("case registers: reset values, write and read back, read-only registers, write timing\n");
    Verdict verdict;
    (void)params;
    bench.open_loop();
    bench.words(0x0, 0x0, 0x0, 0x0);
    bench.reset();

    // Reset values are the settings the C++ copy hands to the model
    verdict.check(bench.read(kRegKpAcquire) == jerphi::kAcquireSettings.kp &&
                      bench.read(kRegKiAcquire) == jerphi::kAcquireSettings.ki &&
                      bench.read(kRegKpTrack) == jerphi::kTrackSettings.kp &&
                      bench.read(kRegKiTrack) == jerphi::kTrackSettings.ki &&
                      bench.read(kRegAcquireCycles) == static_cast<unsigned>(jerphi::kAcquireCycles),
                  "gain and acquisition reset values equal the C++ copy's");
    verdict.check(bench.read(kRegLoop) == 0 && bench.read(kRegChecker) == 1 && bench.read(kRegCommand) == 0,
                  "loop, checker and command reset values");
    verdict.check(bench.read(kRegId) == 0x4a52, "identification register");

    // Every writable field, with patterns that set and clear each bit
    struct Field {
        unsigned address;
        unsigned mask;
        const char* name;
    };
    const Field fields[] = {{kRegLoop, 0x1f03, "LOOP"},         {kRegKpAcquire, 0x00ff, "KP_ACQUIRE"},
                            {kRegKiAcquire, 0x00ff, "KI_ACQUIRE"}, {kRegKpTrack, 0x00ff, "KP_TRACK"},
                            {kRegKiTrack, 0x00ff, "KI_TRACK"},   {kRegAcquireCycles, 0xffff, "ACQUIRE_CYCLES"},
                            {kRegChecker, 0x0003, "CHECKER"}};
    for (const Field& field : fields) {
        bool same = true;
        for (unsigned pattern : {0xffffu, 0x0000u, 0xa5a5u, 0x5a5au, 0x0102u}) {
            bench.write(field.address, pattern);
            same = same && bench.read(field.address) == (pattern & field.mask);
        }
        verdict.check(same, std::string(field.name) + " written and read back");
    }
    bench.write(kRegLoop, 0);
    bench.write(kRegKpAcquire, jerphi::kAcquireSettings.kp);
    bench.write(kRegKiAcquire, jerphi::kAcquireSettings.ki);
    bench.write(kRegKpTrack, jerphi::kTrackSettings.kp);
    bench.write(kRegKiTrack, jerphi::kTrackSettings.ki);
    bench.write(kRegAcquireCycles, static_cast<unsigned>(jerphi::kAcquireCycles));
    bench.write(kRegChecker, 1);

    // Read-only registers ignore writes
    const unsigned id = bench.read(kRegId);
    bench.write(kRegId, 0x1234);
    bench.write(kRegErrors, 0xffff);
    verdict.check(bench.read(kRegId) == id && bench.read(kRegErrors) == 0 && bench.read(kRegCommand) == 0,
                  "ID, ERRORS and COMMAND do not keep written values");

    // Status registers read the live values
    bench.write(kRegLoop, (9u << 8) | jerphi::kLoopForcedCode);
    bench.run(12);
    const Sample& now = bench.samples.back();
    const unsigned code_read = bench.read(kRegCode);
    const unsigned phase_read = bench.read(kRegPhase);
    const unsigned frequency_read = bench.read(kRegFrequency);
    const unsigned vote_read = bench.read(kRegVote);
    const unsigned status_read = bench.read(kRegStatus);
    verdict.check(code_read == 9 && static_cast<int>(code_read) == now.code &&
                      phase_read == static_cast<unsigned>(now.phase * 1024) && frequency_read == 0 && vote_read == 0 &&
                      (status_read & 7) == 5,
                  "CODE, PHASE, FREQUENCY, VOTE and STATUS read the loop and sequencer");
    bench.write(kRegLoop, 0);

    // A write is taken by the rising edge that samples reg_write, and not before
    bench.read(kRegKpTrack);
    const unsigned before = bench.top().reg_rdata;
    bench.write(kRegKpTrack, 0x3c);
    const unsigned at_edge = bench.top().reg_rdata;
    bench.tick();
    const unsigned after = bench.top().reg_rdata;
    std::printf("  KP_TRACK on reg_rdata: %u before, %u after the write edge, %u one edge later\n", before, at_edge, after);
    verdict.check(before == jerphi::kTrackSettings.kp && at_edge == before && after == 0x3c,
                  "write takes effect at its clk250 edge, read one edge later");
    const int code = bench.samples.back().code;
    bench.write(kRegLoop, jerphi::kLoopForcedUp);
    const int code_at_write = bench.samples.back().code;
    bench.tick();
    const int code_next = bench.samples.back().code;
    verdict.check(code_at_write == code && code_next == (code + 1) % 32,
                  "forced UP moves the code at the first edge after the write");
    bench.write(kRegLoop, 0);
    return verdict.pass;
}

bool one_code_step(const jerphi::Bus& from, const jerphi::Bus& to) {
    auto bits = [](unsigned value) { return __builtin_popcount(value); };
    return bits(from.dg ^ to.dg) == 1 && bits(from.dm ^ to.dm) <= 1;
}

// Case 6
bool case_forced(Bench& bench, const std::string& params) {
    std::printf("case forced_modes: forced UP, forced DN and a forced code, one code per update\n");
    Verdict verdict;
    bench.open(params, base_options("prbs7", 61, kCentreCode));
    bench.reset();

    for (unsigned mode : {jerphi::kLoopForcedUp, jerphi::kLoopForcedDown}) {
        bench.write(kRegLoop, mode);
        const size_t first = bench.samples.size();
        bench.run(40);
        bool ok = true;
        for (size_t i = first; i < bench.samples.size(); ++i) {
            const Sample& a = bench.samples[i - 1];
            const Sample& b = bench.samples[i];
            const int step = mode == jerphi::kLoopForcedUp ? 1 : 31;
            ok = ok && b.code == (a.code + step) % 32 && one_code_step(a.bus, b.bus) &&
                 jerphi::code_for_bus(b.bus.dg, b.bus.dm) == b.code;
        }
        verdict.check(ok, std::string(mode == jerphi::kLoopForcedUp ? "forced UP" : "forced DN") +
                              ": 40 updates of exactly one code, one Gray bit and at most one mux bit each");
    }

    // Forced codes up and down, the shorter way round
    for (int target : {13, 29, 2, 18}) {
        bench.write(kRegLoop, (static_cast<unsigned>(target) << 8) | jerphi::kLoopForcedCode);
        const int from = bench.samples.back().code;
        const int distance = ((target - from) + 32) % 32;
        const int updates = distance <= 15 ? distance : 32 - distance;
        const size_t first = bench.samples.size();
        bench.run(30);
        int reached = -1;
        bool ok = true;
        for (size_t i = first; i < bench.samples.size(); ++i) {
            const Sample& a = bench.samples[i - 1];
            const Sample& b = bench.samples[i];
            if (a.code != b.code) {
                ok = ok && one_code_step(a.bus, b.bus);
            }
            if (reached < 0 && b.code == target) {
                reached = static_cast<int>(i - first) + 1;
            }
            if (reached >= 0) {
                ok = ok && b.code == target;
            }
        }
        std::printf("  code %d to %d: reached after %d updates, shortest walk %d\n", from, target, reached, updates);
        verdict.check(ok && reached == updates, "forced code " + std::to_string(target) + ": walked one code per update and held");
    }
    bench.write(kRegLoop, 0);
    return verdict.pass;
}

// Case 7
bool case_vote_direction(Bench& bench, const std::string& params) {
    std::printf("case vote_direction: the code where the loop settles, sampling clock moved 0.1 UI either way\n");
    Verdict verdict;

    // Find the settled code with the clock where the code puts it
    bench.open(params, base_options("prbs7", 71, kCentreCode));
    bench.reset();
    bench.run(3000);
    std::vector<double> codes;
    for (size_t i = bench.samples.size() - 1000; i < bench.samples.size(); ++i) {
        codes.push_back(bench.samples[i].code);
    }
    const double mean_code = logicbench::mean_of(logicbench::unwrap_codes(codes));
    const int held = static_cast<int>(std::lround(mean_code)) % 32;
    std::printf("  settled at code %.2f on average, held at code %d\n", std::fmod(mean_code, 32.0), held);

    for (double offset : {-0.1, 0.1}) {
        std::ostringstream options;
        options << base_options("prbs7", 71, kCentreCode) << ";clock_offset_ui=" << offset;
        bench.open(params, options.str());
        bench.reset();

        // Hold the code and sum the votes, then let the loop act on them
        const bool walked = walk_to(bench, held, 40);
        const size_t first = bench.samples.size();
        bench.run(2000);
        long net = 0;
        for (size_t i = first; i < bench.samples.size(); ++i) {
            net += bench.samples[i].vote;
        }
        bench.write(kRegLoop, jerphi::kLoopTrack);
        bench.run(64);
        const int code = bench.samples.back().code;
        const int moved = (code - held + 48) % 32 - 16;
        const char* name = offset < 0 ? "early" : "late";
        std::printf("  clock %.1f UI %s: net vote %+ld over 2000 updates, code %+d after 64 updates released\n",
                    std::fabs(offset), name, net, moved);
        if (offset < 0) {
            verdict.check(walked && net > 0 && moved > 0, "early clock: votes UP and the code moves later");
        } else {
            verdict.check(walked && net < 0 && moved < 0, "late clock: votes DN and the code moves earlier");
        }
    }

    // Latency from the word at the port to the bus, open loop, acquisition gains
    bench.open_loop();
    bench.reset();
    bench.words(0x0, 0x0, 0x0, 0x0);
    bench.run(4);
    bench.write(kRegCommand, 1);
    bench.run(4);
    const int start = bench.samples.back().code;
    const int before = bench.samples.back().state;
    bench.words(0x0, 0xf, 0x0, 0xf);
    int latency = -1;
    for (int edge = 1; edge <= 8 && latency < 0; ++edge) {
        bench.tick();
        if (bench.samples.back().phase != bench.samples[bench.samples.size() - 2].phase) {
            latency = edge;
        }
    }
    std::printf("  word on the port at a falling edge to a phase change: %d rising edges (from code %d, state %d)\n",
                latency, start, before);
    verdict.check(latency == 3, "the logic takes three edges from word to bus, within the six-cycle loop budget");
    return verdict.pass;
}

// Case 8
bool case_reset(Bench& bench, const std::string& params) {
    std::printf("case reset: code 0 on both buses after reset, eg = dg and em = dm throughout\n");
    Verdict verdict;
    bench.open(params, base_options("prbs7", 81, kCentreCode));
    bench.reset();
    const jerphi::Bus reset_bus = bench.samples.back().bus;
    verdict.check(reset_bus.dg == 0 && reset_bus.dm == 8 && reset_bus.eg == 0 && reset_bus.em == 8,
                  "after reset: dg 0, dm 8, eg 0, em 8 (code 0)");

    // Move away, then reset between edges
    bench.write(kRegLoop, jerphi::kLoopForcedUp);
    bench.run(11);
    const int moved = bench.samples.back().code;
    bench.assert_reset(true);
    Vtb_logic& top = bench.top();
    const bool cleared = top.dg == 0 && top.dm == 8 && top.eg == 0 && top.em == 8 && !top.locked && !top.fault;
    bench.run(3);
    const bool held = top.dg == 0 && top.dm == 8 && top.eg == 0 && top.em == 8;
    bench.assert_reset(false);
    bench.run(2);
    const bool after = bench.samples.back().code == 0 && bench.read(kRegLoop) == 0;
    std::printf("  reset asserted at code %d between edges\n", moved);
    verdict.check(cleared && held, "asynchronous reset: code 0 on both buses at once and while held");
    verdict.check(after, "after release: code 0 and registers at their reset values");
    std::printf("  bus assertion failures over the whole bench: %d\n", top.bus_mismatches);
    verdict.check(top.bus_mismatches == 0, "assertion eg == dg and em == dm held on every edge of every case");
    return verdict.pass;
}

int run_bench(const std::string& params) {
    std::printf("logic bench: parameters %s, channel %s\n", params.c_str(),
                channel_path.empty() ? "none (lossless)" : channel_path.c_str());
    Bench bench;
    using Case = bool (*)(Bench&, const std::string&);
    const Case cases[] = {case_lock,           case_tracking, case_prbs,           case_failed_calibration,
                          case_registers,      case_forced,   case_vote_direction, case_reset};
    int failures = 0;
    int count = 0;
    for (Case test : cases) {
        const bool pass = test(bench, params);
        ++count;
        failures += pass ? 0 : 1;
        std::printf("  verdict: %s\n", pass ? "pass" : "FAIL");
        std::fflush(stdout);
    }
    std::printf("cases = %d\n", count);
    std::printf("failures = %d\n", failures);
    return 0;
}

// Training for the model and lane benches
int run_training(const std::string& params, const std::string& options, const std::string& trace_path,
                 long updates) {
    std::ofstream trace(trace_path);
    if (!trace) {
        throw BenchError("can't write the trace file " + trace_path);
    }
    trace << "# start update ui code phase_codes phase_error_ui\n";
    Bench bench;
    long worst = 0;
    int settled_from_zero = -1;
    bool all_locked = true;
    for (int start : {0, 8, 16, 24}) {
        bench.open(params, options);
        bench.reset();
        if (!walk_to(bench, start, 40)) {
            throw BenchError("the forced-code walk to " + std::to_string(start) + " failed");
        }
        const LockResult result = lock_from_here(bench, updates, &trace, start);
        const long lock_ui = result.lock_update >= 0 ? static_cast<long>(result.lock_update * kUiPerUpdate) : -1;
        std::printf("lock_ui_from_%d = %ld\n", start, lock_ui);
        std::printf("settled_code_from_%d = %d\n", start, result.settled);
        std::printf("settled_phase_error_ui_from_%d = %.4f\n", start, result.settled_error_ui);
        if (lock_ui < 0) {
            all_locked = false;
        } else {
            worst = std::max(worst, lock_ui);
        }
        if (start == 0) {
            settled_from_zero = result.settled;
        }
    }
    if (!trace) {
        throw BenchError("writing the trace file " + trace_path + " failed");
    }
    std::printf("lock_ui_worst = %ld\n", all_locked ? worst : -1);
    std::printf("settled_code = %d\n", settled_from_zero);
    std::printf("training: settled_code is the code reached from code 0, where the logic starts after reset\n");
    return all_locked ? 0 : 1;
}

// Vote harness: one line per clk250 cycle, "den don een eon" in hex
int run_votes(const std::string& path) {
    std::ifstream in(path);
    if (!in) {
        throw BenchError("can't read the word file " + path);
    }
    struct Words {
        unsigned den, don, een, eon;
    };
    std::vector<Words> lines;
    std::string line;
    long number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#') {
            continue;
        }
        Words w;
        char extra;
        if (std::sscanf(line.c_str(), "%x %x %x %x %c", &w.den, &w.don, &w.een, &w.eon, &extra) != 4 || w.den > 15 ||
            w.don > 15 || w.een > 15 || w.eon > 15) {
            throw BenchError("garbled line " + std::to_string(number) + " in " + path + ": " + line);
        }
        lines.push_back(w);
    }
    if (lines.empty()) {
        throw BenchError("no words in " + path);
    }

    // The word taken at one edge is voted at the next
    Bench bench;
    bench.open_loop();
    bench.reset();
    long early = 0, late = 0, up = 0, down = 0, hold = 0;
    for (size_t i = 0; i <= lines.size(); ++i) {
        if (i < lines.size()) {
            bench.words(lines[i].den, lines[i].don, lines[i].een, lines[i].eon);
        }
        bench.tick();
        if (i == 0) {
            continue;
        }
        Vtb_logic& top = bench.top();
        const int vote = top.up ? 1 : (top.dn ? -1 : 0);
        std::printf("cycle %zu vote %+d early %u late %u\n", i - 1, vote, top.early, top.late);
        early += top.early;
        late += top.late;
        up += vote > 0;
        down += vote < 0;
        hold += vote == 0;
    }
    std::printf("cycles = %zu\n", lines.size());
    std::printf("votes_up = %ld\nvotes_dn = %ld\nvotes_hold = %ld\nnet_vote = %ld\n", up, down, hold, up - down);
    std::printf("early = %ld\nlate = %ld\n", early, late);
    return 0;
}

void usage() {
    std::fprintf(stderr,
                 "usage: logic_bench bench PARAMS [CHANNEL]\n"
                 "       logic_bench train PARAMS OPTIONS TRACE [UPDATES]\n"
                 "       logic_bench vote WORDS\n");
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(1, argv);
    const std::string mode = argc > 1 ? argv[1] : "";
    try {
        if (mode == "bench" && (argc == 3 || argc == 4)) {
            channel_path = argc == 4 ? argv[3] : "";
            return run_bench(argv[2]);
        }
        if (mode == "train" && (argc == 5 || argc == 6)) {
            const long updates = argc == 6 ? std::atol(argv[5]) : 4000;
            if (updates < 100) {
                throw BenchError("the training needs at least 100 updates");
            }
            return run_training(argv[2], argv[3], argv[4], updates);
        }
        if (mode == "vote" && argc == 3) {
            return run_votes(argv[2]);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }
    usage();
    return 2;
}
