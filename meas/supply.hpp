#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace meas {

// The current is as ngspice reports it for a voltage source, flowing into its + terminal,
// so a supply that delivers power carries a negative current.
struct SupplyBranch {
    std::string name;
    Signal current;  // A
    Signal voltage;  // V, on the current's time axis
};

struct BranchEnergy {
    std::string name;
    double energy = 0.0;        // J delivered by the source
    double mean_current = 0.0;  // A delivered, the negated mean of the reported current
};

struct EnergyReport {
    double energy_per_bit = 0.0;  // J
    std::vector<BranchEnergy> branches;
};

double integral(const Signal& signal, double t_begin, double t_end);
EnergyReport energy_per_bit(const std::vector<SupplyBranch>& branches, double t_begin, double t_end, int bits);
double peak_to_peak(const Signal& signal, double t_begin, double t_end);

}
