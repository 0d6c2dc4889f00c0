#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>
#include <set>
#include <string>
#include <sys/wait.h>
#include <vector>

#include "../check.hpp"
#include "dco.hpp"
#include "logic.hpp"
#include "logic_bench.hpp"
#include "parameters.hpp"
#include "response.hpp"
#include "runs.hpp"
#include "spectrum.hpp"

using namespace flebo::model;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;

std::string case_directory;
std::string binary;
std::string fixed_logic;  // d_cosim library that holds band 15, 45 fine cells and the dithered cell
flebo::testing::Tally tally;

// CHECKS

using Check = flebo::testing::Check<ModelError>;

// KNOWN MISSES
// Cases that fail on the present design. They run and print MISS, and come off this list once they pass.
// The late step overshoots 20 ps by the limit cycle, which rose from 1.72 to 2.03 ps when the DSM began to
// dither a whole fine cell of 8 LSB.
const std::set<std::string> listed_misses = {
    "loop: a 20 ps late feedback is pulled in, and an early one the other way",
};

void test(const std::string& name, const std::function<void(Check&)>& body)
{
    flebo::testing::run_test(tally, name, body, listed_misses.count(name) > 0);
}

// CASE FILES

// 32 bands 4 % apart, each spanning 1.8 band steps with a bow of 10 % in its slope, read at five
// codes; the loop's blocks at round values. Noise follows a ring of -84 dBc/Hz at 1 MHz from 4 GHz.
std::string typical_text()
{
    std::ostringstream text;
    text.precision(12);
    for (int band = 0; band < 32; ++band)
        for (int fine : {0, 256, 512, 768, 1023}) {
            const double x = fine / 1023.0;
            text << "dco.f." << band << "." << fine << " = " << 2.0e9 * std::pow(1.04, band) * (1 + 0.072 * x * (1 - 0.1 * (x - 0.5)))
                 << "\n";
        }
    text << "ref.frequency_hz = 250e6\n"
            "dco.tau_ps = 300\n"
            "dco.code_delay_ps = 40\n"
            "dco.cell_hz = 67e3\n"
            "dco.table_temp_c = 25\n"
            "dco.table_vdd = 0.7\n"
            "dco.temp_slope_per_c = 0.0011\n"
            "dco.vdd_slope_per_v = 1.2\n"
            "dco.pn_white_dbc = -84\n"
            "dco.pn_offset_hz = 1e6\n"
            "dco.pn_carrier_hz = 4e9\n"
            "dco.pn_flicker_corner_hz = 300e3\n"
            "div.delay_ps = 45\n"
            "tap.delay_ps = 40\n"
            "pd.offset_ps = 0.3\n"
            "pd.window_ps = 0.2\n"
            "pd.noise_ps = 0.5\n"
            "pd.clk_to_q_ps = 60\n"
            "trim.sigma_ps = 4\n"
            "trim.fu_hz = 4e6\n"
            "trim.fz_hz = 1.2e6\n"
            "noise.seed = 1\n";
    return text.str();
}

std::string write_case(const std::string& name, const std::string& text)
{
    const std::string path = case_directory + "/" + name;
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path);
    return path;
}

Parameters typical()
{
    return Parameters::from_file(write_case("typical.txt", typical_text()));
}

struct Run {
    int status;
    std::map<std::string, std::vector<double>> figures;
    std::string errors;
};

Run run_binary(const std::string& arguments)
{
    const std::string out = case_directory + "/run.out";
    const std::string err = case_directory + "/run.err";
    const int status = std::system((binary + " " + arguments + " > " + out + " 2> " + err).c_str());
    Run result{WIFEXITED(status) ? WEXITSTATUS(status) : -1, {}, {}};
    std::ifstream lines(out);
    std::string name, equals;
    double value = 0.0;
    while (lines >> name >> equals >> value)
        result.figures[name].push_back(value);
    std::ifstream errors(err);
    result.errors.assign(std::istreambuf_iterator<char>(errors), std::istreambuf_iterator<char>());
    return result;
}

// PARAMETER FILES

