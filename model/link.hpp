#pragma once

#include "../channel/rlgc.hpp"

#include <array>
#include <cmath>
#include <complex>
#include <vector>

namespace model {

using channel::complex;

// TIME GRID
// Responses come from one inverse FFT of 262144 points at 0.5 ps, a 131 ns period and a
// 7.63 MHz frequency step. The skin effect's tail is long, so a 32 ns period, which must end
// at the DC value, read the step 0.6% high at 10 ns.
constexpr double time_step = 0.5e-12;        // s
constexpr int response_points = 1 << 18;
constexpr double response_period = response_points * time_step;  // s
constexpr double unit_interval = 62.5e-12;   // s
constexpr int samples_per_ui = 125;

// NETWORK FROM PAD CURRENT TO FAR END
// One side of the pair. The pad leg returns to vdd and the far-end load to 0.7 V, both AC
// ground, so the pair's differential voltage is this transimpedance times the differential
// current (current sunk from padn less current sunk from padp).
struct Network {
    double termination = 50.0;          // ohm, calibrated pad leg
    double near_capacitance = 150e-15;  // F, pad and ESD
    double far_capacitance = 150e-15;   // F, bench receiver pad
    double far_load = 50.0;             // ohm
    double reference_line = 50.0;       // ohm, the driver bench's matched lossless line and load
    channel::Line line;
};

complex far_load_impedance(const Network& network, double frequency);
complex line_input_impedance(const Network& network, double frequency);
complex transimpedance(const Network& network, double frequency);  // ohm

// RESPONSES
// Response to a unit current step whose linear ramp lasts ramp seconds (the 10 to 90% edge
// over 0.8), sampled every time_step from the start of the ramp over response_points.
std::vector<double> impulse_response(const Network& network, double ramp);  // ohm/s
std::vector<double> step_response(const Network& network, double ramp);     // ohm
double ramp_from_edge(double edge_10_90);                                   // s

// Response to the driver's own step. pad_step is the pad voltage step that the driver bench
// gives into the reference load (the calibrated leg, the pad and a matched lossless line),
// from 0 to 1, every time_step. The current that makes it is that step over the reference
// load's impedance, so the far end is the step times Zt(f) Yref(f) / Yref(0): the pad's own
// edge, capacitance and settling stay in, and the network after the pad is the lane's.
complex reference_admittance(const Network& network, double frequency);     // S
std::vector<double> impulse_response_from_pad(const Network& network, const std::vector<double>& pad_step);  // ohm/s
std::vector<double> step_response_from_pad(const Network& network, const std::vector<double>& pad_step);     // ohm

void inverse_fft(std::vector<complex>& values);  // unnormalised, size a power of two
void forward_fft(std::vector<complex>& values);

// DRIVER
// Bit 1 steers the main tail to padn, so padp is high. The post tail takes the previous
// bit inverted: with the previous bit at 1 it sinks from padp.
struct Taps {
    double main = 0.0;  // A
    double post = 0.0;  // A
};

Taps ideal_taps(int code, double total);  // A, current split of the 64 units
double drive_current(const Taps& taps, int bit, int previous_bit);  // A, differential

// EDGE NOISE
// Every bit boundary moves by a Gaussian random jitter and by the supply ripple times the
// pad edge's sensitivity to vdd. The ripple is a sine at the supply network's impedance peak.
struct EdgeNoise {
    double jitter_rms = 0.5e-12;       // s, at the pad
    double ripple_pp = 0.020;          // V
    double ripple_frequency = 670e6;   // Hz
    double delay_per_volt = 0.0;       // s/V, pad crossing against vdd
    unsigned seed = 1;                 // std::mt19937

