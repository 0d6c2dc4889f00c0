#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "measure.hpp"
#include "waveform.hpp"

namespace flebo::measure {

// TRACE VALUES

double value_at(const Trace& trace, double time);
double mean_value(const Trace& trace, Window window);

// OSCILLATION REFERENCE

struct Cycle {
    double start;   // s, a rising crossing of the phase signal
    double period;  // s
};

// IMPULSE SENSITIVITY

struct Kick {
    std::string node;
    double time;  // s, centre of the charge pulse
};

struct IsfPoint {
    double phase;        // cycles after the rising crossing of the phase signal, 0 to 1
    double sensitivity;  // rad/C, phase advance per charge put into the node
    double shift;        // s, t_minus - t_plus of matching crossings just before the kick
};

struct KickRuns {
    Trace plus;   // phase signal of the run with +charge kicks
    Trace minus;  // and of the run with -charge kicks
    double threshold;
    double charge;      // C, magnitude of each kick
    std::size_t count;  // crossings of either edge averaged at the end of each interval
};

// Phase step of every kick from the two runs. Both runs are identical up to the first kick,
// so the timing difference of matching crossings, taken just before each following kick,
// grows by twice the kick's phase step. The phase of a kick is read from the last rising
// crossing before it, averaged over both runs, so that the drift of earlier kicks does not
// smear it.
std::vector<IsfPoint> kick_sensitivities(const KickRuns& runs, const std::vector<Kick>& kicks, double period);

// Voltage step of a node at a kick: the difference between the runs once the charge is in
// (settle after the kick centre), less the same difference just before the kick. The minus
// run is read shifted by the runs' timing difference so that their drift cancels. Twice the
// charge over the step is the node's capacitance at that phase.
double kick_step(const Trace& plus, const Trace& minus, double time, double shift, double settle);

struct IsfSummary {
    double rms;  // rad/C
    double dc;   // rad/C
};

// Lines "NODE TIME", one a kick, in the order of the run.
std::vector<Kick> read_kicks(const std::string& path);

// Lines "NODE PHASE SENSITIVITY" as the isf command writes them.
std::map<std::string, std::vector<IsfPoint>> read_isf(const std::string& path);

// Periodic trapezoid over the phase, which need not be evenly spaced.
IsfSummary summarize(std::vector<IsfPoint> points);

// Periodic linear interpolation. points must be sorted by phase.
double sensitivity_at(const std::vector<IsfPoint>& points, double phase);

// NOISE SPECTRA

struct Spectrum {
    std::string name;
    std::vector<double> frequency;  // Hz
    std::vector<double> density;    // A^2/Hz (or V^2/Hz), single-sided
};

// Reads a file that ngspice wrote after each noise run with wr_vecnames and appendwrite set:
// blocks of a header line "frequency NAME" followed by rows of frequency and density.
std::vector<Spectrum> read_spectra(const std::string& path);

struct NoiseFit {
    double white;        // A^2/Hz
    double flicker;      // A^2, density at 1 Hz of the 1/f part
    double worst_error;  // largest relative misfit over the fitted points
};

// Least squares of S(f) = white + flicker/f in relative error over from..to Hz.
NoiseFit fit_noise(const Spectrum& spectrum, double from, double to);

// Largest misfit over from..to Hz of one fit a spectrum, taken against the highest density that
// any of the spectra shows at that frequency. A device that is off for part of the cycle then
// cannot fail its fit on a density that adds nothing.
double source_misfit(const std::vector<Spectrum>& spectra, const std::vector<NoiseFit>& fits, double from, double to);

// PHASE NOISE

// A source injects current from node_a to node_b (exactly as a channel noise source in a
// device between them). Cyclostationary sources hold one fit a bias point of the cycle;
// stationary ones hold a single fit. Ground is the node "0".
struct NoiseSource {
    std::string name;
    std::string group;
    std::string node_a;
    std::string node_b;
    std::vector<double> phase;  // empty for a stationary source
    std::vector<NoiseFit> fit;
    double count;  // identical uncorrelated copies (the ring's stages)
};

// A source as the bench lists it: a line "source NAME GROUP NODE_A NODE_B COUNT FROM TO" (the fit
// band in Hz), then either one line "point PHASE SPECTRUM" a bias point, or one line
// "spectrum SPECTRUM", or one line "difference SPECTRUM SPECTRUM" for the share of a stationary
// source that the first spectrum holds beyond the second.
struct SourceSpec {
    std::string name;
    std::string group;
    std::string node_a;
    std::string node_b;
    double count;
    double fit_from;
    double fit_to;
    std::vector<double> phase;
    std::vector<std::string> spectrum;
    std::string less;  // subtracted spectrum, or empty
};

std::vector<SourceSpec> read_sources(const std::string& path);

// Density of one spectrum less another on the same frequencies. A difference below zero by
// more than tolerance of the first fails, and a smaller one counts as zero.
Spectrum difference(const Spectrum& total, const Spectrum& part, double tolerance);

struct PhaseNoiseTerms {
    double white;    // rad^2 Hz: S_phi(f) = white / f^2, single-sided
    double flicker;  // rad^2 Hz^2: S_phi(f) = flicker / f^3
};

// Hajimiri and Lee: white noise at every harmonic folds through the whole ISF (its mean
// square), and 1/f noise only through its mean. For a cyclostationary source the ISF is
// weighted by the noise amplitude at each bias point before either is taken.
PhaseNoiseTerms phase_noise_terms(const NoiseSource& source, const std::map<std::string, std::vector<IsfPoint>>& isf);

// A stationary source seen through its own spectrum rather than its fit, so that a roll-off
// within the offsets (the bias filter) is kept. Its low-frequency noise passes the ISF's mean,
// and its white noise near the harmonics the rest of the ISF's mean square.
struct StationaryTerm {
    Spectrum spectrum;  // A^2/Hz
    double gain;        // count h_dc^2 / (4 pi^2), in (rad/C)^2
    double harmonic;    // rad^2 Hz, the white fit through count (h_rms^2 - h_dc^2) / (4 pi^2)
};

StationaryTerm stationary_term(const NoiseSource& source, const Spectrum& spectrum,
                               const std::map<std::string, std::vector<IsfPoint>>& isf);

// S_phi at an offset from fitted terms and stationary sources, rad^2/Hz single-sided. A spectrum
// is interpolated in log-log and fails outside its frequencies.
double phase_density(const PhaseNoiseTerms& fitted, const std::vector<StationaryTerm>& stationary, double offset);

// Single-sideband phase noise in dBc/Hz.
double ssb_dbc(const PhaseNoiseTerms& terms, double offset);
double ssb_dbc(double density);

// RMS jitter of the phase noise through a first-order high-pass at corner, from low to high.
double high_passed_jitter(const PhaseNoiseTerms& fitted, const std::vector<StationaryTerm>& stationary,
                          double carrier, double corner, double low, double high);

// L(offset) + 10 log10(P / 1 mW) - 20 log10(f0 / offset), in dB.
double figure_of_merit(double ssb, double power, double carrier, double offset);

// RMS period jitter of the white part: S_phi = white/f^2 is a random walk of phase.
double period_jitter(const PhaseNoiseTerms& terms, double carrier);

}  // namespace flebo::measure
