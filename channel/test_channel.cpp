#include "rlgc.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using channel::complex;
using channel::Line;
using channel::pi;

namespace {

// LIMITS
constexpr double loss_tolerance = 0.3;          // dB, ladder against line
constexpr double design_loss = 8.0;             // dB at 8 GHz
constexpr double design_loss_tolerance = 0.2;   // dB
constexpr double peak_tolerance = 0.05;         // relative
constexpr double peak_time_tolerance = 3e-12;   // s
constexpr double area_tolerance = 0.02;         // relative

// PULSE
// A 62.5 ps pulse at half height, 1 V open circuit behind 50 ohm. Its 10 ps
// linear edges are sharper than any edge in the lane, so the check reaches
// past the band that the lane uses.
constexpr double pulse_start = 50e-12;
constexpr double pulse_edge = 10e-12;
constexpr double pulse_flat = 52.5e-12;
constexpr double time_step = 0.5e-12;
constexpr double stop_time = 2e-9;
constexpr double synthesis_period = 16e-9;
constexpr double synthesis_top = 300e9;

struct Checks {
    int passed = 0;
    int failed = 0;

    void record(bool ok, const std::string& name, const std::string& detail)
    {
        std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.c_str());
        std::fflush(stdout);
        (ok ? passed : failed) += 1;
    }
};

std::string format(const char* pattern, double a, double b = 0.0, double c = 0.0, double d = 0.0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// DATA FILES
// ngspice wrdata with wr_singlescale and wr_vecnames: one header line of
// names, then rows of numbers.
struct Table {
    std::vector<std::vector<double>> columns;
    size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
};

Table read_table(const std::string& path, const std::vector<std::string>& names, size_t minimum_rows = 2)
{
    std::ifstream in(path);
    if (!in) throw std::runtime_error("missing " + path);
    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error("empty " + path);
    std::istringstream header(line);
    std::vector<std::string> found;
    for (std::string word; header >> word;) found.push_back(word);
    if (found != names) throw std::runtime_error("unexpected header in " + path + ": " + line);

    Table table;
    table.columns.resize(names.size());
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream row(line);
        std::vector<double> values;
        for (std::string word; row >> word;) {
            size_t used = 0;
            double value = 0.0;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(value))
                throw std::runtime_error(path + " line " + std::to_string(number) + ": not a number: " + word);
            values.push_back(value);
        }
        if (values.empty()) continue;
        if (values.size() != names.size())
            throw std::runtime_error(path + " line " + std::to_string(number) + ": wrong column count");
        for (size_t k = 0; k < values.size(); ++k) table.columns[k].push_back(values[k]);
    }
    if (table.rows() < minimum_rows) throw std::runtime_error("too few rows in " + path);
    return table;
}

// NGSPICE
bool ngspice_present()
{
    return std::system("command -v ngspice > /dev/null 2>&1") == 0;
}

// Runs one deck in the folder and returns the wall time. An exit code, an
// error or a warning in the log is a failure, because ngspice skips a bad
// instance line with only a warning.
double run_deck(const fs::path& folder, const std::string& name, const std::string& deck)
{
    fs::create_directories(folder);
    std::ofstream(folder / ".spiceinit") << "set num_threads=1\n";
    std::ofstream(folder / (name + ".sp")) << deck;
    for (const char* extension : {".dat", "_8g.dat", ".log"})
        fs::remove(folder / (name + extension));

    const std::string command = "cd '" + folder.string() + "' && ngspice -b " + name + ".sp > " + name + ".log 2>&1";
    const auto start = std::chrono::steady_clock::now();
    const int status = std::system(command.c_str());
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    if (status != 0) throw std::runtime_error(name + ": ngspice exit status " + std::to_string(status));

    std::ifstream log(folder / (name + ".log"));
    for (std::string line; std::getline(log, line);) {
        std::string lower = line;
        std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
        if (lower.find("error") != std::string::npos || lower.find("warning") != std::string::npos)
            throw std::runtime_error(name + ": ngspice log: " + line);
    }
    return seconds;
}

