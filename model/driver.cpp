// Verilator driver of the godelta loop model: reads the characterised parameters, clocks the
// model and writes its bitstream and, for short runs, its waveforms.

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vgodelta_model.h"
#include "Vgodelta_model__Dpi.h"
#include "verilated.h"

namespace {

std::FILE* trace_file = nullptr;

// PARAMETERS
// Every key must be given once, and nothing else may be given, so that a renamed figure of the
// characterisation cannot leave the model on a default.
const char* const kKeys[] = {
    "fs",      "vref",    "r_in",    "r_dac1",  "r_t",     "r2",      "r_dac2",   "c1",
    "c2",      "k0_step", "i_dac1_offset", "i_dac2_offset", "a0_1", "fc_1", "vos_1", "swing_1",
    "a0_2",    "fc_2",    "vos_2",   "swing_2", "vos_cmp", "t_reg",   "half_gain_1", "half_gain_2",
};

struct Options {
    std::string params;
    std::string noise;
    std::string bits;
    std::string wave;
    std::string edges;
    long settle = 1024;
    long clocks = 0;
    int steps = 64;
    double dc = 0.0;
    double tone_amp = 0.0;
    double tone_hz = 0.0;
};

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "godelta_model: %s\n", message.c_str());
    std::exit(1);
}

std::map<std::string, double> read_params(const std::string& path) {
    std::ifstream in(path);
    if (!in) fail("cannot read parameters " + path);
    std::map<std::string, double> values;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        number++;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string name, extra;
        double value;
        if (!(fields >> name >> value) || (fields >> extra))
            fail(path + ":" + std::to_string(number) + ": not 'name value'");
        if (!std::isfinite(value)) fail(path + ": " + name + " is not finite");
        if (values.count(name)) fail(path + ": " + name + " given twice");
        values[name] = value;
    }
    for (const char* key : kKeys)
        if (!values.count(key)) fail(path + ": missing " + key);
    for (const auto& entry : values) {
        bool known = false;
        for (const char* key : kKeys) known = known || entry.first == key;
        if (!known) fail(path + ": unknown parameter " + entry.first);
    }
    return values;
}

std::vector<double> read_noise(const std::string& path, long count) {
    std::vector<double> samples(count, 0.0);
    if (path.empty()) return samples;
    std::ifstream in(path, std::ios::binary | std::ios::ate);
    if (!in) fail("cannot read noise " + path);
    const long bytes = static_cast<long>(in.tellg());
    if (bytes != count * static_cast<long>(sizeof(double)))
        fail(path + ": " + std::to_string(bytes / sizeof(double)) + " samples, " + std::to_string(count) +
             " needed");
    in.seekg(0);
    in.read(reinterpret_cast<char*>(samples.data()), bytes);
    for (double sample : samples)
        if (!std::isfinite(sample)) fail(path + ": a sample is not finite");
    return samples;
}

double number(const char* text, const char* option) {
    char* end = nullptr;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) fail(std::string(option) + " takes a number");
    return value;
}

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; i++) {
        const std::string flag = argv[i];
        if (i + 1 >= argc) fail(flag + " needs a value");
        const char* value = argv[++i];
        if (flag == "--params") options.params = value;
        else if (flag == "--noise") options.noise = value;
        else if (flag == "--bits") options.bits = value;
        else if (flag == "--wave") options.wave = value;
        else if (flag == "--edges") options.edges = value;
        else if (flag == "--settle") options.settle = static_cast<long>(number(value, "--settle"));
        else if (flag == "--clocks") options.clocks = static_cast<long>(number(value, "--clocks"));
        else if (flag == "--steps") options.steps = static_cast<int>(number(value, "--steps"));
        else if (flag == "--dc") options.dc = number(value, "--dc");
        else if (flag == "--tone-amp") options.tone_amp = number(value, "--tone-amp");
        else if (flag == "--tone-hz") options.tone_hz = number(value, "--tone-hz");
        else fail("unknown option " + flag);
    }
    if (options.params.empty() || options.clocks < 1) fail("--params and --clocks are needed");
    if (options.settle < 0 || options.steps < 8 || options.steps % 2) fail("--settle or --steps out of range");
    return options;
}

}  // namespace

void trace_step(double t, double y1, double y2, double dac) {
    std::fprintf(trace_file, "%.12e %.9e %.9e %+.0f\n", t, y1, y2, dac);
}

