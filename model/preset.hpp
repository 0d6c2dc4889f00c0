#pragma once

#include <string>
#include <vector>

#include "parameters.hpp"

namespace flebo::model {

// The loop bench's settling run, noiseless: the oscillator and dividers of its stand-in, a detector
// with a fitted flip point and latency, and the run's own build of the logic, which starts tracking
// from its reset codes. Verilator fixes the reset codes and gains at build time, so the run loads
// the library that the bench built for ngspice's d_cosim with RESET_RUN set.
struct PresetSettings {
    std::string library;        // d_cosim library of flebo_cosim, outputs not inverted
    double reference_frequency;  // Hz
    int ratio;
    double step;                // s, feedback late at the first reference edge
    int cycles;                 // reference edges judged
    double preroll;             // s, the first reference edge comes with the first feedback edge after this

    // f = f0 + band_hz (band - center_band) + lsb_hz (fine + 8 dith + cell_lsb cells - center_fine)
    double f0;
    double band_hz;
    double lsb_hz;
    double center_band;
    double center_fine;
    double cell_lsb;

    double flip;           // s, up when t_fb - t_ref exceeds it
    double latency;        // s, falling reference edge to up
    double code_delay;     // s, logic clock edge to the oscillator
    double divider_delay;  // s, oscillator edge to fb and to the tap clock
};

PresetSettings preset_settings(const Parameters& parameters, const std::string& library);

struct PresetRun {
    int band;   // codes after reset
    int fine;
    int kp;     // cells of the proportional bank when it is on
    std::vector<double> reference;  // rising edges from the first
    std::vector<double> feedback;
};

PresetRun preset_run(const PresetSettings& settings);

}  // namespace flebo::model
