// CDR loop: vote, loop filter and mapper
#include "cdr.h"

namespace jerphi {

// Loop constants, equal to those of rtl/loop_filter.sv
namespace {

constexpr int kPhaseBits = 15;
constexpr int kPhaseMask = (1 << kPhaseBits) - 1;
constexpr int kFractionBits = 10;
constexpr int kOneCode = 1 << kFractionBits;
constexpr int kResetPhase = kOneCode / 2;
constexpr unsigned kProportionalMax = 128;
constexpr int kFrequencyMax = 8192;
constexpr int kFrequencyShift = 6;

int clamp(int value, int low, int high) {
    return value < low ? low : (value > high ? high : value);
}

// Arithmetic shift right, rounding towards minus infinity as in the RTL
int shift_floor(int value, int bits) {
    return value >= 0 ? value >> bits : -((-value + (1 << bits) - 1) >> bits);
}

int gray(int value) {
    return value ^ (value >> 1);
}

// Mux bit of each slot: 1 where the slot holds P(s+4) in window code/4
unsigned mux_bits(int code) {
    const int window = code / 4;
    unsigned bits = 0;
    for (int offset = -1; offset <= 2; ++offset) {
        const int phase = (window + offset + 8) % 8;
        if (phase >= 4) {
            bits |= 1u << (phase % 4);
        }
    }
    return bits;
}

}  // namespace

// Register reset values of rtl/regs.sv
const LoopSettings kAcquireSettings = {128, 128, kLoopTrack, 0};
const LoopSettings kTrackSettings = {32, 16, kLoopTrack, 0};
const int kAcquireCycles = 160;

struct CdrLoop::State {
    SampleWords words;
    unsigned previous_don3 = 0;
    int vote = 0;
    int phase = kResetPhase;
    int frequency = 0;
};

CdrLoop::CdrLoop() : state_(new State) {}

CdrLoop::~CdrLoop() {
    delete state_;
}

void CdrLoop::reset() {
    *state_ = State();
}

// Alexander votes over the eight transitions of a word, in time order
static int vote_of(const SampleWords& words, unsigned previous_don3) {
    int early = 0;
    int late = 0;
    unsigned last = previous_don3 & 1;
    for (int i = 0; i < 4; ++i) {
        const unsigned triples[2][3] = {
            {last, (words.eon >> i) & 1, (words.den >> i) & 1},
            {(words.den >> i) & 1, (words.een >> i) & 1, (words.don >> i) & 1},
        };
        for (const auto& t : triples) {
            if (t[0] != t[2]) {
                if (t[1] == t[0]) {
                    ++early;
                } else {
                    ++late;
                }
            }
        }
        last = (words.don >> i) & 1;
    }
    return early > late ? 1 : (late > early ? -1 : 0);
}

void CdrLoop::clock(const SampleWords& words, const LoopSettings& settings) {
    State& s = *state_;
    const int code_now = s.phase >> kFractionBits;

    // Loop filter and limiter
    int step = 0;
    int frequency = s.frequency;
    switch (settings.mode & 3) {
    case kLoopTrack: {
        const int kp = static_cast<int>(settings.kp > kProportionalMax ? kProportionalMax : settings.kp & 0xff);
        const int ki = static_cast<int>(settings.ki & 0xff);
        step = s.vote * kp + shift_floor(s.frequency, kFrequencyShift);
        frequency = clamp(s.frequency + s.vote * ki, -kFrequencyMax, kFrequencyMax);
        break;
    }
    case kLoopForcedUp:
        step = 2 * kOneCode;
        frequency = 0;
        break;
    case kLoopForcedDown:
        step = -2 * kOneCode;
        frequency = 0;
        break;
    default: {
        const int distance = static_cast<int>((settings.forced_code - code_now) & 31);
        step = distance == 0 ? 0 : (distance < 16 ? 2 * kOneCode : -2 * kOneCode);
        frequency = 0;
        break;
    }
    }
    step = clamp(step, -kOneCode, kOneCode);

    // Vote of the word taken at the last edge
    const int vote = vote_of(s.words, s.previous_don3);

    s.phase = (s.phase + step) & kPhaseMask;
    s.frequency = frequency;
    s.vote = vote;
    s.previous_don3 = (s.words.don >> 3) & 1;
    s.words.den = words.den & 15;
    s.words.don = words.don & 15;
    s.words.een = words.een & 15;
    s.words.eon = words.eon & 15;
}

int CdrLoop::code() const {
    return state_->phase >> kFractionBits;
}

Bus CdrLoop::bus() const {
    return bus_for_code(code());
}

int CdrLoop::vote() const {
    return state_->vote;
}

int CdrLoop::phase() const {
    return state_->phase;
}

int CdrLoop::frequency() const {
    return state_->frequency;
}

Bus bus_for_code(int code) {
    code &= 31;
    Bus bus;
    bus.dg = static_cast<unsigned>(gray(code % 16));
    bus.dm = mux_bits(code);
    bus.eg = bus.dg;
    bus.em = bus.dm;
    return bus;
}

int code_for_bus(unsigned gray_code, unsigned mux) {
    for (int code = 0; code < 32; ++code) {
        const Bus bus = bus_for_code(code);
        if (bus.dg == (gray_code & 15) && bus.dm == (mux & 15) && gray_code < 16 && mux < 16) {
            return code;
        }
    }
    return -1;
}

}  // namespace jerphi