int main(int argc, char** argv) {
    const Options options = parse(argc, argv);
    const auto p = read_params(options.params);
    const long total = options.settle + options.clocks;
    const std::vector<double> noise = read_noise(options.noise, total);

    auto context = std::make_unique<VerilatedContext>();
    auto model = std::make_unique<Vgodelta_model>(context.get());

    // LOOP FILTER
    const double period = 1.0 / p.at("fs");
    model->r_in = p.at("r_in");
    model->r_dac1 = p.at("r_dac1");
    model->r_t = p.at("r_t");
    model->r2 = p.at("r2");
    model->r_dac2 = p.at("r_dac2");
    model->c1 = p.at("c1");
    model->c2 = p.at("c2");
    model->cc = p.at("k0_step") * p.at("c2");
    model->i_off1 = p.at("i_dac1_offset");
    model->i_off2 = p.at("i_dac2_offset");
    model->vref = p.at("vref");

    // AMPLIFIERS
    // An OTA is ideal where its gain or its loop bandwidth is given as zero. The loop bandwidth fc
    // is where the integrator's loop gain crosses unity, so the rate at which the output settles
    // is 2 pi fc plus the open-loop pole.
    // The gain compression is a cubic in the output, a0 / (1 + 3 (y / y3)^2), which halves the gain
    // at y3 / sqrt(3), the characterised half-gain level.
    const double a0[2] = {p.at("a0_1"), p.at("a0_2")};
    const double fc[2] = {p.at("fc_1"), p.at("fc_2")};
    const double half[2] = {p.at("half_gain_1"), p.at("half_gain_2")};
    double gain_inv[2], rate[2], cubic[2];
    for (int i = 0; i < 2; i++) {
        if (a0[i] < 0.0 || fc[i] < 0.0 || half[i] <= 0.0) fail("a0 and fc must not be negative, half_gain must be positive");
        gain_inv[i] = a0[i] > 0.0 ? 1.0 / a0[i] : 0.0;
        rate[i] = fc[i] > 0.0 ? 2.0 * M_PI * fc[i] * (1.0 + gain_inv[i]) : 0.0;
        cubic[i] = gain_inv[i] / (3.0 * half[i] * half[i]);
    }
    model->gain_inv1 = gain_inv[0];
    model->gain_inv2 = gain_inv[1];
    model->cubic1 = cubic[0];
    model->cubic2 = cubic[1];
    model->rate1 = rate[0];
    model->rate2 = rate[1];
    model->vos1 = p.at("vos_1");
    model->vos2 = p.at("vos_2");
    model->swing1 = p.at("swing_1");
    model->swing2 = p.at("swing_2");
    model->vos_cmp = p.at("vos_cmp");

    // TIME GRID
    const double dt = period / options.steps;
    const double delay = p.at("t_reg") / dt;
    const long dac_step = static_cast<long>(std::floor(delay));
    if (delay < 0.0 || dac_step >= options.steps / 2) fail("t_reg must lie within the first half period");
    model->period = period;
    model->steps = options.steps;
    model->dac_step = static_cast<int>(dac_step);
    model->dac_late = delay - dac_step;

    model->vin_dc = options.dc;
    model->tone_amp = options.tone_amp;
    model->tone_hz = options.tone_hz;
    model->noise = 0.0;
    model->record_steps = 0;

    // RESET
    model->rst = 1;
    model->clk = 0;
    model->eval();
    model->clk = 1;
    model->eval();
    model->clk = 0;
    model->eval();
    model->rst = 0;

    // RUN
    // The waveform holds every sub-step after reset, with the time from the first rising edge.
    if (!options.wave.empty()) {
        trace_file = std::fopen(options.wave.c_str(), "w");
        if (!trace_file) fail("cannot write " + options.wave);
        std::fprintf(trace_file, "time y1 y2 dac\n");
        model->record_steps = 1;
    }
    // The edge file holds each period's register bit and both outputs where the comparator samples.
    std::FILE* edges = nullptr;
    if (!options.edges.empty()) {
        edges = std::fopen(options.edges.c_str(), "w");
        if (!edges) fail("cannot write " + options.edges);
        std::fprintf(edges, "clock bit y1 y2\n");
    }
    std::string bits;
    bits.reserve(options.clocks + 1);
    long clipped = 0;
    for (long n = 0; n < total; n++) {
        model->noise = noise[n];
        model->clk = 1;
        model->eval();
        model->clk = 0;
        model->eval();
        clipped += model->clipped;
        if (edges)
            std::fprintf(edges, "%ld %d %.9e %.9e\n", n, model->bit_out ? 1 : 0, model->y1_fall, model->y2_fall);
        if (n >= options.settle) bits.push_back(model->bit_out ? '1' : '0');
    }
    if (trace_file && std::fclose(trace_file) != 0) fail("cannot write " + options.wave);
    if (edges && std::fclose(edges) != 0) fail("cannot write " + options.edges);

    if (!options.bits.empty()) {
        std::FILE* out = std::fopen(options.bits.c_str(), "w");
        if (!out) fail("cannot write " + options.bits);
        bits.push_back('\n');
        if (std::fwrite(bits.data(), 1, bits.size(), out) != bits.size() || std::fclose(out) != 0)
            fail("cannot write " + options.bits);
    }
    std::printf("godelta_model: %ld clocks, %ld sub-steps at a clip\n", total, clipped);
    model->final();
    return 0;
}
