// Phase spectra
#include "spectrum.hpp"

#include <cmath>

#include "params.hpp"

namespace sawquell {

namespace {

constexpr double pi = 3.14159265358979323846;

struct Windowed {
    std::vector<std::complex<double>> bins;
    double window_power = 0;  // sum of w^2
};

Windowed transform(const std::vector<double>& phase) {
    std::size_t n = phase.size();
    if (n < 16 || (n & (n - 1)) != 0) throw ModelError("a phase record must hold a power of two samples, 16 or more");
    Windowed result;
    result.bins.resize(n);
    double mean = 0;
    for (double p : phase) mean += p / static_cast<double>(n);
    for (std::size_t i = 0; i < n; ++i) {
        double w = 0.5 * (1 - std::cos(2 * pi * static_cast<double>(i) / static_cast<double>(n)));
        result.bins[i] = (phase[i] - mean) * w;
        result.window_power += w * w;
    }
    fft(result.bins);
    return result;
}

}  // namespace

void fft(std::vector<std::complex<double>>& data) {
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        double angle = -2 * pi / static_cast<double>(length);
        std::complex<double> step(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < n; start += length) {
            std::complex<double> w(1, 0);
            for (std::size_t k = 0; k < length / 2; ++k) {
                std::complex<double> even = data[start + k], odd = data[start + k + length / 2] * w;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                w *= step;
            }
        }
    }
}

double sideband_dbc(const std::vector<double>& phase_rad, double sample_hz, double tone_hz) {
    Windowed spectrum = transform(phase_rad);
    const double n = static_cast<double>(phase_rad.size());
    long centre = std::lround(tone_hz / sample_hz * n);
    if (centre < 3 || centre > static_cast<long>(n / 2) - 3) throw ModelError("the tone lies too near DC or Nyquist");

    // A tone A cos(wt) of phase puts (A/2)^2 of the carrier into each sideband
    double power = 0;
    for (long k = centre - 2; k <= centre + 2; ++k) power += std::norm(spectrum.bins[static_cast<std::size_t>(k)]);
    double sideband = power / (n * spectrum.window_power);
    return 10 * std::log10(sideband);
}

double integrated_phase_rad(const std::vector<double>& phase_rad, double sample_hz, double f_low, double f_high) {
    Windowed spectrum = transform(phase_rad);
    const double n = static_cast<double>(phase_rad.size());
    const double bin = sample_hz / n;
    double sum = 0;
    for (std::size_t k = 1; k < phase_rad.size() / 2; ++k) {
        double f = static_cast<double>(k) * bin;
        if (f < f_low || f > f_high) continue;
        // One-sided density in rad^2/Hz, times the bin width
        sum += 2 * std::norm(spectrum.bins[k]) / (sample_hz * spectrum.window_power) * bin;
    }
    return std::sqrt(sum);
}

}  // namespace sawquell
