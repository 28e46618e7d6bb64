#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <random>
#include <stdexcept>
#include <string>

namespace model {

using channel::pi;

// NETWORK
complex far_load_impedance(const Network& network, double frequency)
{
    const double omega = 2.0 * pi * frequency;
    return 1.0 / complex{1.0 / network.far_load, omega * network.far_capacitance};
}

complex line_input_impedance(const Network& network, double frequency)
{
    const channel::Abcd m = channel::line_abcd(network.line, frequency);
    const complex load = far_load_impedance(network, frequency);
    return (m.a * load + m.b) / (m.c * load + m.d);
}

// The pad node takes the current, and the line carries its voltage to the far end as
// V2 = V1 / (A + B / ZL).
complex transimpedance(const Network& network, double frequency)
{
    const double omega = 2.0 * pi * frequency;
    const channel::Abcd m = channel::line_abcd(network.line, frequency);
    const complex load = far_load_impedance(network, frequency);
    const complex pad_admittance = complex{1.0 / network.termination, omega * network.near_capacitance}
                                   + 1.0 / line_input_impedance(network, frequency);
    return 1.0 / pad_admittance / (m.a + m.b / load);
}

// FFT
namespace {

void transform(std::vector<complex>& values, double sign)
{
    const std::size_t size = values.size();
    if (size == 0 || (size & (size - 1)) != 0)
        throw std::invalid_argument("FFT length must be a power of two");

    for (std::size_t i = 1, j = 0; i < size; ++i) {
        std::size_t bit = size >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(values[i], values[j]);
    }

    for (std::size_t length = 2; length <= size; length <<= 1) {
        const double angle = sign * 2.0 * pi / static_cast<double>(length);
        const complex turn{std::cos(angle), std::sin(angle)};
        for (std::size_t start = 0; start < size; start += length) {
            complex twiddle{1.0};
            for (std::size_t k = 0; k < length / 2; ++k) {
                const complex even = values[start + k];
                const complex odd = values[start + k + length / 2] * twiddle;
                values[start + k] = even + odd;
                values[start + k + length / 2] = even - odd;
                twiddle *= turn;
            }
        }
    }
}

// Spectrum of a unit-area box of the ramp's length starting at t = 0.
complex ramp_spectrum(double ramp, double frequency)
{
    if (ramp <= 0.0 || frequency == 0.0)
        return 1.0;
    const double x = pi * frequency * ramp;
    return std::polar(std::sin(x) / x, -x);
}

}

void inverse_fft(std::vector<complex>& values) { transform(values, +1.0); }

void forward_fft(std::vector<complex>& values) { transform(values, -1.0); }

// RESPONSES
double ramp_from_edge(double edge_10_90) { return edge_10_90 / 0.8; }

namespace {

// Impulse response from the spectrum of the drive's unit-area edge at each frequency bin.
template <typename Edge>
std::vector<double> impulse_with_edge(const Network& network, Edge edge)
{
    const int size = response_points;
    const double frequency_step = 1.0 / response_period;  // Hz
    std::vector<complex> spectrum(static_cast<std::size_t>(size));
    for (int k = 0; k <= size / 2; ++k) {
        const double frequency = k * frequency_step;
        spectrum[static_cast<std::size_t>(k)] = transimpedance(network, frequency) * edge(k, frequency);
    }
    spectrum[static_cast<std::size_t>(size / 2)] = spectrum[static_cast<std::size_t>(size / 2)].real();
    for (int k = size / 2 + 1; k < size; ++k)
        spectrum[static_cast<std::size_t>(k)] = std::conj(spectrum[static_cast<std::size_t>(size - k)]);

    inverse_fft(spectrum);

    std::vector<double> impulse(static_cast<std::size_t>(size));
    for (int n = 0; n < size; ++n)
        impulse[static_cast<std::size_t>(n)] = spectrum[static_cast<std::size_t>(n)].real() / response_period;
    return impulse;
}

// trapezoids, so that the step is not half a sample late
std::vector<double> integrated(std::vector<double> step)
{
    double sum = 0.0;
    for (double& value : step) {
        const double area = value * time_step;
        value = sum + 0.5 * area;
        sum += area;
    }
    return step;
}

}

std::vector<double> impulse_response(const Network& network, double ramp)
{
    return impulse_with_edge(network, [ramp](int, double frequency) { return ramp_spectrum(ramp, frequency); });
}

std::vector<double> step_response(const Network& network, double ramp)
{
    return integrated(impulse_response(network, ramp));
}

complex reference_admittance(const Network& network, double frequency)
{
    const double omega = 2.0 * pi * frequency;
    return complex{1.0 / network.termination + 1.0 / network.reference_line, omega * network.near_capacitance};
}

std::vector<double> impulse_response_from_pad(const Network& network, const std::vector<double>& pad_step)
{
    const std::size_t count = pad_step.size();
    if (count < 2 || count > static_cast<std::size_t>(response_points) / 2)
        throw std::invalid_argument("the pad step needs 2 to half the response's points");
    if (std::fabs(pad_step.front()) > 1e-9 || std::fabs(pad_step.back() - 1.0) > 1e-9)
        throw std::invalid_argument("the pad step must start at 0 and end at 1");

    // Unit-area edge of the step drawn straight between its samples: the change from sample
    // n - 1 to n spread evenly over that interval, a box of one time_step that ends at n.
    std::vector<complex> edge(static_cast<std::size_t>(response_points), complex{0.0});
    for (std::size_t n = 1; n < count; ++n)
        edge[n] = pad_step[n] - pad_step[n - 1];
    forward_fft(edge);

    const complex reference_dc = reference_admittance(network, 0.0);
    return impulse_with_edge(network, [&](int k, double frequency) {
        const complex box = ramp_spectrum(time_step, frequency) * std::polar(1.0, 2.0 * pi * frequency * time_step);
        return edge[static_cast<std::size_t>(k)] * box * reference_admittance(network, frequency) / reference_dc;
    });
}

std::vector<double> step_response_from_pad(const Network& network, const std::vector<double>& pad_step)
{
    return integrated(impulse_response_from_pad(network, pad_step));
}

// DRIVER
Taps ideal_taps(int code, double total)
{
    return {total * (64 - code) / 64.0, total * code / 64.0};
}

double drive_current(const Taps& taps, int bit, int previous_bit)
{
    const double symbol = bit ? 1.0 : -1.0;
    const double previous_symbol = previous_bit ? 1.0 : -1.0;
    return taps.main * symbol - taps.post * previous_symbol;
}

// EDGE NOISE
std::vector<double> edge_shifts(const EdgeNoise& noise, int boundaries)
{
    std::mt19937 generator(noise.seed);
    std::normal_distribution<double> jitter(0.0, 1.0);
    std::vector<double> shifts(static_cast<std::size_t>(boundaries));
    for (int k = 0; k < boundaries; ++k) {
        const double time = k * unit_interval;
        const double ripple = 0.5 * noise.ripple_shift_pp() * std::sin(2.0 * pi * noise.ripple_frequency * time);
        shifts[static_cast<std::size_t>(k)] = noise.jitter_rms * jitter(generator) + ripple;
    }
    return shifts;
}

// DATA-DEPENDENT EDGES
namespace {

// +1 or -1 for bit k, and -1 before the first bit, which follows a run of zeros
double symbol_of(const std::vector<int>& bits, long k)
{
    return k >= 0 && bits[static_cast<std::size_t>(k)] ? 1.0 : -1.0;
}

}

double path_step(const PathSettling& path, double t)
{
    const double ramp = std::clamp(0.5 + path.slope * t, 0.0, 1.0);
    if (t <= 0.0 || path.slow_share <= 0.0)
        return ramp;
    return std::min(ramp, 1.0 - path.slow_share * std::exp(-t / path.slow_tau));
}

std::vector<double> data_edge_shifts(const PathSettling& path, const std::vector<int>& bits)
{
    std::vector<double> shifts(bits.size(), 0.0);
    if (path.slow_share <= 0.0)
        return shifts;
    if (!(path.slope > 0.0) || !(path.slow_tau > 0.0) || path.slow_share >= 0.5)
        throw std::invalid_argument("the path settling needs a positive slope and time constant and a slow share below 0.5");

    // Earlier edges whose slow part has fallen below a millionth are left out.
    const long memory = static_cast<long>(std::ceil(path.slow_tau * std::log(1e6) / unit_interval)) + 2;
    const auto symbol = [&](long k) { return symbol_of(bits, k); };
    for (long k = 0; k < static_cast<long>(bits.size()); ++k) {
        if (symbol(k) == symbol(k - 1))
            continue;
        // mux output at time t from the nominal boundary k
        const auto level = [&](double t) {
            double value = symbol(std::max(-1L, k - memory - 1));
            for (long j = std::max(0L, k - memory); j <= k; ++j) {
                const double change = symbol(j) - symbol(j - 1);
                if (change != 0.0)
                    value += change * path_step(path, t + static_cast<double>(k - j) * unit_interval);
            }
            return value;
        };
        double low = -0.5 * unit_interval, high = 0.5 * unit_interval;
        const double start = level(low);
        if ((start < 0.0) == (level(high) < 0.0))
            throw std::runtime_error("the mux output does not cross zero within half a UI of a data edge");
        for (int n = 0; n < 50; ++n) {
            const double middle = 0.5 * (low + high);
            if ((level(middle) < 0.0) == (start < 0.0))
                low = middle;
            else
                high = middle;
        }
        shifts[static_cast<std::size_t>(k)] = 0.5 * (low + high);
    }
    return shifts;
}

// BRANCH TIMING
namespace {

// direction of the change into bit k: +1 rising, -1 falling, 0 none
double direction(const std::vector<int>& bits, long k)
{
    return 0.5 * (symbol_of(bits, k) - symbol_of(bits, k - 1));
}

std::size_t branch_of(long k)
{
    return static_cast<std::size_t>(((k % branches) + branches) % branches);
}

// Solves a x = b by Gaussian elimination with partial pivoting.
std::vector<double> solved(std::vector<std::vector<double>> a, std::vector<double> b)
{
    const std::size_t size = b.size();
    for (std::size_t column = 0; column < size; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < size; ++row)
            if (std::fabs(a[row][column]) > std::fabs(a[pivot][column]))
                pivot = row;
        if (std::fabs(a[pivot][column]) < 1e-12)
            throw std::runtime_error("the launch edges do not fix every branch offset and the duty error");
        std::swap(a[pivot], a[column]);
        std::swap(b[pivot], b[column]);
        for (std::size_t row = column + 1; row < size; ++row) {
            const double factor = a[row][column] / a[column][column];
            for (std::size_t k = column; k < size; ++k)
                a[row][k] -= factor * a[column][k];
            b[row] -= factor * b[column];
        }
    }
    std::vector<double> x(size);
    for (std::size_t row = size; row-- > 0;) {
        double sum = b[row];
        for (std::size_t k = row + 1; k < size; ++k)
            sum -= a[row][k] * x[k];
        x[row] = sum / a[row][row];
    }
    return x;
}

}

