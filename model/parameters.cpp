#include "parameters.hpp"

#include "../meas/waveform.hpp"

#include <cctype>
#include <fstream>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace model {

namespace {

std::string trimmed(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool valid_name(const std::string& name)
{
    if (name.empty())
        return false;
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

struct Key {
    std::string name;
    std::function<void(Parameters&, double)> store;
};

std::vector<Key> keys()
{
    std::vector<Key> list = {
        {"vdd_v", [](Parameters& p, double x) { p.vdd = x; }},
        {"rscale", [](Parameters& p, double x) { p.rscale = x; }},
        {"cscale", [](Parameters& p, double x) { p.cscale = x; }},
        {"pad_current_edge_ps", [](Parameters& p, double x) { p.pad_current_edge = x * 1e-12; }},
        {"path_delay_ps_per_v", [](Parameters& p, double x) { p.path_delay_per_volt = x * 1e-12; }},
        {"mux_slope_per_ps", [](Parameters& p, double x) { p.mux_slope = x * 1e12; }},
        {"mux_slow_share", [](Parameters& p, double x) { p.mux_slow_share = x; }},
        {"mux_slow_tau_ps", [](Parameters& p, double x) { p.mux_slow_tau = x * 1e-12; }},
        {"replica_ref_v", [](Parameters& p, double x) { p.replica_reference = x; }},
        {"comparator_offset_mv", [](Parameters& p, double x) { p.comparator_offset = x * 1e-3; }},
    };
    for (int n = 0; n < deemph_codes; ++n) {
        const auto index = static_cast<std::size_t>(n);
        list.push_back({"i_main_ma_n" + std::to_string(n), [index](Parameters& p, double x) { p.main_current[index] = x * 1e-3; }});
        list.push_back({"i_post_ma_n" + std::to_string(n), [index](Parameters& p, double x) { p.post_current[index] = x * 1e-3; }});
    }
    for (int c = 0; c < term_codes; ++c) {
        const auto index = static_cast<std::size_t>(c);
        list.push_back({"term_mid_ohm_c" + std::to_string(c), [index](Parameters& p, double x) { p.termination[index] = x; }});
        list.push_back({"replica_v_c" + std::to_string(c), [index](Parameters& p, double x) { p.replica[index] = x; }});
    }
    for (int k = 0; k < reference_samples; ++k) {
        const auto index = static_cast<std::size_t>(k);
        list.push_back({"reference_excess_mv_k" + std::to_string(k), [index](Parameters& p, double x) { p.reference_excess[index] = x * 1e-3; }});
    }
    return list;
}

}

Parameters read_parameters(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParameterError(path + ": cannot open the parameter file");

    std::map<std::string, std::pair<double, int>> values;  // value and line
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        const std::string where = path + ":" + std::to_string(number) + ": ";
        const std::string text = trimmed(line.substr(0, line.find('#')));
        if (text.empty())
            continue;

        const auto equals = text.find('=');
        if (equals == std::string::npos)
            throw ParameterError(where + "expected 'name = number', got '" + text + "'");
        const std::string name = trimmed(text.substr(0, equals));
        const std::string value = trimmed(text.substr(equals + 1));
        if (!valid_name(name))
            throw ParameterError(where + "bad key '" + name + "'");
        double parsed = 0.0;
        if (!meas::parse_number(value, parsed))
            throw ParameterError(where + "key '" + name + "' has no number: '" + value + "'");
        const auto earlier = values.find(name);
        if (earlier != values.end())
            throw ParameterError(where + "key '" + name + "' repeated, first given on line "
                                 + std::to_string(earlier->second.second));
        values[name] = {parsed, number};
    }

    Parameters parameters;
    const std::vector<Key> expected = keys();
    for (const Key& key : expected) {
        const auto found = values.find(key.name);
        if (found == values.end())
            throw ParameterError(path + ": missing key '" + key.name + "'");
        key.store(parameters, found->second.first);
        values.erase(found);
    }
    // Lists: a count, then that many entries, none of them left over.
    const auto list = [&](const std::string& count_key, const std::string& prefix, int limit) {
        const auto count = values.find(count_key);
        if (count == values.end())
            throw ParameterError(path + ": missing key '" + count_key + "'");
        const double entries = count->second.first;
        values.erase(count);
        if (!(entries >= 0.0 && entries <= limit) || entries != static_cast<double>(static_cast<int>(entries)))
            throw ParameterError(path + ": key '" + count_key + "' must be a whole number from 0 to "
                                 + std::to_string(limit));
        std::vector<double> read;
        for (int k = 0; k < static_cast<int>(entries); ++k) {
            const auto found = values.find(prefix + std::to_string(k));
            if (found == values.end())
                throw ParameterError(path + ": missing key '" + prefix + std::to_string(k) + "'");
            read.push_back(found->second.first);
            values.erase(found);
        }
        return read;
    };
    parameters.pad_step = list("pad_step_samples", "pad_step_k", pad_step_limit);
    for (double bit : list("launch_bits", "launch_bit_k", launch_limit)) {
        if (bit != 0.0 && bit != 1.0)
            throw ParameterError(path + ": the launch bits must be 0 or 1");
        parameters.launch.bits.push_back(static_cast<int>(bit));
    }
    for (double crossing : list("launch_crossings", "launch_crossing_ps_k", launch_limit))
        parameters.launch.crossings.push_back(crossing * 1e-12);

    if (!values.empty()) {
        const auto& [name, entry] = *values.begin();
        throw ParameterError(path + ":" + std::to_string(entry.second) + ": unknown key '" + name + "'");
    }

    if (!(parameters.vdd > 0.0))
        throw ParameterError(path + ": key 'vdd_v' must be positive");
    if (!(parameters.cscale > 0.0) || !(parameters.rscale > 0.0))
        throw ParameterError(path + ": keys 'rscale' and 'cscale' must be positive");
    if (parameters.pad_current_edge < 0.0)
        throw ParameterError(path + ": key 'pad_current_edge_ps' must not be negative");
    for (int c = 0; c < term_codes; ++c)
        if (!(parameters.termination[static_cast<std::size_t>(c)] > 0.0))
            throw ParameterError(path + ": key 'term_mid_ohm_c" + std::to_string(c) + "' must be positive");
    return parameters;
}

}
