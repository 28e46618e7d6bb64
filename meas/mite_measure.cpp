#include "eye.hpp"
#include "pattern.hpp"
#include "supply.hpp"
#include "waveform.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace meas;

namespace {

const char* const usage =
    "usage:\n"
    "  mite_measure eye FILE --pos COL --neg COL --ui T --t0 T --bits N --sent BITS_FILE [--step T] [--max-latency N]\n"
    "  mite_measure energy FILE --t0 T --t1 T --bits N --branch ICOL:VOLTS_OR_VCOL [--branch ...]\n"
    "  mite_measure ripple FILE --node COL --t0 T --t1 T\n"
    "  mite_measure pattern FILE --pos COL --neg COL --ui T --first T\n"
    "  mite_measure deemph-summary DB0 DB1 ... DB20\n";

struct Usage : Error {
    using Error::Error;
};

// COMMAND LINE

struct Arguments {
    std::string file;
    std::map<std::string, std::vector<std::string>> options;

    const std::string& text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw Usage("missing --" + name);
        if (found->second.size() > 1)
            throw Usage("--" + name + " given more than once");
        return found->second.front();
    }

    bool given(const std::string& name) const { return options.count(name) > 0; }

    double number(const std::string& name) const
    {
        double value = 0.0;
        if (!parse_number(text(name), value))
            throw Usage("--" + name + " '" + text(name) + "' is not a number");
        return value;
    }

    int count(const std::string& name) const
    {
        double value = number(name);
        if (value != std::floor(value) || std::fabs(value) > 1e9)
            throw Usage("--" + name + " '" + text(name) + "' is not a whole number");
        return static_cast<int>(value);
    }
};

Arguments parse(int argc, char** argv, const std::set<std::string>& allowed)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) == 0) {
            std::string name = word.substr(2);
            if (!allowed.count(name))
                throw Usage("unknown option " + word);
            if (i + 1 >= argc)
                throw Usage(word + " needs a value");
            arguments.options[name].push_back(argv[++i]);
        } else if (arguments.file.empty()) {
            arguments.file = word;
        } else {
            throw Usage("unexpected argument '" + word + "'");
        }
    }
    if (arguments.file.empty())
        throw Usage("missing waveform FILE");
    return arguments;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

void print(const std::string& name, int value)
{
    std::printf("%s = %d\n", name.c_str(), value);
}

// Analysis errors do not know the file, so they are named with it here.
template <typename Step>
auto on_file(const std::string& file, Step step) -> decltype(step())
{
    try {
        return step();
    } catch (const Usage&) {
        throw;
    } catch (const Error& error) {
        std::string message = error.what();
        if (message.rfind(file + ":", 0) == 0)
            throw;
        throw Error(file + ": " + message);
    }
}

// SUBCOMMANDS

int eye_command(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv, {"pos", "neg", "ui", "t0", "bits", "sent", "step", "max-latency"});
    EyeSetup setup;
    setup.unit_interval = arguments.number("ui");
    setup.window_start = arguments.number("t0");
    setup.bits = arguments.count("bits");
    if (arguments.given("step"))
        setup.step = arguments.number("step");
    if (arguments.given("max-latency"))
        setup.max_latency = arguments.count("max-latency");
    std::string positive = arguments.text("pos");
    std::string negative = arguments.text("neg");
    std::vector<int> sent = read_bits(arguments.text("sent"));

    Waveform wave = Waveform::read(arguments.file);
    Eye eye = on_file(arguments.file, [&] {
        return measure_eye(difference(wave.column(positive), wave.column(negative)), sent, setup);
    });

    print("lane_bits", eye.bits);
    print("lane_errors", eye.errors);
    print("eye_height_mv", eye.height * 1e3);
    print("eye_width_ui", eye.width);
    print("slicer_phase_ps", eye.slicer_phase * 1e12);
    print("latency_ui", eye.latency);
    return 0;
}

// i(vdd_pkg) and vdd_pkg#branch both give vdd_pkg.
std::string figure_name(const std::string& column)
{
    std::string name;
    for (char c : column)
        name += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    const std::string suffix = "#branch";
    if (name.size() > 3 && name.compare(0, 2, "i(") == 0 && name.back() == ')')
        name = name.substr(2, name.size() - 3);
    else if (name.size() > suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0)
        name.erase(name.size() - suffix.size());
    for (char& c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)))
            c = '_';
    return name;
}

