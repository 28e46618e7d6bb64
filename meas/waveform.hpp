#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A sampled signal with non-uniform time steps, read between samples by linear interpolation.
struct Signal {
    std::vector<double> time;
    std::vector<double> value;

    double start() const;
    double end() const;
    double at(double t) const;
    bool covers(double t_begin, double t_end) const;
};

Signal difference(const Signal& positive, const Signal& negative);
Signal product(const Signal& a, const Signal& b);
Signal scaled(const Signal& signal, double factor);
Signal constant_like(const Signal& axis, double level);

// One ngspice wrdata file written with wr_singlescale and wr_vecnames.
class Waveform {
public:
    static Waveform read(const std::string& path);

    const std::string& path() const { return path_; }
    const std::vector<std::string>& names() const { return names_; }
    std::size_t rows() const { return time_.size(); }

    bool has(const std::string& name) const;
    Signal column(const std::string& name) const;

private:
    int find(const std::string& name) const;

    std::string path_;
    std::vector<std::string> names_;
    std::vector<double> time_;
    std::vector<std::vector<double>> columns_;
};

std::vector<int> read_bits(const std::string& path);

bool parse_number(const std::string& text, double& number);

}
