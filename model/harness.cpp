// Brivel model harness

#include "Vbrivel.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

namespace {

const double kStep = 20e-12;
const double kPi = 3.14159265358979323846;
// input edges take this share of a bit, as in the transistors' PRBS source
const double kRampShare = 0.125;

struct Options {
    int code = -1;
    double trim = 64.0;
    double offset = 0.0;
    double vc = -1.0;
    std::string stimulus;
    double amplitude = 0.0;
    double frequency = 0.0;
    double duration = 0.0;
    double settle = 0.0;
    long decimate = 1;
    bool noise = false;
    uint64_t seed = 1;
    std::string out;
};

void fail(const char* text) {
    std::fprintf(stderr, "brivel_model: %s\n", text);
    std::exit(2);
}

double number(const char* text) {
    char* end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) fail("an option's value is not a number");
    return value;
}

Options parse(int argc, char** argv) {
    Options options;
    for (int k = 1; k < argc; k += 2) {
        if (k + 1 >= argc) fail("an option has no value");
        const char* name = argv[k];
        const char* value = argv[k + 1];
        if (!std::strcmp(name, "--code")) options.code = static_cast<int>(number(value));
        else if (!std::strcmp(name, "--vc")) options.vc = number(value);
        else if (!std::strcmp(name, "--trim")) options.trim = number(value);
        else if (!std::strcmp(name, "--offset")) options.offset = number(value);
        else if (!std::strcmp(name, "--stimulus")) options.stimulus = value;
        else if (!std::strcmp(name, "--amplitude")) options.amplitude = number(value);
        else if (!std::strcmp(name, "--frequency")) options.frequency = number(value);
        else if (!std::strcmp(name, "--duration")) options.duration = number(value);
        else if (!std::strcmp(name, "--settle")) options.settle = number(value);
        else if (!std::strcmp(name, "--decimate")) options.decimate = static_cast<long>(number(value));
        else if (!std::strcmp(name, "--noise")) options.noise = number(value) != 0.0;
        else if (!std::strcmp(name, "--seed")) options.seed = static_cast<uint64_t>(number(value));
        else if (!std::strcmp(name, "--out")) options.out = value;
        else fail("unknown option");
    }
    if (options.code < 0 || options.code > 7) fail("--code must be 0 to 7");
    if (options.trim < 0.0 || options.trim > 127.0 || options.trim != std::floor(options.trim))
        fail("--trim must be a whole number from 0 to 127");
    if (options.vc < 0.0) fail("--vc is missing");
    if (options.duration <= 0.0 || options.settle < 0.0 || options.decimate < 1) fail("bad duration, settle or decimate");
    if (options.out.empty()) fail("--out is missing");
    if (options.stimulus != "impulse" && options.stimulus != "tone" && options.stimulus != "prbs" &&
        options.stimulus != "none")
        fail("--stimulus must be impulse, tone, prbs or none");
    if ((options.stimulus == "tone" || options.stimulus == "prbs") && options.frequency <= 0.0)
        fail("a tone or PRBS needs --frequency");
    return options;
}

// PRBS7 (x^7 + x^6 + 1) from all ones, as the eye script expects
class Prbs7 {
  public:
    int bit(long index) {
        while (static_cast<long>(bits_.size()) <= index) {
            int fresh = ((state_ >> 6) ^ (state_ >> 5)) & 1;
            state_ = ((state_ << 1) | fresh) & 0x7F;
            bits_.push_back(fresh);
        }
        return bits_[index];
    }

  private:
    unsigned state_ = 0x7F;
    std::vector<int> bits_;
};

double prbs_level(Prbs7& pattern, double moment, double period, double amplitude) {
    // each edge is centred on its bit boundary
    double position = moment / period;
    long index = static_cast<long>(std::floor(position));
    double into = position - index;
    double level = pattern.bit(index % 127) ? amplitude : -amplitude;
    double half = 0.5 * kRampShare;
    if (into < half && index > 0) {
        double before = pattern.bit((index - 1) % 127) ? amplitude : -amplitude;
        double share = (into + half) / kRampShare;
        return before + (level - before) * share;
    }
    if (into > 1.0 - half) {
        double after = pattern.bit((index + 1) % 127) ? amplitude : -amplitude;
        double share = (into - (1.0 - half)) / kRampShare;
        return level + (after - level) * share;
    }
    return level;
}

}  // namespace

int main(int argc, char** argv) {
    Options options = parse(argc, argv);
    FILE* out = std::fopen(options.out.c_str(), "wb");
    if (!out) fail("cannot open the output file");

    // reset
    VerilatedContext context;
    Vbrivel model{&context};
    model.seed = options.seed;
    model.noise_on = options.noise;
    model.vc = options.vc;
    model.range_code = options.code;
    model.trim_code = static_cast<int>(options.trim);
    model.offset = options.offset;
    model.vin = 0.0;
    model.reset = 1;
    model.clk = 0;
    model.eval();
    model.clk = 1;
    model.eval();
    model.reset = 0;

    // run; the record starts after the settling time, so a tone record holds whole periods
    long settle_steps = std::lround(options.settle / kStep);
    long record_steps = std::lround(options.duration / kStep);
    Prbs7 pattern;
    std::vector<double> block;
    block.reserve(4096);
    long written = 0;
    double total = 0.0;
    for (long n = 0; n < settle_steps + record_steps; ++n) {
        double moment = (n + 1 - settle_steps) * kStep;
        double level = 0.0;
        if (options.stimulus == "impulse") {
            level = n == settle_steps ? options.amplitude / kStep : 0.0;
        } else if (options.stimulus == "tone") {
            level = options.amplitude * std::sin(2.0 * kPi * options.frequency * moment);
        } else if (options.stimulus == "prbs") {
            level = prbs_level(pattern, moment + settle_steps * kStep, 1.0 / options.frequency, options.amplitude);
        }
        model.vin = level;
        model.clk = 0;
        model.eval();
        model.clk = 1;
        model.eval();
        // Keep the mean of each group of steps, not its last step: the buffer's white noise
        // reaches the output unfiltered, and a picked sample would fold all of it into the record.
        long kept = n - settle_steps;
        if (kept >= 0) total += model.vout;
        if (kept >= 0 && kept % options.decimate == options.decimate - 1) {
            block.push_back(total / options.decimate);
            total = 0.0;
            if (block.size() == block.capacity()) {
                written += std::fwrite(block.data(), sizeof(double), block.size(), out);
                block.clear();
            }
        }
    }
    written += std::fwrite(block.data(), sizeof(double), block.size(), out);
    if (std::fclose(out) != 0) fail("cannot write the output file");
    model.final();
    std::printf("brivel_model: %ld steps, %ld samples\n", settle_steps + record_steps, written);
    return 0;
}
