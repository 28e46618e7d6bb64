#include "eye.hpp"
#include "pattern.hpp"
#include "supply.hpp"
#include "waveform.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace meas;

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

    void equal(const std::string& what, long got, long want)
    {
        if (got != want)
            misses.push_back(what + " = " + std::to_string(got) + ", want " + std::to_string(want));
    }

    // The error must be the library's own, naming the problem, never a crash or a result.
    void fails(const std::string& what, const std::function<void()>& step, const std::string& mention = "")
    {
        try {
            step();
            misses.push_back(what + " gave a result instead of an error");
        } catch (const Error& error) {
            if (!mention.empty() && std::string(error.what()).find(mention) == std::string::npos)
                misses.push_back(what + " error '" + error.what() + "' does not mention '" + mention + "'");
        } catch (const std::exception& error) {
            misses.push_back(what + " threw a foreign error: " + error.what());
        }
    }
};

int passed = 0;
int failed = 0;

void run(const std::string& name, const std::function<void(Case&)>& body)
{
    Case result;
    try {
        body(result);
    } catch (const std::exception& error) {
        result.misses.push_back(std::string("unexpected error: ") + error.what());
    }
    if (result.misses.empty()) {
        ++passed;
        std::printf("pass  %s\n", name.c_str());
        return;
    }
    ++failed;
    std::string detail;
    for (const std::string& miss : result.misses)
        detail += (detail.empty() ? "" : "; ") + miss;
    std::printf("FAIL  %s: %s\n", name.c_str(), detail.c_str());
}

// SIGNALS

const double ui = 62.5e-12;
const double ps = 1e-12;
const double bit_start = 100 * ps;
const int counted = 127;

std::vector<int> prbs7(int count)
{
    std::vector<int> bits;
    unsigned state = 0x7f;
    for (int i = 0; i < count; ++i) {
        unsigned next = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | next) & 0x7fu;
        bits.push_back(static_cast<int>(next));
    }
    return bits;
}

std::vector<double> levels_of(const std::vector<int>& bits, double amplitude)
{
    std::vector<double> levels;
    for (int bit : bits)
        levels.push_back(bit ? amplitude : -amplitude);
    return levels;
}

struct Edges {
    double rise = 20 * ps;  // 0 to 100%, linear
    double rising_shift = 0.0;
    double falling_shift = 0.0;
    double offset = 0.0;
};

// Bit i holds levels[i] from bit_start + i UI; each change is a linear ramp centred on the
// bit boundary plus the shift of its direction.
Signal nrz(const std::vector<double>& levels, const Edges& edges)
{
    Signal signal;
    auto add = [&](double t, double v) {
        signal.time.push_back(t);
        signal.value.push_back(v + edges.offset);
    };
    add(0.0, levels.front());
    for (std::size_t i = 1; i < levels.size(); ++i) {
        double shift = levels[i] > levels[i - 1] ? edges.rising_shift : edges.falling_shift;
        double centre = bit_start + i * ui + shift;
        add(centre - edges.rise / 2, levels[i - 1]);
        add(centre + edges.rise / 2, levels[i]);
    }
    add(bit_start + (levels.size() + 1) * ui, levels.back());
    return signal;
}

EyeSetup window(double phase_of_bit_37)
{
    EyeSetup setup;
    setup.unit_interval = ui;
    setup.window_start = bit_start + 37 * ui + phase_of_bit_37;
    setup.bits = counted;
    return setup;
}

int first_index(const std::vector<int>& bits, int from, int bit)
{
    for (int i = from; i < static_cast<int>(bits.size()); ++i)
        if (bits[static_cast<std::size_t>(i)] == bit)
            return i;
    throw Error("no such bit in the test stream");
}

// A weak bit between two opposite neighbours is reached and left by full ramps, so its
// flat level is its worst sample. Next to an equal neighbour its ramp would sit above it.
int isolated_index(const std::vector<int>& bits, int from, int bit)
{
    for (int i = std::max(from, 1); i + 1 < static_cast<int>(bits.size()); ++i)
        if (bits[static_cast<std::size_t>(i)] == bit && bits[static_cast<std::size_t>(i - 1)] != bit &&
            bits[static_cast<std::size_t>(i + 1)] != bit)
            return i;
    throw Error("no isolated bit in the test stream");
}

Signal sampled(const std::function<double(double)>& f, double t_end, double dt)
{
    Signal signal;
    long count = std::lround(t_end / dt);
    for (long i = 0; i <= count; ++i) {
        signal.time.push_back(i * dt);
        signal.value.push_back(f(i * dt));
    }
    return signal;
}

Signal pattern_signal(const std::vector<double>& ones, const std::vector<double>& zeros, double mid, int periods)
{
    std::vector<double> levels{mid + zeros.back()};
    for (int p = 0; p < periods; ++p) {
        for (double v : ones)
            levels.push_back(mid + v);
        for (double v : zeros)
            levels.push_back(mid + v);
    }
    return nrz(levels, Edges{});
}

