#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

// SIGNAL

double Signal::start() const
{
    if (time.empty())
        throw Error("signal holds no samples");
    return time.front();
}

double Signal::end() const
{
    if (time.empty())
        throw Error("signal holds no samples");
    return time.back();
}

bool Signal::covers(double t_begin, double t_end) const
{
    return !time.empty() && t_begin >= time.front() && t_end <= time.back();
}

double Signal::at(double t) const
{
    if (!covers(t, t)) {
        std::ostringstream message;
        message << "time " << t << " s lies outside the waveform";
        if (!time.empty())
            message << " (" << time.front() << " to " << time.back() << " s)";
        throw Error(message.str());
    }

    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end())
        return value.back();
    std::size_t right = static_cast<std::size_t>(upper - time.begin());
    std::size_t left = right - 1;
    double span = time[right] - time[left];
    if (span <= 0.0)
        return value[right];
    double fraction = (t - time[left]) / span;
    return value[left] + fraction * (value[right] - value[left]);
}

static void require_same_axis(const Signal& a, const Signal& b)
{
    if (a.time.size() != b.time.size() || !std::equal(a.time.begin(), a.time.end(), b.time.begin()))
        throw Error("signals do not share one time axis");
}

Signal difference(const Signal& positive, const Signal& negative)
{
    require_same_axis(positive, negative);
    Signal result{positive.time, positive.value};
    for (std::size_t i = 0; i < result.value.size(); ++i)
        result.value[i] -= negative.value[i];
    return result;
}

Signal product(const Signal& a, const Signal& b)
{
    require_same_axis(a, b);
    Signal result{a.time, a.value};
    for (std::size_t i = 0; i < result.value.size(); ++i)
        result.value[i] *= b.value[i];
    return result;
}

Signal scaled(const Signal& signal, double factor)
{
    Signal result{signal.time, signal.value};
    for (double& v : result.value)
        v *= factor;
    return result;
}

Signal constant_like(const Signal& axis, double level)
{
    return Signal{axis.time, std::vector<double>(axis.time.size(), level)};
}

// PARSING

bool parse_number(const std::string& text, double& number)
{
    if (text.empty())
        return false;
    const char* begin = text.c_str();
    char* stop = nullptr;
    errno = 0;
    double parsed = std::strtod(begin, &stop);
    if (stop != begin + text.size() || errno == ERANGE || !std::isfinite(parsed))
        return false;
    number = parsed;
    return true;
}

static std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

static std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

static bool blank(const std::string& line)
{
    return std::all_of(line.begin(), line.end(), [](unsigned char c) { return std::isspace(c); });
}

// WAVEFORM FILE

Waveform Waveform::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open file");

    Waveform wave;
    wave.path_ = path;

    std::string line;
    long line_number = 0;
    bool have_header = false;
    while (std::getline(file, line)) {
        ++line_number;
        if (blank(line))
            continue;
        std::vector<std::string> words = split(line);
        std::string where = path + ": line " + std::to_string(line_number) + ": ";

        // header
        if (!have_header) {
            double number = 0.0;
            if (parse_number(words.front(), number))
                throw Error(where + "first line holds numbers, not column names (write with wr_vecnames set)");
            if (lower(words.front()) != "time")
                throw Error(where + "first column is '" + words.front() + "', not 'time'");
            if (words.size() < 2)
                throw Error(where + "header names no vector after 'time'");
            for (std::size_t i = 0; i < words.size(); ++i) {
                if (parse_number(words[i], number))
                    throw Error(where + "column name '" + words[i] + "' is a number");
                for (std::size_t j = 0; j < i; ++j)
                    if (lower(words[j]) == lower(words[i]))
                        throw Error(where + "column '" + words[i] +
                                    "' appears twice (write with wr_singlescale set)");
            }
            wave.names_.assign(words.begin() + 1, words.end());
            wave.columns_.resize(wave.names_.size());
            have_header = true;
            continue;
        }

        // data row
        if (words.size() != wave.names_.size() + 1)
            throw Error(where + "row holds " + std::to_string(words.size()) + " values, header names " +
                        std::to_string(wave.names_.size() + 1));
        std::vector<double> row(words.size());
        for (std::size_t i = 0; i < words.size(); ++i)
            if (!parse_number(words[i], row[i]))
                throw Error(where + "'" + words[i] + "' is not a number");
        if (!wave.time_.empty() && row[0] < wave.time_.back()) {
            std::ostringstream message;
            message << where << "time steps back from " << wave.time_.back() << " to " << row[0] << " s";
            throw Error(message.str());
        }
        wave.time_.push_back(row[0]);
        for (std::size_t i = 1; i < row.size(); ++i)
            wave.columns_[i - 1].push_back(row[i]);
    }
    if (file.bad())
        throw Error(path + ": read failed");
    if (!have_header)
        throw Error(path + ": file is empty");
    if (wave.time_.empty())
        throw Error(path + ": file holds a header and no data rows");
    return wave;
}

// ngspice names branch currents either i(vname) or vname#branch depending on how
// they were requested, so a lookup of one form also finds the other.
static std::string branch_alias(const std::string& name)
{
    std::string key = lower(name);
    const std::string suffix = "#branch";
    if (key.size() > 3 && key.compare(0, 2, "i(") == 0 && key.back() == ')')
        return key.substr(2, key.size() - 3) + suffix;
    if (key.size() > suffix.size() && key.compare(key.size() - suffix.size(), suffix.size(), suffix) == 0)
        return "i(" + key.substr(0, key.size() - suffix.size()) + ")";
    return key;
}

int Waveform::find(const std::string& name) const
{
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (names_[i] == name)
            return static_cast<int>(i);
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (lower(names_[i]) == lower(name) || lower(names_[i]) == branch_alias(name))
            return static_cast<int>(i);
    return -1;
}

bool Waveform::has(const std::string& name) const
{
    return find(name) >= 0;
}

Signal Waveform::column(const std::string& name) const
{
    int index = find(name);
    if (index < 0) {
        std::string known;
        for (const std::string& n : names_)
            known += " " + n;
        throw Error(path_ + ": no column '" + name + "' (columns: time" + known + ")");
    }
    return Signal{time_, columns_[static_cast<std::size_t>(index)]};
}

// SENT BITS

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open file");

    std::vector<int> bits;
    std::string line;
    long line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        for (char c : line) {
            if (c == '0' || c == '1')
                bits.push_back(c - '0');
            else if (!std::isspace(static_cast<unsigned char>(c)))
                throw Error(path + ": line " + std::to_string(line_number) + ": '" + std::string(1, c) +
                            "' is not a bit (only 0, 1 and white space)");
        }
    }
    if (file.bad())
        throw Error(path + ": read failed");
    if (bits.empty())
        throw Error(path + ": holds no bits");
    return bits;
}

}