std::vector<double> modelled_crossings(const std::vector<double>& pad_step, const PathSettling& path,
                                       const std::vector<int>& bits)
{
    if (pad_step.size() < 2)
        throw std::invalid_argument("the launch edges need the pad step");
    const std::vector<double> data = data_edge_shifts(path, bits);
    const long count = static_cast<long>(pad_step.size());
    const auto step = [&](double t) {
        const double position = t / time_step;
        if (position <= 0.0)
            return 0.0;
        const long index = static_cast<long>(position);
        if (index + 1 >= count)
            return 1.0;
        const double fraction = position - static_cast<double>(index);
        return pad_step[static_cast<std::size_t>(index)] * (1.0 - fraction)
               + pad_step[static_cast<std::size_t>(index + 1)] * fraction;
    };
    // pad from -1 (settled zeros) to +1 (settled ones)
    const auto pad = [&](double t) {
        double value = -1.0;
        for (long k = 0; k < static_cast<long>(bits.size()); ++k) {
            const double change = 2.0 * direction(bits, k);
            if (change != 0.0)
                value += change * step(t - static_cast<double>(k) * unit_interval - data[static_cast<std::size_t>(k)]);
        }
        return value;
    };

    std::vector<double> crossings;
    for (long k = 0; k < static_cast<long>(bits.size()); ++k) {
        const double sense = direction(bits, k);
        if (sense == 0.0)
            continue;
        // the step crosses its middle about a UI after it starts
        const double start = static_cast<double>(k) * unit_interval + data[static_cast<std::size_t>(k)];
        double found = -1.0;
        for (double t = start; t < start + 2.0 * unit_interval; t += time_step) {
            const double before = pad(t) * sense, after = pad(t + time_step) * sense;
            if (before < 0.0 && after >= 0.0) {
                found = t + time_step * before / (before - after);
                break;
            }
        }
        if (found < 0.0)
            throw std::runtime_error("the modelled launch pad does not cross at the change into bit " + std::to_string(k));
        crossings.push_back(found);
    }
    const double first = crossings.empty() ? 0.0 : crossings.front();
    for (double& crossing : crossings)
        crossing -= first;
    return crossings;
}

