#include "../model/link.hpp"
#include "../model/parameters.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: ami_pulse PARAMS TERM_CODE OUTPUT [--span-ns T]\n"
    "  writes the far-end step response of a unit differential pad current at code 0, V per A, every 0.5 ps\n";

int fail(const std::string& text)
{
    std::fprintf(stderr, "ami_pulse: %s\n%s", text.c_str(), usage);
    return 2;
}

}

int main(int argc, char** argv)
{
    // ARGUMENTS
    if (argc != 4 && argc != 6)
        return fail("wrong number of arguments");
    char* end = nullptr;
    const long term_code = std::strtol(argv[2], &end, 10);
    if (*end != '\0' || term_code < 0 || term_code >= model::term_codes)
        return fail(std::string("TERM_CODE is ") + argv[2] + ", not 0 to 127");
    double span = 40e-9;  // s, 320 UI, past which one bit's pulse at tt is below 4 uV
    if (argc == 6) {
        if (std::string(argv[4]) != "--span-ns")
            return fail(std::string("unknown option ") + argv[4]);
        span = std::strtod(argv[5], &end) * 1e-9;
        if (*end != '\0' || !(span > 0.0) || span > 0.5 * model::response_period)
            return fail(std::string("--span-ns is ") + argv[5] + ", not above 0 and up to half the response period");
    }

    try {
        const model::Parameters parameters = model::read_parameters(argv[1]);
        if (parameters.pad_step.size() < 2)
            return fail(std::string(argv[1]) + " holds no pad step (pad_step_samples at least 2)");

        // NETWORK AT THE LANE'S TERMINATION
        // The same network as the link model's lane: the pad leg at the calibrated code and the
        // pad capacitance times cscale, with the line and far end of link.hpp.
        model::Network network;
        network.termination = parameters.termination[static_cast<std::size_t>(term_code)];
        network.near_capacitance *= parameters.cscale;
        const std::vector<double> step = model::step_response_from_pad(network, parameters.pad_step);

        // OUTPUT
        std::FILE* file = std::fopen(argv[3], "w");
        if (!file)
            return fail(std::string("cannot write ") + argv[3]);
        const long samples = std::lround(span / model::time_step);
        std::fprintf(file, "# far-end step response of a unit differential pad current, written by ami_pulse\n");
        std::fprintf(file, "# termination code %ld (%.4g ohm), pad step of %s at code 0\n", term_code,
                     network.termination, argv[1]);
        std::fprintf(file, "# time_s step_ohm\n");
        for (long n = 0; n < samples; ++n)
            std::fprintf(file, "%.6e %.9g\n", n * model::time_step, step[static_cast<std::size_t>(n)]);
        if (std::fclose(file) != 0)
            return fail(std::string("cannot write ") + argv[3]);
    } catch (const std::exception& error) {
        return fail(error.what());
    }
    return 0;
}
