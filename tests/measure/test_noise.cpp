#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "../check.hpp"
#include "command.hpp"
#include "noise.hpp"

using namespace flebo::measure;

namespace {

const double pi = 3.14159265358979323846;

std::string case_directory;
flebo::testing::Tally tally;

std::string path(const std::string& name)
{
    return case_directory + "/" + name;
}

void write(const std::string& name, const std::string& text)
{
    std::ofstream(path(name)) << text;
}

// CHECKS

using Check = flebo::testing::Check<MeasureError>;

void test(const std::string& name, const std::function<void(Check&)>& body)
{
    flebo::testing::run_test(tally, name, body);
}

struct Run {
    int status;
    std::map<std::string, double> figures;
    std::string errors;
};

Run run(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    Run result{run_command(args, out, err), {}, err.str()};
    std::istringstream lines(out.str());
    std::string name, equals;
    double value = 0.0;
    while (lines >> name >> equals >> value)
        result.figures[name] = value;
    return result;
}

// SYNTHETIC KICKED RUNS
// A sine of period T whose phase steps by +-h(x) q at each kick, where x is the kick's phase after the
// rising zero crossing. The steps are instant, so a run is exact up to its sampling.

const double period = 250e-12;
const double charge = 5e-15;

double known_isf(double x)
{
    return 1e12 + 3e12 * std::cos(2.0 * pi * x);
}

struct Synthetic {
    std::vector<double> time;
    std::vector<double> plus;
    std::vector<double> minus;
    std::vector<Kick> kicks;
};

Synthetic synthetic_runs(int count, double sign, int total = 0, double offset = 0.3)
{
    Synthetic runs;
    for (int k = 0; k < (total ? total : count); ++k) {
        double x = (k + offset) / count;
        x -= std::floor(x);
        runs.kicks.push_back({"out", 4e-9 + k * 6 * period + x * period});
    }
    const auto phase_at = [&](double t, double s) {
        double phase = 2.0 * pi * t / period;
        for (const Kick& kick : runs.kicks)
            if (kick.time < t)
                phase += s * known_isf(std::fmod(kick.time / period, 1.0)) * charge;
        return phase;
    };
    const double end = runs.kicks.back().time + 8 * period;
    for (double t = 0.0; t <= end; t += 0.5e-12) {
        runs.time.push_back(t);
        runs.plus.push_back(std::sin(phase_at(t, sign)));
        runs.minus.push_back(std::sin(phase_at(t, -sign)));
    }
    return runs;
}

// TEST CASES

void isf_cases()
{
    test("isf: known sensitivities from synthetic kicks", [](Check& check) {
        const Synthetic runs = synthetic_runs(24, 1.0);
        const KickRuns inputs{{runs.time, runs.plus}, {runs.time, runs.minus}, 0.0, charge, 4};
        const std::vector<IsfPoint> points = kick_sensitivities(inputs, runs.kicks, period);
        check.that(points.size() == 24, "24 points expected");
        for (std::size_t k = 0; k < points.size(); ++k) {
            const double x = (k + 0.3) / 24.0;
            check.near("phase of kick " + std::to_string(k), points[k].phase, x, 2e-3);
            check.relative("sensitivity of kick " + std::to_string(k), points[k].sensitivity, known_isf(x), 0.01);
        }
        // h = 1e12 + 3e12 cos: dc 1e12, rms sqrt(1 + 4.5) 1e12; 24 trapezoids of a cosine are within 0.6 %
        const IsfSummary summary = summarize(points);
        check.relative("dc", summary.dc, 1e12, 0.02);
        check.relative("rms", summary.rms, std::sqrt(5.5) * 1e12, 0.01);
    });

    test("isf: a kick just behind the crossing keeps its phase", [](Check& check) {
        // after 24 kicks each run is about 4.8 ps off the unkicked wave, and kick 24 lies 0.1 ps after its crossing
        const Synthetic runs = synthetic_runs(24, 1.0, 30, 0.01);
        const KickRuns inputs{{runs.time, runs.plus}, {runs.time, runs.minus}, 0.0, charge, 4};
        const std::vector<IsfPoint> points = kick_sensitivities(inputs, runs.kicks, period);
        for (std::size_t k = 0; k < points.size(); ++k) {
            double x = (k + 0.01) / 24.0;
            x -= std::floor(x);
            const double error = std::remainder(points[k].phase - x, 1.0);
            check.near("phase of kick " + std::to_string(k), error, 0.0, 2e-3);
            check.relative("sensitivity of kick " + std::to_string(k), points[k].sensitivity, known_isf(x), 0.01);
        }
    });

    test("isf: swapped runs give the opposite sign", [](Check& check) {
        const Synthetic runs = synthetic_runs(8, -1.0);
        const KickRuns inputs{{runs.time, runs.plus}, {runs.time, runs.minus}, 0.0, charge, 4};
        const std::vector<IsfPoint> points = kick_sensitivities(inputs, runs.kicks, period);
        for (std::size_t k = 0; k < points.size(); ++k)
            check.relative("sensitivity of kick " + std::to_string(k), points[k].sensitivity,
                           -known_isf((k + 0.3) / 8.0), 0.01);
    });

    test("isf: interpolation wraps around the cycle", [](Check& check) {
        const std::vector<IsfPoint> points{{0.1, 1.0, 0}, {0.4, 4.0, 0}, {0.6, -2.0, 0}, {0.9, 3.0, 0}};
        check.near("between points", sensitivity_at(points, 0.5), 1.0, 1e-12);
        check.near("across the end", sensitivity_at(points, 0.0), 2.0, 1e-12);
        check.near("one cycle on", sensitivity_at(points, 1.25), 2.5, 1e-12);
    });

    test("isf fails: too few settled crossings", [](Check& check) {
        Synthetic runs = synthetic_runs(8, 1.0);
        runs.kicks[3].time = runs.kicks[2].time + 0.8 * period;
        const KickRuns inputs{{runs.time, runs.plus}, {runs.time, runs.minus}, 0.0, charge, 4};
        check.throws("kicks 0.8 cycles apart", "settled crossings", [&] { kick_sensitivities(inputs, runs.kicks, period); });
    });

    test("isf fails: a kick that the runs cannot follow", [](Check& check) {
        Synthetic runs = synthetic_runs(8, 1.0);
        for (std::size_t i = 0; i < runs.time.size(); ++i)
            if (runs.time[i] > runs.kicks[4].time)
                runs.minus[i] = std::sin(2.0 * pi * (runs.time[i] / period + 0.4));
        const KickRuns inputs{{runs.time, runs.plus}, {runs.time, runs.minus}, 0.0, charge, 4};
        check.throws("runs 0.4 cycles apart", "no longer match", [&] { kick_sensitivities(inputs, runs.kicks, period); });
    });

    test("isf fails: the oscillation stops", [](Check& check) {
        Synthetic runs = synthetic_runs(8, 1.0);
        for (std::size_t i = 0; i < runs.time.size(); ++i)
            if (runs.time[i] > runs.kicks[5].time - 3 * period)
                runs.plus[i] = runs.minus[i] = 0.2;
        const KickRuns inputs{{runs.time, runs.plus}, {runs.time, runs.minus}, 0.0, charge, 4};
        check.throws("a stopped run", "crossings", [&] { kick_sensitivities(inputs, runs.kicks, period); });
    });
}

void fit_cases()
{
    Spectrum both{"both", {}, {}};
    Spectrum white{"white", {}, {}};
    for (double f = 1e3; f <= 1.01e10; f *= std::sqrt(10.0)) {
        both.frequency.push_back(f);
        both.density.push_back(1e-22 + 1e-17 / f);
        white.frequency.push_back(f);
        white.density.push_back(3e-23);
    }

    test("fit: white plus 1/f", [&](Check& check) {
        const NoiseFit fit = fit_noise(both, 1e3, 1e10);
        check.relative("white", fit.white, 1e-22, 1e-6);
        check.relative("flicker", fit.flicker, 1e-17, 1e-6);
        check.that(fit.worst_error < 1e-6, "worst error " + std::to_string(fit.worst_error));
    });

    test("fit: white alone gives no flicker", [&](Check& check) {
        const NoiseFit fit = fit_noise(white, 1e3, 1e10);
        check.relative("white", fit.white, 3e-23, 1e-9);
        check.near("flicker", fit.flicker, 0.0, 1e-30);
    });

    test("fit: a 1/f^2 spectrum misfits", [&](Check& check) {
        Spectrum steep = white;
        for (std::size_t i = 0; i < steep.density.size(); ++i)
            steep.density[i] = 1e-22 + 1e-10 / (steep.frequency[i] * steep.frequency[i]);
        check.that(fit_noise(steep, 1e3, 1e10).worst_error > 0.5, "a 1/f^2 spectrum fitted within 50 %");
    });

    test("fit: misfit is judged against the source's peak density", [&](Check& check) {
        Spectrum off = both;
        for (std::size_t i = 0; i < off.density.size(); ++i)
            off.density[i] = 1e-28 * (1.0 + off.frequency[i] * off.frequency[i] / 1e18);
        const std::vector<Spectrum> spectra{both, off};
        const std::vector<NoiseFit> fits{fit_noise(both, 1e3, 1e10), fit_noise(off, 1e3, 1e10)};
        check.that(fits[1].worst_error > 0.5, "the rising spectrum fitted within 50 % of itself");
        check.that(source_misfit(spectra, fits, 1e3, 1e10) < 1e-3, "a negligible spectrum counted");
        Spectrum bent = both;
        bent.density[5] *= 1.5;
        check.relative("misfit at the peak", source_misfit({bent}, {fits[0]}, 1e3, 1e10), 1.0 / 3.0, 0.02);
    });

    test("fit fails: too few points in the band", [&](Check& check) {
        check.throws("band 1 to 2 kHz", "fewer than 3 points", [&] { fit_noise(both, 1e3, 2e3); });
    });

    test("difference: bias share and a negative remainder", [&](Check& check) {
        Spectrum part = both;
        for (double& value : part.density)
            value *= 0.75;
        const Spectrum rest = difference(both, part, 1e-3);
        check.relative("remainder at 1 kHz", rest.density[0], 0.25 * both.density[0], 1e-9);
        check.throws("part above total", "exceeds", [&] { difference(part, both, 1e-3); });
    });
}

void phase_noise_cases()
{
    const std::map<std::string, std::vector<IsfPoint>> isf{
        {"flat", {{0.0, 1e12, 0}, {0.25, 1e12, 0}, {0.5, 1e12, 0}, {0.75, 1e12, 0}}},
        {"cosine", {{0.0, 2e12, 0}, {0.25, 0.0, 0}, {0.5, -2e12, 0}, {0.75, 0.0, 0}}},
    };
    const NoiseFit white{1e-22, 0.0, 0.0};

    test("phase noise: stationary white source on a flat ISF", [&](Check& check) {
        const NoiseSource source{"a", "g", "flat", "0", {}, {white}, 1.0};
        const PhaseNoiseTerms terms = phase_noise_terms(source, isf);
        // S_phi = h^2 S_i / (2 pi f)^2 = 2.533e-12 /Hz at 1 MHz, L = S_phi / 2
        check.relative("white", terms.white, 1e24 * 1e-22 / (4 * pi * pi), 1e-9);
        check.near("L(1 MHz)", ssb_dbc(terms, 1e6), -118.9735, 1e-3);
        check.near("flicker", terms.flicker, 0.0, 1e-30);
    });

    test("phase noise: five stages add, direction between nodes counts", [&](Check& check) {
        const NoiseSource one{"a", "g", "flat", "0", {}, {white}, 1.0};
        const NoiseSource five{"a", "g", "0", "flat", {}, {white}, 5.0};
        check.relative("five copies", phase_noise_terms(five, isf).white, 5.0 * phase_noise_terms(one, isf).white, 1e-9);
        const NoiseSource between{"a", "g", "flat", "flat", {}, {white, }, 1.0};
        check.near("same node on both sides", phase_noise_terms(between, isf).white, 0.0, 1e-30);
    });

    test("phase noise: a cosine ISF passes white noise but not 1/f noise", [&](Check& check) {
        const NoiseSource hot{"a", "g", "cosine", "0", {}, {NoiseFit{1e-22, 1e-17, 0.0}}, 1.0};
        const PhaseNoiseTerms terms = phase_noise_terms(hot, isf);
        // the triangle through 2e12, 0, -2e12, 0 has a mean square of 4e24 / 3
        check.relative("white", terms.white, 4e24 / 3.0 * 1e-22 / (4 * pi * pi), 1e-4);
        check.near("flicker", terms.flicker, 0.0, 1e-6 * 1e24 * 1e-17);
    });

    test("phase noise: cyclostationary noise where the ISF is zero adds nothing", [&](Check& check) {
        const NoiseFit off{0.0, 0.0, 0.0};
        const NoiseFit on{1e-22, 1e-17, 0.0};
        // noise only around phases 0.25 and 0.75, where the cosine ISF crosses zero
        const std::vector<double> phase{0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875};
        const NoiseSource quiet{"a", "g", "cosine", "0", phase, {off, off, on, off, off, off, on, off}, 1.0};
        const NoiseSource loud{"a", "g", "cosine", "0", phase, {on, off, off, off, on, off, off, off}, 1.0};
        const double quiet_white = phase_noise_terms(quiet, isf).white;
        const double loud_white = phase_noise_terms(loud, isf).white;
        check.that(quiet_white < 0.1 * loud_white, "noise at the zero crossings is not far below noise at the peaks");
        // at the peaks the 1/f parts have opposite signs of h and cancel
        check.near("flicker at both peaks", phase_noise_terms(loud, isf).flicker, 0.0, 1e-30 + 1e-9 * loud_white);
        const NoiseSource one_peak{"a", "g", "cosine", "0", phase, {on, off, off, off, off, off, off, off}, 1.0};
        check.that(phase_noise_terms(one_peak, isf).flicker > 0.0, "a single peak gives no 1/f noise");
    });

    test("phase noise fails: node without an ISF", [&](Check& check) {
        const NoiseSource source{"a", "g", "nowhere", "0", {}, {white}, 1.0};
        check.throws("unknown node", "has no ISF", [&] { phase_noise_terms(source, isf); });
    });

    test("stationary source: its own spectrum at each offset", [&](Check& check) {
        // a white source rolled off by a pole at 10 MHz, on the flat ISF
        Spectrum rolled{"rolled", {}, {}};
        for (double f = 1e3; f <= 1.01e10; f *= std::sqrt(10.0)) {
            rolled.frequency.push_back(f);
            rolled.density.push_back(1e-22 / (1.0 + f * f / 1e14));
        }
        const NoiseSource source{"a", "g", "flat", "0", {}, {fit_noise(rolled, 1e3, 1e6)}, 1.0};
        const StationaryTerm term = stationary_term(source, rolled, isf);
        check.relative("gain", term.gain, 1e24 / (4 * pi * pi), 1e-9);
        check.near("harmonic part of a flat ISF", term.harmonic, 0.0, 1e-9);
        const double at_100mhz = phase_density({0.0, 0.0}, {term}, 1e8);
        check.relative("S_phi at 100 MHz", at_100mhz, 1e24 * 1e-22 / 101.0 / (4 * pi * pi * 1e16), 1e-6);
        check.throws("offset beyond the spectrum", "does not reach", [&] { phase_density({0.0, 0.0}, {term}, 2e10); });
    });

    test("jitter through a first-order high-pass", [](Check& check) {
        // S_phi = a/f^2 gives (a/fc)(atan(f2/fc) - atan(f1/fc)) in rad^2
        const double a = 100.0;
        const double fc = 4e6;
        const double expected = std::sqrt(a / fc * (std::atan(1.25e8 / fc) - std::atan(1e4 / fc))) / (2 * pi * 4e9);
        check.relative("jitter", high_passed_jitter({a, 0.0}, {}, 4e9, fc, 1e4, 1.25e8), expected, 1e-4);
        check.throws("inverted band", "ordered", [] { high_passed_jitter({1.0, 0.0}, {}, 4e9, 4e6, 1e8, 1e4); });
    });

    test("figure of merit and period jitter", [](Check& check) {
        check.near("FOM", figure_of_merit(-90.0, 8.5e-3, 4e9, 1e6), -90.0 + 9.2942 - 72.0412, 1e-3);
        // S_phi = 2 f0^3 sigma^2 / f^2 for white FM
        const PhaseNoiseTerms terms{2.0 * 64e27 * 1e-28, 0.0};
        check.relative("period jitter", period_jitter(terms, 4e9), 10e-15, 1e-9);
        check.near("L(1 MHz) of that", ssb_dbc(terms, 1e6), 10 * std::log10(0.5 * 12.8e-12), 1e-9);
    });
}

void file_cases()
{
    write("good.spectra", " frequency         s_a\n 1e3 2e-20\n 1e4 3e-21\n 1e5 1e-21\n 1e6 8e-22\n 1e7 8e-22\n"
                          " 1e8 8e-22\n 1e9 8e-22\n"
                          " frequency         s_b\n 1e3 1e-22\n 1e4 1e-22\n 1e5 1e-22\n 1e6 1e-22\n 1e7 1e-22\n"
                          " 1e8 1e-22\n 1e9 1e-22\n");
    test("spectra: two blocks", [](Check& check) {
        const std::vector<Spectrum> spectra = read_spectra(path("good.spectra"));
        check.that(spectra.size() == 2 && spectra[1].name == "s_b", "two spectra, the second s_b");
        check.near("s_a at 10 kHz", spectra[0].density[1], 3e-21, 1e-30);
    });

    const std::vector<std::pair<std::string, std::string>> bad{
        {"frequency s_a\n1e3 1e-20\n1e4 1O-21\n1e5 1e-22\n", "is not a finite number"},
        {"1e3 1e-20\n1e4 1e-21\n", "numbers before the first header"},
        {"frequency s_a\n1e3 1e-20\n1e4 -1e-21\n1e5 1e-22\n", "must not be negative"},
        {"frequency s_a\n1e3 1e-20\n1e3 1e-21\n1e5 1e-22\n", "does not increase"},
        {"frequency s_a\n1e3 1e-20\n1e4 1e-21\n1e5 1e-22\nfrequency s_a\n1e3 1e-20\n1e4 1e-21\n1e5 1e-22\n",
         "appears twice"},
        {"frequency s_a\n1e3 1e-20\n1e4 1e-21\n", "fewer than 3 points"},
        {"frequency s_a\n1e3 1e-20\n\n1e4 1e-21\n1e5 1e-22\n", "blank line"},
        {"time v(a)\n1e3 1e-20\n1e4 1e-21\n1e5 1e-22\n", "expected a header"},
        {"", "no spectrum"},
    };
    for (std::size_t i = 0; i < bad.size(); ++i)
        test("spectra fail: case " + std::to_string(i + 1) + ", " + bad[i].second, [&, i](Check& check) {
            write("bad.spectra", bad[i].first);
            check.throws("bad spectra", bad[i].second, [] { read_spectra(path("bad.spectra")); });
        });
    test("spectra fail: missing file", [](Check& check) {
        check.throws("missing file", "cannot open", [] { read_spectra(path("no_such.spectra")); });
    });

    test("kicks, ISF and sources fail when garbled", [](Check& check) {
        write("bad_kicks.txt", "out 1e-9\nout 2e-9 extra\n");
        check.throws("kicks", "expected NODE TIME", [] { read_kicks(path("bad_kicks.txt")); });
        write("bad_isf.txt", "out 0.1 1e12\nout 0.2 1e12\nout 0.3 1x12\n");
        check.throws("isf", "expected NODE PHASE SENSITIVITY", [] { read_isf(path("bad_isf.txt")); });
        write("short_isf.txt", "out 0.1 1e12\nout 0.2 1e12\n");
        check.throws("isf", "at least 4 needed", [] { read_isf(path("short_isf.txt")); });
        write("bad_sources.txt", "source a ring out 0 5 1e3 1e10\npoint 0 s_a\nspectrum s_b\n");
        check.throws("sources", "no mix", [] { read_sources(path("bad_sources.txt")); });
        write("empty_sources.txt", "source a ring out 0 5 1e3 1e10\n");
        check.throws("sources", "has no spectrum", [] { read_sources(path("empty_sources.txt")); });
    });

    test("isf command: known sensitivities from wrdata files, and missing inputs", [](Check& check) {
        const Synthetic runs = synthetic_runs(24, 1.0);
        for (const auto& [name, values] : {std::pair{"isf_plus.dat", &runs.plus}, std::pair{"isf_minus.dat", &runs.minus}}) {
            std::ofstream file(path(name));
            file.precision(12);
            file << " time v(out)\n";
            for (std::size_t i = 0; i < runs.time.size(); ++i)
                file << " " << runs.time[i] << " " << (*values)[i] << "\n";
        }
        {
            std::ofstream file(path("isf_kicks.txt"));
            file.precision(12);
            for (const Kick& kick : runs.kicks)
                file << kick.node << " " << kick.time << "\n";
        }
        const std::vector<std::string> args{"isf", "--plus", path("isf_plus.dat"), "--minus", path("isf_minus.dat"),
                                            "--signal", "v(out)", "--threshold", "0", "--kicks",
                                            path("isf_kicks.txt"), "--charge", "5e-15", "--nodes", "out=v(out)",
                                            "--isf-out", path("isf_out.txt"), "--bias-out", path("isf_bias.txt")};
        const Run result = run(args);
        const auto value = [&](const std::string& name) {
            return result.figures.count(name) ? result.figures.at(name) : NAN;
        };
        check.that(result.status == 0, "exit " + std::to_string(result.status) + " " + result.errors);
        check.relative("freq_ghz", value("freq_ghz"), 4.0, 1e-4);
        check.relative("h_out_dc_rad_pc", value("h_out_dc_rad_pc"), 1.0, 0.02);
        check.relative("h_out_rms_rad_pc", value("h_out_rms_rad_pc"), std::sqrt(5.5), 0.01);
        check.that(read_isf(path("isf_out.txt")).at("out").size() == 24, "24 ISF points written");
        std::vector<std::string> missing = args;
        missing[2] = path("no_such.dat");
        const Run gone = run(missing);
        check.that(gone.status == 1 && gone.figures.empty(), "missing run: exit " + std::to_string(gone.status));
        write("isf_bad_kicks.txt", "out 2e-9\nout 3.5e-9 x\n");
        std::vector<std::string> garbled = args;
        garbled[10] = path("isf_bad_kicks.txt");
        const Run bad = run(garbled);
        check.that(bad.status == 1 && bad.figures.empty(), "garbled kicks: exit " + std::to_string(bad.status));
    });

    test("phasenoise command: missing and garbled inputs exit 1", [](Check& check) {
        write("pn_isf.txt", "out 0 1e12\nout 0.25 1e12\nout 0.5 1e12\nout 0.75 1e12\n");
        write("pn_sources.txt", "source a ring out 0 5 1e3 1e5\nspectrum s_a\n");
        const std::vector<std::string> good{"phasenoise", "--isf", path("pn_isf.txt"), "--spectra",
                                            path("good.spectra"), "--sources", path("pn_sources.txt"),
                                            "--carrier", "4e9", "--power", "8.5e-3"};
        const Run ok = run(good);
        check.that(ok.status == 0, "good inputs: exit " + std::to_string(ok.status) + " " + ok.errors);
        check.that(ok.figures.count("fom_db") == 1, "no fom_db");
        std::vector<std::string> missing = good;
        missing[4] = path("no_such.spectra");
        const Run gone = run(missing);
        check.that(gone.status == 1 && gone.figures.empty(), "missing spectra: exit " + std::to_string(gone.status));
        std::vector<std::string> garbled = good;
        garbled[4] = path("bad.spectra");
        write("bad.spectra", "frequency s_a\n1e3 1e-20\n1e4 1O-21\n1e5 1e-22\n");
        const Run bad = run(garbled);
        check.that(bad.status == 1 && bad.figures.empty(), "garbled spectra: exit " + std::to_string(bad.status));
    });
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: noise-test CASE_DIRECTORY\n";
        return 2;
    }
    case_directory = argv[1];

    isf_cases();
    fit_cases();
    phase_noise_cases();
    file_cases();

    std::cout << "noise tests: " << tally.passed << " passed, " << tally.failed << " failed\n";
    return tally.failed == 0 ? 0 : 1;
}
