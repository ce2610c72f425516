// CDR loop: vote, loop filter and mapper
#pragma once

namespace jerphi {

// Sample words of one clk250 cycle, bit i as on den, don, een and eon
struct SampleWords {
    unsigned den = 0;
    unsigned don = 0;
    unsigned een = 0;
    unsigned eon = 0;
};

// Register fields that the loop reads
struct LoopSettings {
    unsigned kp = 0;
    unsigned ki = 0;
    unsigned mode = 0;
    unsigned forced_code = 0;
};

// Interpolator bus as the logic drives it
struct Bus {
    unsigned dg = 0;
    unsigned dm = 0;
    unsigned eg = 0;
    unsigned em = 0;
};

// Mode field values
enum LoopMode : unsigned {
    kLoopTrack = 0,
    kLoopForcedUp = 1,
    kLoopForcedDown = 2,
    kLoopForcedCode = 3,
};

// Gains the sequencer applies, and how long it acquires
extern const LoopSettings kAcquireSettings;
extern const LoopSettings kTrackSettings;
extern const int kAcquireCycles;

// One update per clk250 rising edge; UP moves the clock later (code + 1)
class CdrLoop {
public:
    CdrLoop();
    ~CdrLoop();
    CdrLoop(const CdrLoop&) = delete;
    CdrLoop& operator=(const CdrLoop&) = delete;

    void reset();
    void clock(const SampleWords& words, const LoopSettings& settings);
    int code() const;
    Bus bus() const;
    int vote() const;

    // Phase accumulator (code and 10 fractional bits) and integral path
    int phase() const;
    int frequency() const;

private:
    struct State;
    State* state_;
};

// Bus bits for a code, and the code a bus selects (-1 if the bus is invalid)
Bus bus_for_code(int code);
int code_for_bus(unsigned gray, unsigned mux);

}  // namespace jerphi
