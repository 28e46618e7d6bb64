#include "comparator.hpp"
#include "harness.hpp"
#include "link.hpp"
#include "parameters.hpp"

#include "../meas/eye.hpp"

#include <verilated.h>

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <stdexcept>
#include <sstream>
#include <string>
#include <vector>

double sc_time_stamp() { return 0; }

namespace {

using namespace model;

// RUN LENGTHS
constexpr int reset_cycles = 4;
constexpr long bring_up_cycles = 100000;  // enable to data, far above the sequencer's time-outs
constexpr int lead_bits = 64;              // settle the line before the counted window
constexpr int tail_bits = 16;              // neighbours of the last counted bit and the line delay
constexpr int default_bits = 1270;         // ten PRBS7 periods
constexpr double total_current = 8e-3;     // A, for the taps the sweep reports

struct Options {
    std::string parameters;
    std::string trace;
    std::string bathtub;
    std::string lane_bits;
    int lane_first = -1;
    int bits = default_bits;
    int deemph = -1;
    bool calibrate_only = false;
};

[[noreturn]] void usage(const std::string& problem)
{
    std::fprintf(stderr, "mite_model: %s\n", problem.c_str());
    std::fprintf(stderr, "usage: mite_model PARAMS [--trace FILE] [--bathtub FILE] [--bits N] [--deemph n] [--calibrate-only]\n"
                         "       [--lane-bits FILE --lane-first K]\n");
    std::exit(2);
}

int whole_number(const std::string& text, const std::string& option)
{
    std::size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        usage(option + " needs a whole number, got '" + text + "'");
    }
    if (used != text.size())
        usage(option + " needs a whole number, got '" + text + "'");
    return value;
}

Options parse_options(int argc, char** argv)
{
    Options options;
    for (int k = 1; k < argc; ++k) {
        const std::string word = argv[k];
        auto value = [&]() -> std::string {
            if (k + 1 >= argc)
                usage(word + " needs a value");
            return argv[++k];
        };
        if (word == "--trace")
            options.trace = value();
        else if (word == "--bathtub")
            options.bathtub = value();
        else if (word == "--lane-bits")
            options.lane_bits = value();
        else if (word == "--lane-first")
            options.lane_first = whole_number(value(), word);
        else if (word == "--bits")
            options.bits = whole_number(value(), word);
        else if (word == "--deemph")
            options.deemph = whole_number(value(), word);
        else if (word == "--calibrate-only")
            options.calibrate_only = true;
        else if (word.rfind("+verilator", 0) == 0)
            continue;
        else if (!word.empty() && word[0] == '-')
            usage("unknown option " + word);
        else if (options.parameters.empty())
            options.parameters = word;
        else
            usage("more than one parameter file");
    }
    if (options.parameters.empty())
        usage("no parameter file");
    if (options.bits < 2 * 127)
        usage("--bits must be at least 254, two PRBS7 periods");
    if (options.deemph > 20 || options.deemph < -1)
        usage("--deemph must be 0 to 20");
    if (options.lane_bits.empty() != (options.lane_first < 0))
        usage("--lane-bits and --lane-first go together, --lane-first from 0");
    return options;
}

// LINK AT ONE CODE
struct LinkRun {
    int code = 0;
    int simulated_bits = 0;
    meas::Eye eye;
};

class Link {
public:
    Link(const Parameters& parameters, int term_code) : parameters_(parameters)
    {
        Network network;
        network.termination = parameters.termination[static_cast<std::size_t>(term_code)];
        network.near_capacitance = 150e-15 * parameters.cscale;
        if (parameters.pad_step.size() < 2)
            throw std::invalid_argument("the lane needs the driver's pad step (pad_step_samples at least 2)");
        step_ = step_response_from_pad(network, parameters.pad_step);
        noise_.delay_per_volt = parameters.path_delay_per_volt;
        path_ = {parameters.mux_slope, parameters.mux_slow_share, parameters.mux_slow_tau};
        timing_ = fit_branch_timing(parameters.launch, parameters.pad_step, path_);
    }

    Taps taps(int code) const
    {
        return {parameters_.main_current[static_cast<std::size_t>(code)],
                parameters_.post_current[static_cast<std::size_t>(code)]};
    }

    // Edges of a run of bits: the clock noise (random jitter and supply ripple) only when noisy.
    TapEdges edges(const std::vector<int>& bits, bool noisy) const
    {
        const std::vector<double> clock = noisy ? edge_shifts(noise_, static_cast<int>(bits.size()))
                                                : std::vector<double>(bits.size(), 0.0);
        return tap_edges(bits, clock, data_edge_shifts(path_, bits), timing_);
    }

