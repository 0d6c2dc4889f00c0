#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

#include "../check.hpp"
#include "cases.hpp"
#include "command.hpp"
#include "measure.hpp"
#include "spur.hpp"
#include "waveform.hpp"

using namespace flebo::measure;

namespace {

std::string case_directory;
std::string binary;
flebo::testing::Tally tally;

std::string path(const std::string& name)
{
    return case_directory + "/" + name;
}

// CHECKS

using Check = flebo::testing::Check<MeasureError>;

void test(const std::string& name, const std::function<void(Check&)>& body)
{
    flebo::testing::run_test(tally, name, body);
}

// COMMAND RUNS

struct Run {
    int status;
    std::map<std::string, double> figures;
    std::string output;
    std::string errors;
};

Run run(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    Run result{run_command(args, out, err), {}, out.str(), err.str()};
    std::istringstream lines(result.output);
    std::string name, equals;
    double value = 0.0;
    while (lines >> name >> equals >> value)
        result.figures[name] = value;
    return result;
}

double figure(Check& check, const Run& result, const std::string& name)
{
    const auto found = result.figures.find(name);
    if (found == result.figures.end()) {
        check.problems.push_back("no figure " + name + " (status " + std::to_string(result.status) + ", " +
                                 result.errors + ")");
        return NAN;
    }
    return found->second;
}

void fails(Check& check, const Run& result, int status, const std::string& message)
{
    check.that(result.status == status, "exit status " + std::to_string(result.status) + ", expected " +
                                            std::to_string(status));
    check.that(result.errors.find(message) != std::string::npos,
               "message lacks \"" + message + "\": " + result.errors.substr(0, 200));
}

void no_figures(Check& check, const Run& result)
{
    check.that(result.figures.empty(), "printed figures although it failed: " + result.output);
}

int run_binary(const std::string& arguments)
{
    const int status = std::system((binary + " " + arguments + " > /dev/null 2>&1").c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

std::vector<std::string> lock_args(const std::string& fb, const std::string& code, const std::string& target)
{
    return {"lock", "--file", path("lock.dat"), "--ref", "v(ref)", "--fb", fb, "--out", "v(out)",
            "--vdd", "0.7", "--supply", "i(vdd)", "--code", code, "--target", target, "--cycles", "8"};
}

std::vector<std::string> plus(std::vector<std::string> args, const std::vector<std::string>& more)
{
    args.insert(args.end(), more.begin(), more.end());
    return args;
}

std::string code_lines(const std::string& upper, const std::string& set)
{
    std::string text;
    for (int bit = 9; bit >= 3; --bit)
        text += "v(" + upper + "),";
    return text + "v(" + set + "2),v(" + set + "1),v(" + set + "0)";
}

const std::string low_fine = code_lines("low", "fine");

// TEST CASES

void reader_cases()
{
    test("reader: ngspice probe, names without regard to case", [](Check& check) {
        const Waveforms record = read_wrdata(path("ngspice_probe.dat"), {"V(CLK)", "i(vdd)"});
        check.that(record.time.size() == 282, "282 rows expected, read " + std::to_string(record.time.size()));
        check.near("last time", record.end(), 1.1e-9, 1e-18);
        check.near("i(vdd) on row 1", record.column("i(vdd)")[0], -7e-5, 1e-12);
    });

    const std::vector<std::pair<std::string, std::string>> bad{
        {"no_such_file.dat", "cannot open"},
        {"empty.dat", "empty file"},
        {"header_only.dat", "0 data rows"},
        {"no_header.dat", "no header line"},
        {"no_singlescale.dat", "wr_singlescale"},
        {"garbled.dat", "line 4: 3.0000O000e-01 is not a finite number"},
        {"short_row.dat", "line 3: 2 numbers"},
        {"long_row.dat", "line 4: more numbers"},
        {"blank_line.dat", "line 4: blank line"},
        {"nan_value.dat", "nan is not a finite number"},
        {"repeated_time.dat", "line 4: time"},
        {"time_decreasing.dat", "does not increase"},
        {"spaced_name.dat", "header names 4 vectors"},
    };
    for (const auto& [name, message] : bad)
        test("reader fails: " + name, [&, name = name, message = message](Check& check) {
            const Run result = run({"period", "--file", path(name), "--signal", "v(a)", "--vdd", "0.7"});
            fails(check, result, 1, message);
            no_figures(check, result);
        });

    test("reader fails: missing vector", [](Check& check) {
        const Run result = run({"period", "--file", path("square.dat"), "--signal", "v(nothing)", "--vdd", "0.7"});
        fails(check, result, 1, "no vector v(nothing)");
        no_figures(check, result);
    });
}

void period_cases()
{
    test("crossings: interpolated rising and falling", [](Check& check) {
        const Waveforms record = read_wrdata(path("square.dat"), {"v(clk)"});
        const auto up = crossings(record.trace("v(clk)"), 0.35, Edge::rising);
        const auto down = crossings(record.trace("v(clk)"), 0.35, Edge::falling);
        check.that(up.size() == 8 && down.size() == 8, "8 rising and 8 falling crossings expected");
        if (!up.empty() && !down.empty()) {
            check.near("first rising, ps", up.front() * 1e12, 25.0, 1e-3);
            check.near("first falling, ps", down.front() * 1e12, 125.0, 1e-3);
        }
    });

    test("period: 250 ps square wave", [](Check& check) {
        const Run result = run({"period", "--file", path("square.dat"), "--signal", "v(clk)", "--vdd", "0.7"});
        check.near("period_ps", figure(check, result, "period_ps"), 250.0, 1e-3);
        check.near("freq_ghz", figure(check, result, "freq_ghz"), 4.0, 1e-6);
        check.near("periods", figure(check, result, "periods"), 7, 0);
    });

    test("period: window of four periods", [](Check& check) {
        const Run result = run({"period", "--file", path("square.dat"), "--signal", "v(clk)", "--vdd", "0.7",
                                "--from", "0.2e-9", "--to", "1.3e-9"});
        check.near("period_ps", figure(check, result, "period_ps"), 250.0, 1e-3);
        check.near("periods", figure(check, result, "periods"), 4, 0);
    });

    test("period fails: window with one edge", [](Check& check) {
        const Run result = run({"period", "--file", path("square.dat"), "--signal", "v(clk)", "--vdd", "0.7",
                                "--from", "0.2e-9", "--to", "0.4e-9"});
        fails(check, result, 1, "no complete period");
    });

    test("period fails: window outside the record", [](Check& check) {
        const Run result = run({"period", "--file", path("square.dat"), "--signal", "v(clk)", "--vdd", "0.7",
                                "--to", "3e-9"});
        fails(check, result, 1, "outside the record");
    });

    test("halfperiod: 40 % high, 60 % low", [](Check& check) {
        const Run result = run({"halfperiod", "--file", path("square.dat"), "--signal", "v(clk)", "--vdd", "0.7"});
        check.near("high_min_pct", figure(check, result, "high_min_pct"), 40.0, 1e-3);
        check.near("low_min_pct", figure(check, result, "low_min_pct"), 60.0, 1e-3);
        check.near("half_min_pct", figure(check, result, "half_min_pct"), 40.0, 1e-3);
    });

    for (const char* name : {"duty_early.dat", "duty_late.dat"})
        test(std::string("halfperiod: shortest of unequal halves, ") + name, [name](Check& check) {
            const Run result = run({"halfperiod", "--file", path(name), "--signal", "v(clk)", "--vdd", "0.7"});
            check.near("period_ps", figure(check, result, "period_ps"), 250.0, 1e-3);
            check.near("high_min_pct", figure(check, result, "high_min_pct"), 34.4, 1e-3);
            check.near("low_min_pct", figure(check, result, "low_min_pct"), 55.2, 1e-3);
            check.near("half_min_pct", figure(check, result, "half_min_pct"), 34.4, 1e-3);
        });

    test("period and halfperiod: ngspice PULSE source", [](Check& check) {
        const Run period = run({"period", "--file", path("ngspice_probe.dat"), "--signal", "v(clk)", "--vdd", "0.7"});
        check.near("period_ps", figure(check, period, "period_ps"), 250.0, 1e-3);
        check.near("periods", figure(check, period, "periods"), 4, 0);
        const Run half = run({"halfperiod", "--file", path("ngspice_probe.dat"), "--signal", "v(clk)", "--vdd", "0.7"});
        check.near("high_min_pct", figure(check, half, "high_min_pct"), 46.0, 1e-3);
        check.near("low_min_pct", figure(check, half, "low_min_pct"), 54.0, 1e-3);
    });
}

void edge_cases()
{
    test("edges: feedback 3 ps late reads +3 ps", [](Check& check) {
        const Run result = run({"edges", "--file", path("late.dat"), "--ref", "v(ref)", "--fb", "v(fb)", "--vdd", "0.7"});
        check.near("edges", figure(check, result, "edges"), 6, 0);
        check.near("max_error_ps", figure(check, result, "max_error_ps"), 3.0, 1e-3);
        check.near("mean_error_ps", figure(check, result, "mean_error_ps"), 3.0, 1e-3);
    });

    for (const char* name : {"errors_a.dat", "errors_b.dat"})
        test(std::string("edges: largest error of either sign, ") + name, [name](Check& check) {
            const Run result = run({"edges", "--file", path(name), "--ref", "v(ref)", "--fb", "v(fb)", "--vdd", "0.7"});
            check.near("edges", figure(check, result, "edges"), 5, 0);
            check.near("max_error_ps", figure(check, result, "max_error_ps"), 6.0, 1e-3);
            check.near("mean_error_ps", figure(check, result, "mean_error_ps"), -0.4, 1e-3);
        });

    test("edges: first and last error in the order of the edges", [](Check& check) {
        const Run a = run({"edges", "--file", path("errors_a.dat"), "--ref", "v(ref)", "--fb", "v(fb)", "--vdd", "0.7"});
        const Run b = run({"edges", "--file", path("errors_b.dat"), "--ref", "v(ref)", "--fb", "v(fb)", "--vdd", "0.7"});
        check.near("first_error_ps a", figure(check, a, "first_error_ps"), -6.0, 1e-3);
        check.near("last_error_ps a", figure(check, a, "last_error_ps"), 4.0, 1e-3);
        check.near("first_error_ps b", figure(check, b, "first_error_ps"), 4.0, 1e-3);
        check.near("last_error_ps b", figure(check, b, "last_error_ps"), -6.0, 1e-3);
    });

    test("edges fails: nearer feedback edge could lie past the record", [](Check& check) {
        const std::vector<double> reference{1.0e-9}, feedback{0.2e-9};
        check.throws("edge 0.8 ns from its feedback edge, 0.5 ns before the end",
                     [&] { edge_errors(reference, feedback, {0.0, 1.5e-9}, {0.0, 1.5e-9}); });
    });

    const std::vector<std::string> settle{"edges", "--file", path("settle.dat"), "--ref", "v(ref)", "--fb", "v(fb)",
                                          "--vdd", "0.7", "--from", "1e-9"};
    const std::vector<std::pair<std::string, double>> bands{{"3e-12", 29.0}, {"1.5e-12", 37.0}, {"25e-12", 1.0}};
    for (const auto& [band, expected] : bands)
        test("settle: band " + band + " s", [&, band = band, expected = expected](Check& check) {
            const Run result = run(plus(settle, {"--band", band}));
            check.near("settle_ns", figure(check, result, "settle_ns"), expected, 1e-6);
        });

    test("settle: measured from a later start", [&](Check& check) {
        std::vector<std::string> args = settle;
        args[10] = "20e-9";
        const Run result = run(plus(args, {"--band", "3e-12"}));
        check.near("settle_ns", figure(check, result, "settle_ns"), 10.0, 1e-6);
    });

    test("settle fails: band 0.5 ps is held for only 4 edges", [&](Check& check) {
        const Run result = run(plus(settle, {"--band", "0.5e-12"}));
        fails(check, result, 1, "does not settle");
        check.that(result.figures.count("settle_ns") == 0, "printed settle_ns");
    });

    test("settle fails: series that never enters the band", [](Check& check) {
        EdgeErrors errors{{1e-9, 2e-9, 3e-9}, {4e-12, -5e-12, 6e-12}, 6e-12, 5e-12 / 3};
        check.throws("settling to 1 ps", [&] { settling_time(errors, 1e-12, 0.0, 1); });
    });
}

void step_cases()
{
    const std::vector<std::string> args{"--ref", "v(ref)", "--fb", "v(fb)", "--vdd", "0.7"};
    for (const char* name : {"step_a.dat", "step_b.dat"})
        test(std::string("step: limit cycle over the last 51 edges, ") + name, [&, name](Check& check) {
            const Run result = run(plus({"step", "--file", path(name)}, args));
            check.near("step_edges", figure(check, result, "step_edges"), 60, 0);
            check.near("limit_cycle_ps", figure(check, result, "limit_cycle_ps"), 1.0, 1e-3);
            check.near("band_ps", figure(check, result, "band_ps"), 3.0, 1e-3);
            check.near("settle_ns", figure(check, result, "settle_ns"), 20.0, 1e-6);
            check.near("excursion_ps", figure(check, result, "excursion_ps"), 20.0, 1e-3);
            check.near("overshoot_ps", figure(check, result, "overshoot_ps"), 2.0, 1e-3);
        });

    test("step: an early step takes its overshoot with the other sign", [&](Check& check) {
        const Run result = run(plus({"step", "--file", path("step_early.dat")}, args));
        check.near("settle_ns", figure(check, result, "settle_ns"), 20.0, 1e-6);
        check.near("excursion_ps", figure(check, result, "excursion_ps"), 20.0, 1e-3);
        check.near("overshoot_ps", figure(check, result, "overshoot_ps"), 2.0, 1e-3);
    });

    test("step: counted from the first edge after --from", [&](Check& check) {
        const Run result = run(plus({"step", "--file", path("step_a.dat"), "--from", "5e-9"}, args));
        check.near("step_edges", figure(check, result, "step_edges"), 59, 0);
        check.near("settle_ns", figure(check, result, "settle_ns"), 16.0, 1e-6);
        check.near("excursion_ps", figure(check, result, "excursion_ps"), 15.0, 1e-3);
    });

    test("step fails: 19 edges are too few for the limit cycle", [&](Check& check) {
        const Run result = run(plus({"step", "--file", path("settle.dat")}, args));
        fails(check, result, 1, "at least 51 edges");
        no_figures(check, result);
    });

    test("step fails: missing vector and garbled file", [&](Check& check) {
        fails(check, run({"step", "--file", path("step_a.dat"), "--ref", "v(ref)", "--fb", "v(fbx)", "--vdd", "0.7"}), 1,
              "no vector");
        fails(check, run(plus({"step", "--file", path("no_header.dat")}, args)), 1, "");
    });

    const std::vector<std::string> detector{"--ref", "v(ref)", "--fb", "v(fb)", "--up", "v(up)", "--vdd", "0.7"};
    for (const char* name : {"detector.dat", "detector_reversed.dat"})
        test(std::string("detector: flip point between the nearest decisions, ") + name, [&, name](Check& check) {
            const Run result = run(plus({"detector", "--file", path(name)}, detector));
            check.near("flip_ps", figure(check, result, "flip_ps"), -0.05, 1e-3);
            check.near("flip_gap_ps", figure(check, result, "flip_gap_ps"), 0.5, 1e-3);
            check.near("misfits", figure(check, result, "misfits"), 0, 0);
            check.near("decisions", figure(check, result, "decisions"), 17, 0);
            check.near("latency_ps", figure(check, result, "latency_ps"), 30, 0.01);
        });

    test("detector: a flip point below zero and a longer latency", [&](Check& check) {
        const Run result = run(plus({"detector", "--file", path("detector_offset.dat")}, detector));
        check.near("flip_ps", figure(check, result, "flip_ps"), -0.55, 1e-3);
        check.near("flip_gap_ps", figure(check, result, "flip_gap_ps"), 0.1, 1e-3);
        check.near("latency_ps", figure(check, result, "latency_ps"), 45, 0.01);
    });

    test("detector: a decision out of order is counted, not hidden", [&](Check& check) {
        const Run result = run(plus({"detector", "--file", path("detector_misfit.dat")}, detector));
        check.near("flip_ps", figure(check, result, "flip_ps"), -0.05, 1e-3);
        check.near("misfits", figure(check, result, "misfits"), 1, 0);
    });

    test("detector fails: every decision up", [&](Check& check) {
        const Run result = run(plus({"detector", "--file", path("detector_one_way.dat")}, detector));
        fails(check, result, 1, "no flip point");
        no_figures(check, result);
    });

    test("detector fails: up never moves", [&](Check& check) {
        const Run result = run({"detector", "--file", path("detector.dat"), "--ref", "v(ref)", "--fb", "v(fb)", "--up",
                                "v(ref)", "--vdd", "0.7", "--threshold", "0.9"});
        check.that(result.status == 1, "status " + std::to_string(result.status));
        no_figures(check, result);
    });

    test("agree: the model 10 % either side of the transistors", [](Check& check) {
        check.near("above", figure(check, run({"agree", "--model", "110", "--transistors", "100"}), "error_pct"), 10, 1e-9);
        check.near("below", figure(check, run({"agree", "--model", "90", "--transistors", "100"}), "error_pct"), 10, 1e-9);
        check.near("equal", figure(check, run({"agree", "--model", "88", "--transistors", "88"}), "error_pct"), 0, 0);
    });

    test("agree fails: zero or missing transistor figure, garbled model figure", [](Check& check) {
        fails(check, run({"agree", "--model", "10", "--transistors", "0"}), 1, "positive transistor figure");
        fails(check, run({"agree", "--model", "10"}), 2, "--transistors is required");
        fails(check, run({"agree", "--model", "nan", "--transistors", "10"}), 2, "needs a number");
        fails(check, run({"agree", "--model", "1O", "--transistors", "10"}), 2, "needs a number");
    });
}

void power_cases()
{
    test("power: constant 2 mA on uneven steps", [](Check& check) {
        const Run result = run({"power", "--file", path("power_constant.dat"), "--supply", "i(vdd)", "--vdd", "0.7"});
        check.near("power_mw", figure(check, result, "power_mw"), 1.4, 1e-6);
    });

    test("power: two supplies add", [](Check& check) {
        const Run result = run({"power", "--file", path("power_constant.dat"), "--supply", "i(vdd),i(vaux)",
                                "--vdd", "0.7"});
        check.near("power_mw", figure(check, result, "power_mw"), 1.75, 1e-6);
    });

    test("power fails: source that absorbs power", [](Check& check) {
        const Run result = run({"power", "--file", path("power_constant.dat"), "--supply", "i(vrev)", "--vdd", "0.7"});
        fails(check, result, 1, "absorbs power");
        no_figures(check, result);
    });

    test("power: pulsed current, whole record", [](Check& check) {
        const Run result = run({"power", "--file", path("power_pulse.dat"), "--supply", "i(vdd)", "--vdd", "0.7"});
        check.near("power_mw", figure(check, result, "power_mw"), 1.54, 1e-6);
    });

    test("power: pulsed current, window edges inside pulses", [](Check& check) {
        const Run result = run({"power", "--file", path("power_pulse.dat"), "--supply", "i(vdd)", "--vdd", "0.7",
                                "--from", "105e-12", "--to", "355e-12"});
        check.near("power_mw", figure(check, result, "power_mw"), 1.54, 1e-6);
    });

    test("power: pulsed current, baseline before the first pulse", [](Check& check) {
        const Run result = run({"power", "--file", path("power_pulse.dat"), "--supply", "i(vdd)", "--vdd", "0.7",
                                "--to", "100e-12"});
        check.near("power_mw", figure(check, result, "power_mw"), 0.7, 1e-6);
    });

    test("power: pulsed case defeats a plain sample mean", [](Check& check) {
        const Waveforms record = read_wrdata(path("power_pulse.dat"), {"i(vdd)"});
        double sum = 0.0;
        for (double current : record.column("i(vdd)"))
            sum += current;
        const double mean = -sum / static_cast<double>(record.time.size());
        check.that(mean > 1.5 * 2.2e-3, "sample mean " + std::to_string(mean * 1e3) + " mA is too close to 2.2 mA");
    });

    test("power: ngspice source current sign", [](Check& check) {
        const Run result = run({"power", "--file", path("ngspice_probe.dat"), "--supply", "i(vdd)", "--vdd", "0.7"});
        check.near("power_mw", figure(check, result, "power_mw"), 0.049, 1e-6);
    });
}

void code_cases()
{
    const std::string fine = "v(fine9),v(fine8),v(fine7),v(fine6),v(fine5),v(fine4),v(fine3),v(fine2),v(fine1),v(fine0)";
    for (const char* name : {"code_a.dat", "code_b.dat"})
        test(std::string("code: minimum and maximum, ") + name, [&, name](Check& check) {
            const Run result = run({"code", "--file", path(name), "--code", fine, "--vdd", "0.7"});
            check.near("code_min", figure(check, result, "code_min"), 120, 0);
            check.near("code_max", figure(check, result, "code_max"), 900, 0);
        });

    test("code: window", [&](Check& check) {
        const Run result = run({"code", "--file", path("code_a.dat"), "--code", fine, "--vdd", "0.7",
                                "--from", "9e-9", "--to", "15e-9"});
        check.near("code_min", figure(check, result, "code_min"), 120, 0);
        check.near("code_max", figure(check, result, "code_max"), 700, 0);
    });

    test("code: 20 ps switching glitches count with a 5 ps hold", [&](Check& check) {
        const Run result = run({"code", "--file", path("code_a.dat"), "--code", fine, "--vdd", "0.7",
                                "--code-hold", "5e-12"});
        check.near("code_min", figure(check, result, "code_min"), 0, 0);
        check.near("code_max", figure(check, result, "code_max"), 1020, 0);
    });

    test("code: binary weights read as the binary code", [&](Check& check) {
        const Run result = run({"code", "--file", path("code_a.dat"), "--code", fine, "--vdd", "0.7",
                                "--code-weights", "512,256,128,64,32,16,8,4,2,1"});
        check.near("code_min", figure(check, result, "code_min"), 120, 0);
        check.near("code_max", figure(check, result, "code_max"), 900, 0);
    });

    // Weights rising from the first line read each code bit-reversed: 512 as 1, 450 as 270.
    test("code: weights follow the order of the lines", [&](Check& check) {
        const Run result = run({"code", "--file", path("code_a.dat"), "--code", fine, "--vdd", "0.7",
                                "--code-weights", "1,2,4,8,16,32,64,128,256,512"});
        check.near("code_min", figure(check, result, "code_min"), 1, 0);
        check.near("code_max", figure(check, result, "code_max"), 270, 0);
    });

    test("code fails: a weight missing", [&](Check& check) {
        const Run result = run({"code", "--file", path("code_a.dat"), "--code", fine, "--vdd", "0.7",
                                "--code-weights", "512,256,128,64,32,16,8,4,2"});
        fails(check, result, 2, "one weight for each");
    });

    test("code fails: a weight of zero", [&](Check& check) {
        const Run result = run({"code", "--file", path("code_a.dat"), "--code", fine, "--vdd", "0.7",
                                "--code-weights", "512,256,128,64,32,16,8,4,2,0"});
        fails(check, result, 2, "positive whole numbers");
    });

    test("code fails: no code holds long enough", [&](Check& check) {
        const Run result = run({"code", "--file", path("code_a.dat"), "--code", fine, "--vdd", "0.7",
                                "--code-hold", "5e-9"});
        fails(check, result, 1, "no code holds");
    });
}

void lock_cases()
{
    test("lock limits: 50 cycles, 5 ps, 200 ppm", [](Check& check) {
        const LockLimits limits;
        check.that(limits.cycles == 50, "cycles");
        check.near("max_error", limits.max_error, 5e-12, 0);
        check.near("max_ppm", limits.max_ppm, 200, 0);
    });

    test("lock = 1: every criterion met", [](Check& check) {
        const Run result = run(lock_args("v(fb)", low_fine, "4e9"));
        check.near("locked", figure(check, result, "locked"), 1, 0);
        check.near("max_error_ps", figure(check, result, "max_error_ps"), 4.5, 1e-3);
        check.near("mean_error_ps", figure(check, result, "mean_error_ps"), 3.5 / 9, 1e-3);
        check.near("freq_ppm", figure(check, result, "freq_ppm"), 0.0, 0.01);
        check.near("fine_min", figure(check, result, "fine_min"), 1, 0);
        check.near("fine_max", figure(check, result, "fine_max"), 6, 0);
        check.near("power_mw", figure(check, result, "power_mw"), 9.8, 1e-4);
        check.that(result.figures.count("settle_ns") == 0, "settle_ns printed without --band");
    });

    test("lock = 1: fine code up to 1022", [](Check& check) {
        const Run result = run(lock_args("v(fb)", code_lines("high", "fine"), "4e9"));
        check.near("locked", figure(check, result, "locked"), 1, 0);
        check.near("fine_min", figure(check, result, "fine_min"), 1017, 0);
        check.near("fine_max", figure(check, result, "fine_max"), 1022, 0);
    });

    test("lock = 1: 150 ppm from the target", [](Check& check) {
        const Run result = run(lock_args("v(fb)", low_fine, "4.0006e9"));
        check.near("locked", figure(check, result, "locked"), 1, 0);
        check.near("freq_ppm", figure(check, result, "freq_ppm"), -149.98, 0.01);
    });

    test("lock = 0: one edge 6 ps late", [](Check& check) {
        const Run result = run(lock_args("v(fb_late)", low_fine, "4e9"));
        check.near("locked", figure(check, result, "locked"), 0, 0);
        check.near("max_error_ps", figure(check, result, "max_error_ps"), 6.0, 1e-3);
        check.near("mean_error_ps", figure(check, result, "mean_error_ps"), 5.0 / 9, 1e-3);
    });

    test("lock = 0: one edge 6 ps early", [](Check& check) {
        const Run result = run(lock_args("v(fb_early)", low_fine, "4e9"));
        check.near("locked", figure(check, result, "locked"), 0, 0);
        check.near("max_error_ps", figure(check, result, "max_error_ps"), 6.0, 1e-3);
        check.near("mean_error_ps", figure(check, result, "mean_error_ps"), -0.5, 1e-3);
    });

    test("lock = 0: output 250 ppm slow", [](Check& check) {
        const Run result = run(lock_args("v(fb)", low_fine, "4.001e9"));
        check.near("locked", figure(check, result, "locked"), 0, 0);
        check.near("freq_ppm", figure(check, result, "freq_ppm"), -249.94, 0.01);
    });

    test("lock = 0: output 250 ppm fast", [](Check& check) {
        const Run result = run(lock_args("v(fb)", low_fine, "3.999e9"));
        check.near("locked", figure(check, result, "locked"), 0, 0);
        check.near("freq_ppm", figure(check, result, "freq_ppm"), 250.06, 0.01);
    });

    test("lock = 0: fine code reaches 0", [](Check& check) {
        const Run result = run(lock_args("v(fb)", code_lines("low", "zero"), "4e9"));
        check.near("locked", figure(check, result, "locked"), 0, 0);
        check.near("fine_min", figure(check, result, "fine_min"), 0, 0);
        check.near("max_error_ps", figure(check, result, "max_error_ps"), 4.5, 1e-3);
    });

    test("lock = 0: fine code reaches 1023", [](Check& check) {
        const Run result = run(lock_args("v(fb)", code_lines("high", "full"), "4e9"));
        check.near("locked", figure(check, result, "locked"), 0, 0);
        check.near("fine_max", figure(check, result, "fine_max"), 1023, 0);
        check.near("max_error_ps", figure(check, result, "max_error_ps"), 4.5, 1e-3);
    });

    test("lock = 0: window stretched over the start-up cycles", [](Check& check) {
        std::vector<std::string> args = lock_args("v(fb)", low_fine, "4e9");
        args.back() = "11";
        const Run result = run(args);
        check.near("locked", figure(check, result, "locked"), 0, 0);
        check.near("max_error_ps", figure(check, result, "max_error_ps"), 30.0, 1e-3);
    });

    test("lock fails: record shorter than the default 50 cycles", [](Check& check) {
        std::vector<std::string> args = lock_args("v(fb)", low_fine, "4e9");
        args.resize(args.size() - 2);
        const Run result = run(args);
        fails(check, result, 1, "11 complete reference cycles, 50 needed");
        no_figures(check, result);
    });

    test("lock: settling to 5 ps from time 0", [](Check& check) {
        const Run result = run(plus(lock_args("v(fb)", low_fine, "4e9"),
                                    {"--band", "5e-12", "--start", "0", "--hold", "5"}));
        check.near("locked", figure(check, result, "locked"), 1, 0);
        check.near("settle_ns", figure(check, result, "settle_ns"), 3.5, 1e-6);
    });

    test("lock fails: settling not held for the default 10 edges", [](Check& check) {
        const Run result = run(plus(lock_args("v(fb)", low_fine, "4e9"), {"--band", "5e-12", "--start", "0"}));
        fails(check, result, 1, "does not settle");
        check.near("locked", figure(check, result, "locked"), 1, 0);
        check.that(result.figures.count("settle_ns") == 0, "printed settle_ns");
    });
}

void ratio_cases()
{
    test("ratio: 16 output periods in every feedback period", [](Check& check) {
        const Run result = run({"ratio", "--file", path("ratio.dat"), "--out", "v(out)", "--fb", "v(fb)", "--vdd", "0.7"});
        check.near("ratio_min", figure(check, result, "ratio_min"), 16, 0);
        check.near("ratio_max", figure(check, result, "ratio_max"), 16, 0);
        check.near("ratio_periods", figure(check, result, "ratio_periods"), 5, 0);
    });

    test("ratio: one slipped period reads 17", [](Check& check) {
        const Run result = run({"ratio", "--file", path("ratio.dat"), "--out", "v(out)", "--fb", "v(fb_slip)", "--vdd", "0.7"});
        check.near("ratio_min", figure(check, result, "ratio_min"), 16, 0);
        check.near("ratio_max", figure(check, result, "ratio_max"), 17, 0);
    });

    test("ratio: swapped clocks read at most one edge a period", [](Check& check) {
        const Run result = run({"ratio", "--file", path("ratio.dat"), "--out", "v(fb)", "--fb", "v(out)", "--vdd", "0.7"});
        check.near("ratio_max", figure(check, result, "ratio_max"), 1, 0);
    });

    test("ratio fails: a window with one feedback edge", [](Check& check) {
        const Run result = run({"ratio", "--file", path("ratio.dat"), "--out", "v(out)", "--fb", "v(fb)", "--vdd", "0.7", "--from",
                                "1e-9", "--to", "5e-9"});
        fails(check, result, 1, "fewer than two slow edges");
        no_figures(check, result);
    });
}

void usage_cases()
{
    const std::vector<std::pair<std::vector<std::string>, std::string>> cases{
        {{}, "usage"},
        {{"jitter"}, "unknown command jitter"},
        {{"period", "--file", "x.dat", "--signal", "v(a)"}, "give --vdd or --threshold"},
        {{"period", "--file", "x.dat", "--signal", "v(a)", "--vdd"}, "needs a value"},
        {{"period", "--file", "x.dat", "--signal", "v(a)", "--vdd", "0.7V"}, "needs a number"},
        {{"period", "--file", "x.dat", "--signal", "v(a)", "--vdd", "0.7", "--ref", "v(b)"}, "does not apply"},
        {{"period", "--file", "x.dat", "--signal", "v(a)", "--vdd", "0.7", "--vdd", "0.7"}, "given twice"},
        {{"edges", "--file", "x.dat", "--ref", "v(a)", "--fb", "v(b)", "--vdd", "0.7", "--hold", "3"}, "only applies with --band"},
        {{"power", "--file", "x.dat", "--supply", "i(a),,i(b)", "--vdd", "0.7"}, "empty name"},
        {{"lock", "--file", "x.dat", "--from", "0"}, "do not apply"},
    };
    for (const auto& [args, message] : cases) {
        std::string name = "usage fails:";
        for (const std::string& arg : args)
            name += " " + arg;
        test(name, [&, args = args, message = message](Check& check) { fails(check, run(args), 2, message); });
    }

    test("usage: help", [](Check& check) {
        const Run result = run({"help"});
        check.that(result.status == 0 && result.output.find("lock") != std::string::npos, "help text");
    });

    test("list: commas inside parentheses stay in the name", [](Check& check) {
        const Run result = run({"power", "--file", path("power_constant.dat"), "--supply", "i(vdd),v(a,b)",
                                "--vdd", "0.7"});
        fails(check, result, 1, "no vector v(a,b)");
    });
}

void binary_cases()
{
    test("binary: exit status 0, 1 and 2", [](Check& check) {
        const std::string square = "--file " + path("square.dat") + " --signal 'v(clk)' --vdd 0.7";
        check.that(run_binary("period " + square) == 0, "good file");
        check.that(run_binary("period --file " + path("no_such_file.dat") + " --signal 'v(clk)' --vdd 0.7") == 1,
                   "missing file");
        check.that(run_binary("period --file " + path("garbled.dat") + " --signal 'v(a)' --vdd 0.7") == 1,
                   "garbled file");
        check.that(run_binary("") == 2, "no arguments");
    });
}

// SPUR LEVEL

// Rising edges of a clock at carrier Hz whose phase carries tones of (offset Hz, deviation rad).
std::vector<double> modulated(double carrier, const std::vector<std::pair<double, double>>& tones, double span,
                              double jitter = 0.0)
{
    constexpr double pi = 3.14159265358979323846;
    std::mt19937_64 random(5);
    std::normal_distribution<double> gauss;
    std::vector<double> edges;
    for (long k = 0; k < static_cast<long>(span * carrier); ++k) {
        const double t = 3e-12 + k / carrier;
        double phase = 0.0;
        for (const auto& [offset, deviation] : tones)
            phase += deviation * std::sin(2 * pi * offset * t + 0.3);
        edges.push_back(t + phase / (2 * pi * carrier) + jitter * gauss(random));
    }
    return edges;
}

double sideband_dbc(double deviation)
{
    return 20 * std::log10(std::cyl_bessel_j(1.0, deviation) / std::cyl_bessel_j(0.0, deviation));
}

void spur_cases()
{
    test("spur: -40 dBc at 250 MHz on a carrier off its nominal", [](Check& check) {
        const Spur spur = spur_level(modulated(4.0013e9, {{250e6, 0.02}}, 200e-9), 250e6);
        check.near("spur dBc", spur.dbc, sideband_dbc(0.02), 0.02);
        check.near("carrier GHz", spur.carrier * 1e-9, 4.0013, 1e-6);
        check.that(spur.periods == 49, "the edges span just under 50 periods, got " + std::to_string(spur.periods));
    });

    test("spur: twice the deviation reads 6 dB higher", [](Check& check) {
        const double small = spur_level(modulated(4e9, {{250e6, 0.02}}, 200e-9), 250e6).dbc;
        const double large = spur_level(modulated(4e9, {{250e6, 0.04}}, 200e-9), 250e6).dbc;
        check.near("large minus small", large - small, sideband_dbc(0.04) - sideband_dbc(0.02), 0.02);
        check.that(large - small > 5.9, "the larger spur must read about 6 dB higher");
    });

    test("spur: a larger tone at another offset is left out, read in both orders", [](Check& check) {
        const std::vector<double> edges = modulated(2.5e9, {{250e6, 0.01}, {62.5e6, 0.06}}, 400e-9);
        check.near("at 250 MHz", spur_level(edges, 250e6).dbc, sideband_dbc(0.01), 0.05);
        check.near("at 62.5 MHz", spur_level(edges, 62.5e6).dbc, sideband_dbc(0.06), 0.05);
        const std::vector<double> swapped = modulated(2.5e9, {{250e6, 0.06}, {62.5e6, 0.01}}, 400e-9);
        check.near("swapped, at 250 MHz", spur_level(swapped, 250e6).dbc, sideband_dbc(0.06), 0.05);
        check.near("swapped, at 62.5 MHz", spur_level(swapped, 62.5e6).dbc, sideband_dbc(0.01), 0.05);
    });

    test("spur: random edge jitter moves a -35 dBc spur by under 0.3 dB", [](Check& check) {
        const double deviation = 2 * std::pow(10.0, -35.0 / 20.0);
        const Spur spur = spur_level(modulated(4e9, {{250e6, deviation}}, 400e-9, 0.3e-12), 250e6);
        check.near("spur dBc", spur.dbc, sideband_dbc(deviation), 0.3);
    });

    test("spur: fails on too short a record, unordered edges or a zero offset", [](Check& check) {
        const std::vector<double> edges = modulated(4e9, {{250e6, 0.02}}, 200e-9);
        check.throws("three periods", [] { spur_level(modulated(4e9, {{250e6, 0.02}}, 14e-9), 250e6); });
        check.throws("ten edges", [&] { spur_level(std::vector<double>(edges.begin(), edges.begin() + 10), 1e3); });
        std::vector<double> unordered = edges;
        std::swap(unordered[20], unordered[21]);
        check.throws("unordered edges", [&] { spur_level(unordered, 250e6); });
        check.throws("zero offset", [&] { spur_level(edges, 0.0); });
    });

    test("spur command: 0.02 and 0.04 rad lines beside a 62.5 MHz tone", [](Check& check) {
        const Run a = run({"spur", "--file", path("spur.dat"), "--signal", "v(clk_a)", "--vdd", "0.7",
                           "--offset", "250e6"});
        const Run b = run({"spur", "--file", path("spur.dat"), "--signal", "v(clk_b)", "--vdd", "0.7",
                           "--offset", "250e6"});
        check.near("clk_a spur_dbc", figure(check, a, "spur_dbc"), sideband_dbc(0.02), 0.1);
        check.near("clk_b spur_dbc", figure(check, b, "spur_dbc"), sideband_dbc(0.04), 0.1);
        check.near("carrier_ghz", figure(check, a, "carrier_ghz"), 4.0, 1e-5);
    });

    test("spur command: missing offset is a usage error, a garbled file fails", [](Check& check) {
        const Run missing = run({"spur", "--file", path("spur.dat"), "--signal", "v(clk_a)", "--vdd", "0.7"});
        fails(check, missing, 2, "--offset is required");
        const Run garbled = run({"spur", "--file", path("garbled.dat"), "--signal", "v(a)", "--vdd", "0.7",
                                 "--offset", "250e6"});
        fails(check, garbled, 1, "not a finite number");
        no_figures(check, garbled);
    });
}

int write_cases(const std::string& directory)
{
    for (const auto& file : flebo::measure::cases::generated()) {
        std::ofstream stream(directory + "/" + file.name, std::ios::binary);
        stream << file.text;
        if (!stream) {
            std::cerr << "cannot write " << directory << "/" << file.name << "\n";
            return 1;
        }
        std::cout << "wrote " << directory << "/" << file.name << "\n";
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc == 3 && std::string(argv[1]) == "--write")
        return write_cases(argv[2]);
    if (argc != 3) {
        std::cerr << "usage: measure-test CASE_DIRECTORY FLEBO_MEASURE_BINARY\n"
                     "       measure-test --write CASE_DIRECTORY\n";
        return 2;
    }
    case_directory = argv[1];
    binary = argv[2];

    reader_cases();
    period_cases();
    edge_cases();
    step_cases();
    power_cases();
    code_cases();
    lock_cases();
    usage_cases();
    binary_cases();
    spur_cases();
    ratio_cases();

    std::cout << "measure tests: " << tally.passed << " passed, " << tally.failed << " failed\n";
    return tally.failed == 0 ? 0 : 1;
}