BranchTiming fit_branch_timing(const LaunchEdges& launch, const std::vector<double>& pad_step, const PathSettling& path)
{
    const std::vector<double> modelled = modelled_crossings(pad_step, path, launch.bits);
    if (modelled.size() != launch.crossings.size())
        throw std::invalid_argument("the launch bench gives " + std::to_string(launch.crossings.size())
                                    + " crossings but its bits change " + std::to_string(modelled.size()) + " times");

    // unknowns: a constant, offsets of branches 0 to 6 (branch 7 takes minus their sum), duty error
    constexpr std::size_t unknowns = branches + 1;
    std::vector<std::vector<double>> normal(unknowns, std::vector<double>(unknowns, 0.0));
    std::vector<double> right(unknowns, 0.0);
    std::vector<std::vector<double>> rows;
    std::vector<double> residuals;
    long edge = 0;
    for (long k = 0; k < static_cast<long>(launch.bits.size()); ++k) {
        const double sense = direction(launch.bits, k);
        if (sense == 0.0)
            continue;
        std::vector<double> row(unknowns, 0.0);
        row[0] = 1.0;
        const std::size_t branch = branch_of(k);
        for (std::size_t b = 0; b + 1 < branches; ++b)
            row[1 + b] = branch == branches - 1 ? -1.0 : (b == branch ? 1.0 : 0.0);
        row[branches] = 0.5 * sense;
        const double residual = launch.crossings[static_cast<std::size_t>(edge)] - modelled[static_cast<std::size_t>(edge)];
        for (std::size_t i = 0; i < unknowns; ++i) {
            for (std::size_t j = 0; j < unknowns; ++j)
                normal[i][j] += row[i] * row[j];
            right[i] += row[i] * residual;
        }
        rows.push_back(row);
        residuals.push_back(residual);
        ++edge;
    }
    const std::vector<double> x = solved(normal, right);

    BranchTiming timing;
    double sum = 0.0;
    for (std::size_t b = 0; b + 1 < branches; ++b) {
        timing.offset[b] = x[1 + b];
        sum += x[1 + b];
    }
    timing.offset[branches - 1] = -sum;
    timing.duty_error = x[branches];
    double squares = 0.0;
    for (std::size_t n = 0; n < rows.size(); ++n) {
        double fitted = 0.0;
        for (std::size_t i = 0; i < unknowns; ++i)
            fitted += rows[n][i] * x[i];
        squares += (residuals[n] - fitted) * (residuals[n] - fitted);
    }
    timing.fit_rms = std::sqrt(squares / static_cast<double>(rows.size()));
    return timing;
}