int energy_command(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv, {"t0", "t1", "bits", "branch"});
    double t_begin = arguments.number("t0");
    double t_end = arguments.number("t1");
    int bits = arguments.count("bits");
    if (!arguments.given("branch"))
        throw Usage("missing --branch");

    Waveform wave = Waveform::read(arguments.file);
    std::vector<SupplyBranch> branches;
    std::set<std::string> names;
    for (const std::string& spec : arguments.options.at("branch")) {
        std::size_t colon = spec.rfind(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == spec.size())
            throw Usage("--branch '" + spec + "' is not ICOL:VOLTS_OR_VCOL");
        std::string current_column = spec.substr(0, colon);
        std::string voltage_text = spec.substr(colon + 1);

        SupplyBranch branch;
        branch.name = figure_name(current_column);
        if (branch.name.empty() || !names.insert(branch.name).second)
            throw Usage("--branch '" + spec + "' gives an empty or repeated name");
        branch.current = wave.column(current_column);
        double volts = 0.0;
        if (parse_number(voltage_text, volts))
            branch.voltage = constant_like(branch.current, volts);
        else
            branch.voltage = wave.column(voltage_text);
        branches.push_back(branch);
    }

    EnergyReport report = on_file(arguments.file, [&] { return energy_per_bit(branches, t_begin, t_end, bits); });

    print("energy_pj_per_bit", report.energy_per_bit * 1e12);
    for (const BranchEnergy& branch : report.branches)
        print("current_ma_" + branch.name, branch.mean_current * 1e3);
    return 0;
}

int ripple_command(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv, {"node", "t0", "t1"});
    double t_begin = arguments.number("t0");
    double t_end = arguments.number("t1");
    std::string node = arguments.text("node");

    Waveform wave = Waveform::read(arguments.file);
    double ripple = on_file(arguments.file, [&] { return peak_to_peak(wave.column(node), t_begin, t_end); });

    print("supply_ripple_mvpp", ripple * 1e3);
    return 0;
}

int pattern_command(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv, {"pos", "neg", "ui", "first"});
    double unit_interval = arguments.number("ui");
    double first_one = arguments.number("first");
    std::string positive = arguments.text("pos");
    std::string negative = arguments.text("neg");

    Waveform wave = Waveform::read(arguments.file);
    PatternFigures figures = on_file(arguments.file, [&] {
        return measure_pattern(difference(wave.column(positive), wave.column(negative)), unit_interval, first_one);
    });

    print("launch_swing_vppd", figures.swing);
    print("deemph_db", figures.deemph);
    return 0;
}

int deemph_summary_command(int argc, char** argv)
{
    const int codes = 21;
    if (argc - 2 != codes)
        throw Usage("deemph-summary takes " + std::to_string(codes) + " values (codes 0 to 20), got " +
                    std::to_string(argc - 2));
    std::vector<double> db;
    for (int i = 2; i < argc; ++i) {
        double value = 0.0;
        if (!parse_number(argv[i], value))
            throw Usage("de-emphasis of code " + std::to_string(i - 2) + " '" + argv[i] + "' is not a number");
        db.push_back(value);
    }

    DeemphSummary summary = summarise_deemphasis(db);
    print("deemph_max_db", summary.max);
    print("deemph_step_max_db", summary.step_max);
    print("deemph_reversals", summary.reversals);
    return 0;
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }
    std::string command = argv[1];
    if (command == "-h" || command == "--help" || command == "help") {
        std::fputs(usage, stdout);
        return 0;
    }

    try {
        if (command == "eye")
            return eye_command(argc, argv);
        if (command == "energy")
            return energy_command(argc, argv);
        if (command == "ripple")
            return ripple_command(argc, argv);
        if (command == "pattern")
            return pattern_command(argc, argv);
        if (command == "deemph-summary")
            return deemph_summary_command(argc, argv);
        throw Usage("unknown subcommand '" + command + "'");
    } catch (const Usage& error) {
        std::fprintf(stderr, "mite_measure: %s\n%s", error.what(), usage);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "mite_measure: %s\n", error.what());
    }
    return 2;
}
