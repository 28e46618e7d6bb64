#include "comparator.hpp"
#include "link.hpp"
#include "parameters.hpp"

#include "../meas/eye.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace model;
using channel::pi;

namespace {

// HARNESS
struct Case {
    std::vector<std::string> misses;

    void expect(bool condition, const std::string& what)
    {
        if (!condition)
            misses.push_back(what);
    }

    void near(const std::string& what, double got, double want, double tolerance)
    {
        if (!(std::fabs(got - want) <= tolerance)) {
            std::ostringstream message;
            message << what << " = " << got << ", want " << want << " +- " << tolerance;
            misses.push_back(message.str());
        }
    }

    void fails(const std::string& what, const std::function<void()>& step, const std::vector<std::string>& mentions)
    {
        try {
            step();
            misses.push_back(what + " gave a result instead of an error");
        } catch (const ParameterError& error) {
            for (const std::string& mention : mentions)
                if (std::string(error.what()).find(mention) == std::string::npos)
                    misses.push_back(what + " error '" + error.what() + "' does not mention '" + mention + "'");
        }
    }
};

struct Tally {
    int passed = 0;
    int failed = 0;

    void run(const std::string& name, const std::function<void(Case&)>& body)
    {
        Case result;
        try {
            body(result);
        } catch (const std::exception& error) {
            result.misses.push_back(std::string("threw ") + error.what());
        }
        if (result.misses.empty()) {
            std::printf("PASS %s\n", name.c_str());
            ++passed;
        } else {
            std::printf("FAIL %s\n", name.c_str());
            for (const std::string& miss : result.misses)
                std::printf("    %s\n", miss.c_str());
            ++failed;
        }
        std::fflush(stdout);
    }
};

double sample(const std::vector<double>& wave, double time)
{
    return wave.at(static_cast<std::size_t>(std::llround(time / time_step)));
}

Network lossless_matched()
{
    Network network;
    network.near_capacitance = 0.0;
    network.far_capacitance = 0.0;
    network.line.rdc = 0.0;
    network.line.rs = 0.0;
    network.line.tan_delta = 0.0;
    return network;
}

// Ideal NRZ pulse of one UI with linear edges of the given length, then a tail of `post`
// for the given count of UI, sampled every time_step from 0.
std::vector<double> ideal_pulse(double edge, double post, int tail = 1)
{
    auto level = [&](double t) {
        auto ramp = [&](double from) { return std::clamp((t - from) / edge, 0.0, 1.0); };
        return ramp(0.0) - (1.0 - post) * ramp(unit_interval) - post * ramp((tail + 1) * unit_interval);
    };
    std::vector<double> pulse(static_cast<std::size_t>((tail + 4) * samples_per_ui));
    for (std::size_t n = 0; n < pulse.size(); ++n)
        pulse[n] = level(static_cast<double>(n) * time_step);
    return pulse;
}

// Gaussian tail: Q(x) = erfc(x / sqrt 2) / 2, solved by bisection.
double inverse_tail(double probability)
{
    double low = 0.0;
    double high = 20.0;
    for (int k = 0; k < 200; ++k) {
        const double middle = 0.5 * (low + high);
        (0.5 * std::erfc(middle / std::sqrt(2.0)) > probability ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

struct Command {
    int status = -1;
    std::string output;
};

Command run(const std::string& command)
{
    Command result;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return result;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    const int raw = pclose(pipe);
    result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    return result;
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_model MITE_MODEL CASES_DIR\n");
        return 2;
    }
    const std::string program = argv[1];
    const std::string cases = argv[2];
    Tally tally;

    // LINE AND NETWORK
    tally.run("matched lossless line: half the source step after 190 ps", [](Case& c) {
        const std::vector<double> step = step_response(lossless_matched(), 0.0);
        const double half = 25.0;  // ohm, 50 ohm source into 50 ohm load
        c.near("step at 185 ps (ohm)", sample(step, 185e-12), 0.0, 0.01 * half);
        c.near("step at 195 ps (ohm)", sample(step, 195e-12), half, 0.01 * half);
        c.near("step at 2 ns (ohm)", sample(step, 2e-9), half, 0.01 * half);
        c.near("step at 30 ns (ohm)", sample(step, 30e-9), half, 0.01 * half);
    });

    tally.run("transimpedance at DC: pad leg against line and far load", [](Case& c) {
        Network network;
        const double line = network.line.rdc * network.line.length;  // ohm
        const double through = line + network.far_load;
        const double want = network.termination * through / (network.termination + through) * network.far_load / through;
        c.near("Z(0) (ohm)", std::abs(transimpedance(network, 0.0)), want, 1e-9);
        c.near("settled step (ohm)", step_response(network, 25e-12).back(), want, 0.002 * want);
    });

    tally.run("pulse against the inverse FFT of 25 S21 at a 50 ohm pad leg", [](Case& c) {
        Network network;
        const double ramp = 25e-12;
        const double start = 2 * unit_interval;

        // reference: 25 S21 of pad, line and far pad between 50 ohm ports, times the pulse spectrum
        std::vector<complex> spectrum(response_points);
        for (int k = 0; k <= response_points / 2; ++k) {
            const double f = k / response_period;
            const double omega = 2.0 * pi * f;
            const channel::Abcd path = channel::shunt_element({0.0, omega * network.near_capacitance})
                                       * channel::line_abcd(network.line, f)
                                       * channel::shunt_element({0.0, omega * network.far_capacitance});
            complex current = unit_interval;
            if (k > 0) {
                const double x = pi * f * ramp;
                const complex box = std::polar(std::sin(x) / x, -x);
                current = box * (std::polar(1.0, -omega * start) - std::polar(1.0, -omega * (start + unit_interval)))
                          / complex{0.0, omega};
            }
            spectrum[static_cast<std::size_t>(k)] = 25.0 * channel::s21(path) * current;
        }
        spectrum[response_points / 2] = spectrum[response_points / 2].real();
        for (int k = response_points / 2 + 1; k < response_points; ++k)
            spectrum[static_cast<std::size_t>(k)] = std::conj(spectrum[static_cast<std::size_t>(response_points - k)]);
        inverse_fft(spectrum);

        // model: one 1 A bit among zeros, by superposed steps
        const std::vector<double> step = step_response(network, ramp);
        std::vector<int> bits(64, 0);
        bits[2] = 1;
        const std::vector<double> wave = far_end_waveform(step, {1.0, 0.0}, bits, std::vector<double>(bits.size(), 0.0));
        double peak = 0.0;
        double worst = 0.0;
        for (std::size_t n = 0; n < wave.size(); ++n) {
            const double reference = spectrum[n].real() / response_period;
            const double modelled = 0.5 * (wave[n] + step.back());
            peak = std::max(peak, std::fabs(reference));
            worst = std::max(worst, std::fabs(modelled - reference));
        }
        c.expect(peak > 0.1, "pulse peak too small to compare");
        c.near("largest difference over peak", worst / peak, 0.0, 0.002);
    });

    // THE DRIVER'S OWN STEP
    // A pad step through the matched lossless line comes back at the far end as the same step,
    // 25 ohm per ampere, 190 ps later; with the pad capacitance in both the reference load and
    // the lane, the ratio of the two cancels it and the step still comes back unchanged.
    tally.run("pad step through the matched lossless line returns the same step, delayed", [](Case& c) {
        std::vector<double> pad_step;
        const int rise = 60;  // samples, a raised cosine over 30 ps
        for (int n = 0; n <= rise; ++n)
            pad_step.push_back(0.5 - 0.5 * std::cos(pi * n / rise));
        for (double capacitance : {0.0, 150e-15}) {
            Network network = lossless_matched();
            network.near_capacitance = capacitance;
            const std::vector<double> step = step_response_from_pad(network, pad_step);
            double worst = 0.0;
            for (int n = -20; n <= rise + 40; ++n) {
                const double time = 190e-12 + n * time_step;
                const double want = 25.0 * (n < 0 ? 0.0 : n > rise ? 1.0 : pad_step[static_cast<std::size_t>(n)]);
                worst = std::max(worst, std::fabs(sample(step, time) - want));
            }
            c.near(capacitance > 0.0 ? "largest difference with 150 fF (ohm)" : "largest difference (ohm)", worst, 0.0,
                   0.001 * 25.0);
        }
    });

    tally.run("pad step from the tt parameter file: 51 samples from 0 to 1", [&](Case& c) {
        const Parameters parameters = read_parameters(cases + "/params_tt.txt");
        c.expect(parameters.pad_step.size() == 51, "pad step has " + std::to_string(parameters.pad_step.size()) + " samples");
        if (parameters.pad_step.size() == 51) {
            c.near("first sample", parameters.pad_step.front(), 0.0, 1e-12);
            c.near("middle sample", parameters.pad_step[25], 0.5, 1e-12);
            c.near("last sample", parameters.pad_step.back(), 1.0, 1e-12);
        }
    });

    tally.run("a pad step that does not end at 1 is refused", [](Case& c) {
        bool refused = false;
        try {
            step_response_from_pad(lossless_matched(), {0.0, 0.5, 0.9});
        } catch (const std::invalid_argument&) {
            refused = true;
        }
        c.expect(refused, "a step ending at 0.9 was taken");
    });

    // TAPS
    tally.run("taps at code 0: ideal split, main only", [](Case& c) {
        const Taps taps = ideal_taps(0, 8e-3);
        c.near("main (mA)", taps.main * 1e3, 8.0, 1e-12);
        c.near("post (mA)", taps.post * 1e3, 0.0, 1e-12);
        c.near("1 after 0 (mA)", drive_current(taps, 1, 0) * 1e3, 8.0, 1e-12);
        c.near("0 after 1 (mA)", drive_current(taps, 0, 1) * 1e3, -8.0, 1e-12);
    });

    tally.run("taps at code 20: 44 and 20 of 64 units, post inverted", [](Case& c) {
        const Taps taps = ideal_taps(20, 8e-3);
        c.near("main (mA)", taps.main * 1e3, 5.5, 1e-12);
        c.near("post (mA)", taps.post * 1e3, 2.5, 1e-12);
        c.near("1 after 0 (mA)", drive_current(taps, 1, 0) * 1e3, 8.0, 1e-12);
        c.near("1 after 1 (mA)", drive_current(taps, 1, 1) * 1e3, 3.0, 1e-12);
        c.near("0 after 1 (mA)", drive_current(taps, 0, 1) * 1e3, -8.0, 1e-12);
        c.near("0 after 0 (mA)", drive_current(taps, 0, 0) * 1e3, -3.0, 1e-12);

        // far end through the matched lossless line: 25 ohm times the current, one UI apart
        const std::vector<double> step = step_response(lossless_matched(), 0.0);
        const std::vector<int> bits = {0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0};
        const std::vector<double> wave = far_end_waveform(step, taps, bits, std::vector<double>(bits.size(), 0.0));
        const double arrival = 190e-12 + 0.5 * unit_interval;
        c.near("settled 0 (mV)", sample(wave, arrival + 3 * unit_interval) * 1e3, -75.0, 0.5);
        c.near("first 1 (mV)", sample(wave, arrival + 4 * unit_interval) * 1e3, 200.0, 0.5);
        c.near("second 1 (mV)", sample(wave, arrival + 5 * unit_interval) * 1e3, 75.0, 0.5);
        c.near("first 0 (mV)", sample(wave, arrival + 7 * unit_interval) * 1e3, -200.0, 0.5);
    });

    tally.run("taps from the tt parameter file at codes 0 and 20", [&](Case& c) {
        const Parameters parameters = read_parameters(cases + "/params_tt.txt");
        c.near("main at code 0 (mA)", parameters.main_current[0] * 1e3, 8.0, 1e-9);
        c.near("post at code 0 (mA)", parameters.post_current[0] * 1e3, 0.0, 1e-9);
        c.near("main at code 20 (mA)", parameters.main_current[20] * 1e3, 5.5, 1e-9);
        c.near("post at code 20 (mA)", parameters.post_current[20] * 1e3, 2.5, 1e-9);
        c.near("edge (ps)", parameters.pad_current_edge * 1e12, 20.0, 1e-9);
        c.near("offset (mV)", parameters.comparator_offset * 1e3, 0.0, 1e-12);
    });

    // DATA-DEPENDENT EDGES
    tally.run("data edges: an edge after a long run has no shift, one after a single bit comes early", [](Case& c) {
        const PathSettling path{0.02e12, 0.19, 232e-12};
        std::vector<int> bits(40, 0);
        bits[30] = 1;  // one bit: a rising edge at 30 after a long run, a falling edge at 31 after one bit
        const std::vector<double> shifts = data_edge_shifts(path, bits);
        c.near("edge after a long run (ps)", shifts[30] * 1e12, 0.0, 1e-6);
        // The falling edge crosses where the rising edge's slow part, still a exp(-(UI + t) / tau)
        // short of the top, equals what the falling ramp has covered: slope t = -a exp(-(UI + t) / tau).
        double t = 0.0;
        for (int n = 0; n < 100; ++n)
            t = -path.slow_share * std::exp(-(unit_interval + t) / path.slow_tau) / path.slope;
        c.near("edge after one bit (ps)", shifts[31] * 1e12, t * 1e12, 1e-6);
        c.expect(t < -5e-12, "the single bit's edge should come more than 5 ps early, got " + std::to_string(t * 1e12));
        c.near("no edge, no shift", shifts[32], 0.0, 0.0);
    });

    tally.run("data edges: with no slow share every shift is 0", [](Case& c) {
        const PathSettling path{0.02e12, 0.0, 232e-12};
        const std::vector<int> bits = {0, 1, 0, 1, 1, 0, 0, 1, 0};
        for (double shift : data_edge_shifts(path, bits))
            c.near("shift (s)", shift, 0.0, 0.0);
    });

    tally.run("data shifts move main and post edges as a clock shift does when they agree", [](Case& c) {
        // With the same shift on every boundary, the post tap's shift from the previous
        // boundary equals its own, so the waveform is the one with that clock shift.
        const std::vector<double> step = step_response(lossless_matched(), 25e-12);
        const Taps taps = ideal_taps(12, 8e-3);
        const std::vector<int> bits = {0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0};
        const std::vector<double> shift(bits.size(), 3e-12), none(bits.size(), 0.0);
        const std::vector<double> by_data = far_end_waveform(step, taps, bits, none, shift);
        const std::vector<double> by_clock = far_end_waveform(step, taps, bits, shift, none);
        double worst = 0.0;
        for (std::size_t n = 0; n < by_data.size(); ++n)
            worst = std::max(worst, std::fabs(by_data[n] - by_clock[n]));
        c.near("largest difference (V)", worst, 0.0, 1e-12);

        // A data shift on one boundary moves the post tap's edge one UI later, not its own.
        std::vector<double> one(bits.size(), 0.0);
        one[2] = 5e-12;
        const std::vector<double> moved = far_end_waveform(step, {0.0, taps.post}, bits, none, one);
        const std::vector<double> still = far_end_waveform(step, {0.0, taps.post}, bits, none, none);
        const double later = 190e-12 + 3 * unit_interval + 0.5 * 25e-12;  // the post edge of bit 2, mid-ramp at the far end
        c.expect(std::fabs(sample(moved, later) - sample(still, later)) > 1e-4, "the post edge of bit 2 did not move");
        const double earlier = 190e-12 + 2 * unit_interval + 0.5 * 25e-12;
        c.near("post tap at boundary 2 (V)", sample(moved, earlier), sample(still, earlier), 1e-9);
    });

    // BRANCH TIMING
    // Crossings made from the model's own plus stated branch offsets and a duty error give
    // those back; a stated duty error narrows the noise-free eye by itself.
    tally.run("branch timing: the launch fit returns stated offsets and duty error", [](Case& c) {
        const PathSettling path{0.02e12, 0.19, 232e-12};
        std::vector<double> pad_step;
        for (int n = 0; n <= 60; ++n)
            pad_step.push_back(0.5 - 0.5 * std::cos(pi * n / 60));
        LaunchEdges launch;
        launch.bits = {0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1};
        const std::array<double, branches> offset = {0.5e-12, -1.0e-12, 0.25e-12, 0.0, 1.2e-12, -0.3e-12, -0.4e-12, -0.25e-12};
        const double duty = 2e-12;
        const std::vector<double> own = modelled_crossings(pad_step, path, launch.bits);
        c.expect(own.size() == 17, "the pattern changes " + std::to_string(own.size()) + " times, want 17");
        std::size_t edge = 0;
        for (std::size_t k = 0; k < launch.bits.size() && edge < own.size(); ++k) {
            const int previous = k > 0 ? launch.bits[k - 1] : 0;
            if (launch.bits[k] == previous)
                continue;
            const double rising = launch.bits[k] ? 0.5 : -0.5;
            launch.crossings.push_back(own[edge++] + offset[k % branches] + rising * duty);
        }
        const double first = launch.crossings.front();
        for (double& crossing : launch.crossings)
            crossing -= first;
        const BranchTiming timing = fit_branch_timing(launch, pad_step, path);
        for (int b = 0; b < branches; ++b)
            c.near("offset of branch " + std::to_string(b) + " (ps)", timing.offset[static_cast<std::size_t>(b)] * 1e12,
                   offset[static_cast<std::size_t>(b)] * 1e12, 1e-6);
        c.near("duty error (ps)", timing.duty_error * 1e12, 2.0, 1e-6);
        c.near("fit rms (ps)", timing.fit_rms * 1e12, 0.0, 1e-6);
    });

    tally.run("a launch pattern that leaves a branch without an edge is refused", [](Case& c) {
        const PathSettling path{0.02e12, 0.0, 232e-12};
        LaunchEdges launch;
        launch.bits = {0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0};
        launch.crossings = {0.0, 500e-12};
        bool refused = false;
        try {
            fit_branch_timing(launch, {0.0, 0.5, 1.0}, path);
        } catch (const std::exception&) {
            refused = true;
        }
        c.expect(refused, "two edges gave eight offsets and a duty error");
    });

    // Through the lossless line at code 0 every crossing falls at one time, so the duty error
    // alone sets the crossings' spread: whole picoseconds land on the eye's 0.5 ps phase grid.
    // Through the lossy line the run starts settled after long zeros, and the skin effect's slow
    // tail leaves the counted window's baseline low, so its rising crossings come later than its
    // falling ones; a duty error that makes rising edges later still adds to that in full, while
    // one the other way first cancels it (not asserted).
    tally.run("a stated duty error narrows the noise-free width by exactly that", [](Case& c) {
        std::vector<int> bits;
        for (int k = 0, state = 0x7f; k < 64 + 127; ++k) {
            const int bit = ((state >> 6) ^ (state >> 5)) & 1;
            state = ((state << 1) | bit) & 0x7f;
            bits.push_back(bit);
        }
        for (int k = 64; k < 64 + 127; ++k)
            bits.push_back(1 - bits[static_cast<std::size_t>(k)]);
        for (int k = 0; k < 16; ++k)
            bits.push_back(bits[static_cast<std::size_t>(64 + k)]);
        const std::vector<double> none(bits.size(), 0.0);
        const auto width = [&](const std::vector<double>& step, int code, double duty) {
            BranchTiming timing;
            timing.duty_error = duty;
            const std::vector<double> wave = far_end_waveform(step, ideal_taps(code, 8e-3), bits,
                                                              tap_edges(bits, none, none, timing));
            meas::Signal far_end;
            far_end.value = wave;
            for (std::size_t n = 0; n < wave.size(); ++n)
                far_end.time.push_back(static_cast<double>(n) * time_step);
            meas::EyeSetup setup;
            setup.unit_interval = unit_interval;
            setup.window_start = 64 * unit_interval;
            setup.bits = 254;
            setup.step = time_step;
            setup.max_latency = 64 + 16;
            return meas::measure_eye(far_end, bits, setup).width * unit_interval;
        };
        const std::vector<double> clean = step_response(lossless_matched(), 25e-12);
        for (double duty : {4e-12, -4e-12, 1e-12})
            c.near("lossless line: narrowing by " + std::to_string(duty * 1e12) + " ps (ps)",
                   (width(clean, 0, 0.0) - width(clean, 0, duty)) * 1e12, std::fabs(duty) * 1e12, 1e-6);
        c.near("lossless line: narrowing by 1.5 ps, to the eye's 0.5 ps grid (ps)",
               (width(clean, 0, 0.0) - width(clean, 0, 1.5e-12)) * 1e12, 1.5, 0.5 + 1e-9);
        const std::vector<double> lossy = step_response(Network{}, 25e-12);
        for (int code : {12}) {
            const double open = width(lossy, code, 0.0);
            c.expect(open > 40e-12, "the lossy eye at code " + std::to_string(code) + " is only "
                                        + std::to_string(open * 1e12) + " ps wide");
            c.near("lossy line at code " + std::to_string(code) + ": narrowing by 4 ps (ps)",
                   (open - width(lossy, code, 4e-12)) * 1e12, 4.0, 1e-6);
        }
    });

    tally.run("the sweep gives every code the same bits and draws", [&](Case& c) {
        const std::string path = cases + "/params_tt.txt";
        const Command sweep = run(program + " " + path + " --bits 254");
        c.expect(sweep.status == 0, "the sweep exited " + std::to_string(sweep.status));
        const auto value = [](const std::string& text, const std::string& key) {
            const auto at = text.find(key + " = ");
            return at == std::string::npos ? std::string() : text.substr(at + key.size() + 3, text.find('\n', at) - at - key.size() - 3);
        };
        const std::string code = value(sweep.output, "deemph_code");
        c.expect(!code.empty(), "no deemph_code");
        if (code.empty())
            return;
        const auto at = sweep.output.find("sweep code " + code + ": eye ");
        c.expect(at != std::string::npos, "no sweep line for code " + code);
        const Command alone = run(program + " " + path + " --bits 254 --deemph " + code);
        c.expect(alone.status == 0, "the run at code " + code + " exited " + std::to_string(alone.status));
        c.expect(value(alone.output, "model_bits_checksum") == value(sweep.output, "model_bits_checksum"),
                 "the bits differ between the sweep and the code alone");
        if (at != std::string::npos) {
            const double swept = std::stod(sweep.output.substr(at + 16 + code.size()));
            c.near("height at the chosen code, swept against alone (mV)", swept,
                   std::stod(value(alone.output, "model_eye_height_mv")), 0.006);
        }
    });

    // SYMBOL PULSE
    // One +1 symbol against -1 at code 20 through the matched lossless line: the main tap for
    // one UI, then the post tap with the opposite sign for the next.
    tally.run("symbol pulse at code 20: main tap, then post tap inverted", [](Case& c) {
        const std::vector<double> step = step_response(lossless_matched(), 0.0);
        const std::vector<double> pulse = symbol_pulse(step, ideal_taps(20, 8e-3));
        const double arrival = 190e-12;
        c.near("before the pulse (mV)", sample(pulse, arrival - 10e-12) * 1e3, 0.0, 0.5);
        c.near("main cursor (mV)", sample(pulse, arrival + 0.5 * unit_interval) * 1e3, 137.5, 0.5);
        c.near("post cursor (mV)", sample(pulse, arrival + 1.5 * unit_interval) * 1e3, -62.5, 0.5);
        c.near("after the pulse (mV)", sample(pulse, arrival + 2.5 * unit_interval) * 1e3, 0.0, 0.5);
    });

    tally.run("symbol pulse with unequal taps in both orders", [](Case& c) {
        const std::vector<double> step = step_response(lossless_matched(), 0.0);
        const double arrival = 190e-12;
        const std::vector<double> heavy = symbol_pulse(step, {6e-3, 1e-3});
        const std::vector<double> light = symbol_pulse(step, {1e-3, 6e-3});
        c.near("main of 6 mA (mV)", sample(heavy, arrival + 0.5 * unit_interval) * 1e3, 150.0, 0.5);
        c.near("post of 1 mA (mV)", sample(heavy, arrival + 1.5 * unit_interval) * 1e3, -25.0, 0.5);
        c.near("main of 1 mA (mV)", sample(light, arrival + 0.5 * unit_interval) * 1e3, 25.0, 0.5);
        c.near("post of 6 mA (mV)", sample(light, arrival + 1.5 * unit_interval) * 1e3, -150.0, 0.5);
    });

    // SETTLING REFERENCE
    tally.run("settling reference from the tt parameter file", [&](Case& c) {
        const Parameters parameters = read_parameters(cases + "/params_tt.txt");
        c.near("excess at decision 0 (mV)", parameters.reference_excess[0] * 1e3, 150.0, 1e-9);
        c.near("excess at decision 9 (mV)", parameters.reference_excess[9] * 1e3, 20.3, 1e-9);
        c.near("excess at the last decision (mV)", parameters.reference_excess[reference_samples - 1] * 1e3, 0.02583, 1e-12);
    });

    // A node 1 mV above the settled reference reads low while the reference is still above it.
    tally.run("comparator against a settling reference", [](Case& c) {
        Comparator comparator;
        comparator.replica.assign(term_codes, 0.526);
        comparator.reference = 0.525;
        comparator.reference_excess = {0.050, 0.010, 0.002, 0.0005};
        c.near("reference before the first decision (V)", comparator.reference_at(-1), 0.575, 1e-12);
        c.near("reference at decision 1 (V)", comparator.reference_at(1), 0.535, 1e-12);
        c.near("reference after the last entry (V)", comparator.reference_at(4), 0.525, 1e-12);
        c.expect(!comparator.decide(10, false, true, 0), "node reads above a reference 50 mV high");
        c.expect(comparator.decide(10, true, true, 0), "swapped decision does not invert");
        c.expect(!comparator.decide(10, false, true, 2), "node reads above a reference 2 mV high");
        c.expect(comparator.decide(10, false, true, 3), "node reads below a reference 0.5 mV high");
        c.expect(comparator.decide(10, false, true, 1000), "node reads below the settled reference");
    });

    // STATISTICAL EYE
    // With linear edges of R and a post-cursor of a, the worst neighbours close the eye
    // outside [R (1 + a) / 2, UI + R / 2], a width of UI - a R / 2.
    tally.run("statistical eye of a noise-free pulse with a post-cursor", [](Case& c) {
        const double edge = 20e-12;
        StatisticalSetup setup;
        const StatisticalEye eye = statistical_eye(ideal_pulse(edge, 0.5), setup);
        c.near("width (ps)", eye.width * unit_interval * 1e12, 62.5 - 0.5 * 20.0 / 2.0, 0.3);
        const StatisticalEye doubled = statistical_eye(ideal_pulse(edge, 1.0 / 1.5), setup);
        c.near("width with a = 2/3 (ps)", doubled.width * unit_interval * 1e12, 62.5 - 20.0 / 3.0, 0.3);
    });

    tally.run("statistical eye of the same pulse as a pre-cursor", [](Case& c) {
        std::vector<double> pulse = ideal_pulse(20e-12, 0.5);
        std::reverse(pulse.begin(), pulse.end());
        const StatisticalEye eye = statistical_eye(pulse, StatisticalSetup{});
        c.near("width (ps)", eye.width * unit_interval * 1e12, 57.5, 0.3);
    });

    // Fifty equal post-cursors of 1/47 of the main close the eye only with 49 or more of them
    // against it (4.5e-14), which the 1e-12 eye ignores. At 1/43, 47 or more (1.9e-11) close it.
    tally.run("statistical eye counts only ISI above 1e-12", [](Case& c) {
        const StatisticalEye open = statistical_eye(ideal_pulse(20e-12, 1.0 / 47.0, 50), StatisticalSetup{});
        const StatisticalEye closed = statistical_eye(ideal_pulse(20e-12, 1.0 / 43.0, 50), StatisticalSetup{});
        c.expect(open.width > 0.6, "width " + std::to_string(open.width) + " UI with cursors of 1/47, want above 0.6");
        c.near("width with cursors of 1/43 (UI)", closed.width, 0.0, 1e-9);
    });

    tally.run("statistical eye with 0.5 ps rms jitter alone", [](Case& c) {
        StatisticalSetup setup;
        setup.jitter_rms = 0.5e-12;
        const StatisticalEye eye = statistical_eye(ideal_pulse(20e-12, 0.0), setup);
        // half the symbols change at a crossing, so each side needs Q(d / sigma) below 2e-12
        const double reach = inverse_tail(2.0 * setup.error_rate) * setup.jitter_rms;
        c.near("width (ps)", eye.width * unit_interval * 1e12, (unit_interval - 2.0 * reach) * 1e12, 0.3);
    });

    tally.run("statistical eye with 2 ps peak-to-peak ripple alone", [](Case& c) {
        StatisticalSetup setup;
        setup.ripple_shift_pp = 2e-12;
        const StatisticalEye eye = statistical_eye(ideal_pulse(20e-12, 0.0), setup);
        c.near("width (ps)", eye.width * unit_interval * 1e12, 62.5 - 2.0, 0.3);
    });

    // PARAMETER FILES
    tally.run("parameter file missing", [&](Case& c) {
        const std::string path = cases + "/no_such_file.txt";
        c.fails("read", [&] { read_parameters(path); }, {path, "cannot open"});
        const Command command = run(program + " " + path);
        c.expect(command.status == 2, "exit status " + std::to_string(command.status) + ", want 2");
        c.expect(command.output.find(path) != std::string::npos, "message does not name the file");
        c.expect(command.output.find("term_code =") == std::string::npos, "printed a figure");
    });

    tally.run("parameter file with a garbled line", [&](Case& c) {
        const std::string path = cases + "/params_garbled.txt";
        c.fails("read", [&] { read_parameters(path); }, {path + ":5:", "i_main_ma_n1"});
        const Command command = run(program + " " + path);
        c.expect(command.status == 2, "exit status " + std::to_string(command.status) + ", want 2");
        c.expect(command.output.find(path + ":5:") != std::string::npos, "message does not name the file and line");
        c.expect(command.output.find("term_code =") == std::string::npos, "printed a figure");
    });

    tally.run("parameter file with a repeated key", [&](Case& c) {
        const std::string path = cases + "/params_repeated.txt";
        c.fails("read", [&] { read_parameters(path); }, {path + ":3:", "vdd_v", "line 1"});
    });

    tally.run("parameter file with a missing key", [&](Case& c) {
        const std::string path = cases + "/params_missing_key.txt";
        c.fails("read", [&] { read_parameters(path); }, {path, "missing key 'cscale'"});
        const Command command = run(program + " " + path);
        c.expect(command.status == 2, "exit status " + std::to_string(command.status) + ", want 2");
    });

    std::printf("%d passed, %d failed\n", tally.passed, tally.failed);
    return tally.failed ? 1 : 0;
}