// TAP EDGES
TapEdges tap_edges(const std::vector<int>& bits, const std::vector<double>& clock_shifts,
                   const std::vector<double>& data_shifts, const BranchTiming& timing)
{
    if (clock_shifts.size() < bits.size() || data_shifts.size() < bits.size())
        throw std::invalid_argument("fewer edge shifts than bits");
    TapEdges edges;
    edges.main.resize(bits.size());
    edges.post.resize(bits.size());
    for (long k = 0; k < static_cast<long>(bits.size()); ++k) {
        const std::size_t n = static_cast<std::size_t>(k);
        const double phase = clock_shifts[n] + timing.offset[branch_of(k)];
        edges.main[n] = phase + data_shifts[n] + 0.5 * timing.duty_error * direction(bits, k);
        edges.post[n] = k > 0 ? phase + data_shifts[n - 1] + 0.5 * timing.duty_error * direction(bits, k - 1) : phase;
    }
    return edges;
}

// FAR-END WAVEFORM
std::vector<double> far_end_waveform(const std::vector<double>& step, const Taps& taps, const std::vector<int>& bits,
                                     const TapEdges& edges)
{
    if (edges.main.size() < bits.size() || edges.post.size() < bits.size())
        throw std::invalid_argument("fewer edge shifts than bits");
    if (step.size() < 2)
        throw std::invalid_argument("step response too short");

    // Past the last sample that differs from the settled level by a millionth, a step is
    // added as a constant.
    const long samples = static_cast<long>(bits.size()) * samples_per_ui;
    const double settled = step.back();  // ohm
    long span = static_cast<long>(step.size()) - 1;
    while (span > 1 && std::fabs(step[static_cast<std::size_t>(span - 1)] - settled) <= 1e-6 * std::fabs(settled))
        --span;
    std::vector<double> wave(static_cast<std::size_t>(samples), 0.0);
    std::vector<double> settled_changes(static_cast<std::size_t>(samples) + 1, 0.0);

    // one step response of a current change (A) starting at start (s)
    const auto add_step = [&](double change, double start) {
        if (change == 0.0)
            return;
        const long first = std::max(0L, static_cast<long>(std::ceil(start / time_step)));
        const long last = std::min(samples, first + span);
        for (long n = first; n < last; ++n) {
            const double position = (n * time_step - start) / time_step;
            const long index = static_cast<long>(position);
            const double fraction = position - index;
            const double value = index + 1 <= span
                                     ? step[static_cast<std::size_t>(index)] * (1.0 - fraction)
                                           + step[static_cast<std::size_t>(index + 1)] * fraction
                                     : settled;
            wave[static_cast<std::size_t>(n)] += change * value;
        }
        if (last < samples)
            settled_changes[static_cast<std::size_t>(last)] += change * settled;
    };

    const double start_level = settled * drive_current(taps, 0, 0);
    const auto symbol = [&](long k) { return symbol_of(bits, k); };
    for (long k = 0; k < static_cast<long>(bits.size()); ++k) {
        const double boundary = static_cast<double>(k) * unit_interval;
        const double main_change = taps.main * (symbol(k) - symbol(k - 1));
        const double post_change = -taps.post * (symbol(k - 1) - symbol(k - 2));
        add_step(main_change, boundary + edges.main[static_cast<std::size_t>(k)]);
        if (k > 0)
            add_step(post_change, boundary + edges.post[static_cast<std::size_t>(k)]);
    }

    double level = start_level;
    for (long n = 0; n < samples; ++n) {
        level += settled_changes[static_cast<std::size_t>(n)];
        wave[static_cast<std::size_t>(n)] += level;
    }
    return wave;
}

