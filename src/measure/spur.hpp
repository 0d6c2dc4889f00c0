#pragma once

#include <vector>

#include "measure.hpp"

namespace flebo::measure {

// SPUR LEVEL

struct Spur {
    double carrier;    // Hz, from a straight-line fit of the edge times
    double amplitude;  // rad, peak phase deviation at the offset
    double dbc;        // sideband against the carrier
    std::size_t periods;  // whole periods of the offset in the window
};

// Sideband of a clock at offset Hz from its carrier, from its rising edges. A straight line through
// the edge times gives the carrier and the excess phase of each edge, whose Hann-windowed Fourier
// component over whole periods of the offset is the phase deviation b. A sinusoidal phase modulation
// puts J1(b)/J0(b) of the carrier into each first sideband. At least four periods are needed.
Spur spur_level(const std::vector<double>& edges, double offset);

}  // namespace flebo::measure
