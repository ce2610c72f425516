// Tests of the C++ loop copy
#include <cstdio>
#include <cstdlib>

#include "cdr.h"

using namespace jerphi;

namespace {

int failures = 0;

void expect(bool condition, const char* what) {
    std::printf("test_cdr: %-60s %s\n", what, condition ? "ok" : "FAIL");
    if (!condition) {
        ++failures;
    }
}

// Words with a transition at every bit; the edge samples equal the bit before (early) or after (late)
SampleWords alternating(bool early) {
    SampleWords words;
    words.den = 0x0;
    words.don = 0xf;
    words.een = early ? 0x0 : 0xf;
    words.eon = early ? 0xf : 0x0;
    return words;
}

// No transition after an alternating word, whose last bit is 1
SampleWords quiet() {
    SampleWords words;
    words.den = words.don = words.een = words.eon = 0xf;
    return words;
}

LoopSettings track(unsigned kp, unsigned ki) {
    LoopSettings settings;
    settings.kp = kp;
    settings.ki = ki;
    return settings;
}

}  // namespace

int main() {
    // Bus of known codes, worked out from the slot rule by hand
    struct Known {
        int code;
        unsigned gray;
        unsigned mux;
    };
    const Known known[] = {{0, 0x0, 0x8}, {1, 0x1, 0x8}, {4, 0x6, 0x0}, {8, 0xc, 0x1},
                           {15, 0x8, 0x3}, {16, 0x0, 0x7}, {20, 0x6, 0xf}, {31, 0x8, 0xc}};
    bool buses = true;
    for (const Known& k : known) {
        const Bus bus = bus_for_code(k.code);
        buses = buses && bus.dg == k.gray && bus.dm == k.mux && bus.eg == k.gray && bus.em == k.mux;
    }
    expect(buses, "bus of codes 0, 1, 4, 8, 15, 16, 20 and 31");

    bool inverse = true;
    bool one_step = true;
    for (int code = 0; code < 32; ++code) {
        const Bus a = bus_for_code(code);
        const Bus b = bus_for_code((code + 1) % 32);
        inverse = inverse && code_for_bus(a.dg, a.dm) == code;
        one_step = one_step && __builtin_popcount(a.dg ^ b.dg) == 1 && __builtin_popcount(a.dm ^ b.dm) <= 1;
    }
    expect(inverse, "code_for_bus inverts bus_for_code for all 32 codes");
    expect(one_step, "each step: one Gray bit and at most one mux bit");
    expect(code_for_bus(0x0, 0x5) == -1 && code_for_bus(0x10, 0x8) == -1 && code_for_bus(0x0, 0x18) == -1,
           "an invalid bus gives -1");

    // Vote direction and pipeline: word at edge 1, vote after edge 2, code after edge 3
    CdrLoop loop;
    loop.reset();
    expect(loop.code() == 0 && loop.phase() == 512 && loop.frequency() == 0 && loop.vote() == 0,
           "reset: code 0 at half a code, no frequency");
    loop.clock(alternating(true), track(128, 0));
    const int vote_after_one = loop.vote();
    loop.clock(quiet(), track(128, 0));
    const int vote_after_two = loop.vote();
    const int phase_after_two = loop.phase();
    loop.clock(quiet(), track(128, 0));
    expect(vote_after_one == 0 && vote_after_two == 1 && phase_after_two == 512 && loop.phase() == 640 &&
               loop.vote() == 0,
           "early word votes UP one edge later and moves 1/8 code one edge after that");

    loop.reset();
    loop.clock(alternating(false), track(100, 0));
    loop.clock(quiet(), track(100, 0));
    loop.clock(quiet(), track(100, 0));
    expect(loop.vote() == 0 && loop.phase() == 412, "late word votes DN and moves earlier by kp");

    // Proportional step is limited to 1/8 code
    loop.reset();
    for (int i = 0; i < 10; ++i) {
        loop.clock(alternating(true), track(255, 0));
    }
    const int before = loop.phase();
    loop.clock(alternating(true), track(255, 0));
    expect(loop.phase() - before == 128, "kp above 128 steps 1/8 code");

    // Integral path: ki per vote, its limit, and floor rounding into the phase
    loop.reset();
    for (int i = 0; i < 3; ++i) {
        loop.clock(alternating(true), track(0, 64));
    }
    expect(loop.frequency() == 64 && loop.phase() == 512, "integral path steps ki per vote");
    for (int i = 0; i < 200; ++i) {
        loop.clock(alternating(true), track(0, 255));
    }
    expect(loop.frequency() == 8192, "integral path stops at 0.125 code per update");
    loop.reset();
    loop.clock(alternating(false), track(0, 1));
    loop.clock(quiet(), track(0, 1));
    loop.clock(quiet(), track(0, 1));
    const int held = loop.phase();
    loop.clock(quiet(), track(0, 1));
    expect(loop.frequency() == -1 && held == 512 && loop.phase() == 511,
           "a frequency of -1/64 LSB moves the phase down by one LSB per update");

    // Forced modes walk one code per update through the limiter
    loop.reset();
    LoopSettings forced;
    forced.mode = kLoopForcedUp;
    bool up = true;
    for (int i = 1; i <= 40; ++i) {
        loop.clock(alternating(false), forced);
        up = up && loop.code() == i % 32 && loop.phase() % 1024 == 512;
    }
    expect(up && loop.frequency() == 0, "forced UP: one code per update against late votes");
    forced.mode = kLoopForcedDown;
    bool down = true;
    for (int i = 1; i <= 10; ++i) {
        const int code = loop.code();
        loop.clock(alternating(true), forced);
        down = down && loop.code() == (code + 31) % 32;
    }
    expect(down, "forced DN: one code per update against early votes");
    forced.mode = kLoopForcedCode;
    forced.forced_code = 20;
    loop.reset();
    int steps = 0;
    bool walk = true;
    for (int i = 0; i < 30; ++i) {
        const int code = loop.code();
        loop.clock(SampleWords(), forced);
        if (loop.code() != code) {
            ++steps;
            walk = walk && loop.code() == (code + 31) % 32;
        }
    }
    expect(walk && steps == 12 && loop.code() == 20, "forced code 20 from 0: twelve steps down, then held");

    // Settings the sequencer applies
    expect(kAcquireSettings.kp == 128 && kAcquireSettings.ki == 128 && kTrackSettings.kp == 32 &&
               kTrackSettings.ki == 16 && kAcquireCycles == 160 && kAcquireSettings.mode == kLoopTrack &&
               kTrackSettings.mode == kLoopTrack,
           "acquire and track settings");

    std::printf("test_cdr: %d failures\n", failures);
    return failures == 0 ? 0 : 1;
}