void parameter_cases()
{
    test("parameters: name = number lines with comments", [](Check& check) {
        const Parameters parameters =
            Parameters::from_file(write_case("small.txt", "# block runs at tt\na.b = 1.5e-3  # trailing note\n\nc_d=-2\n"));
        check.near("a.b", parameters.get("a.b"), 1.5e-3, 0);
        check.near("c_d", parameters.get("c_d"), -2, 0);
        check.near("fallback", parameters.get("e", 7.0), 7.0, 0);
    });

    const std::vector<std::pair<std::string, std::string>> bad{
        {"3.0O", "3.0O is not a finite number"},
        {"nan", "nan is not a finite number"},
        {"", "no number"},
        {"1 2", "1 2 is not a finite number"},
    };
    for (const auto& [value, message] : bad)
        test("parameters fail: value '" + value + "'", [&, value = value, message = message](Check& check) {
            const std::string path = write_case("bad.txt", "a = 1\nb = " + value + "\n");
            check.throws("reading", message, [&] { Parameters::from_file(path); });
            check.throws("reading", "line 2", [&] { Parameters::from_file(path); });
        });

    test("parameters fail: missing file, empty file, no equals, bad name, twice", [](Check& check) {
        check.throws("missing file", "cannot open", [] { Parameters::from_file(case_directory + "/no_such.txt"); });
        check.throws("empty file", "holds no parameter", [] { Parameters::from_file(write_case("empty.txt", "# nothing\n")); });
        check.throws("no equals", "expected name = number",
                     [] { Parameters::from_file(write_case("bad.txt", "a 1\n")); });
        check.throws("bad name", "is not a parameter name",
                     [] { Parameters::from_file(write_case("bad.txt", "1a = 1\n")); });
        check.throws("twice", "given twice", [] { Parameters::from_file(write_case("bad.txt", "a = 1\na = 2\n")); });
    });

    test("parameters fail: a missing block figure is named", [](Check& check) {
        std::string text = typical_text();
        text.erase(text.find("dco.tau_ps"), std::string("dco.tau_ps = 300\n").size());
        const Parameters parameters = Parameters::from_file(write_case("no_tau.txt", text));
        check.throws("setup", "parameter dco.tau_ps is missing", [&] { Setup setup(parameters); });
    });

    test("parameters fail: a bad table entry", [](Check& check) {
        check.throws("band 40", "dco.f.BAND.FINE",
                     [] { DcoTable(Parameters::from_file(write_case("bad.txt", "dco.f.40.0 = 4e9\ndco.f.40.9 = 4.1e9\n"))); });
        check.throws("falling band", "does not rise",
                     [] { DcoTable(Parameters::from_file(write_case("bad.txt", "dco.f.3.0 = 4e9\ndco.f.3.9 = 3.9e9\n"))); });
        check.throws("one code", "one measured code",
                     [] { DcoTable(Parameters::from_file(write_case("bad.txt", "dco.f.3.0 = 4e9\n"))); });
    });

    test("binary: garbled or missing file fails, misspelt override fails, bad command is a usage error", [](Check& check) {
        std::string text = typical_text();
        text.replace(text.find("pd.noise_ps = 0.5"), 17, "pd.noise_ps = 0.5ps");
        const std::string garbled = write_case("garbled.txt", text);
        Run result = run_binary("step --params " + garbled);
        check.that(result.status == 1 && result.figures.empty(), "garbled file: status " + std::to_string(result.status));
        check.that(result.errors.find("0.5ps is not a finite number") != std::string::npos, "garbled: " + result.errors);

        result = run_binary("step --params " + case_directory + "/no_such.txt");
        check.that(result.status == 1 && result.figures.empty(), "missing file: status " + std::to_string(result.status));

        const std::string path = write_case("typical.txt", typical_text());
        result = run_binary("step --params " + path + " step.sp=10");
        check.that(result.status == 1, "misspelt override: status " + std::to_string(result.status));
        check.that(result.errors.find("step.sp was not read") != std::string::npos, "override: " + result.errors);

        result = run_binary("steps --params " + path);
        check.that(result.status == 2, "unknown command: status " + std::to_string(result.status));
    });
}

// DCO TABLE AND NOISE

void dco_cases()
{
    test("table: passes through measured codes, bows between them, interpolates a missing band", [](Check& check) {
        std::string text = typical_text();
        const Parameters full = typical();
        const DcoTable table(full);
        const double f16 = 2.0e9 * std::pow(1.04, 16);
        check.near("band 16, fine 0", table.frequency(16, 0), f16, 1);
        check.near("band 16, fine 512", table.frequency(16, 512), f16 * (1 + 0.072 * (512 / 1023.0) * (1 - 0.1 * (512 / 1023.0 - 0.5))), 1);
        const double x = 384 / 1023.0;
        check.near("band 16, fine 384 between points", table.frequency(16, 384), f16 * (1 + 0.072 * x * (1 - 0.1 * (x - 0.5))),
                   2e-4 * f16);
        check.that(table.gain(16, 100) > table.gain(16, 900) * 1.05, "the slope must fall along the bowed band");

        // drop band 9 and read it between bands 8 and 10
        std::string without;
        std::istringstream lines(text);
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("dco.f.9.", 0) != 0)
                without += line + "\n";
        const DcoTable gap(Parameters::from_file(write_case("gap.txt", without)));
        check.near("band 9 from its neighbours", gap.frequency(9, 512), table.frequency(9, 512), 1e-6 * table.frequency(9, 512));
        check.throws("band 40", "outside the measured bands", [&] { gap.frequency(40, 0); });
    });

    test("table: preset lands the target within half an LSB, nearest the middle of the fine range", [](Check& check) {
        const DcoTable table(typical());
        for (double target : {2.5e9, 3.25e9, 4.0e9}) {
            const DcoCode code = table.preset(target);
            const double error = table.frequency(code.band, code.fine) - target;
            check.that(std::fabs(error) <= 0.5 * table.gain(code.band, code.fine) + 1,
                       "preset error " + std::to_string(error) + " Hz at " + std::to_string(target));
            check.that(code.fine > 200 && code.fine < 824, "fine code " + std::to_string(code.fine) + " far from the middle");
        }
        check.throws("out of range", "no measured band", [&] { table.preset(9e9); });
    });

    // Free-running DCO: the excess time's spectrum against S_x = 2 D (1 + fc/f) / (2 pi f)^2.
    test("DCO noise: white and flicker levels of a free-running DCO within 1 dB", [](Check& check) {
        Parameters parameters = typical();
        const DcoTable table(parameters);
        const DcoSettings settings = dco_settings(parameters);
        Dco dco(table, settings, 11);
        const DcoCode code = table.preset(4e9);
        dco.set_code(0.0, code);
        const double f0 = table.frequency(code.band, code.fine);
        std::vector<double> excess;
        double t = 0.0;
        for (int k = 0; k < 1 << 21; ++k) {
            excess.push_back(t - k / f0);
            t = dco.next_edge(t);
        }
        const Spectrum spectrum = welch(excess, f0, 1 << 17);
        auto band_level = [&](double from, double to) { return integrate(spectrum, from, to) / (to - from); };
        auto model_level = [&](double from, double to) {
            double sum = 0.0;
            for (int k = 0; k < 1000; ++k) {
                const double f = from + (k + 0.5) * (to - from) / 1000;
                sum += 2 * settings.white_level * (1 + settings.flicker_corner / f) / std::pow(2 * pi * f, 2);
            }
            return sum / 1000;
        };
        for (const auto& [from, to] : {std::pair{150e3, 300e3}, std::pair{1e6, 2e6}, std::pair{10e6, 20e6}}) {
            const double ratio_db = 10 * std::log10(band_level(from, to) / model_level(from, to));
            check.near("level from " + std::to_string(from) + " Hz, dB against the profile", ratio_db, 0.0, 1.0);
        }
    });
}

