#pragma once

#include <cstddef>
#include <vector>

namespace flebo::model {

// ONE-SIDED SPECTRA

struct Spectrum {
    double bin;                 // Hz between points, the first point at 0 Hz
    std::vector<double> power;  // one-sided density, unit^2/Hz
};

// Welch estimate with a Hann window, half-overlapped segments of a power-of-two length, and the
// straight line of each segment removed so that a drifting phase does not leak into the low bins.
Spectrum welch(const std::vector<double>& samples, double rate, std::size_t segment);

// Integral of a spectrum between two frequencies, bins cut at the ends by their share.
double integrate(const Spectrum& spectrum, double from, double to);

// PHASE-NOISE PROFILE

// L(f) in dBc/Hz at given offsets, straight lines on log axes between them.
struct ProfilePoint {
    double offset;  // Hz
    double dbc;     // dBc/Hz
};

// Rms jitter, s, of a carrier f0 whose single-sideband phase noise follows the profile between two
// offsets. Each piece is a power law and is integrated exactly.
double profile_jitter(const std::vector<ProfilePoint>& profile, double carrier, double from, double to);

}  // namespace flebo::model
