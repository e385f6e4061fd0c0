// Spectra of sampled phase: tones and integrated jitter
#pragma once

#include <complex>
#include <vector>

namespace sawquell {

// In-place radix-2 transform; the length must be a power of two
void fft(std::vector<std::complex<double>>& data);

// Sideband of a phase tone near tone_hz against the carrier, dBc. The phase is
// sampled at sample_hz in radians; a Hann window is applied, and the power of
// the five bins around the tone is summed.
double sideband_dbc(const std::vector<double>& phase_rad, double sample_hz, double tone_hz);

// Rms phase in radians between f_low and f_high, from the one-sided density of
// the Hann-windowed record
double integrated_phase_rad(const std::vector<double>& phase_rad, double sample_hz, double f_low, double f_high);

}  // namespace sawquell