void noise_form_cases()
{
    test("DCO noise: the noise bench's S_phi gives the same levels as L(f) and a corner", [](Check& check) {
        // L(1 MHz) = -84 dBc/Hz and a 300 kHz corner at 4 GHz: white = 2 L f^2, flicker = white x corner
        std::string text = typical_text();
        const double white = 2 * std::pow(10.0, -8.4) * 1e12;
        std::ostringstream form;
        form.precision(12);
        form << "dco.pn_white_rad2hz = " << white << "\ndco.pn_flicker_rad2hz2 = " << white * 300e3 << "\n";
        for (const char* line : {"dco.pn_white_dbc = -84\n", "dco.pn_offset_hz = 1e6\n", "dco.pn_flicker_corner_hz = 300e3\n"})
            text.erase(text.find(line), std::string(line).size());
        const DcoSettings bench = dco_settings(Parameters::from_file(write_case("bench_noise.txt", text + form.str())));
        const DcoSettings plain = dco_settings(typical());
        check.near("white level, share", bench.white_level / plain.white_level, 1.0, 1e-9);
        check.near("corner Hz", bench.flicker_corner, plain.flicker_corner, 1e-6);
        check.throws("both forms", "exactly one", [&] {
            dco_settings(Parameters::from_file(write_case("both.txt", typical_text() + form.str())));
        });
    });
}

// ADAPTER

void adapter_cases()
{
    test("header code: units counted wherever they lie, fine cells in thermometer order, ports bounded", [](Check& check) {
        const DcoCode code = header_code(0x000FFFFF, {0xFFFFFFFF, 0x0000003F, 0, 0}, true, 0x0001FFFF);
        check.that(code.band == 20, "band " + std::to_string(code.band) + ", expected 20");
        check.that(code.fine == 38 * 8, "fine " + std::to_string(code.fine) + ", expected 304");
        check.that(code.dith == 1 && code.cells == 17, "dith or cells wrong");
        const DcoCode scattered = header_code(0x40000001, {0, 0, 0, 0}, false, 0x80000000);
        check.that(scattered.band == 2 && scattered.fine == 0 && scattered.cells == 1, "scattered units miscounted");
        const DcoCode full = header_code(0, {0xFFFFFFFF, 0xFFFFFFFF, 0xFFFFFFFF, 0x7FFFFFFF}, false, 0);
        check.that(full.fine == 1016, "every fine cell on reads " + std::to_string(full.fine) + ", expected 1016");
        check.throws("coarse bit 31", "beyond its port", [] { header_code(0x80000000, {0, 0, 0, 0}, false, 0); });
        check.throws("fine line 127", "beyond its port", [] { header_code(0, {0, 0, 0, 0x80000000}, false, 0); });
        check.throws("a gap in the fine lines", "thermometer order", [] { header_code(0, {0xFFFFFFFB, 0, 0, 0}, false, 0); });
        check.throws("a fine line past the ones", "thermometer order", [] { header_code(0, {0x0000000F, 1, 0, 0}, false, 0); });
    });

    test("DCO: proportional cells move the frequency from the table's own count, dith by one cell", [](Check& check) {
        Parameters parameters = typical();
        parameters.set("dco.cell_hz", 50e3);
        parameters.set("dco.table_cells", 16);
        const DcoTable table(parameters);
        const DcoSettings settings = dco_settings(parameters);
        Dco dco(table, settings, 1);
        DcoCode code{16, 500, 0, 16};
        dco.set_code(0.0, code);
        const double base = dco.frequency(0.0);
        check.near("table cells", base, table.frequency(16, 500), 1e-3);
        code.cells = 20;
        dco.set_code(1e-9, code);
        check.near("four cells after settling", dco.frequency(1e-9 + 50 * settings.tau) - base, 200e3, 1.0);
        check.near("one tau after the step", dco.frequency(1e-9 + settings.tau) - base, 200e3 * (1 - std::exp(-1.0)), 1.0);
        code.cells = 16;
        code.dith = 1;
        dco.set_code(2e-9, code);
        check.near("dith", dco.frequency(2e-9 + 50 * settings.tau) - base, table.frequency(16, 508) - table.frequency(16, 500),
                   1e-3);

        parameters.set("dco.offset_ppm", -115);
        Dco slow(table, dco_settings(parameters), 1);
        slow.set_code(0.0, DcoCode{16, 500, 0, 16});
        check.near("offset ppm", (slow.frequency(0.0) / base - 1) * 1e6, -115, 1e-6);
    });

    test("DCO: a table without slopes runs at its own temperature and supply and refuses any other", [](Check& check) {
        std::string text = typical_text();
        for (const std::string line : {"dco.temp_slope_per_c = 0.0011\n", "dco.vdd_slope_per_v = 1.2\n"})
            text.erase(text.find(line), line.size());
        const Parameters bare = Parameters::from_file(write_case("no_slopes.txt", text));
        const DcoTable table(bare);
        Dco dco(table, dco_settings(bare), 1);
        dco.set_code(0.0, DcoCode{16, 500, 0, 0});
        dco.set_environment(1e-9, 25, 0.7);
        check.near("at the table", dco.frequency(1e-9), table.frequency(16, 500), 1e-3);
        check.throws("hotter", "dco.temp_slope_per_c", [&] { dco.set_environment(2e-9, 45, 0.7); });
        check.throws("lower supply", "dco.vdd_slope_per_v", [&] { dco.set_environment(2e-9, 25, 0.665); });
    });

    test("DCO: a cell given in LSB follows the local slope, and exactly one form is required", [](Check& check) {
        check.throws("both forms", "exactly one of", [&] {
            Parameters both = typical();
            both.set("dco.cell_lsb", 0.25);
            dco_settings(both);
        });
        const std::string text = typical_text();
        std::string without = text;
        without.erase(without.find("dco.cell_hz"), std::string("dco.cell_hz = 67e3\n").size());
        check.throws("neither form", "exactly one of", [&] { dco_settings(Parameters::from_file(write_case("no_cell.txt", without))); });
        const Parameters quarter = Parameters::from_file(write_case("cell_lsb.txt", without + "dco.cell_lsb = 0.25\n"));
        const DcoTable table(quarter);
        const DcoSettings settings = dco_settings(quarter);
        for (int band : {4, 20}) {
            Dco dco(table, settings, 1);
            dco.set_code(0.0, DcoCode{band, 500, 0, 0});
            const double base = dco.frequency(0.0);
            dco.set_code(1e-9, DcoCode{band, 500, 0, 8});
            check.near("eight cells in band " + std::to_string(band) + ", in LSB",
                       (dco.frequency(1e-9 + 50 * settings.tau) - base) / table.gain(band, 500), 2.0, 1e-6);
        }
    });
}