double ideal_db(int code)
{
    return 20.0 * std::log10(32.0 / (32.0 - code));
}

// TOOL

std::string tool_path;
std::string cases;

struct ToolRun {
    int status = -1;
    std::string output;
    std::map<std::string, double> figures;
};

std::string quoted(const std::string& word)
{
    std::string result = "'";
    for (char c : word)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

ToolRun tool(const std::vector<std::string>& words)
{
    std::string command = quoted(tool_path);
    for (const std::string& word : words)
        command += " " + quoted(word);
    command += " 2>&1";

    ToolRun result;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot start " + tool_path);
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::istringstream lines(result.output);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words_in(line);
        std::string name, sign;
        double value = 0.0;
        if (words_in >> name >> sign >> value && sign == "=")
            result.figures[name] = value;
    }
    return result;
}

std::string case_file(const std::string& name)
{
    return cases + "/" + name;
}

void figure(Case& c, const ToolRun& run, const std::string& name, double want, double tolerance)
{
    auto found = run.figures.find(name);
    if (found == run.figures.end()) {
        c.expect(false, "no figure " + name + " in: " + run.output);
        return;
    }
    c.near(name, found->second, want, tolerance);
}

void tool_fails(Case& c, const ToolRun& run, const std::string& mention)
{
    c.equal("exit status", run.status, 2);
    c.expect(run.figures.empty(), "figures printed on failure: " + run.output);
    c.expect(run.output.find(mention) != std::string::npos, "message does not mention '" + mention + "': " + run.output);
}

const std::vector<std::string> eye_arguments = {
    "--pos", "v(farp)", "--neg", "v(farn)", "--ui", "62.5e-12", "--t0", "412.8e-12", "--sent"};