    double ripple_shift_pp() const { return std::fabs(ripple_pp * delay_per_volt); }  // s
};

std::vector<double> edge_shifts(const EdgeNoise& noise, int boundaries);  // s

// DATA-DEPENDENT EDGES
// The mux output does not settle within a UI: after the fast part of its edge a share of the
// swing is left, which decays with a time constant of several UI. A data edge therefore starts
// from a level that depends on the bits before it, and the predriver and driver, which limit,
// pass on the time at which the mux output crosses zero rather than its level. The mux output
// for a step from settled -1 to settled +1 is -1 + 2 g(t), t from the crossing of that isolated
// step:
//   g(t) = 0.5 + slope t, held within 0 and 1, before the crossing
//   g(t) = min(0.5 + slope t, 1 - slow_share exp(-t / slow_tau)) after it.
// Each data edge sits where the superposed mux output crosses zero, against an isolated step.
struct PathSettling {
    double slope = 0.0;       // 1/s, of g at the crossing
    double slow_share = 0.0;  // of the swing, still to come at the crossing
    double slow_tau = 0.0;    // s
};
double path_step(const PathSettling& path, double t);  // g(t)
// Shift of the data edge at each bit boundary k (into bit k), 0 where the bit does not change.
// The run starts settled at bit 0 after a run of zeros.
std::vector<double> data_edge_shifts(const PathSettling& path, const std::vector<int>& bits);  // s

// BRANCH TIMING
// Bit k goes out on mux branch k mod 8: the serializer puts bit j of each word on d[j mod 8],
// and phase j opens branch j j UI into the word. Each branch's edges come offset[branch] late,
// and the edge into a 1 comes duty_error later than the edge into a 0 (half of it either way).
// Both are what the launch path bench's pad crossings show once the model's own pad step and
// data edges are taken out of them.
constexpr int branches = 8;

struct BranchTiming {
    std::array<double, branches> offset{};  // s, summing to 0
    double duty_error = 0.0;                // s, rising edges against falling edges
    double fit_rms = 0.0;                   // s, of the launch bench's crossings left after the fit
};

// The launch path bench: a pattern after long zeros (bit 0 on branch 0) and the pad's zero
// crossing at each change of it, in order, from the first crossing.
struct LaunchEdges {
    std::vector<int> bits;
    std::vector<double> crossings;  // s
};

// The model's own pad crossings for the launch pattern, the pad step put down at each change
// of the bits and moved by the data edge shifts, from the first crossing.
std::vector<double> modelled_crossings(const std::vector<double>& pad_step, const PathSettling& path,
                                       const std::vector<int>& bits);  // s
// Least squares of measured less modelled crossings on a constant, the eight offsets and the
// duty error.
BranchTiming fit_branch_timing(const LaunchEdges& launch, const std::vector<double>& pad_step,
                               const PathSettling& path);

// TAP EDGES
// Start of each tap's current change at boundary k, from k UI. The main tap's change carries bit
// k, so it moves by clock_shifts[k] + data_shifts[k] and by the timing of branch k mod 8 and of
// bit k's direction. The post tap's change carries bit k - 1 through the post mux, whose branch
// k - 1 is opened by phase k, one UI later: it moves by clock_shifts[k] + data_shifts[k - 1], by
// the offset of phase k's branch and by the direction of bit k - 1.
struct TapEdges {
    std::vector<double> main;  // s
    std::vector<double> post;  // s
};
TapEdges tap_edges(const std::vector<int>& bits, const std::vector<double>& clock_shifts,
                   const std::vector<double>& data_shifts, const BranchTiming& timing);

// FAR-END WAVEFORM
// Superposes one step response for each change of a tap's current. The run starts settled at
// the current of a bit 0 after a bit 0.
std::vector<double> far_end_waveform(const std::vector<double>& step, const Taps& taps, const std::vector<int>& bits,
                                     const TapEdges& edges);  // V, every time_step
// The same with clock and data shifts and no branch timing.
std::vector<double> far_end_waveform(const std::vector<double>& step, const Taps& taps, const std::vector<int>& bits,
                                     const std::vector<double>& clock_shifts,
                                     const std::vector<double>& data_shifts);  // V, every time_step
// The same with no data-dependent shift.
std::vector<double> far_end_waveform(const std::vector<double>& step, const Taps& taps, const std::vector<int>& bits,
                                     const std::vector<double>& shifts);  // V, every time_step

// STATISTICAL EYE
// The pulse is the far-end response to one bit of +1 against -1 symbols at the chosen code,
// sampled every time_step. Pad jitter is applied as a shift of the sampling phase, which
// passes it to the far end unfiltered. The deterministic edges (branch offsets, duty error and
// data edges of a run) enter the same way, each edge of the run with equal weight and
// independent of the ISI, which counts the worst edge with the worst neighbours.
struct StatisticalSetup {
    double error_rate = 1e-12;
    double jitter_rms = 0.0;       // s
    double ripple_shift_pp = 0.0;  // s
    std::vector<double> edge_shifts;  // s, deterministic shift of each data edge of a run
    double phase_step = 0.1e-12;   // s
    int cursors_after = 160;       // UI of the pulse's tail that carry ISI
    int cursors_before = 8;        // UI
};

struct StatisticalEye {
    double width = 0.0;  // UI
    double centre = 0.0; // s, from the pulse's start
    std::vector<double> phase;  // s, from the centre, over two UI: the bathtub
    std::vector<double> rate;   // error rate at each phase
};

std::vector<double> symbol_pulse(const std::vector<double>& step, const Taps& taps);  // V
StatisticalEye statistical_eye(const std::vector<double>& pulse, const StatisticalSetup& setup);
std::vector<double> jitter_weights(const StatisticalSetup& setup);  // on the phase grid, centred

}
