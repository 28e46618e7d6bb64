#include "comparator.hpp"
#include "harness.hpp"
#include "parameters.hpp"

#include "../meas/waveform.hpp"

#include <verilated.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

double sc_time_stamp() { return 0; }

namespace {

using namespace model;

constexpr int reset_cycles = 4;
constexpr long bring_up_cycles = 1000;  // enable to data, twice the bias wait, time-out and driver settle
constexpr int reset_code = 71;
constexpr int prbs_words = 8;
constexpr int settling_decisions = 200;  // 400 ns of the reference's excess, far past any wait
constexpr double clk500_period = 2e-9;   // s

const char* const corners[] = {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"};

struct Outcome {
    std::vector<std::string> misses;
    std::string summary;

    void expect(bool condition, const std::string& what)
    {
        if (!condition)
            misses.push_back(what);
    }
};

// Code whose replica node lies nearest the reference.
int nearest_code(const ReplicaTable& table)
{
    int best = 0;
    for (int c = 1; c < term_codes; ++c)
        if (std::fabs(table.replica[static_cast<std::size_t>(c)] - table.reference)
            < std::fabs(table.replica[static_cast<std::size_t>(best)] - table.reference))
            best = c;
    return best;
}

Comparator comparator_for(const ReplicaTable& table, double offset, Comparator::Fault fault = Comparator::Fault::none)
{
    Comparator comparator;
    comparator.replica = table.replica;
    comparator.reference = table.reference;
    comparator.offset = offset;
    comparator.fault = fault;
    return comparator;
}

// Replica node falling 1 mV a code through the settled reference at the ideal code, so that both
// searches and the code are known exactly (the Icarus bench runs the same known answers).
Comparator linear_comparator(double ideal, double offset)
{
    Comparator comparator;
    comparator.reference = 0.525;
    for (int c = 0; c < term_codes; ++c)
        comparator.replica.push_back(comparator.reference + 1e-3 * (ideal - c));
    comparator.offset = offset;
    return comparator;
}

// REFERENCE SETTLING
// Lines of `corner first_excess_mv tau_ns`: the divider above its settled level at the first
// decision after enable, and the time constant of its fall.
struct Settling {
    double first_excess = 0.0;  // V
    double tau = 0.0;           // s
};

std::map<std::string, Settling> read_settling(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParameterError(path + ": cannot open the reference settling table");
    std::map<std::string, Settling> table;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        std::istringstream words(line.substr(0, line.find('#')));
        std::vector<std::string> tokens;
        for (std::string token; words >> token;)
            tokens.push_back(token);
        if (tokens.empty())
            continue;
        Settling settling;
        if (tokens.size() != 3 || !meas::parse_number(tokens[1], settling.first_excess)
            || !meas::parse_number(tokens[2], settling.tau) || !(settling.tau > 0.0) || !(settling.first_excess > 0.0))
            throw ParameterError(path + ":" + std::to_string(number) + ": expected 'corner first_excess_mv tau_ns'");
        if (table.count(tokens[0]))
            throw ParameterError(path + ":" + std::to_string(number) + ": corner " + tokens[0] + " repeated");
        settling.first_excess *= 1e-3;
        settling.tau *= 1e-9;
        table[tokens[0]] = settling;
    }
    return table;
}

std::vector<double> excess_from(const Settling& settling)
{
    std::vector<double> excess(settling_decisions);
    for (int k = 0; k < settling_decisions; ++k)
        excess[static_cast<std::size_t>(k)] = settling.first_excess * std::exp(-k * clk500_period / settling.tau);
    return excess;
}

// BRING-UP
struct BringUp {
    Status status;
    int code = 0;
    int register_code = 0;
    bool driver_enable = false;
    int steps = 0;
};

BringUp bring_up(Logic& logic, int ctrl)
{
    BringUp result;
    logic.write(Register::ctrl, ctrl);
    logic.wait_for(State::state_data, bring_up_cycles);
    result.status = logic.status();
    result.code = logic.term_code();
    result.register_code = logic.read(Register::term) & 0x7f;
    result.driver_enable = logic.driver_enabled();
    result.steps = static_cast<int>(logic.steps().size());
    return result;
}

std::string describe(const BringUp& run)
{
    std::ostringstream text;
    text << "term_code " << run.code << ", cal_done " << run.status.cal_done << ", cal_fail " << run.status.cal_fail
         << ", timeout " << run.status.timeout << ", state " << run.status.state;
    return text.str();
}

void expect_data(Outcome& outcome, const BringUp& run)
{
    outcome.expect(run.status.state == State::state_data, "sequencer not in data (state " + std::to_string(run.status.state) + ")");
    outcome.expect(run.driver_enable, "driver_enable low in data");
    outcome.expect(run.register_code == run.code, "TERM reads " + std::to_string(run.register_code)
                                                      + " against term_code " + std::to_string(run.code));
}

void expect_calibrated(Outcome& outcome, const BringUp& run, int nearest, int tolerance,
                       const std::string& against = "the nearest code")
{
    expect_data(outcome, run);
    outcome.expect(run.status.cal_done, "cal_done low");
    outcome.expect(!run.status.cal_fail, "cal_fail high");
    if (tolerance >= 0)
        outcome.expect(std::abs(run.code - nearest) <= tolerance,
                       "code " + std::to_string(run.code) + " more than " + std::to_string(tolerance) + " from "
                           + against + " " + std::to_string(nearest));
}

void expect_failed(Outcome& outcome, const BringUp& run)
{
    expect_data(outcome, run);
    outcome.expect(run.status.cal_fail, "cal_fail low");
    outcome.expect(!run.status.cal_done, "cal_done high");
    outcome.expect(run.code == reset_code, "code " + std::to_string(run.code) + " is not the reset code 71");
}

// CASES
struct Bench {
    std::string folder;
    int passed = 0;
    int failed = 0;

