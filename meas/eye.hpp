#pragma once

#include "waveform.hpp"

#include <vector>

namespace meas {

struct EyeSetup {
    double unit_interval = 62.5e-12;  // s
    double window_start = 0.0;        // s, t0 of the counted window
    int bits = 0;                     // N, counted bits
    double step = 0.5e-12;            // s, phase grid
    int max_latency = 64;             // UI, highest offset searched
};

// Sample k of the window, at t0 + k UI + slicer_phase, carries sent[k + latency].
struct Eye {
    int bits = 0;               // compared at the slicer
    int errors = 0;             // sign errors at the slicer
    double height = 0.0;        // V, negative when closed
    double width = 0.0;         // UI
    double slicer_phase = 0.0;  // s, in [0, UI)
    int latency = 0;            // UI
};

Eye measure_eye(const Signal& v, const std::vector<int>& sent, const EyeSetup& setup);

}
