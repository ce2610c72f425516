// CDR loop as the sequencer runs it
#pragma once

#include "cdr.h"

namespace jerphi {

// The acquire gains for kAcquireCycles edges, then the track gains
class LoopDriver {
public:
    LoopDriver() { loop_.reset(); }

    Bus clock(const SampleWords& words) {
        const LoopSettings& settings = edges_ < kAcquireCycles ? kAcquireSettings : kTrackSettings;
        loop_.clock(words, settings);
        ++edges_;
        return loop_.bus();
    }

    Bus bus() const { return loop_.bus(); }
    int code() const { return loop_.code(); }
    long edges() const { return edges_; }

private:
    CdrLoop loop_;
    long edges_ = 0;
};

}  // namespace jerphi