// LOOP RESPONSE

// A sampled loop of known gains: e = ref - fb, u = kp e + sum ki e, fb moves by T u after a latency of
// d cycles. Its open loop G(z) = (kp + ki/(1 - 1/z)) T z^-(d+1) / (1 - 1/z) is evaluated exactly.
struct LinearLoop {
    double kp;  // 1/s
    double ki;  // 1/s, integral step per cycle
    int latency;
    double period;

    std::complex<double> open(double f) const
    {
        const std::complex<double> z = std::polar(1.0, 2 * pi * f * period);
        const std::complex<double> accumulate = 1.0 / (1.0 - 1.0 / z);
        return (kp + ki * accumulate) * period * std::pow(z, -(latency + 1)) * accumulate;
    }

    double crossover() const
    {
        double low = 1e4;
        double high = 0.45 / period;
        for (int step = 0; step < 200; ++step) {
            const double middle = std::sqrt(low * high);
            (std::abs(open(middle)) > 1 ? low : high) = middle;
        }
        return low;
    }

    double margin() const { return 180.0 + std::arg(open(crossover())) * 180 / pi; }

    Tone measure(double frequency, double amplitude, double noise, int cycles, std::uint64_t seed) const
    {
        std::mt19937_64 random(seed);
        std::normal_distribution<double> gauss;
        std::vector<double> time, reference, feedback;
        std::vector<double> pipeline(latency + 1, 0.0);
        double fb = 0.0, integral = 0.0;
        const int settle = 3000;
        frequency = std::round(frequency * cycles * period) / (cycles * period);
        for (int k = 0; k < settle + cycles; ++k) {
            const double t = k * period;
            const double ref = amplitude * std::sin(2 * pi * frequency * (t - settle * period));
            if (k >= settle) {
                time.push_back(t);
                reference.push_back(ref);
                feedback.push_back(fb);
            }
            const double error = ref - fb + noise * gauss(random);
            integral += ki * error;
            pipeline.insert(pipeline.begin(), kp * error + integral);
            pipeline.pop_back();
            fb += period * pipeline.back();
        }
        return {frequency, tone_response(time, reference, feedback, frequency)};
    }
};

LinearLoop designed(double crossover_hz, double zero_hz, int latency)
{
    const double period = 4e-9;
    const double wu = 2 * pi * crossover_hz;
    const double kp = wu / std::sqrt(1 + std::pow(zero_hz / crossover_hz, 2));
    return {kp, kp * period * 2 * pi * zero_hz, latency, period};
}

void response_cases()
{
    test("fit: crossover and margin of a known G(s) in closed form", [](Check& check) {
        const LoopFit fit{3.0e14, 2 * pi * 1.2e6, 10e-9, 0.0};
        const double k = fit.gain, wz = fit.zero;
        const double wu2 = 0.5 * (k * k / (wz * wz) + std::sqrt(std::pow(k, 4) / std::pow(wz, 4) + 4 * k * k));
        const double wu = std::sqrt(wu2);
        check.near("crossover", crossover(fit), wu / (2 * pi), 1e-6 * wu);
        check.near("margin", phase_margin(fit), (std::atan(wu / wz) - wu * fit.delay) * 180 / pi, 1e-6);
    });

    const std::vector<double> tones{0.5e6, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6, 12e6, 20e6};
    for (const auto& [crossover_hz, latency] : {std::pair{4e6, 2}, std::pair{8e6, 2}, std::pair{2.5e6, 3}})
        test("linear loop of known gains: f_u " + std::to_string(static_cast<int>(crossover_hz / 1e5) / 10.0).substr(0, 3) +
                 " MHz, latency " + std::to_string(latency) + ", measured through a noisy reference",
             [&, crossover_hz = crossover_hz, latency = latency](Check& check) {
                 const LinearLoop loop = designed(crossover_hz, 1.2e6, latency);
                 std::vector<Tone> measured;
                 for (double f : tones)
                     measured.push_back(loop.measure(f, 1.5 * ps, 2 * ps, 40000, 3));
                 for (const Tone& tone : measured) {
                     const std::complex<double> g = loop.open(tone.frequency);
                     check.that(std::abs(tone.response - g / (1.0 + g)) < 0.05,
                                "closed loop at " + std::to_string(tone.frequency) + " Hz off by " +
                                    std::to_string(std::abs(tone.response - g / (1.0 + g))));
                 }
                 const LoopFit fit = fit_loop(measured, loop_guess(4e6, 1.2e6, 10e-9));
                 check.near("crossover MHz", crossover(fit) * 1e-6, loop.crossover() * 1e-6, 0.03 * loop.crossover() * 1e-6);
                 check.near("margin deg", phase_margin(fit), loop.margin(), 1.5);
             });

    test("linear loop: feedback and reference swapped reads a different loop", [](Check& check) {
        const LinearLoop loop = designed(4e6, 1.2e6, 2);
        const Tone tone = loop.measure(2e6, 1.5 * ps, 0.0, 20000, 3);
        const std::complex<double> g = loop.open(tone.frequency);
        check.that(std::abs(tone.response - g / (1.0 + g)) < 1e-3, "noiseless tone must match exactly");
        check.that(std::abs(1.0 / tone.response - g / (1.0 + g)) > 0.1, "the inverse response must not match");
    });
}

// JITTER INTEGRATION