std::vector<double> far_end_waveform(const std::vector<double>& step, const Taps& taps, const std::vector<int>& bits,
                                     const std::vector<double>& clock_shifts, const std::vector<double>& data_shifts)
{
    return far_end_waveform(step, taps, bits, tap_edges(bits, clock_shifts, data_shifts, BranchTiming{}));
}

std::vector<double> far_end_waveform(const std::vector<double>& step, const Taps& taps, const std::vector<int>& bits,
                                     const std::vector<double>& shifts)
{
    return far_end_waveform(step, taps, bits, shifts, std::vector<double>(bits.size(), 0.0));
}

// STATISTICAL EYE
std::vector<double> symbol_pulse(const std::vector<double>& step, const Taps& taps)
{
    const long size = static_cast<long>(step.size());
    auto at = [&](long n) { return n >= 0 && n < size ? step[static_cast<std::size_t>(n)] : 0.0; };
    auto bit_pulse = [&](long n) { return at(n) - at(n - samples_per_ui); };  // ohm

    std::vector<double> pulse(step.size());
    for (long n = 0; n < size; ++n)
        pulse[static_cast<std::size_t>(n)] = taps.main * bit_pulse(n) - taps.post * bit_pulse(n - samples_per_ui);
    return pulse;
}

std::vector<double> jitter_weights(const StatisticalSetup& setup)
{
    const double grid = setup.phase_step;

    std::vector<double> gaussian{1.0};
    if (setup.jitter_rms > 0.0) {
        const long reach = static_cast<long>(std::ceil(8.0 * setup.jitter_rms / grid));
        gaussian.assign(static_cast<std::size_t>(2 * reach + 1), 0.0);
        for (long m = -reach; m <= reach; ++m) {
            const double x = m * grid / setup.jitter_rms;
            gaussian[static_cast<std::size_t>(m + reach)] = std::exp(-0.5 * x * x);
        }
    }

    // The ripple's sine spends its time near its peaks, so it is sampled at uniform phase.
    std::vector<double> ripple{1.0};
    if (setup.ripple_shift_pp > 0.0) {
        const double amplitude = 0.5 * setup.ripple_shift_pp;
        const long reach = static_cast<long>(std::ceil(amplitude / grid)) + 1;
        ripple.assign(static_cast<std::size_t>(2 * reach + 1), 0.0);
        const int phases = 4096;
        for (int p = 0; p < phases; ++p) {
            const double position = amplitude * std::sin(2.0 * pi * (p + 0.5) / phases) / grid + reach;
            const long index = static_cast<long>(std::floor(position));
            const double fraction = position - index;
            ripple[static_cast<std::size_t>(index)] += 1.0 - fraction;
            ripple[static_cast<std::size_t>(index + 1)] += fraction;
        }
    }

    // Each deterministic edge shift with equal weight, split between its two nearest phases.
    std::vector<double> edges{1.0};
    if (!setup.edge_shifts.empty()) {
        double largest = 0.0;
        for (double shift : setup.edge_shifts)
            largest = std::max(largest, std::fabs(shift));
        const long reach = static_cast<long>(std::ceil(largest / grid)) + 1;
        edges.assign(static_cast<std::size_t>(2 * reach + 1), 0.0);
        for (double shift : setup.edge_shifts) {
            const double position = shift / grid + static_cast<double>(reach);
            const long index = static_cast<long>(std::floor(position));
            const double fraction = position - static_cast<double>(index);
            edges[static_cast<std::size_t>(index)] += 1.0 - fraction;
            edges[static_cast<std::size_t>(index + 1)] += fraction;
        }
    }

    const auto convolved = [](const std::vector<double>& x, const std::vector<double>& y) {
        std::vector<double> z(x.size() + y.size() - 1, 0.0);
        for (std::size_t i = 0; i < x.size(); ++i)
            for (std::size_t j = 0; j < y.size(); ++j)
                z[i + j] += x[i] * y[j];
        return z;
    };
    std::vector<double> weights = convolved(convolved(gaussian, ripple), edges);
    double total = 0.0;
    for (double weight : weights)
        total += weight;
    for (double& weight : weights)
        weight /= total;
    return weights;
}

