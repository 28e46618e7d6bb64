#pragma once

#include <cmath>
#include <complex>

namespace channel {

using complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;
constexpr double port_impedance = 50.0;  // ohm, each side of the pair

// LINE PARAMETERS
// One of the two uncoupled lines of the pair (odd mode). Per-unit-length
// values are in SI units (ohm/m, H/m, F/m).
struct Line {
    double length = 30e-3;       // m
    double impedance = 50.0;     // ohm, lossless
    double delay = 190e-12;      // s, lossless
    double rdc = 60.0;           // ohm/m, about 20 um by 15 um of copper
    double rs = 0.0348;          // ohm/(m sqrt(Hz)), sets 8 dB at 8 GHz
    double tan_delta = 0.01;

    double inductance() const { return impedance * delay / length; }
    double capacitance() const { return delay / (impedance * length); }
};

// PER-UNIT-LENGTH R, L, G, C
inline double resistance(const Line& line, double frequency)
{
    return line.rdc + line.rs * std::sqrt(frequency);
}

inline double conductance(const Line& line, double frequency)
{
    return 2.0 * pi * frequency * line.capacitance() * line.tan_delta;
}

// The skin term carries a reactance equal to its resistance (internal
// inductance), as a causal skin effect does and as the ladder's R-L
// branches reproduce.
inline complex series_impedance(const Line& line, double frequency)
{
    const double omega = 2.0 * pi * frequency;
    const double skin = line.rs * std::sqrt(frequency);
    return {line.rdc + skin, skin + omega * line.inductance()};
}

inline complex shunt_admittance(const Line& line, double frequency)
{
    const double omega = 2.0 * pi * frequency;
    return {conductance(line, frequency), omega * line.capacitance()};
}

inline complex propagation_constant(const Line& line, double frequency)
{
    return std::sqrt(series_impedance(line, frequency) * shunt_admittance(line, frequency));
}

inline complex characteristic_impedance(const Line& line, double frequency)
{
    return std::sqrt(series_impedance(line, frequency) / shunt_admittance(line, frequency));
}

// ABCD MATRICES
struct Abcd {
    complex a{1.0}, b{0.0}, c{0.0}, d{1.0};
};

inline Abcd operator*(const Abcd& x, const Abcd& y)
{
    return {x.a * y.a + x.b * y.c, x.a * y.b + x.b * y.d,
            x.c * y.a + x.d * y.c, x.c * y.b + x.d * y.d};
}

inline Abcd series_element(complex impedance) { return {1.0, impedance, 0.0, 1.0}; }

inline Abcd shunt_element(complex admittance) { return {1.0, 0.0, admittance, 1.0}; }

inline Abcd line_abcd(const Line& line, double frequency)
{
    if (frequency <= 0.0)
        return series_element(line.rdc * line.length);
    const complex gamma_length = propagation_constant(line, frequency) * line.length;
    const complex zc = characteristic_impedance(line, frequency);
    return {std::cosh(gamma_length), zc * std::sinh(gamma_length),
            std::sinh(gamma_length) / zc, std::cosh(gamma_length)};
}

// S21 BETWEEN EQUAL PORTS
inline complex s21(const Abcd& m, double reference = port_impedance)
{
    return 2.0 / (m.a + m.b / reference + m.c * reference + m.d);
}

inline complex line_s21(const Line& line, double frequency)
{
    return s21(line_abcd(line, frequency));
}

inline double db(complex value) { return 20.0 * std::log10(std::abs(value)); }

}  // namespace channel