std::string ac_deck(const fs::path& netlist)
{
    return "channel S21 between 50 ohm ports\n"
           ".include " + netlist.string() + "\n"
           "* one line driven, the other terminated\n"
           "vsingle source_single 0 dc 0 ac 2\n"
           "rsource_single source_single inp_single 50\n"
           "rsource_idle inn_single 0 50\n"
           "xsingle inp_single inn_single outp_single outn_single channel\n"
           "rload_single outp_single 0 50\n"
           "rload_idle outn_single 0 50\n"
           "* pair driven odd\n"
           "vpos source_pos 0 dc 0 ac 1\n"
           "vneg source_neg 0 dc 0 ac 1 180\n"
           "rsource_pos source_pos inp_pair 50\n"
           "rsource_neg source_neg inn_pair 50\n"
           "xpair inp_pair inn_pair outp_pair outn_pair channel\n"
           "rload_pos outp_pair 0 50\n"
           "rload_neg outn_pair 0 50\n"
           ".control\n"
           "set wr_singlescale\n"
           "set wr_vecnames\n"
           "ac dec 50 10meg 20g\n"
           "let s21_single = mag(v(outp_single))\n"
           "let sdd21 = mag(v(outp_pair) - v(outn_pair))\n"
           "let crosstalk = mag(v(outn_single))\n"
           "wrdata ac.dat s21_single sdd21 crosstalk\n"
           "ac lin 1 8g 8g\n"
           "let s21_8g = mag(v(outp_single))\n"
           "wrdata ac_8g.dat s21_8g\n"
           ".endc\n"
           ".end\n";
}

std::string pulse_deck(const fs::path& netlist)
{
    char source[160];
    std::snprintf(source, sizeof source, "vpulse source 0 pulse(0 1 %gp %gp %gp %gp 100n)\n",
                  pulse_start * 1e12, pulse_edge * 1e12, pulse_edge * 1e12, pulse_flat * 1e12);
    char analysis[80];
    std::snprintf(analysis, sizeof analysis, "tran %gp %gn 0 %gp\n", time_step * 1e12, stop_time * 1e9, time_step * 1e12);
    return "channel pulse response between 50 ohm ports\n"
           ".include " + netlist.string() + "\n" + source +
           "rsource source inp 50\n"
           "rsource_idle inn 0 50\n"
           "xline inp inn outp outn channel\n"
           "rload outp 0 50\n"
           "rload_idle outn 0 50\n"
           ".control\n"
           "set wr_singlescale\n"
           "set wr_vecnames\n" + analysis +
           "wrdata pulse.dat v(outp)\n"
           ".endc\n"
           ".end\n";
}

// ANALYTIC PULSE
complex pulse_spectrum(double frequency)
{
    auto sinc = [](double x) { return x == 0.0 ? 1.0 : std::sin(pi * x) / (pi * x); };
    const double width = pulse_flat + pulse_edge;
    const double centre = pulse_start + pulse_edge + pulse_flat / 2.0;
    return width * sinc(frequency * width) * sinc(frequency * pulse_edge) *
           std::exp(complex{0.0, -2.0 * pi * frequency * centre});
}

// Far-end voltage on the time grid by a direct inverse DFT over one long
// period, so the tail does not wrap into the window.
template <typename Response>
std::vector<double> synthesize(Response response, const std::vector<double>& time)
{
    const double df = 1.0 / synthesis_period;
    const int count = int(synthesis_top / df);
    std::vector<double> wave(time.size(), 0.0);
    for (int k = 0; k < count; ++k) {
        const double f = k * df;
        const complex spectrum = response(f) * pulse_spectrum(f) / 2.0;
        const complex turn = std::exp(complex{0.0, 2.0 * pi * f * time_step});
        complex phasor = std::exp(complex{0.0, 2.0 * pi * f * time[0]});
        const double weight = k == 0 ? df : 2.0 * df;
        for (size_t i = 0; i < time.size(); ++i) {
            wave[i] += weight * (spectrum * phasor).real();
            phasor *= turn;
        }
    }
    return wave;
}

// PULSE FIGURES
struct Pulse {
    double peak = 0.0;
    double peak_time = 0.0;
    double area = 0.0;
};

// Peak refined by a parabola through the largest sample and its neighbours.
Pulse measure(const std::vector<double>& time, const std::vector<double>& wave)
{
    Pulse p;
    const size_t i = size_t(std::max_element(wave.begin(), wave.end()) - wave.begin());
    p.peak = wave[i];
    p.peak_time = time[i];
    if (i > 0 && i + 1 < wave.size()) {
        const double left = wave[i - 1], right = wave[i + 1];
        const double curvature = left - 2.0 * wave[i] + right;
        if (curvature < 0.0) {
            const double shift = 0.5 * (left - right) / curvature;
            p.peak = wave[i] - 0.25 * (left - right) * shift;
            p.peak_time = time[i] + shift * (time[i + 1] - time[i]);
        }
    }
    for (size_t k = 1; k < time.size(); ++k)
        p.area += 0.5 * (wave[k] + wave[k - 1]) * (time[k] - time[k - 1]);
    return p;
}

