#include "supply.hpp"

#include <algorithm>
#include <sstream>

namespace meas {

static void require_window(const Signal& signal, double t_begin, double t_end)
{
    if (!(t_end > t_begin))
        throw Error("window end must come after its start");
    if (!signal.covers(t_begin, t_end)) {
        std::ostringstream message;
        message << "window " << t_begin << " to " << t_end << " s is not covered by the waveform";
        if (!signal.time.empty())
            message << " (" << signal.time.front() << " to " << signal.time.back() << " s)";
        throw Error(message.str());
    }
}

// Trapezoids on the raw samples inside the window, with both ends interpolated.
double integral(const Signal& signal, double t_begin, double t_end)
{
    require_window(signal, t_begin, t_end);
    double previous_time = t_begin;
    double previous_value = signal.at(t_begin);
    double sum = 0.0;
    auto inside = std::upper_bound(signal.time.begin(), signal.time.end(), t_begin);
    for (auto it = inside; it != signal.time.end() && *it < t_end; ++it) {
        std::size_t i = static_cast<std::size_t>(it - signal.time.begin());
        sum += 0.5 * (signal.value[i] + previous_value) * (signal.time[i] - previous_time);
        previous_time = signal.time[i];
        previous_value = signal.value[i];
    }
    sum += 0.5 * (signal.at(t_end) + previous_value) * (t_end - previous_time);
    return sum;
}

EnergyReport energy_per_bit(const std::vector<SupplyBranch>& branches, double t_begin, double t_end, int bits)
{
    if (branches.empty())
        throw Error("no supply branch given");
    if (bits < 1)
        throw Error("bit count must be at least 1");

    EnergyReport report;
    double total = 0.0;
    for (const SupplyBranch& branch : branches) {
        Signal delivered = scaled(branch.current, -1.0);
        BranchEnergy result;
        result.name = branch.name;
        result.energy = integral(product(delivered, branch.voltage), t_begin, t_end);
        result.mean_current = integral(delivered, t_begin, t_end) / (t_end - t_begin);
        total += result.energy;
        report.branches.push_back(result);
    }
    report.energy_per_bit = total / bits;
    return report;
}

double peak_to_peak(const Signal& signal, double t_begin, double t_end)
{
    require_window(signal, t_begin, t_end);
    double low = std::min(signal.at(t_begin), signal.at(t_end));
    double high = std::max(signal.at(t_begin), signal.at(t_end));
    auto first = std::upper_bound(signal.time.begin(), signal.time.end(), t_begin);
    for (auto it = first; it != signal.time.end() && *it < t_end; ++it) {
        double value = signal.value[static_cast<std::size_t>(it - signal.time.begin())];
        low = std::min(low, value);
        high = std::max(high, value);
    }
    return high - low;
}

}
