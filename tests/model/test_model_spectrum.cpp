// Phase spectra: a tone of known size, and the rms of known noise
#include <random>

#include "spectrum.hpp"
#include "support.hpp"

using namespace sawquell;
using namespace test;

int main() {
    constexpr double pi = 3.14159265358979323846;
    const double fs = 150e6;
    const int n = 65536;

    // A phase tone of amplitude A puts 20 log10(A / 2) into each sideband
    for (double amplitude : {0.01, 0.02}) {
        for (double bin : {64.0, 100.37}) {
            std::vector<double> phase(n);
            double f = bin * fs / n;
            for (int i = 0; i < n; ++i) phase[static_cast<std::size_t>(i)] = amplitude * std::cos(2 * pi * f * i / fs + 0.3);
            double expected = 20 * std::log10(amplitude / 2);
            // Off a bin the Hann window's five bins still hold the tone within 0.1 dB
            near(sideband_dbc(phase, fs, f), expected, bin == 64.0 ? 0.01 : 0.1,
                 "tone of " + std::to_string(amplitude) + " rad at bin " + std::to_string(bin));
        }
    }

    // A tone elsewhere does not show at the probed offset
    std::vector<double> other(n);
    for (int i = 0; i < n; ++i) other[static_cast<std::size_t>(i)] = 0.01 * std::cos(2 * pi * 300.0 * i / n);
    check(sideband_dbc(other, fs, 64.0 * fs / n) < -100, "no tone where none was put");

    // White phase noise of sigma integrates to sigma over 0 to fs/2, half of it over the upper half
    std::mt19937 generator(12345);
    std::normal_distribution<double> normal(0, 1e-3);
    std::vector<double> noise(n);
    for (auto& value : noise) value = normal(generator);
    near(integrated_phase_rad(noise, fs, 1, fs / 2), 1e-3, 2e-5, "white noise rms");
    near(integrated_phase_rad(noise, fs, fs / 4, fs / 2), 1e-3 / std::sqrt(2), 2e-5, "white noise rms, upper half");

    // A tone's rms is A / sqrt(2) when it lies inside the band, nothing when outside
    std::vector<double> tone(n);
    double f_tone = 1000.0 * fs / n;
    for (int i = 0; i < n; ++i) tone[static_cast<std::size_t>(i)] = 0.02 * std::sin(2 * pi * f_tone * i / fs);
    near(integrated_phase_rad(tone, fs, f_tone / 2, 2 * f_tone), 0.02 / std::sqrt(2), 1e-5, "tone rms inside");
    check(integrated_phase_rad(tone, fs, 3 * f_tone, fs / 2) < 1e-5, "tone rms outside");

    throws([&] { sideband_dbc(std::vector<double>(1000, 0.0), fs, 1e6); }, "record not a power of two");
    throws([&] { sideband_dbc(noise, fs, 10.0); }, "tone at DC");
    return summary();
}