    ReplicaTable table(const std::string& corner) const
    {
        return read_replica_table(folder + "/replica_" + corner + ".txt");
    }

    void run(const std::string& name, const std::function<void(Outcome&)>& body)
    {
        Outcome outcome;
        try {
            body(outcome);
        } catch (const WaitTimeout& error) {
            outcome.misses.push_back(std::string("timed out: ") + error.what());
        } catch (const std::exception& error) {
            outcome.misses.push_back(std::string("could not run: ") + error.what());
        }
        const bool pass = outcome.misses.empty();
        std::printf("%s %s: %s\n", pass ? "PASS" : "FAIL", name.c_str(), outcome.summary.c_str());
        for (const std::string& miss : outcome.misses)
            std::printf("    %s\n", miss.c_str());
        std::fflush(stdout);
        (pass ? passed : failed) += 1;
    }

    // Reset, enable with PRBS data, and run to data around the given comparator.
    BringUp calibrate(const Comparator& comparator)
    {
        Logic logic;
        logic.set_comparator(&comparator);
        logic.reset(reset_cycles);
        const BringUp result = bring_up(logic, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select);
        logic.final();
        return result;
    }

    void good(const std::string& name, const std::string& corner, double offset, int tolerance)
    {
        run(name, [&](Outcome& outcome) {
            const ReplicaTable replica = table(corner);
            const int nearest = nearest_code(replica);
            const BringUp result = calibrate(comparator_for(replica, offset));
            outcome.summary = describe(result) + ", nearest " + std::to_string(nearest);
            expect_calibrated(outcome, result, nearest, tolerance);
        });
    }

    Comparator settling_comparator(const std::string& corner, double offset = 0.0) const
    {
        const auto table = read_settling(folder + "/reference_settling.txt");
        const auto found = table.find(corner);
        if (found == table.end())
            throw ParameterError(folder + "/reference_settling.txt: no line for " + corner);
        Comparator comparator = comparator_for(this->table(corner), offset);
        comparator.reference_excess = excess_from(found->second);
        return comparator;
    }

