#include "rlgc.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

using channel::Abcd;
using channel::complex;
using channel::Line;
using channel::pi;

namespace {

// Three skin branches and one dielectric branch are the fewest that hold
// 0.3 dB. Two skin branches leave about 0.7 dB, and a second dielectric
// branch gains nothing.
constexpr int sections = 60;
constexpr int skin_branches = 3;
constexpr int dielectric_branches = 1;

// FIT AND CHECK BANDS
constexpr double fit_low = 10e6;
constexpr double fit_high = 30e9;
constexpr int fit_points = 300;
constexpr double check_low = 10e6;
constexpr double check_high = 20e9;
constexpr double delay_check_low = 0.5e9;
constexpr int check_points = 200;

// TOLERANCES
// Fit residuals and the corner search are both weighted by what the line
// test holds the ladder to.
constexpr double loss_tolerance = 0.3;      // dB
constexpr double delay_tolerance = 3e-12;   // s
constexpr int search_iterations = 400;

std::vector<double> log_grid(double low, double high, int points)
{
    std::vector<double> grid(points);
    for (int i = 0; i < points; ++i)
        grid[i] = low * std::pow(high / low, double(i) / (points - 1));
    return grid;
}

// LADDER PER UNIT LENGTH
struct Ladder {
    std::vector<double> skin_corner;              // Hz
    std::vector<double> skin_resistance;          // ohm/m, above the corner
    double inductance = 0.0;                      // H/m
    std::vector<double> dielectric_corner;        // Hz
    std::vector<double> dielectric_capacitance;   // F/m
    double capacitance = 0.0;                     // F/m

