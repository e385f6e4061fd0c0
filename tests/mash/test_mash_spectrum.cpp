// Spectrum test of the Verilated sawquell_mash111 against (1 - z^-1)^3 shaped noise
#include "mash_spectrum.hpp"

#include "Vsawquell_mash111.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

using sawquell::Comparison;

namespace {

constexpr double ToleranceDb = 1.0;
constexpr std::size_t Segment = 1 << 16;
constexpr std::size_t Samples = 1 << 21;
constexpr double FractionScale = 16777216.0;
constexpr double Pi = 3.14159265358979323846;

int failures = 0;

void expect(bool condition, const std::string& what)
{
    std::printf("%s %s\n", condition ? "pass" : "FAIL", what.c_str());
    if (!condition) ++failures;
}

std::uint32_t ratio_word(double ratio)
{
    return static_cast<std::uint32_t>(std::lround(ratio * FractionScale));
}

// Moduli of the modulator after reset, skipping its start
std::vector<int> run_modulator(std::uint32_t word, std::size_t count)
{
    auto context = std::make_unique<VerilatedContext>();
    auto modulator = std::make_unique<Vsawquell_mash111>(context.get());
    modulator->ratio = word;
    modulator->clk = 0;
    modulator->rst_n = 0;
    modulator->eval();
    modulator->clk = 1;
    modulator->eval();
    modulator->clk = 0;
    modulator->eval();
    modulator->rst_n = 1;
    modulator->eval();

    const std::size_t skip = 64;
    std::vector<int> moduli;
    moduli.reserve(count);
    for (std::size_t cycle = 0; cycle < count + skip; ++cycle) {
        modulator->clk = 1;
        modulator->eval();
        if (cycle >= skip) moduli.push_back(16 + static_cast<int>(modulator->p));
        modulator->clk = 0;
        modulator->eval();
    }
    modulator->final();
    return moduli;
}

std::vector<double> error_sequence(const std::vector<int>& moduli, std::uint32_t word)
{
    const double ratio = static_cast<double>(word) / FractionScale;
    std::vector<double> error(moduli.size());
    for (std::size_t index = 0; index < moduli.size(); ++index) error[index] = moduli[index] - ratio;
    return error;
}

void print_bands(const Comparison& comparison)
{
    for (const auto& band : comparison.bands)
        std::printf("    %.5f to %.5f: %+.2f dB\n", band.low, band.high, band.error_db);
}

// Known answers for the spectrum code
void test_spectrum_code()
{
    // A bin-centred sine of amplitude 0.5 carries 0.125 in its main lobe
    const std::size_t segment = 4096;
    std::vector<double> sine(8 * segment);
    for (std::size_t index = 0; index < sine.size(); ++index)
        sine[index] = 0.5 * std::sin(2.0 * Pi * 300.0 * static_cast<double>(index) / segment);
    const std::vector<double> power = sawquell::welch_power(sine, segment);
    double lobe = 0.0;
    for (std::size_t bin = 296; bin <= 304; ++bin) lobe += power[bin];
    expect(std::fabs(lobe - 0.125) < 0.00125, "sine of amplitude 0.5 has power 0.125 within 1% ("
                                                + std::to_string(lobe) + ")");
    expect(power[250] < 1e-9 * lobe && power[350] < 1e-9 * lobe, "sine power stays in its main lobe");

    // White noise of variance 1/12 has 1/6 a unit of one-sided frequency
    std::mt19937_64 generator(12345);
    std::uniform_real_distribution<double> uniform(-0.5, 0.5);
    std::vector<double> white(1 << 20);
    for (double& value : white) value = uniform(generator);
    const std::vector<double> white_power = sawquell::welch_power(white, segment);
    double total = 0.0;
    for (std::size_t bin = 1; bin < segment / 2; ++bin) total += white_power[bin];
    expect(std::fabs(total - 1.0 / 12.0) < 0.002, "white noise of variance 1/12 sums to 1/12 ("
                                                     + std::to_string(total) + ")");

    // Synthetic third-order shaped noise passes; white noise and first-order shaping fail
    std::vector<double> shaped(Samples);
    std::vector<double> first_order(Samples);
    double delay1 = 0.0, delay2 = 0.0, delay3 = 0.0;
    for (std::size_t index = 0; index < Samples; ++index) {
        const double value = uniform(generator);
        shaped[index] = value - 3.0 * delay1 + 3.0 * delay2 - delay3;
        first_order[index] = value - delay1;
        delay3 = delay2;
        delay2 = delay1;
        delay1 = value;
    }
    const Comparison synthetic = sawquell::compare_with_shaped_noise(shaped, Segment, ToleranceDb);
    expect(synthetic.ok, "synthetic (1 - z^-1)^3 noise matches, worst " + std::to_string(synthetic.worst_db) + " dB");
    const Comparison flat = sawquell::compare_with_shaped_noise(
        std::vector<double>(white.begin(), white.end()), Segment, ToleranceDb);
    expect(flat.error.empty() && !flat.ok, "white noise is refused");
    const Comparison first = sawquell::compare_with_shaped_noise(first_order, Segment, ToleranceDb);
    expect(first.error.empty() && !first.ok, "synthetic first-order noise is refused");
    std::vector<double> doubled = shaped;
    for (double& value : doubled) value *= std::sqrt(2.0);
    const Comparison twice = sawquell::compare_with_shaped_noise(doubled, Segment, ToleranceDb);
    expect(twice.error.empty() && !twice.ok && twice.worst_db > 2.5, "twice the noise power is refused");

    // Missing or garbled input
    const Comparison empty = sawquell::compare_with_shaped_noise({}, Segment, ToleranceDb);
    expect(!empty.ok && !empty.error.empty(), "an empty sequence is an error");
    const Comparison short_input = sawquell::compare_with_shaped_noise(
        std::vector<double>(shaped.begin(), shaped.begin() + 3 * Segment), Segment, ToleranceDb);
    expect(!short_input.ok && !short_input.error.empty(), "a sequence of three segments is an error");
    std::vector<double> broken = shaped;
    broken[1000] = std::nan("");
    const Comparison not_a_number = sawquell::compare_with_shaped_noise(broken, Segment, ToleranceDb);
    expect(!not_a_number.ok && !not_a_number.error.empty(), "a value that is not a number is an error");
    const Comparison bad_segment = sawquell::compare_with_shaped_noise(shaped, 1000, ToleranceDb);
    expect(!bad_segment.ok && !bad_segment.error.empty(), "a segment that is not a power of two is an error");
}

// The modulator at several ratios, the range's end words among them. A fraction with a
// short period, such as 0.5, gives a few tones instead of noise, and is left out.
void test_modulator()
{
    const std::uint32_t words[] = {ratio_word(25.9), ratio_word(25.8), ratio_word(25.9999),
                                   ratio_word(26.0001), 0x19558107u, 0x1A999999u};
    for (std::uint32_t word : words) {
        const double ratio = static_cast<double>(word) / FractionScale;
        const std::vector<int> moduli = run_modulator(word, Samples);
        const Comparison comparison =
            sawquell::compare_with_shaped_noise(error_sequence(moduli, word), Segment, ToleranceDb);
        char name[96];
        std::snprintf(name, sizeof name, "N %.4f (word %08x): worst band %+.2f dB", ratio, word,
                      comparison.worst_db);
        expect(comparison.ok, std::string(name) + (comparison.error.empty() ? "" : ", " + comparison.error));
        if (!comparison.ok) print_bands(comparison);
    }
}

// Garbled modulator outputs must fail the same comparison
void test_garbled()
{
    const std::uint32_t word = ratio_word(25.9);
    const double fraction = static_cast<double>(word & 0xFFFFFF) / FractionScale;

    // First-order modulator with the same ratio
    std::vector<int> first_order(Samples);
    double accumulator = 0.0;
    for (int& modulus : first_order) {
        accumulator += fraction;
        const int carry = accumulator >= 1.0 ? 1 : 0;
        accumulator -= carry;
        modulus = 25 + carry;
    }
    const Comparison first = sawquell::compare_with_shaped_noise(error_sequence(first_order, word), Segment,
                                                                 ToleranceDb);
    expect(first.error.empty() && !first.ok, "first-order sequence fails, worst band "
                                                 + std::to_string(first.worst_db) + " dB");

    // Every eighth sample of the real output replaced by the one before it
    std::vector<int> moduli = run_modulator(word, Samples);
    for (std::size_t index = 8; index < moduli.size(); index += 8) moduli[index] = moduli[index - 1];
    const Comparison replaced = sawquell::compare_with_shaped_noise(error_sequence(moduli, word), Segment,
                                                                    ToleranceDb);
    expect(replaced.error.empty() && !replaced.ok, "output with every eighth sample replaced fails, worst band "
                                                       + std::to_string(replaced.worst_db) + " dB");
}

}  // namespace

int main(int argc, char** argv)
{
    Verilated::commandArgs(argc, argv);
    test_spectrum_code();
    test_modulator();
    test_garbled();
    std::printf("%s: %d failed\n", failures == 0 ? "mash spectrum test passed" : "mash spectrum test FAILED",
                failures);
    return failures == 0 ? 0 : 1;
}