std::vector<std::string> joined(std::vector<std::string> head, const std::vector<std::string>& tail)
{
    head.insert(head.end(), tail.begin(), tail.end());
    return head;
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_meas MITE_MEASURE CASES_FOLDER\n");
        return 2;
    }
    tool_path = argv[1];
    cases = argv[2];

    const std::vector<int> stream = prbs7(200);
    const double amplitude = 0.15;
    const double step_ui = 0.5 * ps / ui;

    // WAVEFORM READING

    run("interpolation on uneven steps", [](Case& c) {
        Signal s{{0.0, 1.0, 3.0, 7.0}, {0.0, 2.0, -2.0, 6.0}};
        c.near("at 0.5", s.at(0.5), 1.0, 1e-12);
        c.near("at 2", s.at(2.0), 0.0, 1e-12);
        c.near("at 3", s.at(3.0), -2.0, 1e-12);
        c.near("at 5", s.at(5.0), 2.0, 1e-12);
        c.near("at 7", s.at(7.0), 6.0, 1e-12);
        c.fails("before start", [&] { s.at(-0.1); });
        c.fails("after end", [&] { s.at(7.1); });
    });

    run("difference of two columns", [](Case& c) {
        Signal p{{0.0, 1.0, 2.0}, {0.5, 0.6, 0.4}};
        Signal n{{0.0, 1.0, 2.0}, {0.5, 0.4, 0.6}};
        Signal d = difference(p, n);
        c.near("d0", d.value[0], 0.0, 1e-12);
        c.near("d1", d.value[1], 0.2, 1e-12);
        c.near("d2", d.value[2], -0.2, 1e-12);
        c.fails("unequal axes", [&] { difference(p, Signal{{0.0, 1.5, 2.0}, {0.0, 0.0, 0.0}}); });
    });

    run("read ngspice wrdata", [](Case& c) {
        Waveform wave = Waveform::read(case_file("ngspice_rc.txt"));
        c.equal("columns", static_cast<long>(wave.names().size()), 3);
        c.expect(wave.names().size() == 3 && wave.names()[0] == "v(a)" && wave.names()[2] == "i(vdd)",
                 "column names");
        c.equal("rows", static_cast<long>(wave.rows()), 74);
        c.near("supply current", wave.column("i(vdd)").at(0.5e-9), -7e-3, 1e-12);
        c.near("same column as vdd#branch", wave.column("vdd#branch").at(0.5e-9), -7e-3, 1e-12);
        c.near("upper case name", wave.column("V(A)").at(0.25e-9), 1.0, 1e-9);
        c.near("pulse mid-edge", wave.column("v(a)").at(110e-12), 0.5, 1e-6);
    });

    const std::vector<std::pair<std::string, std::string>> bad_files = {
        {"missing.txt", "cannot open"},
        {"empty.txt", "empty"},
        {"header_only.txt", "no data rows"},
        {"no_header.txt", "wr_vecnames"},
        {"garbled_header.txt", "not 'time'"},
        {"duplicate_time.txt", "appears twice"},
        {"garbled_number.txt", "not a number"},
        {"short_row.txt", "row holds 2 values"},
        {"nonmonotonic.txt", "time steps back"},
    };
    for (const auto& [name, problem] : bad_files)
        run("read rejects " + name, [&, name = name, problem = problem](Case& c) {
            c.fails("read", [&] { Waveform::read(case_file(name)); }, problem);
            c.fails("read", [&] { Waveform::read(case_file(name)); }, name);
        });

    run("missing column is an error", [](Case& c) {
        Waveform wave = Waveform::read(case_file("supply.txt"));
        c.fails("column", [&] { wave.column("v(nowhere)"); }, "v(nowhere)");
    });

    run("sent bits file", [](Case& c) {
        std::vector<int> bits = read_bits(case_file("eye_prbs.bits"));
        std::vector<int> want = prbs7(48);
        c.expect(bits == want, "bits differ from PRBS7");
        c.fails("garbled", [&] { read_bits(case_file("bits_garbled.bits")); }, "'x' is not a bit");
        c.fails("empty", [&] { read_bits(case_file("empty.txt")); }, "no bits");
        c.fails("missing", [&] { read_bits(case_file("missing.bits")); }, "cannot open");
    });

    // EYE
    // A 30 mV offset with 20 ps ramps of +-150 mV closes 4 ps around each crossing,
    // since each ramp crosses zero 2 ps away from the boundary.

    Edges offset_edges;
    offset_edges.offset = 0.03;

    run("eye of PRBS7 centred in the UI", [&](Case& c) {
        Eye eye = measure_eye(nrz(levels_of(stream, amplitude), offset_edges), stream, window(0.25 * ps));
        c.equal("bits", eye.bits, counted);
        c.equal("errors", eye.errors, 0);
        c.equal("latency", eye.latency, 37);
        c.near("height", eye.height, 2 * amplitude, 1e-6);
        c.near("width", eye.width, (ui - 4 * ps) / ui, step_ui + 1e-9);
        c.near("slicer phase", eye.slicer_phase, 31.0 * ps, 0.01 * ps);
    });

    run("eye open across phase 0", [&](Case& c) {
        Eye eye = measure_eye(nrz(levels_of(stream, amplitude), offset_edges), stream, window(20.25 * ps));
        c.equal("errors", eye.errors, 0);
        c.equal("latency", eye.latency, 37);
        c.near("height", eye.height, 2 * amplitude, 1e-6);
        c.near("width", eye.width, (ui - 4 * ps) / ui, step_ui + 1e-9);
        c.near("slicer phase", eye.slicer_phase, 11.0 * ps, 0.01 * ps);
    });

    run("eye open across phase UI", [&](Case& c) {
        Eye eye = measure_eye(nrz(levels_of(stream, amplitude), offset_edges), stream, window(40.25 * ps));
        c.equal("errors", eye.errors, 0);
        c.equal("latency", eye.latency, 38);
        c.near("width", eye.width, (ui - 4 * ps) / ui, step_ui + 1e-9);
        c.near("slicer phase", eye.slicer_phase, 53.5 * ps, 0.01 * ps);
    });

    run("eye width follows the rise time", [&](Case& c) {
        Edges slow = offset_edges;
        slow.rise = 40 * ps;
        Eye eye = measure_eye(nrz(levels_of(stream, amplitude), slow), stream, window(0.25 * ps));
        c.equal("errors", eye.errors, 0);
        c.near("width", eye.width, (ui - 8 * ps) / ui, step_ui + 1e-9);
        c.near("height", eye.height, 2 * amplitude, 1e-6);
    });

    run("eye with late rising edges", [&](Case& c) {
        Edges edges;
        edges.rising_shift = 6 * ps;
        Eye eye = measure_eye(nrz(levels_of(stream, amplitude), edges), stream, window(0.25 * ps));
        c.equal("errors", eye.errors, 0);
        c.near("width", eye.width, (ui - 6 * ps) / ui, step_ui + 1e-9);
        c.near("slicer phase", eye.slicer_phase, 34.0 * ps, 0.01 * ps);
    });

    run("eye with early falling edges", [&](Case& c) {
        Edges edges;
        edges.falling_shift = -6 * ps;
        Eye eye = measure_eye(nrz(levels_of(stream, amplitude), edges), stream, window(0.25 * ps));
        c.equal("errors", eye.errors, 0);
        c.near("width", eye.width, (ui - 6 * ps) / ui, step_ui + 1e-9);
        c.near("slicer phase", eye.slicer_phase, 28.0 * ps, 0.01 * ps);
    });

    run("inverted data does not pass", [&](Case& c) {
        Eye eye = measure_eye(nrz(levels_of(stream, -amplitude), Edges{}), stream, window(0.25 * ps));
        c.expect(eye.errors >= 40, "errors = " + std::to_string(eye.errors) + ", want at least 40");
        c.expect(eye.height < -0.1, "height not negative");
        c.near("width", eye.width, 0.0, 1e-12);
    });

    run("one flipped bit gives one error", [&](Case& c) {
        std::vector<int> received = stream;
        received[37 + 60] ^= 1;
        Eye eye = measure_eye(nrz(levels_of(received, amplitude), Edges{}), stream, window(0.25 * ps));
        c.equal("errors", eye.errors, 1);
        c.equal("bits", eye.bits, counted);
        c.equal("latency", eye.latency, 37);
        c.expect(eye.height <= 1e-12, "height positive with a wrong bit");
        c.near("width", eye.width, 0.0, 1e-12);
    });

    run("weak 1 before weak 0", [&](Case& c) {
        std::vector<double> levels = levels_of(stream, amplitude);
        levels[static_cast<std::size_t>(isolated_index(stream, 37 + 10, 1))] = 0.6 * amplitude;
        levels[static_cast<std::size_t>(isolated_index(stream, 37 + 60, 0))] = -0.8 * amplitude;
        Eye eye = measure_eye(nrz(levels, Edges{}), stream, window(0.25 * ps));
        c.near("height", eye.height, 1.4 * amplitude, 1e-6);
        c.equal("errors", eye.errors, 0);
    });

    run("weak 0 before weak 1", [&](Case& c) {
        std::vector<double> levels = levels_of(stream, amplitude);
        levels[static_cast<std::size_t>(isolated_index(stream, 37 + 10, 0))] = -0.5 * amplitude;
        levels[static_cast<std::size_t>(isolated_index(stream, 37 + 60, 1))] = 0.7 * amplitude;
        Eye eye = measure_eye(nrz(levels, Edges{}), stream, window(0.25 * ps));
        c.near("height", eye.height, 1.2 * amplitude, 1e-6);
        c.equal("errors", eye.errors, 0);
    });

    run("weak bit outside the window is ignored", [&](Case& c) {
        std::vector<double> levels = levels_of(stream, amplitude);
        levels[static_cast<std::size_t>(first_index(stream, 37 + counted + 4, 1))] = 0.1 * amplitude;
        levels[static_cast<std::size_t>(first_index(stream, 20, 0))] = -0.1 * amplitude;
        Eye eye = measure_eye(nrz(levels, Edges{}), stream, window(0.25 * ps));
        c.near("height", eye.height, 2 * amplitude, 1e-6);
    });

    run("latency found near the search limit", [&](Case& c) {
        Signal v = nrz(levels_of(stream, amplitude), Edges{});
        EyeSetup setup = window(0.25 * ps);
        setup.window_start = bit_start + 60 * ui + 0.25 * ps;
        Eye eye = measure_eye(v, stream, setup);
        c.equal("latency", eye.latency, 60);
        c.equal("errors", eye.errors, 0);
        setup.max_latency = 50;
        Eye short_search = measure_eye(v, stream, setup);
        c.expect(short_search.errors > 20, "a search that stops short still found the bits");
    });

    run("eye inputs that cannot be measured", [&](Case& c) {
        Signal v = nrz(levels_of(stream, amplitude), Edges{});
        EyeSetup late = window(0.25 * ps);
        late.window_start = v.end() - 100 * ui;
        c.fails("window past the end", [&] { measure_eye(v, stream, late); }, "not covered");
        EyeSetup early = window(0.25 * ps);
        early.window_start = -1 * ps;
        c.fails("window before the start", [&] { measure_eye(v, stream, early); }, "not covered");
        std::vector<int> few(stream.begin(), stream.begin() + 100);
        c.fails("sent stream too short", [&] { measure_eye(v, few, window(0.25 * ps)); }, "fewer than");
        std::vector<int> ones(stream.size(), 1);
        c.fails("no zero sent", [&] { measure_eye(v, ones, window(0.25 * ps)); }, "no 1 or no 0");
        std::vector<int> bad = stream;
        bad[5] = 2;
        c.fails("sent value 2", [&] { measure_eye(v, bad, window(0.25 * ps)); });
        EyeSetup odd = window(0.25 * ps);
        odd.step = 0.4 * ps;
        c.fails("UI not whole steps", [&] { measure_eye(v, stream, odd); }, "whole number");
        EyeSetup edge = window(0.25 * ps);
        edge.window_start = bit_start - 20.25 * ps;
        c.fails("eye needs a bit before the stream", [&] { measure_eye(v, stream, edge); }, "sent bits -1");
    });

    // ENERGY AND RIPPLE

    run("integral of a ramp with interpolated ends", [](Case& c) {
        Signal ramp{{0.0, 0.7, 1.1, 2.9, 3.0, 5.0}, {}};
        for (double t : ramp.time)
            ramp.value.push_back(2.0 + 3.0 * t);
        c.near("integral", integral(ramp, 0.3, 4.2), 2.0 * 3.9 + 1.5 * (4.2 * 4.2 - 0.3 * 0.3), 1e-12);
        c.fails("reversed window", [&] { integral(ramp, 4.2, 0.3); });
        c.fails("window past the end", [&] { integral(ramp, 0.3, 5.5); }, "not covered");
    });

    const Signal axis{{0.0, 0.4e-9, 1.3e-9, 2.2e-9, 5.0e-9, 7.7e-9, 9.1e-9, 12e-9}, std::vector<double>(8, 0.0)};
    const double energy_start = 1.05e-9;
    const double energy_end = energy_start + counted * ui;

    run("energy of two branches of both signs", [&](Case& c) {
        std::vector<SupplyBranch> branches = {
            {"die", constant_like(axis, -10e-3), constant_like(axis, 0.7)},
            {"far", constant_like(axis, 2e-3), constant_like(axis, 0.7)},
        };
        EnergyReport report = energy_per_bit(branches, energy_start, energy_end, counted);
        c.near("pJ/bit", report.energy_per_bit * 1e12, 0.7 * 8e-3 * ui * 1e12, 1e-9);
        c.expect(report.branches.size() == 2 && report.branches[0].name == "die", "branch order");
        c.near("die current", report.branches[0].mean_current, 10e-3, 1e-12);
        c.near("far current", report.branches[1].mean_current, -2e-3, 1e-12);
    });

    run("energy with the branches swapped", [&](Case& c) {
        std::vector<SupplyBranch> branches = {
            {"far", constant_like(axis, 2e-3), constant_like(axis, 0.7)},
            {"die", constant_like(axis, -10e-3), constant_like(axis, 0.7)},
        };
        EnergyReport report = energy_per_bit(branches, energy_start, energy_end, counted);
        c.near("pJ/bit", report.energy_per_bit * 1e12, 0.7 * 8e-3 * ui * 1e12, 1e-9);
        c.expect(report.branches.size() == 2 && report.branches[0].name == "far", "branch order");
        c.near("far current", report.branches[0].mean_current, -2e-3, 1e-12);
        c.near("die current", report.branches[1].mean_current, 10e-3, 1e-12);
    });

    run("energy with a varying supply voltage", [&](Case& c) {
        Signal volts = axis;
        for (std::size_t i = 0; i < volts.time.size(); ++i)
            volts.value[i] = 0.6 + 0.02 * volts.time[i] * 1e9;
        std::vector<SupplyBranch> branches = {{"die", constant_like(axis, -5e-3), volts}};
        EnergyReport report = energy_per_bit(branches, 2.03e-9, 7.11e-9, 80);
        double mean_volts = 0.6 + 0.02 * (2.03 + 7.11) / 2;
        c.near("pJ/bit", report.energy_per_bit * 1e12, 5e-3 * mean_volts * 5.08e-9 / 80 * 1e12, 1e-9);
    });

    run("energy inputs that cannot be measured", [&](Case& c) {
        std::vector<SupplyBranch> branches = {{"die", constant_like(axis, -5e-3), constant_like(axis, 0.7)}};
        c.fails("no branch", [&] { energy_per_bit({}, 1e-9, 2e-9, 10); });
        c.fails("zero bits", [&] { energy_per_bit(branches, 1e-9, 2e-9, 0); });
        c.fails("reversed window", [&] { energy_per_bit(branches, 2e-9, 1e-9, 10); });
        c.fails("window past the end", [&] { energy_per_bit(branches, 1e-9, 13e-9, 10); }, "not covered");
        branches[0].voltage.time[3] += 0.1e-9;
        c.fails("voltage on another axis", [&] { energy_per_bit(branches, 1e-9, 2e-9, 10); });
    });

    auto supply_sine = [](double t) {
        double v = 0.7 + 0.01 * std::sin(2 * std::acos(-1.0) * 1e9 * t);
        if (std::fabs(t - 6e-9) < 0.5 * ps)
            v = 0.9;
        return v;
    };

    run("ripple of a sine with a spike outside the window", [&](Case& c) {
        Signal v = sampled(supply_sine, 8e-9, 0.25 * ps);
        c.near("mVpp", peak_to_peak(v, 1e-9, 5e-9) * 1e3, 20.0, 0.01);
    });

    run("ripple includes a spike inside the window", [&](Case& c) {
        Signal v = sampled(supply_sine, 8e-9, 0.25 * ps);
        c.near("mVpp", peak_to_peak(v, 1e-9, 6.5e-9) * 1e3, 0.9e3 - 690.0, 0.01);
    });

    run("ripple of a ramp with interpolated ends", [](Case& c) {
        Signal v = sampled([](double t) { return 0.6 + 0.02 * t * 1e9; }, 10e-9, 1e-9);
        c.near("mVpp", peak_to_peak(v, 2.5e-9, 4.25e-9) * 1e3, 35.0, 1e-9);
        c.fails("window past the end", [&] { peak_to_peak(v, 2.5e-9, 11e-9); }, "not covered");
    });

    // PATTERN

    const std::vector<double> strong_ones{0.4, 0.3, 0.25, 0.22, 0.21, 0.2, 0.2, 0.2};
    const std::vector<double> weak_zeros{-0.3, -0.24, -0.21, -0.2, -0.2, -0.2, -0.2, -0.2};
    const std::vector<double> weak_ones{0.3, 0.24, 0.21, 0.2, 0.2, 0.2, 0.2, 0.2};
    const std::vector<double> strong_zeros{-0.4, -0.3, -0.25, -0.22, -0.21, -0.2, -0.2, -0.2};
    const double six_db = 20 * std::log10(2.0);
    const double three_and_a_half_db = 20 * std::log10(1.5);

    run("pattern with the ones half emphasised more", [&](Case& c) {
        Signal v = pattern_signal(strong_ones, weak_zeros, 0.013, 2);
        PatternFigures figures = measure_pattern(v, ui, bit_start + ui);
        c.near("swing", figures.swing, 0.4, 1e-9);
        c.near("mid-level", figures.mid_level, 0.013, 1e-9);
        c.near("ones dB", figures.deemph_high, six_db, 1e-6);
        c.near("zeros dB", figures.deemph_low, three_and_a_half_db, 1e-6);
        c.near("reported dB", figures.deemph, three_and_a_half_db, 1e-6);
    });

    run("pattern with the zeros half emphasised more", [&](Case& c) {
        Signal v = pattern_signal(weak_ones, strong_zeros, -0.021, 2);
        PatternFigures figures = measure_pattern(v, ui, bit_start + ui);
        c.near("swing", figures.swing, 0.4, 1e-9);
        c.near("ones dB", figures.deemph_high, three_and_a_half_db, 1e-6);
        c.near("zeros dB", figures.deemph_low, six_db, 1e-6);
        c.near("reported dB", figures.deemph, three_and_a_half_db, 1e-6);
    });

    run("pattern read from its second period", [&](Case& c) {
        Signal v = pattern_signal(strong_ones, weak_zeros, 0.0, 2);
        PatternFigures figures = measure_pattern(v, ui, bit_start + 17 * ui);
        c.near("swing", figures.swing, 0.4, 1e-9);
        c.near("reported dB", figures.deemph, three_and_a_half_db, 1e-6);
    });

    run("pattern inputs that cannot be measured", [&](Case& c) {
        Signal v = pattern_signal(strong_ones, weak_zeros, 0.0, 2);
        c.fails("inverted polarity", [&] { measure_pattern(scaled(v, -1.0), ui, bit_start + ui); }, "polarity");
        c.fails("start on a zero", [&] { measure_pattern(v, ui, bit_start + 9 * ui); }, "polarity");
        c.fails("past the end", [&] { measure_pattern(v, ui, bit_start + 30 * ui); }, "not covered");
    });

    // DE-EMPHASIS SUMMARY

    std::vector<double> ideal;
    for (int n = 0; n <= 20; ++n)
        ideal.push_back(ideal_db(n));

    run("de-emphasis summary of the ideal table", [&](Case& c) {
        DeemphSummary summary = summarise_deemphasis(ideal);
        c.near("max", summary.max, 20 * std::log10(32.0 / 12.0), 1e-9);
        c.near("largest step", summary.step_max, 20 * std::log10(13.0 / 12.0), 1e-9);
        c.equal("reversals", summary.reversals, 0);
    });

    run("de-emphasis summary with one reversal", [&](Case& c) {
        std::vector<double> db = ideal;
        db[10] = db[9] - 0.2;
        DeemphSummary summary = summarise_deemphasis(db);
        c.equal("reversals", summary.reversals, 1);
        c.near("largest step", summary.step_max, ideal[11] - ideal[9] + 0.2, 1e-9);
    });

    run("de-emphasis summary with a large drop at the top", [&](Case& c) {
        std::vector<double> db = ideal;
        db[20] = db[19] - 1.5;
        DeemphSummary summary = summarise_deemphasis(db);
        c.near("largest step", summary.step_max, 1.5, 1e-9);
        c.near("max", summary.max, ideal[19], 1e-9);
        c.equal("reversals", summary.reversals, 1);
    });

    run("de-emphasis summary counts a flat step", [&](Case& c) {
        std::vector<double> db = ideal;
        db[5] = db[4];
        c.equal("reversals", summarise_deemphasis(db).reversals, 1);
    });

    run("de-emphasis summary with one large step", [&](Case& c) {
        std::vector<double> db = ideal;
        for (int n = 15; n <= 20; ++n)
            db[static_cast<std::size_t>(n)] += 1.3;
        DeemphSummary summary = summarise_deemphasis(db);
        c.near("largest step", summary.step_max, ideal[15] - ideal[14] + 1.3, 1e-9);
        c.near("max", summary.max, ideal[20] + 1.3, 1e-9);
        c.equal("reversals", summary.reversals, 0);
        c.fails("one code", [&] { summarise_deemphasis({1.0}); });
    });

    // TOOL
    // eye_prbs.txt has 48 PRBS7 bits from 100 ps with 100 mV ramps one UI long and a 25 mV offset,
    // which closes 15.625 ps around each crossing; bit 5 is centred at 30.95 ps after t0.

    run("tool eye", [&](Case& c) {
        ToolRun r = tool(joined(joined({"eye", case_file("eye_prbs.txt")}, eye_arguments),
                                {case_file("eye_prbs.bits"), "--bits", "30"}));
        c.equal("exit status", r.status, 0);
        figure(c, r, "lane_bits", 30, 0);
        figure(c, r, "lane_errors", 0, 0);
        figure(c, r, "eye_height_mv", 200.0, 1.0);
        figure(c, r, "eye_width_ui", 1.0 - 15.625 / 62.5, step_ui + 1e-6);
        figure(c, r, "slicer_phase_ps", 31.0, 0.01);
        figure(c, r, "latency_ui", 5, 0);
    });

    run("tool eye with the pair swapped", [&](Case& c) {
        ToolRun r = tool({"eye", case_file("eye_prbs.txt"), "--pos", "v(farn)", "--neg", "v(farp)", "--ui", "62.5e-12",
                          "--t0", "412.8e-12", "--sent", case_file("eye_prbs.bits"), "--bits", "30"});
        c.equal("exit status", r.status, 0);
        c.expect(r.figures.count("lane_errors") && r.figures["lane_errors"] >= 5, "swapped pair passed: " + r.output);
        c.expect(r.figures.count("eye_height_mv") && r.figures["eye_height_mv"] < 0, "height not negative");
    });

    run("tool eye window not covered", [&](Case& c) {
        tool_fails(c, tool(joined(joined({"eye", case_file("eye_prbs.txt")}, eye_arguments),
                                  {case_file("eye_prbs.bits"), "--bits", "45"})),
                   "eye_prbs.txt");
    });

    run("tool eye garbled sent bits", [&](Case& c) {
        tool_fails(c, tool(joined(joined({"eye", case_file("eye_prbs.txt")}, eye_arguments),
                                  {case_file("bits_garbled.bits"), "--bits", "30"})),
                   "bits_garbled.bits");
    });

    run("tool eye missing sent bits", [&](Case& c) {
        tool_fails(c, tool(joined(joined({"eye", case_file("eye_prbs.txt")}, eye_arguments),
                                  {case_file("missing.bits"), "--bits", "30"})),
                   "missing.bits");
    });

    run("tool eye missing column", [&](Case& c) {
        tool_fails(c, tool({"eye", case_file("eye_prbs.txt"), "--pos", "v(padp)", "--neg", "v(farn)", "--ui",
                            "62.5e-12", "--t0", "412.8e-12", "--sent", case_file("eye_prbs.bits"), "--bits", "30"}),
                   "v(padp)");
    });

    // supply.txt: 12 mA delivered by the package and 1.5 mA absorbed at v(vdd_die), whose
    // integral over 1 to 3 ns is 1.4065 V ns, over 32 bits.
    const double supply_pj = (0.7 * 12e-3 * 2e-9 - 1.5e-3 * 1.4065e-9) / 32 * 1e12;

    run("tool energy", [&](Case& c) {
        ToolRun r = tool({"energy", case_file("supply.txt"), "--t0", "1e-9", "--t1", "3e-9", "--bits", "32", "--branch",
                          "i(vdd_pkg):0.7", "--branch", "i(vterm):v(vdd_die)"});
        c.equal("exit status", r.status, 0);
        figure(c, r, "energy_pj_per_bit", supply_pj, 1e-5);
        figure(c, r, "current_ma_vdd_pkg", 12.0, 1e-9);
        figure(c, r, "current_ma_vterm", -1.5, 1e-9);
    });

    run("tool energy with the branches swapped", [&](Case& c) {
        ToolRun r = tool({"energy", case_file("supply.txt"), "--t0", "1e-9", "--t1", "3e-9", "--bits", "32", "--branch",
                          "i(vterm):v(vdd_die)", "--branch", "i(vdd_pkg):0.7"});
        c.equal("exit status", r.status, 0);
        figure(c, r, "energy_pj_per_bit", supply_pj, 1e-5);
        figure(c, r, "current_ma_vdd_pkg", 12.0, 1e-9);
        figure(c, r, "current_ma_vterm", -1.5, 1e-9);
    });

    run("tool energy window not covered", [&](Case& c) {
        tool_fails(c, tool({"energy", case_file("supply.txt"), "--t0", "1e-9", "--t1", "5e-9", "--bits", "32",
                            "--branch", "i(vdd_pkg):0.7"}),
                   "supply.txt");
    });

    run("tool energy bad branch", [&](Case& c) {
        tool_fails(c, tool({"energy", case_file("supply.txt"), "--t0", "1e-9", "--t1", "3e-9", "--bits", "32",
                            "--branch", "i(vdd_pkg)"}),
                   "ICOL:VOLTS_OR_VCOL");
    });

    run("tool ripple", [&](Case& c) {
        ToolRun r = tool({"ripple", case_file("supply.txt"), "--node", "v(vdd_die)", "--t0", "1.2e-9", "--t1", "2.9e-9"});
        c.equal("exit status", r.status, 0);
        figure(c, r, "supply_ripple_mvpp", 715.0 - (690.0 + 15.0 * 0.5 / 1.75), 1e-3);
    });

    run("tool ripple missing column", [&](Case& c) {
        tool_fails(c, tool({"ripple", case_file("supply.txt"), "--node", "v(vdd)", "--t0", "1e-9", "--t1", "2e-9"}),
                   "v(vdd)");
    });

    run("tool on an ngspice file", [&](Case& c) {
        ToolRun ripple = tool({"ripple", case_file("ngspice_rc.txt"), "--node", "v(a)", "--t0", "0", "--t1", "1e-9"});
        c.equal("ripple exit status", ripple.status, 0);
        figure(c, ripple, "supply_ripple_mvpp", 1000.0, 1e-6);
        ToolRun energy = tool({"energy", case_file("ngspice_rc.txt"), "--t0", "0", "--t1", "1e-9", "--bits", "16",
                               "--branch", "i(vdd):0.7"});
        c.equal("energy exit status", energy.status, 0);
        figure(c, energy, "energy_pj_per_bit", 0.7 * 7e-3 * 1e-9 / 16 * 1e12, 1e-6);
        figure(c, energy, "current_ma_vdd", 7.0, 1e-6);
    });

    run("tool pattern", [&](Case& c) {
        ToolRun r = tool({"pattern", case_file("pattern.txt"), "--pos", "v(padp)", "--neg", "v(padn)", "--ui",
                          "62.5e-12", "--first", "200e-12"});
        c.equal("exit status", r.status, 0);
        figure(c, r, "launch_swing_vppd", 0.4, 1e-6);
        figure(c, r, "deemph_db", three_and_a_half_db, 1e-4);
    });

    run("tool pattern with the pair swapped", [&](Case& c) {
        tool_fails(c, tool({"pattern", case_file("pattern.txt"), "--pos", "v(padn)", "--neg", "v(padp)", "--ui",
                            "62.5e-12", "--first", "200e-12"}),
                   "pattern.txt");
    });

    std::vector<std::string> ideal_words{"deemph-summary"};
    for (double db : ideal) {
        char text[32];
        std::snprintf(text, sizeof text, "%.4f", db);
        ideal_words.push_back(text);
    }

    run("tool de-emphasis summary", [&](Case& c) {
        ToolRun r = tool(ideal_words);
        c.equal("exit status", r.status, 0);
        figure(c, r, "deemph_max_db", ideal[20], 1e-4);
        figure(c, r, "deemph_step_max_db", ideal[20] - ideal[19], 2e-4);
        figure(c, r, "deemph_reversals", 0, 0);
    });

    run("tool de-emphasis summary with a negative reversal", [&](Case& c) {
        std::vector<std::string> words = ideal_words;
        words[1] = "-0.05";
        words[4] = "0.3";
        ToolRun r = tool(words);
        c.equal("exit status", r.status, 0);
        figure(c, r, "deemph_reversals", 1, 0);
        figure(c, r, "deemph_step_max_db", ideal[4] - 0.3, 2e-4);
    });

    run("tool de-emphasis summary bad input", [&](Case& c) {
        std::vector<std::string> short_list(ideal_words.begin(), ideal_words.end() - 1);
        tool_fails(c, tool(short_list), "21 values");
        std::vector<std::string> garbled = ideal_words;
        garbled[7] = "2.5dB";
        tool_fails(c, tool(garbled), "2.5dB");
    });

    for (const auto& [name, problem] : bad_files)
        run("tool rejects " + name, [&, name = name, problem = problem](Case& c) {
            ToolRun r = tool({"ripple", case_file(name), "--node", "v(a)", "--t0", "0", "--t1", "1e-12"});
            tool_fails(c, r, name);
            c.expect(r.output.find(problem) != std::string::npos, "message does not give the problem: " + r.output);
        });

    run("tool usage errors", [&](Case& c) {
        tool_fails(c, tool({}), "usage");
        tool_fails(c, tool({"spectrum", case_file("supply.txt")}), "unknown subcommand");
        tool_fails(c, tool({"ripple", case_file("supply.txt"), "--node", "v(vdd_die)", "--t0", "1e-9", "--t2", "2e-9"}),
                   "unknown option");
        tool_fails(c, tool({"ripple", case_file("supply.txt"), "--node", "v(vdd_die)", "--t0", "1e-9"}), "--t1");
        tool_fails(c, tool({"ripple", case_file("supply.txt"), "--node", "v(vdd_die)", "--t0", "1ns", "--t1", "2e-9"}),
                   "not a number");
        tool_fails(c, tool(joined(joined({"eye", case_file("eye_prbs.txt")}, eye_arguments),
                                  {case_file("eye_prbs.bits"), "--bits", "30.5"})),
                   "whole number");
    });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
