#include "harness.hpp"

#if VM_COVERAGE
#include <verilated_cov.h>
#endif

#include <limits>
#include <stdexcept>
#include <string>

namespace model {

namespace {

constexpr int release_writes = 8;  // DEEMPH writes tried after rst_n rises

const char* const state_names[] = {"reset", "bias wait", "calibration", "driver-on", "data"};

}

long Logic::finished_errors_ = 0;
long Logic::finished_cycles_ = 0;
std::string Logic::coverage_folder_;
int Logic::coverage_files_ = 0;

Logic::Logic() : Logic(nullptr) {}

Logic::Logic(VerilatedContext* context)
    : own_context_(context ? nullptr : new VerilatedContext),
      context_(context ? context : own_context_.get()),
      top_(new Vmite_logic{context_, "TOP"})
{
    top_->clk500 = 0;
    top_->rst_n = 0;
    top_->addr = 0;
    top_->wdata = 0;
    top_->we = 0;
    top_->words_in = 0;
    top_->comp_out = 0;

    // An assertion error is counted and the run goes on, so that the cases after it still run.
    context_->errorLimit(std::numeric_limits<int>::max());
    errors_before_ = context_->errorCount();
    Verilated::threadContextp(context_);
    top_->eval();
}

Logic::~Logic()
{
    finished_errors_ += context_->errorCount() - errors_before_;
    finished_cycles_ += cycles_;
#if VM_COVERAGE
    if (!coverage_folder_.empty())
        context_->coveragep()->write(coverage_folder_ + "/logic_" + std::to_string(++coverage_files_) + ".dat");
#endif
}

long Logic::assertion_errors()
{
    return finished_errors_;
}

long Logic::cycles_run()
{
    return finished_cycles_;
}

// Verilator reports an assertion to the thread's context, so each edge sets it to this one.
void Logic::half_cycle(int level)
{
    Verilated::threadContextp(context_);
    context_->timeInc(1);
    top_->clk500 = level;
    top_->eval();
}

// comp_out is set from the outputs of the last edge and sampled on the next rising edge.
// On the die the logic samples at each edge the decision that the comparator took one edge
// earlier, so the edge j after cal_enable rose reads the reference of decision j - 2.
void Logic::cycle()
{
    const bool enabled = top_->cal_enable;
    if (comparator_)
        top_->comp_out = comparator_->decide(top_->term_code, top_->comp_swap, enabled, decision_index());
    half_cycle(1);
    half_cycle(0);
    ++cycles_;
    enabled_edges_ = enabled ? enabled_edges_ + 1 : 0;
    note_step();
}

void Logic::note_step()
{
    if (!top_->cal_enable) {
        last_code_ = -1;
        return;
    }
    const int code = top_->term_code;
    const int swap = top_->comp_swap;
    if (code == last_code_ && swap == last_swap_)
        return;
    last_code_ = code;
    last_swap_ = swap;
    CalibrationStep step;
    step.cycle = cycles_;
    step.swap = swap;
    step.code = code;
    if (comparator_) {
        step.node = comparator_->node(code);
        step.reference = comparator_->reference_at(decision_index());
        step.decision = comparator_->decide(code, swap, true, decision_index());
    }
    steps_.push_back(step);
}

// The logic may hold its reset a few cycles past rst_n, so a DEEMPH write is repeated until it
// reads back before the caller writes any register.
void Logic::reset(int cycles)
{
    top_->rst_n = 0;
    top_->eval();
    for (int k = 0; k < cycles; ++k)
        cycle();
    top_->rst_n = 1;
    cycle();

    for (int tries = 0; read(Register::deemph) != 1; ++tries) {
        if (tries == release_writes)
            throw std::runtime_error("registers still in reset after " + std::to_string(release_writes)
                                     + " writes past rst_n");
        write(Register::deemph, 1);
    }
    write(Register::deemph, 0);
}

void Logic::write(int address, int data)
{
    top_->addr = static_cast<uint8_t>(address);
    top_->wdata = static_cast<uint8_t>(data);
    top_->we = 1;
    cycle();
    top_->we = 0;
}

int Logic::read(int address)
{
    top_->addr = static_cast<uint8_t>(address);
    top_->eval();
    return top_->rdata;
}

Status Logic::status()
{
    const int value = read(Register::status);
    Status result;
    result.state = value & 7;
    result.cal_done = value >> 3 & 1;
    result.cal_fail = value >> 4 & 1;
    result.timeout = value >> 5 & 1;
    return result;
}

bool Logic::run_until(int state, long cycles)
{
    for (long k = 0; k < cycles; ++k) {
        if (status().state == state)
            return true;
        cycle();
    }
    return status().state == state;
}

void Logic::wait_for(int state, long cycles)
{
    if (run_until(state, cycles))
        return;
    const int now = status().state;
    throw WaitTimeout("no " + std::string(state_names[state]) + " state within " + std::to_string(cycles)
                      + " cycles of clk500 (state " + std::to_string(now) + ")");
}

std::vector<int> Logic::data_bits(int count)
{
    std::vector<int> bits;
    bits.reserve(static_cast<std::size_t>(count) + 32);
    while (static_cast<int>(bits.size()) < count) {
        const uint32_t word = top_->words_out;
        for (int i = 0; i < 32; ++i)
            bits.push_back(static_cast<int>(word >> i & 1u));
        cycle();
    }
    bits.resize(static_cast<std::size_t>(count));
    return bits;
}

int Logic::deemph_code() const
{
    const uint32_t code = top_->deemph_code;
    int units = 0;
    while (units < 20 && (code >> units & 1u))
        ++units;
    return code == ((1u << units) - 1u) ? units : -1;
}

}
