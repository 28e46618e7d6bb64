#pragma once

#include "link.hpp"

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

constexpr int deemph_codes = 21;
constexpr int term_codes = 128;
constexpr int reference_samples = 40;  // clk500 cycles of the divider's settling, 80 ns
constexpr int pad_step_limit = 4096;   // samples of the pad step, 2 ns at 0.5 ps
constexpr int launch_limit = 256;      // bits and crossings of the launch path bench

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Figures of one corner's block benches, read from lines of `name = number`.
struct Parameters {
    double vdd = 0.0;                                // V
    double rscale = 1.0;
    double cscale = 1.0;
    std::array<double, deemph_codes> main_current{};  // A, main tail at each de-emphasis code
    std::array<double, deemph_codes> post_current{};  // A, post tail
    double pad_current_edge = 0.0;                   // s, 10 to 90%
    // Differential pad voltage step of the driver bench at code 0 into the reference load,
    // from the settled zeros (0) to the settled ones (1), one sample every time_step.
    std::vector<double> pad_step;
    // Shift of the pad crossings of the launch path bench (phase buffers to pads) against vdd.
    double path_delay_per_volt = 0.0;                // s/V
    // Mux output settling of the launch path bench at code 0 (PathSettling in link.hpp).
    double mux_slope = 0.0;                          // 1/s
    double mux_slow_share = 0.0;
    double mux_slow_tau = 0.0;                       // s
    // The launch path bench's pattern and its pad crossings, for the branch timing.
    LaunchEdges launch;
    std::array<double, term_codes> termination{};    // ohm, pad leg at mid-swing
    std::array<double, term_codes> replica{};        // V, replica node
    double replica_reference = 0.0;                  // V, 3/4 vdd from the divider
    double comparator_offset = 0.0;                  // V, input-referred, latch
    std::array<double, reference_samples> reference_excess{};  // V, divider above its settled level, one a decision
};

Parameters read_parameters(const std::string& path);

}