    bool realizable() const
    {
        for (double r : skin_resistance)
            if (!(r > 0.0)) return false;
        for (double c : dielectric_capacitance)
            if (!(c > 0.0)) return false;
        return inductance > 0.0 && capacitance > 0.0;
    }
};

complex skin_term(double frequency, double corner)
{
    const complex ratio{0.0, frequency / corner};
    return ratio / (1.0 + ratio);
}

complex dielectric_term(double frequency, double corner)
{
    return complex{0.0, 2.0 * pi * frequency} / complex{1.0, frequency / corner};
}

complex ladder_impedance(const Line& line, const Ladder& ladder, double frequency)
{
    complex z{line.rdc, 2.0 * pi * frequency * ladder.inductance};
    for (size_t k = 0; k < ladder.skin_corner.size(); ++k)
        z += ladder.skin_resistance[k] * skin_term(frequency, ladder.skin_corner[k]);
    return z;
}

complex ladder_admittance(const Ladder& ladder, double frequency)
{
    complex y{0.0, 2.0 * pi * frequency * ladder.capacitance};
    for (size_t k = 0; k < ladder.dielectric_corner.size(); ++k)
        y += ladder.dielectric_capacitance[k] * dielectric_term(frequency, ladder.dielectric_corner[k]);
    return y;
}

Abcd ladder_abcd(const Line& line, const Ladder& ladder, double frequency)
{
    const double step = line.length / sections;
    const Abcd half_shunt = channel::shunt_element(ladder_admittance(ladder, frequency) * step / 2.0);
    const Abcd section = half_shunt * channel::series_element(ladder_impedance(line, ladder, frequency) * step) * half_shunt;
    Abcd total;
    for (int i = 0; i < sections; ++i)
        total = total * section;
    return total;
}

// LEAST SQUARES
// Householder QR on column-scaled rows, so that ohm and henry columns mix.
std::vector<double> least_squares(std::vector<std::vector<double>> rows, std::vector<double> rhs)
{
    const size_t m = rows.size(), n = rows[0].size();
    std::vector<double> scale(n, 0.0);
    for (size_t j = 0; j < n; ++j) {
        for (size_t i = 0; i < m; ++i) scale[j] += rows[i][j] * rows[i][j];
        scale[j] = std::sqrt(scale[j]);
        for (size_t i = 0; i < m; ++i) rows[i][j] /= scale[j];
    }
    for (size_t j = 0; j < n; ++j) {
        double norm = 0.0;
        for (size_t i = j; i < m; ++i) norm += rows[i][j] * rows[i][j];
        norm = std::sqrt(norm);
        const double alpha = rows[j][j] > 0.0 ? -norm : norm;
        std::vector<double> v(m, 0.0);
        for (size_t i = j; i < m; ++i) v[i] = rows[i][j];
        v[j] -= alpha;
        double vv = 0.0;
        for (size_t i = j; i < m; ++i) vv += v[i] * v[i];
        if (vv == 0.0) continue;
        for (size_t col = j; col < n; ++col) {
            double dot = 0.0;
            for (size_t i = j; i < m; ++i) dot += v[i] * rows[i][col];
            for (size_t i = j; i < m; ++i) rows[i][col] -= 2.0 * dot / vv * v[i];
        }
        double dot = 0.0;
        for (size_t i = j; i < m; ++i) dot += v[i] * rhs[i];
        for (size_t i = j; i < m; ++i) rhs[i] -= 2.0 * dot / vv * v[i];
    }
    std::vector<double> x(n, 0.0);
    for (size_t j = n; j-- > 0;) {
        double sum = rhs[j];
        for (size_t col = j + 1; col < n; ++col) sum -= rows[j][col] * x[col];
        x[j] = sum / rows[j][j];
    }
    for (size_t j = 0; j < n; ++j) x[j] /= scale[j];
    return x;
}

// A complex residual r of Z (or Y) moves gamma * length by weight * r.
// Its real part is loss in neper and its imaginary part is phase, so the
// rows are scaled to dB and to delay against the tolerances.
void add_rows(std::vector<std::vector<double>>& rows, std::vector<double>& rhs,
              const std::vector<complex>& basis, complex target, complex weight, double frequency)
{
    const double loss_scale = 20.0 / std::log(10.0) / loss_tolerance;
    const double delay_scale = 1.0 / (2.0 * pi * frequency * delay_tolerance);
    std::vector<double> loss_row, delay_row;
    for (complex b : basis) {
        loss_row.push_back((weight * b).real() * loss_scale);
        delay_row.push_back((weight * b).imag() * delay_scale);
    }
    rows.push_back(loss_row);
    rhs.push_back((weight * target).real() * loss_scale);
    rows.push_back(delay_row);
    rhs.push_back((weight * target).imag() * delay_scale);
}

// The series target carries the pi section's own dispersion, so that the
// lumped ladder keeps the line's propagation constant rather than each
// element matching the line.
Ladder fit_ladder(const Line& line, const std::vector<double>& skin_corner,
                  const std::vector<double>& dielectric_corner)
{
    const double step = line.length / sections;
    std::vector<std::vector<double>> series_rows, shunt_rows;
    std::vector<double> series_rhs, shunt_rhs;
    for (double f : log_grid(fit_low, fit_high, fit_points)) {
        const complex z = channel::series_impedance(line, f);
        const complex y = channel::shunt_admittance(line, f);
        const complex gamma = std::sqrt(z * y);
        const complex half = std::sinh(gamma * step / 2.0);
        const complex series_target = 4.0 * half * half / (y * step * step);

        std::vector<complex> basis;
        for (double corner : skin_corner) basis.push_back(skin_term(f, corner));
        basis.push_back({0.0, 2.0 * pi * f});
        add_rows(series_rows, series_rhs, basis, series_target - line.rdc,
                 gamma * line.length / (2.0 * z), f);

        basis.clear();
        for (double corner : dielectric_corner) basis.push_back(dielectric_term(f, corner));
        basis.push_back({0.0, 2.0 * pi * f});
        add_rows(shunt_rows, shunt_rhs, basis, y, gamma * line.length / (2.0 * y), f);
    }
    const std::vector<double> series = least_squares(series_rows, series_rhs);
    const std::vector<double> shunt = least_squares(shunt_rows, shunt_rhs);

    Ladder ladder;
    ladder.skin_corner = skin_corner;
    ladder.skin_resistance.assign(series.begin(), series.end() - 1);
    ladder.inductance = series.back();
    ladder.dielectric_corner = dielectric_corner;
    ladder.dielectric_capacitance.assign(shunt.begin(), shunt.end() - 1);
    ladder.capacitance = shunt.back();
    return ladder;
}

// LADDER AGAINST LINE
struct Deviation {
    double loss = 0.0;        // dB, worst
    double loss_frequency = 0.0;
    double delay = 0.0;       // s, worst phase delay
    double delay_frequency = 0.0;
};

Deviation compare(const Line& line, const Ladder& ladder)
{
    Deviation worst;
    for (double f : log_grid(check_low, check_high, check_points)) {
        const complex ratio = channel::s21(ladder_abcd(line, ladder, f)) / channel::line_s21(line, f);
        const double loss = std::abs(channel::db(ratio));
        if (loss > worst.loss) worst.loss = loss, worst.loss_frequency = f;
        if (f < delay_check_low) continue;
        const double delay = std::abs(std::arg(ratio) / (2.0 * pi * f));
        if (delay > worst.delay) worst.delay = delay, worst.delay_frequency = f;
    }
    return worst;
}

// CORNER SEARCH
// Nelder-Mead over log10 of the corner frequencies, minimax of the ladder's
// deviation from the line, from a fixed start and for a fixed count.
Ladder fit_corners(const Line& line)
{
    auto build = [&](const std::vector<double>& point) {
        std::vector<double> skin, dielectric;
        for (int k = 0; k < skin_branches; ++k) skin.push_back(std::pow(10.0, point[k]));
        for (int k = 0; k < dielectric_branches; ++k) dielectric.push_back(std::pow(10.0, point[skin_branches + k]));
        std::sort(skin.begin(), skin.end());
        std::sort(dielectric.begin(), dielectric.end());
        return fit_ladder(line, skin, dielectric);
    };
    auto cost = [&](const std::vector<double>& point) {
        const Ladder ladder = build(point);
        if (!ladder.realizable()) return 1e3;
        const Deviation d = compare(line, ladder);
        return std::max(d.loss / loss_tolerance, d.delay / delay_tolerance);
    };

    const int n = skin_branches + dielectric_branches;
    std::vector<double> start;
    for (int k = 0; k < skin_branches; ++k) start.push_back(7.5 + 2.5 * k / std::max(1, skin_branches - 1));
    for (int k = 0; k < dielectric_branches; ++k) start.push_back(11.0 - 0.5 * k);

    std::vector<std::vector<double>> simplex(n + 1, start);
    for (int k = 0; k < n; ++k) simplex[k + 1][k] += 0.3;
    std::vector<double> value;
    for (const auto& point : simplex) value.push_back(cost(point));

    auto along = [&](const std::vector<double>& centre, const std::vector<double>& point, double factor) {
        std::vector<double> result(n);
        for (int k = 0; k < n; ++k) result[k] = centre[k] + factor * (point[k] - centre[k]);
        return result;
    };
    for (int iteration = 0; iteration < search_iterations; ++iteration) {
        std::vector<int> order(n + 1);
        for (int i = 0; i <= n; ++i) order[i] = i;
        std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return value[a] < value[b]; });
        std::vector<std::vector<double>> sorted_simplex;
        std::vector<double> sorted_value;
        for (int i : order) sorted_simplex.push_back(simplex[i]), sorted_value.push_back(value[i]);
        simplex = sorted_simplex;
        value = sorted_value;

