// Vote input stream for the RTL and C++ loop comparison
#include "cdr.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <random>

using jerphi::CdrLoop;
using jerphi::LoopSettings;
using jerphi::SampleWords;

namespace {

constexpr int kSegmentCycles = 1500;

// Settings of one segment, cycling through every mode and a wide range of gains
LoopSettings segment_settings(int segment, std::mt19937& rng) {
    LoopSettings settings;
    std::uniform_int_distribution<unsigned> byte(0, 255);
    std::uniform_int_distribution<unsigned> code(0, 31);
    switch (segment % 8) {
    case 0:
        settings = jerphi::kAcquireSettings;
        break;
    case 1:
        settings = jerphi::kTrackSettings;
        break;
    case 2:
        settings.kp = byte(rng);
        settings.ki = byte(rng);
        break;
    case 3:
        settings.mode = jerphi::kLoopForcedUp;
        break;
    case 4:
        settings.mode = jerphi::kLoopForcedDown;
        break;
    case 5:
        settings.mode = jerphi::kLoopForcedCode;
        settings.forced_code = code(rng);
        break;
    case 6:
        settings.kp = 255;
        settings.ki = 255;
        break;
    default:
        settings.kp = byte(rng) & 0x3f;
        settings.ki = byte(rng) & 0x0f;
        break;
    }

    // Other fields change too, where the mode ignores them
    if (settings.mode != jerphi::kLoopForcedCode) {
        settings.forced_code = code(rng);
    }
    return settings;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: record_stream CYCLES FILE\n");
        return 2;
    }
    const long cycles = std::atol(argv[1]);
    std::FILE* out = std::fopen(argv[2], "w");
    if (cycles <= 0 || out == nullptr) {
        std::fprintf(stderr, "record_stream: bad cycle count or can't write %s\n", argv[2]);
        return 2;
    }

    std::mt19937 rng(20261);
    std::normal_distribution<double> jitter(0.0, 0.02);
    std::uniform_int_distribution<unsigned> nibble(0, 15);
    std::uniform_real_distribution<double> uniform(0.0, 1.0);

    CdrLoop loop;
    loop.reset();
    LoopSettings settings;
    double centre = 6.6;
    double drift = 0.0;
    unsigned previous = 0;
    unsigned lfsr = 0x7f;
    std::fprintf(out, "# den don een eon kp ki mode forced_code, hex, one clk250 cycle a line\n");

    for (long cycle = 0; cycle < cycles; ++cycle) {
        const int segment = static_cast<int>(cycle / kSegmentCycles);
        if (cycle % kSegmentCycles == 0) {
            settings = segment_settings(segment, rng);
            drift = (uniform(rng) - 0.5) * 0.1;
        }
        centre = std::fmod(centre + drift + 32.0, 32.0);

        // Words from the loop's own code against a moving eye, or random, or quiet
        SampleWords words;
        const int kind = (segment / 8) % 3;
        if (kind == 1 && segment % 2 == 1) {
            words.den = nibble(rng);
            words.don = nibble(rng);
            words.een = nibble(rng);
            words.eon = nibble(rng);
        } else if (kind == 2 && segment % 4 == 3) {
            words = SampleWords();
        } else {
            // Full gains run open loop, a quarter UI early or late, to reach the integrator's limits
            double offset = (loop.code() - centre) / 16.0;
            offset -= std::floor(offset + 0.5);
            if (segment % 8 == 6) {
                offset = (segment / 8) % 2 == 0 ? -0.25 : 0.25;
            }
            for (int i = 0; i < 8; ++i) {
                const unsigned bit = ((lfsr >> 6) ^ (lfsr >> 5)) & 1;
                lfsr = ((lfsr << 1) | bit) & 0x7f;
                double late = offset + jitter(rng);
                late -= std::floor(late + 0.5);
                const unsigned edge = late < 0 ? previous : bit;
                const int index = i / 2;
                if (i % 2 == 0) {
                    words.den |= bit << index;
                    words.eon |= edge << index;
                } else {
                    words.don |= bit << index;
                    words.een |= edge << index;
                }
                previous = bit;
            }
        }

        std::fprintf(out, "%x %x %x %x %02x %02x %x %02x\n", words.den, words.don, words.een, words.eon,
                     settings.kp, settings.ki, settings.mode, settings.forced_code);
        loop.clock(words, settings);
    }

    if (std::fclose(out) != 0) {
        std::fprintf(stderr, "record_stream: write failed\n");
        return 2;
    }
    std::printf("record_stream: wrote %ld cycles to %s\n", cycles, argv[2]);
    return 0;
}