std::vector<double> resample(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& grid)
{
    std::vector<double> out(grid.size());
    size_t j = 0;
    for (size_t i = 0; i < grid.size(); ++i) {
        while (j + 2 < x.size() && x[j + 1] < grid[i]) ++j;
        const double t = (grid[i] - x[j]) / (x[j + 1] - x[j]);
        out[i] = y[j] + std::clamp(t, 0.0, 1.0) * (y[j + 1] - y[j]);
    }
    return out;
}

bool same_file(const fs::path& a, const fs::path& b)
{
    std::ifstream x(a), y(b);
    if (!x || !y) return false;
    std::stringstream sx, sy;
    sx << x.rdbuf();
    sy << y.rdbuf();
    return sx.str() == sy.str();
}

// KNOWN ANSWERS
void check_known_answers(Checks& checks, const std::vector<double>& time, const fs::path& folder)
{
    Line lossless;
    lossless.rdc = 0.0;
    lossless.rs = 0.0;
    lossless.tan_delta = 0.0;
    const complex through = channel::line_s21(lossless, 1e9);
    const double phase_error = std::remainder(std::arg(through) + 2.0 * pi * 1e9 * lossless.delay, 2.0 * pi);
    checks.record(std::abs(std::abs(through) - 1.0) < 1e-9 && std::abs(phase_error) < 1e-6,
                  "lossless 50 ohm line, |S21| 1 and 190 ps at 1 GHz",
                  format("|S21| %.9f, phase error %.2e rad", std::abs(through), phase_error));

    Line quarter_wave = lossless;
    quarter_wave.impedance = 100.0;
    const double quarter_frequency = 1.0 / (4.0 * quarter_wave.delay);
    const double mismatched = std::abs(channel::line_s21(quarter_wave, quarter_frequency));
    checks.record(std::abs(mismatched - 0.8) < 1e-9, "lossless 100 ohm quarter wave, |S21| 0.8",
                  format("|S21| %.9f", mismatched));

    const std::vector<double> direct = synthesize([](double) { return complex{1.0}; }, time);
    const Pulse p = measure(time, direct);
    const double mid_index = (pulse_start + pulse_edge + pulse_flat / 2.0) / time_step;
    const double middle = direct[size_t(std::lround(mid_index))];
    const double expected_area = 0.5 * (pulse_flat + pulse_edge);
    checks.record(std::abs(middle - 0.5) < 0.005 && std::abs(p.area / expected_area - 1.0) < 0.005,
                  "pulse synthesis through a matched thru, 0.5 V and 31.25 V ps",
                  format("middle %.4f V, area %.3f V ps", middle, p.area * 1e12));

    fs::create_directories(folder);
    const fs::path garbled = folder / "garbled.dat";
    std::ofstream(garbled) << " frequency s21_single\n 1.0e7 0.97\n 1.1e7 0.9x7\n";
    bool rejected = false;
    try {
        read_table(garbled.string(), {"frequency", "s21_single"});
    } catch (const std::exception&) {
        rejected = true;
    }
    fs::remove(garbled);
    checks.record(rejected, "garbled data file rejected", rejected ? "rejected" : "accepted");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: test_channel CHANNEL.sp FRESH.sp RUN_FOLDER\n";
        return 2;
    }
    const fs::path netlist = fs::weakly_canonical(fs::absolute(argv[1]));
    const fs::path fresh = fs::weakly_canonical(fs::absolute(argv[2]));
    const fs::path folder = fs::weakly_canonical(fs::absolute(argv[3]));
    const Line line;
    Checks checks;

    std::vector<double> time;
    for (int i = 0; i * time_step <= stop_time * (1.0 + 1e-9); ++i) time.push_back(i * time_step);

    check_known_answers(checks, time, folder);
    checks.record(same_file(netlist, fresh), "channel.sp matches gen_channel output", netlist.string());
    const double analytic_loss = -channel::db(channel::line_s21(line, 8e9));
    checks.record(std::abs(analytic_loss - design_loss) < 0.05, "analytic line loss at 8 GHz",
                  format("%.3f dB", analytic_loss));

    if (!ngspice_present()) {
        checks.record(false, "ngspice", "not found on PATH");
        std::printf("%d passed, %d failed\n", checks.passed, checks.failed);
        return 1;
    }

    // AC SWEEP
    try {
        run_deck(folder, "ac", ac_deck(netlist));
        const Table sweep = read_table((folder / "ac.dat").string(), {"frequency", "s21_single", "sdd21", "crosstalk"});
        const Table point = read_table((folder / "ac_8g.dat").string(), {"frequency", "s21_8g"}, 1);
        const std::vector<double>& frequency = sweep.columns[0];
        if (sweep.rows() < 150 || frequency.front() > 10.01e6 || frequency.back() < 19.99e9)
            throw std::runtime_error("sweep does not cover 10 MHz to 20 GHz");
        if (std::abs(point.columns[0][0] - 8e9) > 1.0) throw std::runtime_error("8 GHz point is not at 8 GHz");

        double worst = 0.0, worst_frequency = 0.0, pair_difference = 0.0, crosstalk = 0.0;
        std::ofstream table(folder / "s21.dat");
        table << "frequency ladder_db line_db\n";
        for (size_t i = 0; i < sweep.rows(); ++i) {
            const double ladder = 20.0 * std::log10(sweep.columns[1][i]);
            const double analytic = channel::db(channel::line_s21(line, frequency[i]));
            if (std::abs(ladder - analytic) > worst) worst = std::abs(ladder - analytic), worst_frequency = frequency[i];
            pair_difference = std::max(pair_difference, std::abs(20.0 * std::log10(sweep.columns[2][i]) - ladder));
            crosstalk = std::max(crosstalk, sweep.columns[3][i]);
            table << frequency[i] << " " << ladder << " " << analytic << "\n";
        }
        checks.record(worst <= loss_tolerance, "ladder S21 within 0.3 dB of the line, 10 MHz to 20 GHz",
                      format("worst %.3f dB at %.4g GHz over %.0f points", worst, worst_frequency * 1e-9,
                             double(sweep.rows())));
        const double ladder_loss = -20.0 * std::log10(point.columns[1][0]);
        checks.record(std::abs(ladder_loss - design_loss) <= design_loss_tolerance, "ladder loss at 8 GHz, 8 dB",
                      format("%.3f dB (line %.3f dB)", ladder_loss, analytic_loss));
        checks.record(pair_difference < 0.01 && crosstalk < 1e-9, "pair Sdd21 equals line S21, lines uncoupled",
                      format("largest difference %.2e dB, idle line %.1e", pair_difference, crosstalk));
    } catch (const std::exception& error) {
        checks.record(false, "ac sweep", error.what());
    }

    // PULSE
    try {
        const double seconds = run_deck(folder, "pulse", pulse_deck(netlist));
        const Table data = read_table((folder / "pulse.dat").string(), {"time", "v(outp)"});
        if (data.columns[0].back() < stop_time * 0.999) throw std::runtime_error("pulse run ended early");
        std::printf("pulse ngspice run time = %.2f s\n", seconds);

        const std::vector<double> ladder = resample(data.columns[0], data.columns[1], time);
        const std::vector<double> analytic = synthesize([&](double f) { return channel::line_s21(line, f); }, time);
        const Pulse l = measure(time, ladder);
        const Pulse a = measure(time, analytic);
        std::ofstream table(folder / "pulse_compare.dat");
        table << "time ladder line\n";
        for (size_t i = 0; i < time.size(); ++i) table << time[i] << " " << ladder[i] << " " << analytic[i] << "\n";

        checks.record(std::abs(l.peak / a.peak - 1.0) <= peak_tolerance, "pulse peak within 5%",
                      format("ladder %.4f V, line %.4f V, %+.2f%%", l.peak, a.peak, 100.0 * (l.peak / a.peak - 1.0)));
        checks.record(std::abs(l.peak_time - a.peak_time) <= peak_time_tolerance, "pulse peak time within 3 ps",
                      format("ladder %.2f ps, line %.2f ps, %+.2f ps", l.peak_time * 1e12, a.peak_time * 1e12,
                             (l.peak_time - a.peak_time) * 1e12));
        checks.record(std::abs(l.area / a.area - 1.0) <= area_tolerance, "pulse integral to 2 ns within 2%",
                      format("ladder %.3f V ps, line %.3f V ps, %+.2f%%", l.area * 1e12, a.area * 1e12,
                             100.0 * (l.area / a.area - 1.0)));
    } catch (const std::exception& error) {
        checks.record(false, "pulse", error.what());
    }

    std::printf("%d passed, %d failed\n", checks.passed, checks.failed);
    return checks.failed == 0 ? 0 : 1;
}