        std::vector<double> centre(n, 0.0);
        for (int i = 0; i < n; ++i)
            for (int k = 0; k < n; ++k) centre[k] += simplex[i][k] / n;
        const std::vector<double> reflected = along(centre, simplex[n], -1.0);
        const double reflected_value = cost(reflected);
        if (reflected_value < value[0]) {
            const std::vector<double> expanded = along(centre, simplex[n], -2.0);
            const double expanded_value = cost(expanded);
            if (expanded_value < reflected_value) simplex[n] = expanded, value[n] = expanded_value;
            else simplex[n] = reflected, value[n] = reflected_value;
        } else if (reflected_value < value[n - 1]) {
            simplex[n] = reflected, value[n] = reflected_value;
        } else {
            const std::vector<double> contracted = along(centre, simplex[n], 0.5);
            const double contracted_value = cost(contracted);
            if (contracted_value < value[n]) {
                simplex[n] = contracted, value[n] = contracted_value;
            } else {
                for (int i = 1; i <= n; ++i) {
                    simplex[i] = along(simplex[0], simplex[i], 0.5);
                    value[i] = cost(simplex[i]);
                }
            }
        }
    }
    const int best = int(std::min_element(value.begin(), value.end()) - value.begin());
    return build(simplex[best]);
}

// NETLIST
std::string spice_value(double value)
{
    struct Suffix { double scale; const char* name; };
    static const Suffix suffixes[] = {{1e9, "g"}, {1e6, "meg"}, {1e3, "k"}, {1.0, ""},
                                      {1e-3, "m"}, {1e-6, "u"}, {1e-9, "n"}, {1e-12, "p"}, {1e-15, "f"}};
    for (const Suffix& s : suffixes) {
        if (std::abs(value) >= s.scale * 0.999999) {
            char text[64];
            std::snprintf(text, sizeof text, "%.6g%s", value / s.scale, s.name);
            return text;
        }
    }
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string frequency_text(double frequency)
{
    char text[32];
    if (frequency >= 1e9) std::snprintf(text, sizeof text, "%.3g GHz", frequency * 1e-9);
    else std::snprintf(text, sizeof text, "%.3g MHz", frequency * 1e-6);
    return text;
}

std::string per_length_text(double value, double scale, const char* unit, double length)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.4g %s over %.3g mm", value / scale, unit, length * 1e3);
    return text;
}