void jitter_cases()
{
    test("profile: 1/f^2, 1/f^3 and flat pieces against their integrals", [](Check& check) {
        const double carrier = 4e9;
        const double l0 = std::pow(10.0, -90 / 10.0);
        // 1/f^2 from 10 kHz to 100 MHz, L = l0 at 1 MHz
        const std::vector<ProfilePoint> white{{1e4, -90 + 40}, {1e8, -90 - 40}};
        const double variance = 2 * l0 * 1e12 * (1 / 1e5 - 1 / 1e7);
        check.near("1/f^2 ps", profile_jitter(white, carrier, 1e5, 1e7) * 1e12,
                   std::sqrt(variance) / (2 * pi * carrier) * 1e12, 1e-9);
        // 1/f^3 below 1 MHz, 1/f^2 above
        const std::vector<ProfilePoint> bent{{1e4, -90 + 60}, {1e6, -90}, {1e8, -130}};
        const double flicker = l0 * 1e18 * (1 / 1e8 - 1 / 1e12);
        const double above = 2 * l0 * 1e12 * (1 / 1e6 - 1 / 1e8);
        check.near("bent ps", profile_jitter(bent, carrier, 1e4, 1e8) * 1e12,
                   std::sqrt(flicker + above) / (2 * pi * carrier) * 1e12, 1e-6);
        // flat
        const std::vector<ProfilePoint> flat{{1e3, -120}, {1e9, -120}};
        check.near("flat ps", profile_jitter(flat, carrier, 1e4, 125e6) * 1e12,
                   std::sqrt(2 * 1e-12 * (125e6 - 1e4)) / (2 * pi * carrier) * 1e12, 1e-9);
        check.throws("outside", "outside the profile", [&] { profile_jitter(flat, carrier, 1e2, 1e6); });
    });

    test("Welch: white time jitter and a random walk of known levels, 10 kHz to 125 MHz", [](Check& check) {
        std::mt19937_64 random(7);
        std::normal_distribution<double> gauss;
        const double rate = 4e9;
        const int count = 1 << 21;
        std::vector<double> white(count), walk(count);
        double x = 0.0;
        const double sigma = 0.3 * ps;
        const double step = 2e-15;  // per sample, so D = step^2 rate
        for (int k = 0; k < count; ++k) {
            white[k] = sigma * gauss(random);
            x += step * gauss(random);
            walk[k] = x;
        }
        const double white_expected = 2 * sigma * sigma / rate * (125e6 - 10e3);
        const double d = step * step * rate;
        const double walk_expected = 2 * d / (4 * pi * pi) * (1 / 10e3 - 1 / 125e6);
        const double white_got = integrate(welch(white, rate, 1 << 19), 10e3, 125e6);
        const double walk_got = integrate(welch(walk, rate, 1 << 19), 10e3, 125e6);
        check.near("white, share of expected", white_got / white_expected, 1.0, 0.05);
        check.near("walk, share of expected", walk_got / walk_expected, 1.0, 0.15);
        check.throws("short record", "fewer than one segment", [&] { welch(std::vector<double>(100), rate, 1 << 10); });
        check.throws("below first bin", "below the first bin", [&] { integrate(welch(white, rate, 1 << 10), 1e3, 1e8); });
    });
}

// CLOSED LOOP WITH THE LOGIC

