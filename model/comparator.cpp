#include "comparator.hpp"

#include "parameters.hpp"

#include "../meas/waveform.hpp"

#include <fstream>
#include <sstream>

namespace model {

double Comparator::node(int code) const
{
    return replica.at(static_cast<std::size_t>(code));
}

double Comparator::reference_at(long decision) const
{
    const long index = decision < 0 ? 0 : decision;
    if (index >= static_cast<long>(reference_excess.size()))
        return reference;
    return reference + reference_excess[static_cast<std::size_t>(index)];
}

bool Comparator::decide(int code, bool swap, bool enabled, long decision) const
{
    if (fault == Fault::stuck_low)
        return false;
    if (fault == Fault::stuck_high)
        return true;
    if (!enabled)
        return false;
    const double level = reference_at(decision);
    const double positive = swap ? level : node(code);
    const double negative = swap ? node(code) : level;
    return positive - negative + offset > 0.0;
}

ReplicaTable read_replica_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParameterError(path + ": cannot open the replica table");

    ReplicaTable table;
    table.replica.assign(term_codes, 0.0);
    std::vector<int> seen(term_codes, 0);
    bool has_vdd = false;
    bool has_reference = false;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        const std::string where = path + ":" + std::to_string(number) + ": ";
        const std::string text = line.substr(0, line.find('#'));
        std::istringstream words(text);
        std::vector<std::string> tokens;
        for (std::string token; words >> token;)
            tokens.push_back(token);
        if (tokens.empty())
            continue;

        double value = 0.0;
        if (tokens.size() == 3 && tokens[1] == "=") {
            if (!meas::parse_number(tokens[2], value))
                throw ParameterError(where + "'" + tokens[0] + "' has no number");
            if (tokens[0] == "vdd" && !has_vdd) {
                table.vdd = value;
                has_vdd = true;
            } else if (tokens[0] == "ref_v" && !has_reference) {
                table.reference = value;
                has_reference = true;
            } else {
                throw ParameterError(where + "unexpected or repeated key '" + tokens[0] + "'");
            }
            continue;
        }

        double code = 0.0;
        if (tokens.size() != 2 || !meas::parse_number(tokens[0], code) || !meas::parse_number(tokens[1], value))
            throw ParameterError(where + "expected 'code volts', got '" + text + "'");
        const int index = static_cast<int>(code);
        if (index != code || index < 0 || index >= term_codes)
            throw ParameterError(where + "code " + tokens[0] + " outside 0 to 127");
        if (seen[static_cast<std::size_t>(index)]++)
            throw ParameterError(where + "code " + tokens[0] + " repeated");
        table.replica[static_cast<std::size_t>(index)] = value;
    }

    if (!has_vdd || !has_reference)
        throw ParameterError(path + ": missing 'vdd' or 'ref_v'");
    for (int c = 0; c < term_codes; ++c)
        if (!seen[static_cast<std::size_t>(c)])
            throw ParameterError(path + ": missing code " + std::to_string(c));
    return table;
}

}
