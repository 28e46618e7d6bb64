#pragma once

#include "comparator.hpp"

#include "Vmite_logic.h"

#include <verilated.h>

#include <cstdint>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

// REGISTERS
enum Register : int { ctrl = 0, deemph = 1, term = 2, status = 3 };
enum CtrlBit : int { ctrl_enable = 1, ctrl_prbs_select = 2, ctrl_start_cal = 4 };
enum State : int { state_reset = 0, state_bias_wait = 1, state_calibration = 2, state_driver_on = 3, state_data = 4 };

struct Status {
    int state = 0;
    bool cal_done = false;
    bool cal_fail = false;
    bool timeout = false;
};

struct CalibrationStep {
    long cycle = 0;
    int swap = 0;
    int code = 0;
    double node = 0.0;       // V
    double reference = 0.0;  // V
    int decision = 0;
};

// A wait that ran out its bound of cycles
struct WaitTimeout : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The Verilated logic on clk500 with the model's comparator on comp_out.
class Logic {
public:
    explicit Logic(VerilatedContext* context);
    Logic();  // on a context of its own, since a context's time only runs forward
    ~Logic();

    void set_comparator(const Comparator* comparator) { comparator_ = comparator; }
    void set_words(uint32_t word) { top_->words_in = word; }
    void reset(int cycles);
    void cycle();
    void write(int address, int data);
    int read(int address);
    Status status();

    // Runs until STATUS shows the state, at most the given count of cycles.
    bool run_until(int state, long cycles);
    void wait_for(int state, long cycles);  // run_until, throwing WaitTimeout when it runs out
    std::vector<int> data_bits(int count);  // bit i of word m is bit 32 m + i

    int deemph_code() const;  // popcount of the thermometer code, -1 when it is no thermometer
    int term_code() const { return top_->term_code; }
    bool driver_enabled() const { return top_->driver_enable; }
    bool calibrating() const { return top_->cal_enable; }
    long cycles() const { return cycles_; }
    const std::vector<CalibrationStep>& steps() const { return steps_; }
    void final() { top_->final(); }

    // Assertion errors of every Logic destroyed so far, each printed by Verilator as a %Error line
    static long assertion_errors();
    static long cycles_run();  // clk500 cycles of every Logic destroyed so far

    // A coverage build writes each Logic's counts to a file of its own in the folder, since
    // every Logic has a context and a coverage database of its own.
    static void write_coverage_to(const std::string& folder) { coverage_folder_ = folder; }

private:
    void half_cycle(int level);
    void note_step();
    long decision_index() const { return enabled_edges_ - 1; }

    std::unique_ptr<VerilatedContext> own_context_;
    VerilatedContext* context_;
    std::unique_ptr<Vmite_logic> top_;
    const Comparator* comparator_ = nullptr;
    long cycles_ = 0;
    long enabled_edges_ = 0;  // rising edges since cal_enable rose
    std::vector<CalibrationStep> steps_;
    int last_code_ = -1;
    int last_swap_ = -1;
    int errors_before_ = 0;  // of the context, when this Logic was made
    static long finished_errors_;
    static long finished_cycles_;
    static std::string coverage_folder_;
    static int coverage_files_;
};

}