void loop_cases()
{
    test("loop: a 20 ps late feedback is pulled in, and an early one the other way", [](Check& check) {
        const Parameters parameters = typical();
        const Setup setup(parameters);
        const StepResult late = step_response(setup, 16, 20 * ps, 400);
        const StepResult early = step_response(setup, 16, -20 * ps, 400);
        check.near("late excursion ps", late.excursion / ps, 20.0, 1.0);
        check.near("early excursion ps", early.excursion / ps, 20.0, 1.0);
        check.that(late.limit_cycle < 3 * ps && early.limit_cycle < 3 * ps, "limit cycle above 3 ps");
        check.that(late.settle < 400e-9 && early.settle < 400e-9, "no settling within 100 cycles");
        check.near("settling, late against early", late.settle / early.settle, 1.0, 0.3);
    });

    test("loop: the trim's bandwidth rises with the DCO noise falling", [](Check& check) {
        Parameters quiet = typical();
        quiet.set("bw.cycles", 40000);
        Parameters noisy = quiet;
        noisy.set("dco.pn_white_dbc", -78);
        const std::vector<double> tones{1e6, 2e6, 4e6, 6e6, 10e6};
        const Bandwidth low = bandwidth(Setup(noisy), 16, tones);
        const Bandwidth high = bandwidth(Setup(quiet), 16, tones);
        check.that(high.crossover > 1.3 * low.crossover, "crossover " + std::to_string(high.crossover) + " against " +
                                                             std::to_string(low.crossover));
    });

    test("loop: a fine step of one LSB under the loop keeps its bandwidth, and one of four LSB takes margin", [](Check& check) {
        Parameters plain = typical();
        plain.set("bw.cycles", 40000);
        Parameters unit = plain;
        unit.set("dco.step_lsb", 1.0);
        Parameters large = plain;
        large.set("dco.step_lsb", 4.0);
        const std::vector<double> tones{1e6, 2e6, 4e6, 6e6, 10e6};
        const Bandwidth base = bandwidth(Setup(plain), 16, tones);
        const Bandwidth same = bandwidth(Setup(unit), 16, tones);
        const Bandwidth steep = bandwidth(Setup(large), 16, tones);
        check.that(base.step_code < 0 && same.step_code > 0, "the step was placed without dco.step_lsb, or not with it");
        check.near("crossover with a one-LSB step", same.crossover / base.crossover, 1.0, 0.1);
        check.near("margin with a one-LSB step", same.margin, base.margin, 3.0);
        check.that(steep.margin < base.margin - 10, "margin " + std::to_string(steep.margin) + " with four LSB against " +
                                                        std::to_string(base.margin));
        check.that(steep.on_step > 0.5, "the loop left the step, " + std::to_string(steep.on_step) + " of edges under it");
    });

    test("loop jitter: the simulated total holds the DCO's parts through the fitted loop, and not twice them", [](Check& check) {
        Parameters parameters = typical();
        parameters.set("bw.cycles", 30000);
        parameters.set("jitter.cycles", 70000);
        const Setup setup(parameters);
        const Bandwidth response = bandwidth(setup, 16, {1e6, 2e6, 4e6, 6e6, 10e6});
        const Jitter result = jitter(setup, 16, response.fit);
        double parts = 0.0;
        for (const auto& [name, value] : result.parts)
            if (name != "other")
                parts += value * value;
        const double share = result.total / std::sqrt(parts);
        check.that(share > 1.0 && share < 1.5, "total over the linear parts is " + std::to_string(share));
        check.that(result.total > 1 * ps && result.total < 5 * ps, "total " + std::to_string(result.total / ps) + " ps");
    });

    test("warm start: the worst case is the same in both orders of the ratios", [](Check& check) {
        Parameters parameters = typical();
        parameters.set("settle.max_cycles", 3000);
        const Setup setup(parameters);
        const Settling forward = warm_settling(setup, {10, 16}, 4);
        const Settling backward = warm_settling(setup, {16, 10}, 4);
        check.that(forward.cases == 8 && backward.cases == 8, "eight cases each");
        check.near("worst us", forward.worst * 1e6, backward.worst * 1e6, 1e-9);
        check.that(forward.worst_ratio == backward.worst_ratio, "worst ratio differs");
    });

    test("cold start: from reset the logic calibrates itself and raises its lock flag within 3 us", [](Check& check) {
        const Parameters parameters = typical();
        const Setup setup(parameters);
        const LockTimes result = lock_times(setup, {10, 16}, 2);
        check.that(result.cases == 4, "four cases");
        check.that(result.failed == 0, std::to_string(result.failed) + " cases without the lock flag");
        check.that(result.worst > 1e-6 && result.worst < 3e-6,
                   "worst lock time " + std::to_string(result.worst * 1e6) + " us");
    });

    test("ramp: a start that no band can hold is a failed case, not an error", [](Check& check) {
        Parameters parameters = typical();
        parameters.set("loop.cold", 1);
        parameters.set("dco.offset_ppm", 400000);
        parameters.set("env.ramp_us", 10);
        const Ramp result = ramp(Setup(parameters), 10);
        check.that(result.no_lock == 1, "no_lock " + std::to_string(result.no_lock));
        check.that(result.lock_drops == 0 && result.searches == 0 && result.handovers == 0, "other figures not 0");
    });

    test("binary: step prints its figures", [](Check& check) {
        const Run result = run_binary("step --params " + write_case("typical.txt", typical_text()));
        check.that(result.status == 0, "status " + std::to_string(result.status) + ": " + result.errors);
        for (const char* name : {"step_settle_ns", "step_excursion_ps", "step_overshoot_ps", "step_limit_cycle_ps"})
            check.that(result.figures.count(name) == 1, std::string("no figure ") + name);
    });
}

// LOGIC BENCH

