// Welch band powers and the comparison with third-order shaped quantisation noise
#include "mash_spectrum.hpp"

#include <cmath>

namespace sawquell {

namespace {

constexpr double Pi = 3.14159265358979323846;

// Pole of the prewhitening filter. Three leaky integrators take the output's f^6 rise
// down to about 55 dB from 0.001 to 0.5 of the clock, inside what the window's
// sidelobes (92 dB) keep apart.
constexpr double PrewhiteningPole = 0.95;

double prewhitening_gain(double frequency)
{
    const double real = 1.0 - PrewhiteningPole * std::cos(2.0 * Pi * frequency);
    const double imaginary = PrewhiteningPole * std::sin(2.0 * Pi * frequency);
    return 1.0 / std::pow(real * real + imaginary * imaginary, 3.0);
}

}  // namespace

void fft(std::vector<std::complex<double>>& data)
{
    const std::size_t length = data.size();
    for (std::size_t index = 1, reversed = 0; index < length; ++index) {
        std::size_t bit = length >> 1;
        for (; reversed & bit; bit >>= 1) reversed ^= bit;
        reversed ^= bit;
        if (index < reversed) std::swap(data[index], data[reversed]);
    }
    for (std::size_t span = 2; span <= length; span <<= 1) {
        const double angle = -2.0 * Pi / static_cast<double>(span);
        const std::complex<double> step(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < length; start += span) {
            std::complex<double> twiddle(1.0, 0.0);
            for (std::size_t offset = 0; offset < span / 2; ++offset) {
                const std::complex<double> upper = data[start + offset];
                const std::complex<double> lower = data[start + offset + span / 2] * twiddle;
                data[start + offset] = upper + lower;
                data[start + offset + span / 2] = upper - lower;
                twiddle *= step;
            }
        }
    }
}

std::vector<double> welch_power(const std::vector<double>& signal, std::size_t segment)
{
    std::vector<double> window(segment);
    double window_power = 0.0;
    for (std::size_t index = 0; index < segment; ++index) {
        const double phase = 2.0 * Pi * static_cast<double>(index) / static_cast<double>(segment);
        window[index] = 0.35875 - 0.48829 * std::cos(phase) + 0.14128 * std::cos(2.0 * phase)
                      - 0.01168 * std::cos(3.0 * phase);
        window_power += window[index] * window[index];
    }

    std::vector<double> power(segment / 2 + 1, 0.0);
    std::vector<std::complex<double>> buffer(segment);
    std::size_t segments = 0;
    for (std::size_t start = 0; start + segment <= signal.size(); start += segment / 2) {
        for (std::size_t index = 0; index < segment; ++index)
            buffer[index] = std::complex<double>(signal[start + index] * window[index], 0.0);
        fft(buffer);
        for (std::size_t bin = 0; bin <= segment / 2; ++bin) power[bin] += std::norm(buffer[bin]);
        ++segments;
    }

    // Two-sided to one-sided, except at DC and at half the clock
    for (std::size_t bin = 0; bin <= segment / 2; ++bin) {
        const double sides = (bin == 0 || bin == segment / 2) ? 1.0 : 2.0;
        power[bin] *= sides / (static_cast<double>(segments) * window_power * static_cast<double>(segment));
    }
    return power;
}

double shaped_density(double frequency)
{
    const double shaping = 2.0 * std::sin(Pi * frequency);
    return 2.0 / 12.0 * std::pow(shaping, 6.0);
}

std::vector<std::pair<double, double>> log_bands(double lowest, double highest, int bands_per_decade)
{
    std::vector<std::pair<double, double>> bands;
    const int count = static_cast<int>(std::ceil(std::log10(highest / lowest) * bands_per_decade - 1e-9));
    for (int index = 0; index < count; ++index) {
        const double low = lowest * std::pow(10.0, static_cast<double>(index) / bands_per_decade);
        const double high = std::min(highest, lowest * std::pow(10.0, static_cast<double>(index + 1) / bands_per_decade));
        bands.emplace_back(low, high);
    }
    return bands;
}

Comparison compare_with_shaped_noise(const std::vector<double>& error_sequence, std::size_t segment,
                                     double tolerance_db, double lowest, double highest,
                                     int bands_per_decade)
{
    Comparison result;
    if (segment < 64 || (segment & (segment - 1)) != 0) {
        result.error = "segment length is not a power of two of at least 64";
        return result;
    }
    if (error_sequence.size() < 4 * segment) {
        result.error = "sequence shorter than four segments";
        return result;
    }
    for (double value : error_sequence) {
        if (!std::isfinite(value)) {
            result.error = "sequence holds a value that is not a number";
            return result;
        }
    }
    if (!(lowest > 0.0 && highest <= 0.5 && lowest < highest) || lowest * static_cast<double>(segment) < 8.0) {
        result.error = "bands do not fit the segment";
        return result;
    }

    // Prewhitening, with the filter's start-up left out
    std::vector<double> filtered(error_sequence.size());
    double stage1 = 0.0;
    double stage2 = 0.0;
    double stage3 = 0.0;
    for (std::size_t index = 0; index < error_sequence.size(); ++index) {
        stage1 = error_sequence[index] + PrewhiteningPole * stage1;
        stage2 = stage1 + PrewhiteningPole * stage2;
        stage3 = stage2 + PrewhiteningPole * stage3;
        filtered[index] = stage3;
    }
    const std::size_t settle = 2000;
    filtered.erase(filtered.begin(), filtered.begin() + static_cast<std::ptrdiff_t>(settle));
    if (filtered.size() < 2 * segment) {
        result.error = "sequence too short after the prewhitening filter settles";
        return result;
    }

    const std::vector<double> power = welch_power(filtered, segment);
    const double bin_width = 1.0 / static_cast<double>(segment);

    result.ok = true;
    for (const auto& edges : log_bands(lowest, highest, bands_per_decade)) {
        Band band{edges.first, edges.second, 0.0, 0.0, 0.0};
        for (std::size_t bin = 1; bin < segment / 2; ++bin) {
            const double frequency = static_cast<double>(bin) * bin_width;
            if (frequency < band.low || frequency >= band.high) continue;
            band.measured += power[bin] / prewhitening_gain(frequency);
            band.expected += shaped_density(frequency) * bin_width;
        }
        if (band.expected <= 0.0 || band.measured <= 0.0) {
            result.ok = false;
            result.error = "a band holds no power";
            return result;
        }
        band.error_db = 10.0 * std::log10(band.measured / band.expected);
        if (std::fabs(band.error_db) > std::fabs(result.worst_db)) result.worst_db = band.error_db;
        if (std::fabs(band.error_db) > tolerance_db) result.ok = false;
        result.bands.push_back(band);
    }
    return result;
}

}  // namespace sawquell
