#pragma once

#include <string>
#include <vector>

namespace model {

// The replica node settles within the settle count of a search step, so the comparator sees
// the node at the code in use. The offset belongs to the latch and does not swap.
struct Comparator {
    enum class Fault { none, stuck_low, stuck_high };

    std::vector<double> replica;  // V, node at each code
    double reference = 0.0;       // V, 3/4 vdd
    double offset = 0.0;          // V
    Fault fault = Fault::none;

    double node(int code) const;  // V
    bool decide(int code, bool swap, bool enabled) const;
};

// One corner's replica table: `vdd = V`, `ref_v = V`, then 128 lines of `code volts`.
struct ReplicaTable {
    double vdd = 0.0;             // V
    double reference = 0.0;       // V
    std::vector<double> replica;  // V
};

ReplicaTable read_replica_table(const std::string& path);

}