void logic_bench_cases()
{
    test("logic bench: flag delay from the first missing edge, an earlier flag left out", [](Check& check) {
        const std::vector<Watch::Flags> flags{{1e-9, true, true, false, false},
                                              {2.5e-9, true, false, false, true},
                                              {2.8e-9, true, false, false, false},
                                              {5e-9, true, false, false, true},
                                              {9e-9, true, false, false, true}};
        check.near("periods", flag_delay(flags, 3e-9, 4e-9), 0.5, 1e-12);
        check.near("periods from 2 ns", flag_delay(flags, 2e-9, 4e-9), 0.125, 1e-12);
        check.throws("no flag after the missing edge", "never raised", [&] { flag_delay(flags, 9.5e-9, 4e-9); });
        check.throws("no record at all", "never raised", [&] { flag_delay({}, 0.0, 4e-9); });
    });

    // Three 50 ns windows holding 45 ns of edges each, at 4 GHz, 1 % fast and 0.5 % slow, in both orders.
    test("logic bench: worst hold drift over windows, in both orders", [](Check& check) {
        auto edges_of = [](const std::vector<double>& frequencies) {
            std::vector<double> edges;
            for (std::size_t j = 0; j < frequencies.size(); ++j)
                for (int k = 0; k < static_cast<int>(45e-9 * frequencies[j]); ++k)
                    edges.push_back(50e-9 * j + 1e-9 + k / frequencies[j]);
            return edges;
        };
        const std::vector<double> rising = edges_of({4e9, 4.04e9, 3.98e9});
        const std::vector<double> falling = edges_of({3.98e9, 4.04e9, 4e9});
        check.near("worst, fast window second", worst_drift(rising, 0.0, 150e-9, 50e-9, 4e9), 0.01, 1e-9);
        check.near("worst, in reverse order", worst_drift(falling, 0.0, 150e-9, 50e-9, 4e9), 0.01, 1e-9);
        check.near("slow window alone", worst_drift(rising, 100e-9, 150e-9, 50e-9, 4e9), 0.005, 1e-9);
        check.near("first window alone", worst_drift(rising, 0.0, 50e-9, 50e-9, 4e9), 0.0, 1e-9);
        check.throws("no edges", "too few output edges", [&] { worst_drift({}, 0.0, 64e-9, 32e-9, 4e9); });
        check.throws("span under one window", "no whole window", [&] { worst_drift(rising, 0.0, 16e-9, 32e-9, 4e9); });
    });

    test("loop hooks: a reference outage skips its edges, raises the flag, and cannot start in the past", [](Check& check) {
        const Parameters parameters = typical();
        const Setup setup(parameters);
        const double period = 4e-9;
        Loop loop(setup.loop, setup.table, 16, ColdStart{trim_registers(parameters), 0.0, true}, 0.0, false);
        loop.watch();
        loop.advance(3e-6);
        check.near("now after advance, ns", loop.now() * 1e9, 3000.0, 1e-9);
        check.that(loop.record().reference.back() <= 3e-6, "an edge after the time advanced to");
        const long first = loop.next_reference() + 2;
        const double missing = loop.ideal_reference(first);
        const double back = loop.ideal_reference(first + 16);
        loop.drop_reference(first, 16);
        check.throws("outage before the next edge", "next edge due", [&] { loop.drop_reference(first - 3, 4); });
        loop.advance(back + 2 * period);
        int inside = 0;
        for (double edge : loop.record().reference)
            inside += edge > missing - 1e-12 && edge < back - 1e-12;
        check.that(inside == 0, std::to_string(inside) + " reference edges inside the outage");
        check.that(loop.record().reference.back() > back - 1e-12, "the reference did not return");
        const double periods = flag_delay(loop.watched().flags, missing, period);
        check.that(periods > 0.0 && periods < 4.0, "flag " + std::to_string(periods) + " periods after the first missing edge");
    });

    // The reference held low for 3 us from reset. N is written on the fifth edge that arrives, so the
    // divider keeps its reset ratio until the reference starts and takes 10 soon after.
    test("loop hooks: register writes go out on reference edges that arrive", [](Check& check) {
        const Parameters parameters = typical();
        const Setup setup(parameters);
        const long missing = 750;
        Loop loop(setup.loop, setup.table, 10, ColdStart{trim_registers(parameters), 0.0, true}, 0.0, false);
        loop.watch();
        loop.drop_reference(0, missing);
        loop.advance(loop.ideal_reference(missing) - 1e-9);
        const int before = loop.logic().outputs().ratio;
        check.that(before == 16, "N " + std::to_string(before) + " before the first edge, expected the reset value 16");
        loop.advance(loop.ideal_reference(missing + 8));
        const int after = loop.logic().outputs().ratio;
        check.that(after == 10, "N " + std::to_string(after) + " eight edges after the reference started");
    });

    test("DCO: an offset moves the whole table by that share", [](Check& check) {
        Parameters parameters = typical();
        parameters.set("noise.on", 0);
        const DcoTable table(parameters);
        Dco dco(table, dco_settings(parameters), 1);
        dco.set_code(0.0, table.preset(3e9));
        const double before = dco.frequency(0.0);
        dco.set_offset(0.0, 0.35);
        check.near("frequency share after 100 time constants", dco.frequency(100 * 300e-12) / before, 1.35, 1e-9);
        dco.set_offset(100 * 300e-12, -0.1);
        check.near("frequency share after a second move", dco.frequency(200 * 300e-12) / before, 0.9, 1e-9);
    });

    // Code 8k + f holds k cells and cell k through its dither path for f/8 of the time.
    test("DCO: a placed fine cell holds its step about the given point, in every band", [](Check& check) {
        Parameters parameters = typical();
        parameters.set("noise.on", 0);
        parameters.set("dco.step_lsb", 2.5);
        parameters.set("dco.dith_path_ratio", 0.9);
        const DcoTable table(parameters);
        Dco dco(table, dco_settings(parameters), 1);
        check.near("first code on the cell", dco.place_step(0.0, 503.75), 496, 0);
        const double low = dco.position(DcoCode{0, 496, 0, 0});
        const double high = dco.position(DcoCode{0, 504, 0, 0});
        check.near("each LSB through the dither path", dco.position(DcoCode{0, 496, 1, 0}) - low, 8 * 2.5, 1e-9);
        check.near("the cell on its line", high - low, 8 * 2.5 / 0.9, 1e-9);
        check.near("middle of the cell", 0.5 * (low + high), 503.75, 1e-9);
        check.near("cell above", dco.position(DcoCode{0, 512, 0, 0}) - high, 8.0, 1e-9);
        check.near("dither of the cell above", dco.position(DcoCode{0, 504, 1, 0}) - high, 0.9 * 8.0, 1e-9);
        check.near("cell below", low - dco.position(DcoCode{0, 488, 0, 0}), 8.0, 1e-9);
        for (int band : {8, 16}) {
            dco.set_code(1e-9, DcoCode{band, 504, 0, 0});
            check.near("frequency from the table", dco.frequency(1e-9 + 100 * 300e-12), table.frequency(band, high), 1e-3);
        }
        check.throws("position beyond the cells", "no fine cell", [&] { dco.place_step(0.0, 1020.0); });
    });

    test("DCO: fine cells from a mismatch run, and one of them placed under the loop", [](Check& check) {
        Parameters parameters = typical();
        parameters.set("noise.on", 0);
        for (int cell = 0; cell < 128; ++cell)
            parameters.set("dco.fine_cell_lsb." + std::to_string(cell), 8.0 + 0.01 * cell);
        parameters.set("dco.dith_path_ratio", 1.1);
        const DcoTable table(parameters);
        const Dco fixed(table, dco_settings(parameters), 1);
        check.near("ten cells", fixed.position(DcoCode{0, 80, 0, 0}), 80 + 0.01 * 45, 1e-9);
        check.near("ten cells and the next one dithered", fixed.position(DcoCode{0, 80, 1, 0}), 80 + 0.01 * 45 + 1.1 * 8.1,
                   1e-9);
        check.near("every line and the 128th cell", fixed.position(DcoCode{0, 1016, 1, 0}) - fixed.position(DcoCode{0, 1016, 0, 0}),
                   1.1 * 9.27, 1e-9);

        parameters.set("dco.step_cell", 100);
        Dco placed(table, dco_settings(parameters), 1);
        check.near("nominal before the placement", placed.position(DcoCode{0, 80, 0, 0}), 80, 1e-9);
        check.near("first code on the cell", placed.place_step(0.0, 300.0), 296, 0);
        const double low = placed.position(DcoCode{0, 296, 0, 0});
        const double high = placed.position(DcoCode{0, 304, 0, 0});
        check.near("cell 100", high - low, 9.0, 1e-9);
        check.near("middle of the cell", 0.5 * (low + high), 300.0, 1e-9);
        check.near("cell 101 above it", placed.position(DcoCode{0, 312, 0, 0}) - high, 9.01, 1e-9);
        check.near("nominal past the end of the array", placed.position(DcoCode{0, 536, 0, 0}) - placed.position(DcoCode{0, 528, 0, 0}),
                   8.0, 1e-9);

        check.throws("cell 128", "dco.fine_cell_lsb.CELL", [&] {
            Parameters bad = typical();
            bad.set("dco.fine_cell_lsb.128", 8.0);
            dco_settings(bad);
        });
        check.throws("both placements", "at most one of", [&] {
            Parameters bad = typical();
            bad.set("dco.step_lsb", 2.0);
            bad.set("dco.step_cell", 3);
            dco_settings(bad);
        });
    });

    test("DCO: a temperature moves the whole table by its slope", [](Check& check) {
        Parameters parameters = typical();
        parameters.set("noise.on", 0);
        const DcoTable table(parameters);
        Dco dco(table, dco_settings(parameters), 1);
        dco.set_code(0.0, table.preset(3e9));
        const double before = dco.frequency(0.0);
        dco.set_environment(0.0, -40.0, 0.7);
        check.near("share at -40 C", dco.frequency(100 * 300e-12) / before, 1 - 65 * 0.0011, 1e-9);
        dco.set_environment(100 * 300e-12, 125.0, 0.7);
        check.near("share at 125 C", dco.frequency(200 * 300e-12) / before, 1 + 100 * 0.0011, 1e-9);
    });
}