namespace {

class PulseReader {
public:
    explicit PulseReader(const std::vector<double>& pulse) : pulse_(pulse) {}

    double at(double time) const
    {
        const double position = time / time_step;
        if (position < 0.0 || position >= static_cast<double>(pulse_.size() - 1))
            return 0.0;
        const std::size_t index = static_cast<std::size_t>(position);
        const double fraction = position - static_cast<double>(index);
        return pulse_[index] * (1.0 - fraction) + pulse_[index + 1] * fraction;
    }

    double peak_time() const
    {
        const auto peak = std::max_element(pulse_.begin(), pulse_.end());
        return static_cast<double>(peak - pulse_.begin()) * time_step;
    }

private:
    const std::vector<double>& pulse_;
};

// Probability that a sample of +1 falls to 0 V or below. The ISI of random neighbours is
// binned over its whole range, each cursor split between two bins to keep its mean.
double error_probability(const PulseReader& pulse, double phase, const StatisticalSetup& setup)
{
    constexpr int bins = 2048;
    const double main = pulse.at(phase);

    std::vector<double> cursors;
    double range = 0.0;
    for (int j = -setup.cursors_before; j <= setup.cursors_after; ++j) {
        if (j == 0)
            continue;
        const double cursor = std::fabs(pulse.at(phase + j * unit_interval));
        if (cursor > 0.0) {
            cursors.push_back(cursor);
            range += cursor;
        }
    }
    if (range <= 1e-9 * std::fabs(main))
        return main > 0.0 ? 0.0 : 1.0;

    // value of bin i is -range + i * width, every cursor starting at its low side
    const double width = 2.0 * range / bins;
    std::vector<double> density(static_cast<std::size_t>(bins + cursors.size() + 2), 0.0);
    std::vector<double> next(density.size(), 0.0);
    density[0] = 1.0;
    std::size_t top = 0;
    for (double cursor : cursors) {
        const double shift = 2.0 * cursor / width;
        const std::size_t whole = static_cast<std::size_t>(shift);
        const double fraction = shift - static_cast<double>(whole);
        std::fill(next.begin(), next.begin() + static_cast<long>(std::min(next.size(), top + whole + 2)), 0.0);
        for (std::size_t i = 0; i <= top; ++i) {
            const double half = 0.5 * density[i];
            next[i] += half;
            next[i + whole] += half * (1.0 - fraction);
            next[i + whole + 1] += half * fraction;
        }
        top = std::min(density.size() - 1, top + whole + 1);
        std::swap(density, next);
    }

    const double threshold = (range - main) / width;  // bins at or below -main
    if (threshold < 0.0)
        return 0.0;
    const std::size_t last = std::min(top, static_cast<std::size_t>(std::floor(threshold)));
    double probability = 0.0;
    for (std::size_t i = 0; i <= last; ++i)
        probability += density[i];
    return std::min(1.0, probability);
}

}