    void failing(const std::string& name, const Comparator& comparator)
    {
        run(name, [&](Outcome& outcome) {
            const BringUp result = calibrate(comparator);
            outcome.summary = describe(result);
            expect_failed(outcome, result);
        });
    }
};

bool prbs_recurrence_holds(const std::vector<int>& bits)
{
    for (std::size_t k = 7; k < bits.size(); ++k)
        if (bits[k] != (bits[k - 7] ^ bits[k - 6]))
            return false;
    for (int bit : bits)
        if (bit)
            return true;
    return false;
}

}

int main(int argc, char** argv)
{
    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    context->threads(1);
    context->commandArgs(argc, argv);

    Bench bench{std::string(MITE_ROOT) + "/tests/cases/logic"};
    for (int k = 1; k < argc; ++k) {
        const std::string word = argv[k];
        if (word.rfind("+verilator", 0) == 0)
            continue;
        if (word == "--coverage" && k + 1 < argc) {
#if VM_COVERAGE
            Logic::write_coverage_to(argv[++k]);
            continue;
#else
            std::fprintf(stderr, "logic_bench: built without coverage, so --coverage cannot be taken\n");
            return 2;
#endif
        }
        if (word[0] == '-') {
            std::fprintf(stderr, "usage: logic_bench [--coverage FOLDER] [REPLICA_TABLE_FOLDER]\n");
            return 2;
        }
        bench.folder = word;
    }
    std::printf("replica tables from %s\n", bench.folder.c_str());

    // CALIBRATION AT EACH CORNER
    for (const char* corner : corners)
        bench.good(std::string("calibration at ") + corner, corner, 0.0, 1);

    // OFFSET AT THE FAST CORNERS
    for (const char* corner : {"ff_cold", "ff_hot"}) {
        bench.good(std::string("offset +15 mV at ") + corner, corner, 15e-3, 1);
        bench.good(std::string("offset -15 mV at ") + corner, corner, -15e-3, 1);
    }

    // LARGE OFFSET AT THE SLOW CORNER
    // Calibration must still close. The code is printed, not held, because the swapped mean
    // cancels the offset only where the replica curve is straight.
    bench.good("offset +20 mV at ss_hot", "ss_hot", 20e-3, -1);
    bench.good("offset -20 mV at ss_hot", "ss_hot", -20e-3, -1);

    // REFERENCE SETTLING
    // The divider falls from vdd after enable with each corner's measured settling, and the
    // code must land within one code of a calibration on a settled reference.
    for (const char* corner : corners) {
        bench.run(std::string("calibration on the settling reference at ") + corner, [&](Outcome& outcome) {
            const BringUp settled = bench.calibrate(comparator_for(bench.table(corner), 0.0));
            const BringUp result = bench.calibrate(bench.settling_comparator(corner));
            outcome.summary = describe(result) + ", on a settled reference " + std::to_string(settled.code);
            expect_calibrated(outcome, result, settled.code, 1, "the settled calibration");
        });
    }

    // A recalibration comes from data with no bias wait, so it sees the divider from rest too.
    for (const char* corner : corners) {
        bench.run(std::string("recalibration from data on the settling reference at ") + corner, [&](Outcome& outcome) {
            const std::string other = std::string(corner) == "tt" ? "ss_hot" : "tt";
            const BringUp settled = bench.calibrate(comparator_for(bench.table(corner), 0.0));
            Comparator comparator = bench.settling_comparator(other);
            Logic logic;
            logic.set_comparator(&comparator);
            logic.reset(reset_cycles);
            const BringUp first = bring_up(logic, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select);
            comparator = bench.settling_comparator(corner);
            logic.write(Register::ctrl, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select | CtrlBit::ctrl_start_cal);
            logic.cycle();
            const bool left_data = logic.status().state != State::state_data;
            const BringUp second = bring_up(logic, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select);
            logic.final();
            outcome.summary = "first code " + std::to_string(first.code) + " at " + other + ", after start_cal "
                              + describe(second) + ", on a settled reference " + std::to_string(settled.code);
            outcome.expect(left_data, "start_cal did not leave data");
            expect_calibrated(outcome, second, settled.code, 1, "the settled calibration");
        });
    }

    // KEEPING A GOOD CODE
    // A failed recalibration sets cal_fail and leaves TERM at the code of the last good one.
    for (const char* corner : {"ss_hot", "ff_hot"}) {
        bench.run(std::string("failed recalibration keeps the good code at ") + corner, [&](Outcome& outcome) {
            Comparator comparator = bench.settling_comparator(corner);
            Logic logic;
            logic.set_comparator(&comparator);
            logic.reset(reset_cycles);
            const BringUp first = bring_up(logic, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select);
            comparator.fault = Comparator::Fault::stuck_high;
            logic.write(Register::ctrl, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select | CtrlBit::ctrl_start_cal);
            logic.cycle();
            const bool left_data = logic.status().state != State::state_data;
            const BringUp second = bring_up(logic, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select);
            logic.final();
            outcome.summary = "good code " + std::to_string(first.code) + ", after a failed start_cal " + describe(second);
            outcome.expect(first.status.cal_done && !first.status.cal_fail, "the first calibration did not pass");
            outcome.expect(left_data, "start_cal did not leave data");
            expect_data(outcome, second);
            outcome.expect(second.status.cal_fail, "cal_fail low");
            outcome.expect(!second.status.cal_done, "cal_done high");
            outcome.expect(!second.status.timeout, "timeout high");
            outcome.expect(second.code == first.code, "code " + std::to_string(second.code) + ", the good code was "
                                                          + std::to_string(first.code));
        });
    }

    // KNOWN ANSWERS
    // The mean is taken half a code up, which moves the code only when the searches sum to an
    // even code. The searches may lie 80 codes apart, and a code next to a rail stands.
    struct KnownAnswer {
        double ideal;
        double offset;  // mV
        int code;       // the reset code where the calibration must fail
        bool good;
    };
    const KnownAnswer answers[] = {{70.6, 0.0, 71, true},   {40.4, 12.3, 41, true},   {40.9, 12.3, 41, true},
                                   {64.3, 40.0, 65, true},  {64.3, 40.5, 71, false},  {126.6, 0.0, 127, true},
                                   {1.4, 0.0, 2, true}};
    for (const KnownAnswer& answer : answers) {
        std::ostringstream name;
        name << "known answer, ideal code " << answer.ideal << ", offset " << answer.offset << " mV";
        bench.run(name.str(), [&](Outcome& outcome) {
            const BringUp result = bench.calibrate(linear_comparator(answer.ideal, answer.offset * 1e-3));
            outcome.summary = describe(result) + ", expected " + std::to_string(answer.code);
            if (answer.good)
                expect_calibrated(outcome, result, answer.code, 0, "the known code");
            else
                expect_failed(outcome, result);
        });
    }

    // HOST WRITES IN THE CYCLE OF A LOAD
    // The recalibration's length is counted on one Logic, and a second one, run the same way,
    // makes a plain TERM write and then a DEEMPH write on the edge where each calibration loads.
    bench.run("host writes in a load's cycle leave the calibrated code", [&](Outcome& outcome) {
        const double ideals[] = {71.3, 52.6, 70.6};
        auto recalibrate = [&](Logic& logic, Comparator& comparator, double ideal) {
            comparator = linear_comparator(ideal, 0.0);
            logic.write(Register::ctrl, CtrlBit::ctrl_enable | CtrlBit::ctrl_start_cal);
        };
        long length = 0;
        {
            Comparator comparator = linear_comparator(ideals[0], 0.0);
            Logic logic;
            logic.set_comparator(&comparator);
            logic.reset(reset_cycles);
            bring_up(logic, CtrlBit::ctrl_enable);
            recalibrate(logic, comparator, ideals[1]);
            bool entered = false;
            while (length < bring_up_cycles && (!entered || logic.calibrating())) {
                logic.cycle();
                ++length;
                entered = entered || logic.calibrating();
            }
            logic.final();
            if (logic.calibrating() || !entered)
                throw WaitTimeout("no end of the recalibration within " + std::to_string(bring_up_cycles)
                                  + " cycles of clk500");
        }
        Comparator comparator = linear_comparator(ideals[0], 0.0);
        Logic logic;
        logic.set_comparator(&comparator);
        logic.reset(reset_cycles);
        bring_up(logic, CtrlBit::ctrl_enable);
        int on_load_edge = 0;
        int codes[2] = {0, 0};
        for (int k = 0; k < 2; ++k) {
            recalibrate(logic, comparator, ideals[k + 1]);
            for (long n = 1; n < length; ++n)
                logic.cycle();
            const bool before = logic.calibrating();
            logic.write(k == 0 ? Register::term : Register::deemph, k == 0 ? 20 : 5);
            on_load_edge += before && !logic.calibrating();
            codes[k] = bring_up(logic, CtrlBit::ctrl_enable).register_code;
        }
        const int deemph = logic.read(Register::deemph);
        logic.final();
        outcome.summary = "calibration of " + std::to_string(length) + " cycles, TERM " + std::to_string(codes[0])
                          + " after a TERM write of 20 and " + std::to_string(codes[1]) + " after a DEEMPH write";
        outcome.expect(on_load_edge == 2, "a write missed the edge of the calibration's load");
        outcome.expect(codes[0] == 53, "TERM " + std::to_string(codes[0]) + ", expected the calibrated 53");
        outcome.expect(codes[1] == 71, "TERM " + std::to_string(codes[1]) + ", expected the calibrated 71");
        outcome.expect(deemph == 5, "DEEMPH reads " + std::to_string(deemph) + ", written 5");
    });

    // CALIBRATION THAT CANNOT SUCCEED
    bench.run("reference resistor open, node at vdd", [&](Outcome& outcome) {
        ReplicaTable replica = bench.table("tt");
        replica.replica.assign(term_codes, replica.vdd);
        const BringUp result = bench.calibrate(comparator_for(replica, 0.0));
        outcome.summary = describe(result);
        expect_failed(outcome, result);
    });
    bench.run("reference resistor shorted, node at 0 V", [&](Outcome& outcome) {
        ReplicaTable replica = bench.table("tt");
        replica.replica.assign(term_codes, 0.0);
        const BringUp result = bench.calibrate(comparator_for(replica, 0.0));
        outcome.summary = describe(result);
        expect_failed(outcome, result);
    });
    bench.run("comparator stuck low", [&](Outcome& outcome) {
        const BringUp result = bench.calibrate(comparator_for(bench.table("tt"), 0.0, Comparator::Fault::stuck_low));
        outcome.summary = describe(result);
        expect_failed(outcome, result);
    });
    bench.run("comparator stuck high", [&](Outcome& outcome) {
        const BringUp result = bench.calibrate(comparator_for(bench.table("tt"), 0.0, Comparator::Fault::stuck_high));
        outcome.summary = describe(result);
        expect_failed(outcome, result);
    });

    // REGISTERS AND DATA
    bench.run("TERM override skips calibration", [&](Outcome& outcome) {
        const Comparator comparator = comparator_for(bench.table("tt"), 0.0);
        Logic logic;
        logic.set_comparator(&comparator);
        logic.reset(reset_cycles);
        logic.write(Register::term, 0x80 | 33);
        const BringUp result = bring_up(logic, CtrlBit::ctrl_enable);
        logic.final();
        outcome.summary = describe(result) + ", search steps " + std::to_string(result.steps);
        expect_data(outcome, result);
        outcome.expect(result.code == 33, "code " + std::to_string(result.code) + ", written 33");
        outcome.expect(result.steps == 0, "calibration ran");
        outcome.expect(!result.status.cal_fail, "cal_fail high");
    });

    bench.run("start_cal recalibrates from data", [&](Outcome& outcome) {
        Comparator comparator = comparator_for(bench.table("tt"), 0.0);
        Logic logic;
        logic.set_comparator(&comparator);
        logic.reset(reset_cycles);
        const BringUp first = bring_up(logic, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select);
        const ReplicaTable slow = bench.table("ss_hot");
        comparator = comparator_for(slow, 0.0);
        logic.write(Register::ctrl, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select | CtrlBit::ctrl_start_cal);
        logic.cycle();
        const bool left_data = logic.status().state != State::state_data;
        const BringUp second = bring_up(logic, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select);
        logic.final();
        outcome.summary = "first code " + std::to_string(first.code) + ", after start_cal " + describe(second)
                          + ", nearest " + std::to_string(nearest_code(slow));
        outcome.expect(left_data, "start_cal did not leave data");
        expect_calibrated(outcome, second, nearest_code(slow), 1);
    });

    // OVERRIDE AND START_CAL OUTSIDE DATA
    bench.run("TERM override written during a calibration stands", [&](Outcome& outcome) {
        const Comparator comparator = comparator_for(bench.table("tt"), 0.0);
        Logic logic;
        logic.set_comparator(&comparator);
        logic.reset(reset_cycles);
        logic.write(Register::ctrl, CtrlBit::ctrl_enable);
        logic.wait_for(State::state_calibration, bring_up_cycles);
        for (int k = 0; k < 40; ++k)
            logic.cycle();
        logic.write(Register::term, 0x80 | 33);
        const BringUp result = bring_up(logic, CtrlBit::ctrl_enable);
        logic.final();
        outcome.summary = describe(result);
        expect_data(outcome, result);
        outcome.expect(result.code == 33, "code " + std::to_string(result.code) + ", override 33");
        outcome.expect(result.status.cal_done, "the calibration's verdict is not in STATUS");
    });

    bench.run("start_cal in bias wait is served by the calibration that follows", [&](Outcome& outcome) {
        const Comparator comparator = comparator_for(bench.table("tt"), 0.0);
        Logic logic;
        logic.set_comparator(&comparator);
        logic.reset(reset_cycles);
        logic.write(Register::ctrl, CtrlBit::ctrl_enable);
        logic.wait_for(State::state_bias_wait, bring_up_cycles);
        logic.write(Register::ctrl, CtrlBit::ctrl_enable | CtrlBit::ctrl_start_cal);
        const BringUp result = bring_up(logic, CtrlBit::ctrl_enable);
        int calibrations = 0;
        for (int k = 0; k < 400; ++k) {
            logic.cycle();
            calibrations += logic.status().state == State::state_calibration;
        }
        logic.final();
        outcome.summary = describe(result) + ", cycles in calibration after data " + std::to_string(calibrations);
        expect_calibrated(outcome, result, nearest_code(bench.table("tt")), 1);
        outcome.expect(calibrations == 0, "a second calibration ran");
    });

    bench.run("start_cal in driver-on is held until data and then runs", [&](Outcome& outcome) {
        Comparator comparator = comparator_for(bench.table("tt"), 0.0);
        Logic logic;
        logic.set_comparator(&comparator);
        logic.reset(reset_cycles);
        logic.write(Register::ctrl, CtrlBit::ctrl_enable);
        logic.wait_for(State::state_driver_on, bring_up_cycles);
        const ReplicaTable slow = bench.table("ss_hot");
        comparator = comparator_for(slow, 0.0);
        logic.write(Register::ctrl, CtrlBit::ctrl_enable | CtrlBit::ctrl_start_cal);
        const bool held = logic.status().state == State::state_driver_on;
        logic.wait_for(State::state_data, bring_up_cycles);
        logic.cycle();
        const bool recalibrating = logic.status().state == State::state_calibration;
        const BringUp result = bring_up(logic, CtrlBit::ctrl_enable);
        logic.final();
        outcome.summary = describe(result) + ", nearest " + std::to_string(nearest_code(slow));
        outcome.expect(held, "start_cal left driver-on early");
        outcome.expect(recalibrating, "no calibration a cycle into data");
        expect_calibrated(outcome, result, nearest_code(slow), 1);
    });

    bench.run("writes to STATUS and unused addresses change no register", [&](Outcome& outcome) {
        Logic logic;
        logic.reset(reset_cycles);
        logic.write(Register::deemph, 7);
        logic.write(Register::term, 0x80 | 33);
        for (int address = Register::status; address < 16; ++address)
            logic.write(address, 0xff);
        logic.cycle();
        const int ctrl = logic.read(Register::ctrl);
        const int deemph = logic.read(Register::deemph);
        const int term = logic.read(Register::term);
        const int status = logic.read(Register::status);
        int unused = 0;
        for (int address = Register::status + 1; address < 16; ++address)
            unused += logic.read(address) != 0;
        logic.final();
        outcome.summary = "CTRL " + std::to_string(ctrl) + ", DEEMPH " + std::to_string(deemph) + ", TERM "
                          + std::to_string(term) + ", STATUS " + std::to_string(status);
        outcome.expect(ctrl == 0, "CTRL reads " + std::to_string(ctrl) + ", expected 0");
        outcome.expect(deemph == 7, "DEEMPH reads " + std::to_string(deemph) + ", written 7");
        outcome.expect(term == (0x80 | 33), "TERM reads " + std::to_string(term) + ", written 0x80 | 33");
        outcome.expect(status == 0, "STATUS reads " + std::to_string(status) + ", expected 0 in reset");
        outcome.expect(unused == 0, std::to_string(unused) + " unused addresses read other than 0");
    });

    bench.run("DEEMPH thermometer code and clamp at 20", [&](Outcome& outcome) {
        Logic logic;
        logic.reset(reset_cycles);
        std::ostringstream text;
        for (int written : {0, 7, 20, 25, 31}) {
            logic.write(Register::deemph, written);
            logic.cycle();
            const int want = written > 20 ? 20 : written;
            const int read = logic.read(Register::deemph) & 0x1f;
            text << written << "->" << logic.deemph_code() << " ";
            outcome.expect(logic.deemph_code() == want, "written " + std::to_string(written) + ", code "
                                                            + std::to_string(logic.deemph_code()));
            outcome.expect(read == want, "written " + std::to_string(written) + ", DEEMPH reads " + std::to_string(read));
        }
        logic.final();
        outcome.summary = text.str();
    });

    bench.run("PRBS7 words and host words", [&](Outcome& outcome) {
        const Comparator comparator = comparator_for(bench.table("tt"), 0.0);
        Logic logic;
        logic.set_comparator(&comparator);
        logic.reset(reset_cycles);
        const BringUp result = bring_up(logic, CtrlBit::ctrl_enable | CtrlBit::ctrl_prbs_select);
        expect_data(outcome, result);
        const std::vector<int> bits = logic.data_bits(32 * prbs_words);
        outcome.expect(prbs_recurrence_holds(bits), "words do not follow x^7 + x^6 + 1");
        const uint32_t word = 0xa5c31e0fu;
        logic.set_words(word);
        logic.write(Register::ctrl, CtrlBit::ctrl_enable);
        logic.cycle();
        const std::vector<int> host = logic.data_bits(32);
        logic.final();
        int wrong = 0;
        for (int i = 0; i < 32; ++i)
            wrong += host[static_cast<std::size_t>(i)] != static_cast<int>(word >> i & 1u);
        outcome.expect(wrong == 0, "host word 0xa5c31e0f came out with " + std::to_string(wrong) + " bits wrong");
        outcome.summary = std::to_string(bits.size()) + " PRBS bits checked";
    });

    // An assertion error fails the run apart from the cases, and scripts/mite_bench counts its lines.
    const int cases = bench.passed + bench.failed;
    const long errors = Logic::assertion_errors();
    std::printf("clk500_cycles = %ld\n", Logic::cycles_run());
    std::printf("assertion_errors = %ld\n", errors);
    std::printf("failures = %d\n", bench.failed);
    std::printf("cases = %d\n", cases);
    std::printf("%d passed, %d failed\n", bench.passed, bench.failed);
    return bench.failed || errors ? 1 : 0;
}