// PRESET RUN

std::string preset_text()
{
    return "ref.frequency_hz = 250e6\n"
           "loop.n = 16\n"
           "preset.step_ps = 20\n"
           "preset.cycles = 62\n"
           "preset.preroll_ns = 40\n"
           "linear.f0_hz = 4e9\n"
           "linear.band_hz = 100e6\n"
           "linear.lsb_hz = 250e3\n"
           "linear.band = 15\n"
           "linear.fine = 360\n"
           "linear.cell_lsb = 0.25\n"
           "pd.offset_ps = 0\n"
           "pd.clk_to_q_ps = 30\n"
           "dco.code_delay_ps = 20\n"
           "div.delay_ps = 8\n";
}

void preset_cases()
{
    // 45 cells (fine 360) and the dithered cell lie 8 LSB above the centre, so the oscillator runs 2 MHz fast
    // and every feedback period ends 4 ns (1 - 4 GHz / 4.002 GHz) early.
    test("preset: the codes after reset and the drift of an open loop, edge by edge", [](Check& check) {
        const Run result = run_binary("preset --params " + write_case("preset.txt", preset_text()) + " --logic " +
                                      fixed_logic + " --trace");
        check.that(result.status == 0, "status " + std::to_string(result.status) + ": " + result.errors);
        const auto value = [&](const std::string& name, std::size_t k) {
            const auto found = result.figures.find(name);
            return found == result.figures.end() || found->second.size() <= k ? NAN : found->second[k];
        };
        const double drift = 4e-9 * (1 - 4e9 / 4.002e9) / ps;
        check.near("preset_band", value("preset_band", 0), 15, 0);
        check.near("preset_fine", value("preset_fine", 0), 360, 0);
        check.near("preset_kp", value("preset_kp", 0), 0, 0);
        check.near("preset_edges", value("preset_edges", 0), 62, 0);
        for (std::size_t k : {0, 1, 10, 61})
            check.near("error at edge " + std::to_string(k), value("preset_error_ps", k), 20 - k * drift, 2e-3);
        check.near("preset_excursion_ps", value("preset_excursion_ps", 0), 61 * drift - 20, 2e-3);
        check.near("preset_overshoot_ps", value("preset_overshoot_ps", 0), 61 * drift - 20, 2e-3);
        check.near("preset_limit_cycle_ps", value("preset_limit_cycle_ps", 0), 61 * drift - 20, 2e-3);
        check.near("preset_settle_ns", value("preset_settle_ns", 0), 0, 0);
    });

    test("preset fails: no library, a library that is not d_cosim, a missing parameter, --logic misplaced",
         [](Check& check) {
             const std::string path = write_case("preset.txt", preset_text());
             Run result = run_binary("preset --params " + path + " --logic " + case_directory + "/no_such.so");
             check.that(result.status == 1 && result.errors.find("cannot load") != std::string::npos,
                        "missing library: " + result.errors);
             result = run_binary("preset --params " + path + " --logic libm.so.6");
             check.that(result.status == 1 && result.errors.find("no Cosim_setup") != std::string::npos,
                        "not d_cosim: " + result.errors);
             std::string text = preset_text();
             text.erase(text.find("linear.lsb_hz"), text.find('\n', text.find("linear.lsb_hz")) - text.find("linear.lsb_hz") + 1);
             result = run_binary("preset --params " + write_case("preset_short.txt", text) + " --logic " + fixed_logic);
             check.that(result.status == 1 && result.errors.find("linear.lsb_hz") != std::string::npos,
                        "missing parameter: " + result.errors);
             check.that(run_binary("preset --params " + path).status == 2, "preset without --logic");
             check.that(run_binary("step --params " + path + " --logic " + fixed_logic).status == 2, "--logic on step");
             result = run_binary("preset --params " + path + " --logic " + fixed_logic + " preset.cycles=40");
             check.that(result.status == 1 && result.errors.find("at least 62") != std::string::npos,
                        "too few cycles: " + result.errors);
         });
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: model-test FLEBO_MODEL_BINARY CASE_DIRECTORY FIXED_COSIM_LIBRARY\n";
        return 2;
    }
    binary = argv[1];
    case_directory = argv[2];
    fixed_logic = argv[3];

    parameter_cases();
    dco_cases();
    noise_form_cases();
    adapter_cases();
    response_cases();
    jitter_cases();
    loop_cases();
    logic_bench_cases();
    preset_cases();

    if (tally.listed > 0)
        std::cout << "model tests: " << tally.listed << " listed misses (see KNOWN MISSES)\n";
    std::cout << "model tests: " << tally.passed << " passed, " << tally.failed << " failed\n";
    return tally.failed == 0 ? 0 : 1;
}