    // The counted window starts at first_bit's arrival at the far end less half a UI, or after
    // lead_bits UI when first_bit is negative.
    LinkRun run(int code, const std::vector<int>& bits, int counted, bool noisy = true, int first_bit = -1) const
    {
        const std::vector<double> wave = far_end_waveform(step_, taps(code), bits, edges(bits, noisy));

        meas::Signal far_end;
        far_end.value = wave;
        far_end.time.resize(wave.size());
        for (std::size_t n = 0; n < wave.size(); ++n)
            far_end.time[n] = static_cast<double>(n) * time_step;

        meas::EyeSetup setup;
        setup.unit_interval = unit_interval;
        setup.window_start = lead_bits * unit_interval;
        setup.bits = counted;
        setup.step = time_step;
        setup.max_latency = lead_bits + tail_bits;
        if (first_bit >= 0) {
            setup.window_start = first_bit * unit_interval + arrival() - 0.5 * unit_interval;
            setup.max_latency = first_bit + tail_bits;
        }

        LinkRun result;
        result.code = code;
        result.simulated_bits = static_cast<int>(bits.size());
        result.eye = meas::measure_eye(far_end, bits, setup);
        return result;
    }

    // Deterministic shift of every main-tap edge of a run where the bit changes.
    std::vector<double> data_edges(const std::vector<int>& bits) const
    {
        const TapEdges quiet = edges(bits, false);
        std::vector<double> shifts;
        for (std::size_t k = 0; k < bits.size(); ++k)
            if (k > 0 ? bits[k] != bits[k - 1] : bits[k] != 0)
                shifts.push_back(quiet.main[k]);
        return shifts;
    }

    // edges: the run's deterministic data edges (data_edges)
    StatisticalEye statistical(int code, const std::vector<double>& edges) const
    {
        StatisticalSetup setup;
        setup.jitter_rms = noise_.jitter_rms;
        setup.ripple_shift_pp = noise_.ripple_shift_pp();
        setup.edge_shifts = edges;
        return statistical_eye(symbol_pulse(step_, taps(code)), setup);
    }

    // s, from a step's start at the pad to half its settled level at the far end
    double arrival() const
    {
        const double half = 0.5 * step_.back();
        std::size_t n = 0;
        while (n + 1 < step_.size() && step_[n] < half)
            ++n;
        return static_cast<double>(n) * time_step;
    }

    const EdgeNoise& noise() const { return noise_; }
    const BranchTiming& timing() const { return timing_; }

private:
    const Parameters& parameters_;
    std::vector<double> step_;
    EdgeNoise noise_;
    PathSettling path_;
    BranchTiming timing_;
};

// A file of 0 and 1 characters, white space ignored.
std::vector<int> read_bits(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open the bits file " + path);
    std::vector<int> bits;
    char c = 0;
    while (file.get(c)) {
        if (c == '0' || c == '1')
            bits.push_back(c - '0');
        else if (!std::isspace(static_cast<unsigned char>(c)))
            throw std::runtime_error(path + ": a bits file holds only 0 and 1, found '" + std::string(1, c) + "'");
    }
    return bits;
}

// Sum of the bits weighted by their place, to show that two runs saw the same bits.
unsigned long bits_checksum(const std::vector<int>& bits)
{
    unsigned long sum = 0;
    for (std::size_t k = 0; k < bits.size(); ++k)
        sum = (sum * 31 + static_cast<unsigned long>(bits[k] + 1)) % 1000000007UL;
    return sum;
}

// DE-EMPHASIS THROUGH THE REGISTERS
int set_deemph(Logic& logic, int code)
{
    logic.write(Register::deemph, code);
    logic.cycle();
    const int applied = logic.deemph_code();
    if (applied != code) {
        std::fprintf(stderr, "mite_model: DEEMPH written %d but the logic drives code %d\n", code, applied);
        std::exit(1);
    }
    return applied;
}

}

