#pragma once

#include <complex>
#include <vector>

namespace flebo::model {

// CLOSED-LOOP RESPONSE

// Ratio of the feedback's phase to the reference's phase at one modulation frequency, by correlation
// over the whole record. Phases are in seconds against the ideal edge times.
std::complex<double> tone_response(const std::vector<double>& time, const std::vector<double>& reference,
                                   const std::vector<double>& feedback, double frequency);

struct Tone {
    double frequency;  // Hz
    std::complex<double> response;
};

// OPEN LOOP

// G(s) = gain (1 + s/zero) / s^2 exp(-s delay): a type-II loop with its latency.
struct LoopFit {
    double gain;      // rad^2/s^2
    double zero;      // rad/s
    double delay;     // s
    double residual;  // rms of the closed-loop misfit
};

std::complex<double> open_loop(const LoopFit& fit, double frequency);
std::complex<double> closed_loop(const LoopFit& fit, double frequency);

// Fits G/(1 + G) to the measured closed-loop points, starting from a guess.
LoopFit fit_loop(const std::vector<Tone>& tones, const LoopFit& guess);

// Unity-gain frequency of the fitted open loop, Hz, and the phase margin there, degrees.
double crossover(const LoopFit& fit);
double phase_margin(const LoopFit& fit);

// A guess with the crossover at f_u, the zero at f_z and the given latency.
LoopFit loop_guess(double crossover_hz, double zero_hz, double delay);

}  // namespace flebo::model
