// Band powers of a modulator output against (1 - z^-1)^3 shaped uniform quantisation noise
#pragma once

#include <complex>
#include <string>
#include <vector>

namespace sawquell {

// In-place radix-2 FFT; the length must be a power of two
void fft(std::vector<std::complex<double>>& data);

// One-sided Welch estimate with a four-term Blackman-Harris window, half-overlapping
// segments; power[k] is the power in bin k (frequency k / segment, in units of the
// clock), so the powers of a band add up to the band's power
std::vector<double> welch_power(const std::vector<double>& signal, std::size_t segment);

struct Band {
    double low;          // band edges, in units of the clock frequency
    double high;
    double measured;     // power in the band
    double expected;
    double error_db;     // measured over expected
};

struct Comparison {
    bool ok = false;          // analysis ran and every band is within tolerance
    std::string error;        // why the analysis could not run, empty when it ran
    double worst_db = 0.0;    // largest deviation in magnitude, signed
    std::vector<Band> bands;
};

// Expected one-sided power density of (1 - z^-1)^3 shaped noise with variance 1/12
double shaped_density(double frequency);

// Log-spaced bands from lowest to highest, bands_per_decade a decade
std::vector<std::pair<double, double>> log_bands(double lowest, double highest, int bands_per_decade);

// Spectrum of modulus - ratio, measured through a prewhitening filter
// 1 / (1 - a z^-1)^3 whose response is divided out again, compared band by band with
// shaped_density. A sequence shorter than four segments is an error.
Comparison compare_with_shaped_noise(const std::vector<double>& error_sequence, std::size_t segment,
                                     double tolerance_db, double lowest = 0.001, double highest = 0.5,
                                     int bands_per_decade = 6);

}  // namespace sawquell
