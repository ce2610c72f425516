// RTL loop (cdr_core) against the C++ copy on a recorded stream
#include "Vcdr_core.h"
#include "cdr.h"
#include "verilated.h"

#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: cdr_compare STREAM MIN_CYCLES\n");
        return 2;
    }
    const long min_cycles = std::atol(argv[2]);
    std::FILE* in = std::fopen(argv[1], "r");
    if (in == nullptr) {
        std::fprintf(stderr, "cdr_compare: can't read %s\n", argv[1]);
        return 2;
    }

    auto context = std::make_unique<VerilatedContext>();
    auto rtl = std::make_unique<Vcdr_core>(context.get());
    jerphi::CdrLoop copy;
    copy.reset();

    // Reset the RTL with the clock low; the reset needs a falling edge
    rtl->clk = 0;
    rtl->rst_n = 1;
    rtl->eval();
    rtl->rst_n = 0;
    rtl->eval();
    rtl->rst_n = 1;
    rtl->eval();

    long cycles = 0;
    long mismatches = 0;
    long votes[3] = {0, 0, 0};
    long modes[4] = {0, 0, 0, 0};
    long saturated[2] = {0, 0};
    long wraps[2] = {0, 0};
    int last_code = copy.code();
    long line_number = 0;
    char line[256];
    while (std::fgets(line, sizeof line, in) != nullptr) {
        ++line_number;
        if (line[0] == '#') {
            continue;
        }
        unsigned den, don, een, eon, kp, ki, mode, forced;
        char extra;
        if (std::sscanf(line, "%x %x %x %x %x %x %x %x %c", &den, &don, &een, &eon, &kp, &ki, &mode, &forced,
                        &extra) != 8 ||
            den > 15 || don > 15 || een > 15 || eon > 15 || kp > 255 || ki > 255 || mode > 3 || forced > 31) {
            std::fprintf(stderr, "cdr_compare: garbled line %ld: %s", line_number, line);
            return 2;
        }

        // One rising edge on both
        rtl->den = den;
        rtl->don = don;
        rtl->een = een;
        rtl->eon = eon;
        rtl->kp = kp;
        rtl->ki = ki;
        rtl->mode = mode;
        rtl->forced_code = forced;
        rtl->eval();
        rtl->clk = 1;
        rtl->eval();
        rtl->clk = 0;
        rtl->eval();

        jerphi::SampleWords words;
        words.den = den;
        words.don = don;
        words.een = een;
        words.eon = eon;
        jerphi::LoopSettings settings;
        settings.kp = kp;
        settings.ki = ki;
        settings.mode = mode;
        settings.forced_code = forced;
        copy.clock(words, settings);
        ++cycles;

        // Compare code, phase, integral path, vote and both buses
        const jerphi::Bus bus = copy.bus();
        const int rtl_vote = rtl->up ? 1 : (rtl->dn ? -1 : 0);
        const int rtl_frequency = static_cast<int16_t>(rtl->frequency);
        const bool same = (rtl->phase >> 10) == copy.code() && rtl->phase == copy.phase() &&
                          rtl_frequency == copy.frequency() && rtl_vote == copy.vote() && rtl->dg == bus.dg &&
                          rtl->dm == bus.dm && rtl->eg == bus.eg && rtl->em == bus.em;
        if (!same) {
            if (mismatches < 10) {
                std::printf("cycle %ld: rtl code %d phase %d freq %d vote %d bus %x %x %x %x, "
                            "c++ code %d phase %d freq %d vote %d bus %x %x %x %x\n",
                            cycles, rtl->phase >> 10, rtl->phase, rtl_frequency, rtl_vote, rtl->dg, rtl->dm,
                            rtl->eg, rtl->em, copy.code(), copy.phase(), copy.frequency(), copy.vote(), bus.dg,
                            bus.dm, bus.eg, bus.em);
            }
            ++mismatches;
        }
        // Coverage of the stream
        ++votes[copy.vote() + 1];
        ++modes[mode];
        if (copy.frequency() == 8192) ++saturated[1];
        if (copy.frequency() == -8192) ++saturated[0];
        if (last_code == 31 && copy.code() == 0) ++wraps[1];
        if (last_code == 0 && copy.code() == 31) ++wraps[0];
        last_code = copy.code();

        if (cycles % 20000 == 0) {
            std::printf("cdr_compare: %ld cycles, %ld mismatches\n", cycles, mismatches);
        }
    }
    std::fclose(in);
    rtl->final();

    std::printf("votes: %ld DN, %ld hold, %ld UP\n", votes[0], votes[1], votes[2]);
    std::printf("modes: %ld track, %ld forced UP, %ld forced DN, %ld forced code\n", modes[0], modes[1], modes[2],
                modes[3]);
    std::printf("integral path at its limits: %ld low, %ld high; code wraps: %ld down, %ld up\n", saturated[0],
                saturated[1], wraps[0], wraps[1]);
    std::printf("compared_cycles = %ld\n", cycles);
    std::printf("mismatches = %ld\n", mismatches);
    if (cycles == 0 || cycles < min_cycles) {
        std::fprintf(stderr, "cdr_compare: the stream holds %ld cycles, fewer than %ld\n", cycles, min_cycles);
        return 2;
    }
    for (long count : {votes[0], votes[1], votes[2], modes[0], modes[1], modes[2], modes[3], saturated[0],
                       saturated[1], wraps[0], wraps[1]}) {
        if (count == 0) {
            std::fprintf(stderr, "cdr_compare: the stream leaves a vote, mode, limit or wrap unexercised\n");
            return 1;
        }
    }
    return mismatches == 0 ? 0 : 1;
}
