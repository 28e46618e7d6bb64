#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <string>
#include <vector>

namespace {

// DE-EMPHASIS
// i(k) = I (c0 b(k) + c1 b(k-1)), with n of the 64 tail units on the post tap:
//   c0 = (64 - n) / 64, c1 = -n / 64
constexpr int tail_units = 64;
constexpr int lowest_code = 0;
constexpr int highest_code = 20;
constexpr int default_code = 12;
const char* const root_name = "mite_tx";

struct Taps {
    double c0 = 1.0;
    double c1 = 0.0;
};

Taps taps_of(int code)
{
    return {static_cast<double>(tail_units - code) / tail_units, -static_cast<double>(code) / tail_units};
}

// ONE UI IN SAMPLES
// D = bit_time / sample_interval = whole + fraction
struct Delay {
    long whole = 0;
    double fraction = 0.0;
};

// A ratio within 1e-9 of a whole number is taken as whole, so that 62.5 ps over 0.5 ps does not
// become 124 samples and a fraction of almost one.
Delay delay_of(double bit_time, double sample_interval)
{
    const double samples = bit_time / sample_interval;
    const double nearest = std::round(samples);
    if (std::fabs(samples - nearest) < 1e-9 * nearest)
        return {static_cast<long>(nearest), 0.0};
    return {static_cast<long>(std::floor(samples)), samples - std::floor(samples)};
}

struct Model {
    int code = default_code;
    Taps taps;
    Delay delay;
    std::vector<double> history;  // the input's last whole + 1 samples, oldest first
    bool started = false;
    std::string parameters_out;
    std::string message;
};

// FIR
// y(n) = c0 x(n) + c1 x(n - D), with x(n - D) drawn straight between its two samples.
// past_and_input starts with whole + 1 samples from before the count samples to filter.
void apply_fir(const Model& model, const std::vector<double>& past_and_input, double* output, long count)
{
    const long whole = model.delay.whole;
    const double fraction = model.delay.fraction;
    const std::vector<double>& x = past_and_input;
    for (long n = 0; n < count; ++n) {
        const std::size_t now = static_cast<std::size_t>(whole + 1 + n);
        const double delayed = (1.0 - fraction) * x[now - whole] + fraction * x[now - whole - 1];
        output[n] = model.taps.c0 * x[now] + model.taps.c1 * delayed;
    }
}

// AMI PARAMETERS
// The string is a tree of (name value) leaves under the root, as in (mite_tx (deemph 12)).
std::vector<std::string> tokens_of(const char* text)
{
    std::vector<std::string> tokens;
    for (const char* c = text ? text : ""; *c;) {
        if (std::isspace(static_cast<unsigned char>(*c))) {
            ++c;
        } else if (*c == '(' || *c == ')') {
            tokens.emplace_back(1, *c++);
        } else if (*c == '"') {
            const char* start = c++;
            while (*c && *c != '"')
                ++c;
            if (*c)
                ++c;
            tokens.emplace_back(start, c);
        } else {
            const char* start = c;
            while (*c && *c != '(' && *c != ')' && !std::isspace(static_cast<unsigned char>(*c)))
                ++c;
            tokens.emplace_back(start, c);
        }
    }
    return tokens;
}

// Value of the leaf (name value), or empty when the string has none.
std::string leaf_value(const std::vector<std::string>& tokens, const std::string& name)
{
    for (std::size_t i = 0; i + 3 < tokens.size(); ++i)
        if (tokens[i] == "(" && tokens[i + 1] == name && tokens[i + 3] == ")")
            return tokens[i + 2];
    return "";
}

bool read_code(const char* parameters_in, int& code, std::string& problem)
{
    const std::vector<std::string> tokens = tokens_of(parameters_in);
    if (tokens.size() < 3 || tokens.front() != "(" || tokens.back() != ")") {
        problem = "the parameter string is not a tree in parentheses";
        return false;
    }
    const std::string value = leaf_value(tokens, "deemph");
    if (value.empty()) {
        code = default_code;
        return true;
    }
    char* end = nullptr;
    const long parsed = std::strtol(value.c_str(), &end, 10);
    if (*end != '\0' || parsed < lowest_code || parsed > highest_code) {
        problem = "deemph is " + value + ", not an integer from 0 to 20";
        return false;
    }
    code = static_cast<int>(parsed);
    return true;
}

}

// ENTRY POINTS
extern "C" long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
                         void** AMI_memory_handle, char** msg)
{
    Model* model = new Model;
    *AMI_memory_handle = model;
    model->parameters_out = std::string("(") + root_name + ")";
    *AMI_parameters_out = &model->parameters_out[0];

    std::string problem;
    if (!(sample_interval > 0.0) || !(bit_time >= sample_interval))
        problem = "the bit time must be at least one sample interval, both positive";
    else if (row_size < 1 || !impulse_matrix)
        problem = "the impulse matrix is empty";
    else
        read_code(AMI_parameters_in, model->code, problem);

    std::ostringstream text;
    if (!problem.empty()) {
        text << root_name << ": " << problem;
        model->message = text.str();
        *msg = &model->message[0];
        return 0;
    }

    model->taps = taps_of(model->code);
    model->delay = delay_of(bit_time, sample_interval);
    model->history.assign(static_cast<std::size_t>(model->delay.whole + 1), 0.0);

    // ROW 0, IN PLACE
    // The impulse response is zero before its first sample. Aggressor rows are left as given.
    std::vector<double> past_and_row(model->history);
    past_and_row.insert(past_and_row.end(), impulse_matrix, impulse_matrix + row_size);
    apply_fir(*model, past_and_row, impulse_matrix, row_size);

    text << root_name << ": de-emphasis code " << model->code << ", " << tail_units - model->code << " of "
         << tail_units << " tail units on the main tap, c0 = " << model->taps.c0 << " and c1 = " << model->taps.c1
         << ", one UI of " << bit_time / sample_interval << " samples";
    if (aggressors > 0)
        text << ", " << aggressors << " aggressor rows left as given";
    model->message = text.str();
    *msg = &model->message[0];
    return 1;
}

// A transmitter returns no clock times.
extern "C" long AMI_GetWave(double* wave, long wave_size, double* /* clock_times */, char** AMI_parameters_out,
                            void* AMI_memory_handle)
{
    Model* model = static_cast<Model*>(AMI_memory_handle);
    if (!model || model->history.empty())
        return 0;
    *AMI_parameters_out = &model->parameters_out[0];
    if (wave_size < 1 || !wave)
        return 1;

    // The line is taken as settled at the first sample's level before the first call.
    if (!model->started) {
        model->history.assign(model->history.size(), wave[0]);
        model->started = true;
    }

    std::vector<double> past_and_input(model->history);
    past_and_input.insert(past_and_input.end(), wave, wave + wave_size);
    apply_fir(*model, past_and_input, wave, wave_size);

    model->history.assign(past_and_input.end() - static_cast<long>(model->history.size()), past_and_input.end());
    return 1;
}

extern "C" long AMI_Close(void* AMI_memory_handle)
{
    delete static_cast<Model*>(AMI_memory_handle);
    return 1;
}
