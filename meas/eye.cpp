#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

namespace meas {

namespace {

struct PhaseStats {
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    int errors = 0;

    bool open() const { return errors == 0; }
    double opening() const { return lowest_one - highest_zero; }
};

bool wrong(double sample, int bit)
{
    return bit ? !(sample > 0.0) : !(sample < 0.0);
}

// The search runs over the lag g = j - L M, where j is the phase index and L the offset.
// The sampling delay of every sent bit is g steps, so neighbouring lags are neighbouring
// phases even across the UI boundary, where the offset changes by one.
class LagGrid {
public:
    LagGrid(const Signal& v, const std::vector<int>& sent, const EyeSetup& setup, long phases)
        : sent_(sent), bits_(setup.bits), phases_(phases), samples_(static_cast<std::size_t>(setup.bits * phases))
    {
        for (long k = 0; k < bits_; ++k)
            for (long j = 0; j < phases_; ++j)
                samples_[static_cast<std::size_t>(k * phases_ + j)] =
                    v.at(setup.window_start + k * setup.unit_interval + j * setup.step);
    }

    long phase(long lag) const { return ((lag % phases_) + phases_) % phases_; }
    long offset(long lag) const { return (phase(lag) - lag) / phases_; }
    long highest_offset() const { return static_cast<long>(sent_.size()) - bits_; }

    void require_offset(long offset) const
    {
        if (offset < 0 || offset > highest_offset()) {
            std::ostringstream message;
            message << "eye needs sent bits " << offset << " to " << offset + bits_ - 1 << " but the sent stream holds "
                    << sent_.size() << " (move t0 or send more bits around the counted window)";
            throw Error(message.str());
        }
    }

    int errors(long lag) const
    {
        long j = phase(lag);
        long L = offset(lag);
        int count = 0;
        for (long k = 0; k < bits_; ++k)
            count += wrong(samples_[static_cast<std::size_t>(k * phases_ + j)], sent_[static_cast<std::size_t>(k + L)]);
        return count;
    }

    PhaseStats stats(long lag) const
    {
        long j = phase(lag);
        long L = offset(lag);
        require_offset(L);
        PhaseStats result;
        for (long k = 0; k < bits_; ++k) {
            double sample = samples_[static_cast<std::size_t>(k * phases_ + j)];
            int bit = sent_[static_cast<std::size_t>(k + L)];
            if (bit)
                result.lowest_one = std::min(result.lowest_one, sample);
            else
                result.highest_zero = std::max(result.highest_zero, sample);
            result.errors += wrong(sample, bit);
        }
        if (!std::isfinite(result.lowest_one) || !std::isfinite(result.highest_zero))
            throw Error("counted sent bits hold no 1 or no 0, so no eye is defined");
        return result;
    }

private:
    const std::vector<int>& sent_;
    long bits_;
    long phases_;
    std::vector<double> samples_;
};

struct Run {
    long start = 0;
    long length = 0;
};

// Longest run of open phases in a circular list.
Run longest_circular_run(const std::vector<bool>& open)
{
    long count = static_cast<long>(open.size());
    auto closed = std::find(open.begin(), open.end(), false);
    if (closed == open.end())
        return Run{0, count};

    long first = static_cast<long>(closed - open.begin()) + 1;
    Run best, current;
    for (long i = 0; i < count; ++i) {
        long index = (first + i) % count;
        if (open[static_cast<std::size_t>(index)]) {
            if (current.length == 0)
                current.start = first + i;
            ++current.length;
            if (current.length > best.length)
                best = current;
        } else {
            current.length = 0;
        }
    }
    best.start %= count;
    return best;
}

}

Eye measure_eye(const Signal& v, const std::vector<int>& sent, const EyeSetup& setup)
{
    // SETUP CHECKS
    const double ui = setup.unit_interval;
    if (!(ui > 0.0) || !(setup.step > 0.0))
        throw Error("unit interval and phase step must be positive");
    if (setup.bits < 1)
        throw Error("counted bit count must be at least 1");
    if (setup.max_latency < 0)
        throw Error("maximum latency must not be negative");
    const long phases = std::lround(ui / setup.step);
    if (phases < 2 || std::fabs(phases * setup.step - ui) > 1e-6 * ui)
        throw Error("unit interval is not a whole number (at least 2) of phase steps");
    for (int bit : sent)
        if (bit != 0 && bit != 1)
            throw Error("sent stream holds a value other than 0 or 1");
    if (static_cast<long>(sent.size()) < setup.bits) {
        std::ostringstream message;
        message << "sent stream holds " << sent.size() << " bits, fewer than the " << setup.bits << " counted";
        throw Error(message.str());
    }
    const double last_sample = setup.window_start + (setup.bits - 1) * ui + (phases - 0.5) * setup.step;
    if (v.time.empty() || !v.covers(setup.window_start, last_sample)) {
        std::ostringstream message;
        message << "counted window " << setup.window_start << " to " << setup.window_start + setup.bits * ui
                << " s is not covered by the waveform";
        if (!v.time.empty())
            message << " (" << v.time.front() << " to " << v.time.back() << " s)";
        throw Error(message.str());
    }

    LagGrid grid(v, sent, setup, phases);

    // OFFSET AND PHASE SEARCH
    const long top_offset = std::min<long>(setup.max_latency, grid.highest_offset());
    const long lowest_lag = -top_offset * phases;
    const long highest_lag = phases - 1;
    std::vector<int> errors;
    for (long lag = lowest_lag; lag <= highest_lag; ++lag)
        errors.push_back(grid.errors(lag));
    const int fewest = *std::min_element(errors.begin(), errors.end());

    // Ties go to the larger lag, which is the smaller offset.
    Run best, current;
    for (long i = 0; i < static_cast<long>(errors.size()); ++i) {
        if (errors[static_cast<std::size_t>(i)] == fewest) {
            if (current.length == 0)
                current.start = lowest_lag + i;
            ++current.length;
            if (current.length >= best.length)
                best = current;
        } else {
            current.length = 0;
        }
    }
    const long centre_lag = best.start + (best.length - 1) / 2;

    // EYE OVER ONE UI AROUND THE CENTRE
    const long first_lag = centre_lag - phases / 2;
    std::vector<bool> open(static_cast<std::size_t>(phases));
    Eye eye;
    eye.height = -std::numeric_limits<double>::infinity();
    for (long i = 0; i < phases; ++i) {
        PhaseStats stats = grid.stats(first_lag + i);
        open[static_cast<std::size_t>(i)] = stats.open();
        eye.height = std::max(eye.height, stats.opening());
    }

    Run span = longest_circular_run(open);
    eye.width = span.length * setup.step / ui;

    // SLICER
    double slicer_lag = static_cast<double>(centre_lag);
    if (span.length > 0)
        slicer_lag = first_lag + span.start + 0.5 * (span.length - 1);
    double slicer_index = slicer_lag - std::floor(slicer_lag / phases) * phases;
    long latency = std::lround((slicer_index - slicer_lag) / phases);
    grid.require_offset(latency);

    eye.slicer_phase = slicer_index * setup.step;
    eye.latency = static_cast<int>(latency);
    eye.bits = setup.bits;
    for (long k = 0; k < setup.bits; ++k) {
        double sample = v.at(setup.window_start + k * ui + eye.slicer_phase);
        eye.errors += wrong(sample, sent[static_cast<std::size_t>(k + latency)]);
    }
    return eye;
}

}
