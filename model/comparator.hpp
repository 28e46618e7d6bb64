#pragma once

#include <string>
#include <vector>

namespace model {

// The replica node settles within the settle count of a search step, so the comparator sees
// the node at the code in use. The offset belongs to the latch and does not swap.
// The reference divider rests at vdd while it is off, so its node stands reference_excess[k]
// above the settled reference at the comparator's decision k after enable (k = 0 the first)
// and at the settled reference after the last entry.
struct Comparator {
    enum class Fault { none, stuck_low, stuck_high };

    std::vector<double> replica;           // V, node at each code
    double reference = 0.0;                // V, 3/4 vdd, settled
    std::vector<double> reference_excess;  // V, one entry a clk500 cycle
    double offset = 0.0;                   // V
    Fault fault = Fault::none;

    double node(int code) const;                  // V
    double reference_at(long decision) const;     // V, a decision before the first reads the first
    bool decide(int code, bool swap, bool enabled, long decision) const;
};

// One corner's replica table: `vdd = V`, `ref_v = V`, then 128 lines of `code volts`.
struct ReplicaTable {
    double vdd = 0.0;             // V
    double reference = 0.0;       // V
    std::vector<double> replica;  // V
};

ReplicaTable read_replica_table(const std::string& path);

}