StatisticalEye statistical_eye(const std::vector<double>& pulse, const StatisticalSetup& setup)
{
    const PulseReader reader(pulse);
    const std::vector<double> weights = jitter_weights(setup);
    const long reach = static_cast<long>(weights.size() / 2);
    const long phases = static_cast<long>(std::llround(2.0 * unit_interval / setup.phase_step));
    const double first_phase = reader.peak_time() - unit_interval;

    // error probability without jitter, over two UI and the jitter's reach
    std::vector<double> errors(static_cast<std::size_t>(phases + 2 * reach));
    for (long i = 0; i < static_cast<long>(errors.size()); ++i)
        errors[static_cast<std::size_t>(i)] = error_probability(reader, first_phase + (i - reach) * setup.phase_step, setup);

    // longest run of phases under the target rate with jitter
    long best = 0;
    long best_end = 0;
    long run = 0;
    std::vector<double> rates(static_cast<std::size_t>(phases));
    for (long i = 0; i < phases; ++i) {
        double rate = 0.0;
        for (long m = 0; m < static_cast<long>(weights.size()); ++m)
            rate += weights[static_cast<std::size_t>(m)] * errors[static_cast<std::size_t>(i + m)];
        rates[static_cast<std::size_t>(i)] = rate;
        run = rate < setup.error_rate ? run + 1 : 0;
        if (run > best) {
            best = run;
            best_end = i;
        }
    }

    StatisticalEye eye;
    eye.width = std::min(1.0, best * setup.phase_step / unit_interval);
    eye.centre = first_phase + (best_end - 0.5 * (best - 1)) * setup.phase_step;
    for (long i = 0; i < phases; ++i) {
        eye.phase.push_back(first_phase + static_cast<double>(i) * setup.phase_step - eye.centre);
        eye.rate.push_back(rates[static_cast<std::size_t>(i)]);
    }
    return eye;
}

}
