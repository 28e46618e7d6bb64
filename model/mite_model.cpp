#include "comparator.hpp"
#include "harness.hpp"
#include "link.hpp"
#include "parameters.hpp"

#include "../meas/eye.hpp"

#include <verilated.h>

#include <algorithm>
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
    int bits = default_bits;
    int deemph = -1;
    bool calibrate_only = false;
};

[[noreturn]] void usage(const std::string& problem)
{
    std::fprintf(stderr, "mite_model: %s\n", problem.c_str());
    std::fprintf(stderr, "usage: mite_model PARAMS [--trace FILE] [--bits N] [--deemph n] [--calibrate-only]\n");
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
    return options;
}

// LINK AT ONE CODE
struct LinkRun {
    int code = 0;
    int simulated_bits = 0;
    meas::Eye eye;
    double data_shift_low = 0.0;   // s, earliest data edge against an isolated step
    double data_shift_high = 0.0;  // s, latest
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
        noise_.delay_per_volt = parameters.pad_delay_per_volt;
        path_ = {parameters.mux_slope, parameters.mux_slow_share, parameters.mux_slow_tau};
    }

    Taps taps(int code) const
    {
        return {parameters_.main_current[static_cast<std::size_t>(code)],
                parameters_.post_current[static_cast<std::size_t>(code)]};
    }

    LinkRun run(int code, const std::vector<int>& bits, int counted) const
    {
        const std::vector<double> shifts = edge_shifts(noise_, static_cast<int>(bits.size()));
        const std::vector<double> data = data_edge_shifts(path_, bits);
        const std::vector<double> wave = far_end_waveform(step_, taps(code), bits, shifts, data);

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

        LinkRun result;
        result.code = code;
        result.simulated_bits = static_cast<int>(bits.size());
        result.eye = meas::measure_eye(far_end, bits, setup);
        result.data_shift_low = *std::min_element(data.begin(), data.end());
        result.data_shift_high = *std::max_element(data.begin(), data.end());
        return result;
    }

    StatisticalEye statistical(int code) const
    {
        StatisticalSetup setup;
        setup.jitter_rms = noise_.jitter_rms;
        setup.ripple_shift_pp = noise_.ripple_shift_pp();
        return statistical_eye(symbol_pulse(step_, taps(code)), setup);
    }

    const EdgeNoise& noise() const { return noise_; }

private:
    const Parameters& parameters_;
    std::vector<double> step_;
    EdgeNoise noise_;
    PathSettling path_;
};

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
    // The code with the largest eye height wins, the lower code on a tie.
    const Link link(parameters, term_code);
    const int simulated = lead_bits + options.bits + tail_bits;
    int chosen = options.deemph;
    if (chosen < 0) {
        trace << "# sweep: code height_mv width_ui errors\n";
        double best_height = 0.0;
        for (int code = 0; code < deemph_codes; ++code) {
            set_deemph(logic, code);
            const LinkRun run = link.run(code, logic.data_bits(simulated), options.bits);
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
    const LinkRun run = link.run(chosen, logic.data_bits(simulated), options.bits);
    const StatisticalEye statistical = link.statistical(chosen);
    trace << "# result: term_code deemph_code\nresult " << term_code << ' ' << chosen << '\n';
    std::printf("deemph_code = %d\n", chosen);
    std::printf("model_bits = %d\n", run.simulated_bits);
    std::printf("model_eye_bits = %d\n", run.eye.bits);
    std::printf("model_errors = %d\n", run.eye.errors);
    std::printf("model_eye_height_mv = %.3f\n", run.eye.height * 1e3);
    std::printf("model_eye_width_ui = %.4f\n", run.eye.width);
    std::printf("model_data_edge_shift_ps = %.3f to %.3f\n", run.data_shift_low * 1e12, run.data_shift_high * 1e12);
    std::printf("model_jitter_rms_ps = %.3f\n", link.noise().jitter_rms * 1e12);
    std::printf("model_supply_ripple_mvpp = %.3f\n", link.noise().ripple_pp * 1e3);
    std::printf("model_ripple_edge_shift_pp_ps = %.4f\n", link.noise().ripple_shift_pp() * 1e12);
    std::printf("model_seed = %u\n", link.noise().seed);
    std::printf("stat_eye_width_ui = %.4f\n", statistical.width);
    std::printf("stat_eye_error_rate = %.0e\n", 1e-12);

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
    try {
        return simulate(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "mite_model: %s\n", error.what());
        return 1;
    }
}
