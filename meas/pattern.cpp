#include "pattern.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace meas {

PatternFigures measure_pattern(const Signal& v, double unit_interval, double first_one)
{
    if (!(unit_interval > 0.0))
        throw Error("unit interval must be positive");
    double last = first_one + 15.5 * unit_interval;
    if (!v.covers(first_one + 0.5 * unit_interval, last)) {
        std::ostringstream message;
        message << "pattern " << first_one << " to " << first_one + 16 * unit_interval
                << " s is not covered by the waveform";
        if (!v.time.empty())
            message << " (" << v.time.front() << " to " << v.time.back() << " s)";
        throw Error(message.str());
    }

    PatternFigures figures;
    for (int j = 0; j < 16; ++j)
        figures.level[static_cast<std::size_t>(j)] = v.at(first_one + (j + 0.5) * unit_interval);

    const auto& level = figures.level;
    figures.mid_level = 0.5 * (level[7] + level[15]);
    figures.swing = level[7] - level[15];

    double high_first = level[0] - figures.mid_level;
    double high_last = level[7] - figures.mid_level;
    double low_first = figures.mid_level - level[8];
    double low_last = figures.mid_level - level[15];
    if (!(figures.swing > 0.0) || !(high_first > 0.0) || !(low_first > 0.0)) {
        std::ostringstream message;
        message << "pattern levels are not those of eight ones and eight zeros (first 1 " << level[0] << " V, eighth 1 "
                << level[7] << " V, first 0 " << level[8] << " V, eighth 0 " << level[15]
                << " V); check the polarity and the start time";
        throw Error(message.str());
    }

    figures.deemph_high = 20.0 * std::log10(high_first / high_last);
    figures.deemph_low = 20.0 * std::log10(low_first / low_last);
    figures.deemph = std::min(figures.deemph_high, figures.deemph_low);
    return figures;
}

DeemphSummary summarise_deemphasis(const std::vector<double>& db_by_code)
{
    if (db_by_code.size() < 2)
        throw Error("de-emphasis summary needs at least two codes");
    DeemphSummary summary;
    summary.max = *std::max_element(db_by_code.begin(), db_by_code.end());
    for (std::size_t n = 1; n < db_by_code.size(); ++n) {
        double step = db_by_code[n] - db_by_code[n - 1];
        summary.step_max = std::max(summary.step_max, std::fabs(step));
        if (!(step > 0.0))
            ++summary.reversals;
    }
    return summary;
}

}