void write_shunt(std::ofstream& out, const std::string& name, const Ladder& ladder, double length)
{
    out << ".subckt " << name << " a\n";
    out << "* " << per_length_text(ladder.capacitance, 1e-12, "pF/m", length)
        << ", the dielectric branch holds the rest below its corner\n";
    out << "Cline a 0 " << spice_value(ladder.capacitance * length) << "\n";
    for (size_t k = 0; k < ladder.dielectric_corner.size(); ++k) {
        const double c = ladder.dielectric_capacitance[k] * length;
        const double r = 1.0 / (2.0 * pi * ladder.dielectric_corner[k] * c);
        out << "* dielectric branch, " << per_length_text(ladder.dielectric_capacitance[k], 1e-12, "pF/m", length)
            << ", corner " << frequency_text(ladder.dielectric_corner[k]) << "\n";
        out << "Rdielectric" << k + 1 << " a dielectric" << k + 1 << " " << spice_value(r) << "\n";
        out << "Cdielectric" << k + 1 << " dielectric" << k + 1 << " 0 " << spice_value(c) << "\n";
    }
    out << ".ends " << name << "\n\n";
}

void write_netlist(const std::string& path, const Line& line, const Ladder& ladder, const Deviation& deviation)
{
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    const double step = line.length / sections;
    char text[256];

    out << "* Generated by channel/gen_channel.cpp (make -C channel netlist). Do not edit.\n";
    std::snprintf(text, sizeof text,
                  "* One line: %.0f mm, %.0f ohm, %.0f ps, Rdc %.4g ohm/m, Rs %.4g ohm/(m sqrt(Hz)), tan(delta) %.4g.\n",
                  line.length * 1e3, line.impedance, line.delay * 1e12, line.rdc, line.rs, line.tan_delta);
    out << text;
    std::snprintf(text, sizeof text,
                  "* %d pi sections; ladder against the line to 20 GHz: %.3f dB at %.3g GHz, %.2f ps at %.3g GHz.\n",
                  sections, deviation.loss, deviation.loss_frequency * 1e-9, deviation.delay * 1e12,
                  deviation.delay_frequency * 1e-9);
    out << text;
    out << "* The package is not scaled by rscale or cscale.\n\n";

    out << "* SERIES BRANCH OF ONE SECTION\n";
    out << ".subckt channel_series a b\n";
    out << "* " << per_length_text(line.rdc, 1.0, "ohm/m", step) << "\n";
    out << "Rdc a inner0 " << spice_value(line.rdc * step) << "\n";
    out << "* " << per_length_text(ladder.inductance, 1e-9, "nH/m", step)
        << ", external and the internal part above the skin corners\n";
    out << "Lline inner0 inner1 " << spice_value(ladder.inductance * step) << "\n";
    for (size_t k = 0; k < ladder.skin_corner.size(); ++k) {
        const double r = ladder.skin_resistance[k] * step;
        const double l = r / (2.0 * pi * ladder.skin_corner[k]);
        const std::string from = "inner" + std::to_string(k + 1);
        const std::string to = k + 1 == ladder.skin_corner.size() ? "b" : "inner" + std::to_string(k + 2);
        out << "* skin branch, " << per_length_text(ladder.skin_resistance[k], 1.0, "ohm/m", step)
            << " above its corner at " << frequency_text(ladder.skin_corner[k]) << "\n";
        out << "Rskin" << k + 1 << " " << from << " " << to << " " << spice_value(r) << "\n";
        out << "Lskin" << k + 1 << " " << from << " " << to << " " << spice_value(l) << "\n";
    }
    out << ".ends channel_series\n\n";

    out << "* SHUNT BRANCHES\n";
    write_shunt(out, "channel_shunt", ladder, step);
    out << "* half a section at each end of the line\n";
    write_shunt(out, "channel_shunt_end", ladder, step / 2.0);

    out << "* ONE LINE\n";
    out << ".subckt channel_line in out\n";
    out << "xshunt0 in channel_shunt_end\n";
    for (int i = 1; i <= sections; ++i) {
        const std::string from = i == 1 ? "in" : "node" + std::to_string(i - 1);
        const std::string to = i == sections ? "out" : "node" + std::to_string(i);
        out << "xseries" << i << " " << from << " " << to << " channel_series\n";
        out << "xshunt" << i << " " << to << (i == sections ? " channel_shunt_end\n" : " channel_shunt\n");
    }
    out << ".ends channel_line\n\n";

    out << "* PAIR\n";
    out << "* two uncoupled lines, each referenced to ground\n";
    out << ".subckt channel inp inn outp outn\n";
    out << "xlinep inp outp channel_line\n";
    out << "xlinen inn outn channel_line\n";
    out << ".ends channel\n";
    if (!out) throw std::runtime_error("write failed: " + path);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: gen_channel OUTPUT.sp\n";
        return 2;
    }
    try {
        const Line line;
        const Ladder ladder = fit_corners(line);
        if (!ladder.realizable()) throw std::runtime_error("fitted ladder has a negative element");
        const Deviation deviation = compare(line, ladder);
        if (deviation.loss > loss_tolerance) throw std::runtime_error("fitted ladder misses the loss tolerance");
        write_netlist(argv[1], line, ladder, deviation);

        std::printf("line loss at 8 GHz = %.3f dB\n", -channel::db(channel::line_s21(line, 8e9)));
        std::printf("ladder inductance = %.6g H/m, capacitance = %.6g F/m\n", ladder.inductance, ladder.capacitance);
        for (size_t k = 0; k < ladder.skin_corner.size(); ++k)
            std::printf("skin branch %zu: corner %.4g Hz, %.6g ohm/m\n", k + 1, ladder.skin_corner[k], ladder.skin_resistance[k]);
        for (size_t k = 0; k < ladder.dielectric_corner.size(); ++k)
            std::printf("dielectric branch %zu: corner %.4g Hz, %.6g F/m\n", k + 1, ladder.dielectric_corner[k],
                        ladder.dielectric_capacitance[k]);
        std::printf("worst loss deviation = %.3f dB at %.4g Hz\n", deviation.loss, deviation.loss_frequency);
        std::printf("worst delay deviation = %.3f ps at %.4g Hz\n", deviation.delay * 1e12, deviation.delay_frequency);
        std::printf("wrote %s\n", argv[1]);
    } catch (const std::exception& error) {
        std::cerr << "gen_channel: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