int simulate(int argc, char** argv)
{
    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    context->threads(1);
    context->commandArgs(argc, argv);
    const Options options = parse_options(argc, argv);

    Parameters parameters;
    try {
        parameters = read_parameters(options.parameters);
    } catch (const ParameterError& error) {
        std::fprintf(stderr, "mite_model: %s\n", error.what());
        return 2;
    }

    Comparator comparator;
    comparator.replica.assign(parameters.replica.begin(), parameters.replica.end());
    comparator.reference = parameters.replica_reference;
    comparator.reference_excess.assign(parameters.reference_excess.begin(), parameters.reference_excess.end());
    comparator.offset = parameters.comparator_offset;

    std::ostringstream trace;
    trace << "# calibration: cycle search code node_v ref_v comp_out\n";

    // BRING-UP
    Logic logic(context.get());
    logic.set_comparator(&comparator);
    logic.reset(reset_cycles);
    logic.write(Register::ctrl, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select);
    if (!logic.run_until(State::state_data, bring_up_cycles)) {
        std::fprintf(stderr, "mite_model: the sequencer is in state %d, not data, %ld cycles after enable\n",
                     logic.status().state, bring_up_cycles);
        return 1;
    }

    // CALIBRATION
    int step_number = 0;
    for (const CalibrationStep& step : logic.steps()) {
        std::printf("calibration step %d: search %d, code %d, replica %.4f V, reference %.4f V, comp_out %d\n",
                    step_number++, step.swap, step.code, step.node, step.reference, step.decision);
        trace << "cal " << step.cycle << ' ' << step.swap << ' ' << step.code << ' ' << step.node << ' '
              << step.reference << ' ' << step.decision << '\n';
    }
    const Status status = logic.status();
    const int term_code = logic.term_code();
    if ((logic.read(Register::term) & 0x7f) != term_code) {
        std::fprintf(stderr, "mite_model: TERM reads %d but the logic drives code %d\n",
                     logic.read(Register::term) & 0x7f, term_code);
        return 1;
    }
    std::printf("term_code = %d\n", term_code);
    std::printf("cal_done = %d\n", status.cal_done ? 1 : 0);
    std::printf("cal_fail = %d\n", status.cal_fail ? 1 : 0);
    std::printf("cal_timeout = %d\n", status.timeout ? 1 : 0);
    std::printf("bring_up_cycles = %ld\n", logic.cycles());
    std::printf("term_mid_ohm = %.3f\n", parameters.termination[static_cast<std::size_t>(term_code)]);
    if (options.calibrate_only) {
        logic.final();
        return 0;
    }
    if (!logic.driver_enabled()) {
        std::fprintf(stderr, "mite_model: the sequencer is in data but driver_enable is low\n");
        return 1;
    }

    // DE-EMPHASIS SWEEP
    // Every code sees the same bits and the same jitter and ripple draws (one seed), so that the
    // codes differ only by their taps. The code with the largest eye height wins, the lower code
    // on a tie.
    const Link link(parameters, term_code);
    const int simulated = lead_bits + options.bits + tail_bits;
    const std::vector<int> bits = logic.data_bits(simulated);
    const unsigned long checksum = bits_checksum(bits);
    std::printf("model_bits_checksum = %lu\n", checksum);
    trace << "# bits: count checksum seed\nbits " << bits.size() << ' ' << checksum << ' ' << link.noise().seed << '\n';
    int chosen = options.deemph;
    if (chosen < 0) {
        trace << "# sweep: code height_mv width_ui errors\n";
        double best_height = 0.0;
        for (int code = 0; code < deemph_codes; ++code) {
            set_deemph(logic, code);
            const LinkRun run = link.run(code, bits, options.bits);
            const Taps ideal = ideal_taps(code, total_current);
            std::printf("sweep code %d: eye %.2f mV, %.4f UI, %d errors, taps %.4f and %.4f mA (ideal %.3f and %.3f mA)\n",
                        code, run.eye.height * 1e3, run.eye.width, run.eye.errors,
                        link.taps(code).main * 1e3, link.taps(code).post * 1e3, ideal.main * 1e3, ideal.post * 1e3);
            trace << "sweep " << code << ' ' << run.eye.height * 1e3 << ' ' << run.eye.width << ' ' << run.eye.errors
                  << '\n';
            if (chosen < 0 || run.eye.height > best_height) {
                chosen = code;
                best_height = run.eye.height;
            }
        }
    }

    // CHOSEN CODE
    set_deemph(logic, chosen);
    const LinkRun run = link.run(chosen, bits, options.bits);
    const LinkRun quiet = link.run(chosen, bits, options.bits, false);
    const std::vector<double> data_edges = link.data_edges(bits);
    const StatisticalEye statistical = link.statistical(chosen, data_edges);
    const BranchTiming& timing = link.timing();
    trace << "# result: term_code deemph_code\nresult " << term_code << ' ' << chosen << '\n';
    std::printf("deemph_code = %d\n", chosen);
    std::printf("model_bits = %d\n", run.simulated_bits);
    std::printf("model_eye_bits = %d\n", run.eye.bits);
    std::printf("model_errors = %d\n", run.eye.errors);
    std::printf("model_eye_height_mv = %.3f\n", run.eye.height * 1e3);
    std::printf("model_eye_width_ui = %.4f\n", run.eye.width);
    std::printf("model_noise_free_height_mv = %.3f\n", quiet.eye.height * 1e3);
    std::printf("model_noise_free_width_ui = %.4f\n", quiet.eye.width);
    for (int b = 0; b < branches; ++b)
        std::printf("model_branch_offset_ps_b%d = %.3f\n", b, timing.offset[static_cast<std::size_t>(b)] * 1e12);
    std::printf("model_duty_error_ps = %.3f\n", timing.duty_error * 1e12);
    std::printf("model_launch_fit_rms_ps = %.3f\n", timing.fit_rms * 1e12);
    std::printf("model_data_edge_ps = %.3f to %.3f\n",
                *std::min_element(data_edges.begin(), data_edges.end()) * 1e12,
                *std::max_element(data_edges.begin(), data_edges.end()) * 1e12);
    std::printf("model_jitter_rms_ps = %.3f\n", link.noise().jitter_rms * 1e12);
    std::printf("model_supply_ripple_mvpp = %.3f\n", link.noise().ripple_pp * 1e3);
    std::printf("model_path_delay_ps_per_v = %.3f\n", link.noise().delay_per_volt * 1e12);
    std::printf("model_ripple_edge_shift_pp_ps = %.4f\n", link.noise().ripple_shift_pp() * 1e12);
    std::printf("model_seed = %u\n", link.noise().seed);
    std::printf("stat eye at 1e-12 from the model: random jitter %.2f ps rms, supply ripple %.0f mVpp at %.0f MHz "
                "(%.3f ps peak to peak at the edges), the %zu data edges of the run (branch offsets, duty error and "
                "mux settling), no voltage noise\n",
                link.noise().jitter_rms * 1e12, link.noise().ripple_pp * 1e3, link.noise().ripple_frequency * 1e-6,
                link.noise().ripple_shift_pp() * 1e12, data_edges.size());
    std::printf("stat_eye_width_ui = %.4f\n", statistical.width);
    std::printf("stat_eye_error_rate = %.0e\n", 1e-12);

    // THE LANE BENCH'S WINDOW
    // The transistor lane starts from long zeros and counts 127 bits from its first_bit (its
    // latency), so its line is still settling from the zeros; the model runs the same bits and
    // window for the comparison.
    if (!options.lane_bits.empty()) {
        constexpr int lane_counted = 127;
        const std::vector<int> lane = read_bits(options.lane_bits);
        if (static_cast<int>(lane.size()) < options.lane_first + lane_counted + tail_bits)
            throw std::runtime_error(options.lane_bits + " holds " + std::to_string(lane.size()) + " bits, fewer than "
                                     + std::to_string(options.lane_first + lane_counted + tail_bits));
        const LinkRun window = link.run(chosen, lane, lane_counted, true, options.lane_first);
        std::printf("model_lane_window_bits = %d\n", window.eye.bits);
        std::printf("model_lane_window_latency_ui = %d\n", window.eye.latency);
        std::printf("model_lane_window_errors = %d\n", window.eye.errors);
        std::printf("model_lane_window_height_mv = %.3f\n", window.eye.height * 1e3);
        std::printf("model_lane_window_width_ui = %.4f\n", window.eye.width);
    }

    if (!options.bathtub.empty()) {
        std::ofstream file(options.bathtub);
        file << "# bathtub of the model's statistical eye at code " << chosen << ", written by mite_model\n"
             << "# random jitter " << link.noise().jitter_rms * 1e12 << " ps rms, supply ripple "
             << link.noise().ripple_pp * 1e3 << " mVpp (" << link.noise().ripple_shift_pp() * 1e12
             << " ps pp), the run's " << data_edges.size() << " data edges, no voltage noise\n"
             << "# phase_ui error_rate\n";
        for (std::size_t n = 0; n < statistical.phase.size(); ++n)
            file << statistical.phase[n] / unit_interval << ' ' << statistical.rate[n] << '\n';
        if (!file) {
            std::fprintf(stderr, "mite_model: cannot write the bathtub %s\n", options.bathtub.c_str());
            return 1;
        }
    }

    if (!options.trace.empty()) {
        std::ofstream file(options.trace);
        file << trace.str();
        if (!file) {
            std::fprintf(stderr, "mite_model: cannot write the trace %s\n", options.trace.c_str());
            return 1;
        }
    }

    logic.final();
    return 0;
}

int main(int argc, char** argv)
{
    int status = 1;
    try {
        status = simulate(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "mite_model: %s\n", error.what());
    }
    if (model::Logic::assertion_errors() != 0) {
        std::fprintf(stderr, "mite_model: %ld assertion errors in the logic\n", model::Logic::assertion_errors());
        return 1;
    }
    return status;
}
