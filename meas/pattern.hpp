#pragma once

#include "waveform.hpp"

#include <array>
#include <vector>

namespace meas {

// Levels of one period of eight ones then eight zeros, each at mid-UI, with first_one the
// start of the first 1. The mid-level is the mean of the eighth 1 and the eighth 0. Each half
// gives its de-emphasis as 20 log10 of its first bit over its eighth bit, both taken from the
// mid-level, and the smaller of the two is reported.
struct PatternFigures {
    std::array<double, 16> level{};  // V
    double mid_level = 0.0;          // V
    double swing = 0.0;              // Vppd, eighth 1 less eighth 0
    double deemph_high = 0.0;        // dB, ones
    double deemph_low = 0.0;         // dB, zeros
    double deemph = 0.0;             // dB, smaller half
};

PatternFigures measure_pattern(const Signal& v, double unit_interval, double first_one);

struct DeemphSummary {
    double max = 0.0;       // dB
    double step_max = 0.0;  // dB, largest magnitude between adjacent codes
    int reversals = 0;      // steps that do not increase
};

DeemphSummary summarise_deemphasis(const std::vector<double>& db_by_code);

}
