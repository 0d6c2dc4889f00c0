#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "logic_bench.hpp"
#include "measure.hpp"
#include "parameters.hpp"
#include "preset.hpp"
#include "runs.hpp"
#include "waveform.hpp"

using namespace flebo::model;
namespace measure = flebo::measure;

namespace {

const char* const usage_text =
    "usage: flebo-model COMMAND --params FILE [--ratio N,...] [--tones MHZ,...] [--phases N] [--trace]\n"
    "                   [--logic LIBRARY]\n"
    "                   [name=number]...\n"
    "\n"
    "  step       step_settle_ns step_excursion_ps step_overshoot_ps    noiseless 20 ps start error\n"
    "  bandwidth  ugb_mhz pm_deg for each ratio                          phase-modulated reference\n"
    "  jitter     jitter_ps and each source's part                       at ratio 16 unless given\n"
    "  spur       spur_dbc                                               with the file's pd.offset_ps\n"
    "  settle     lock_time_us over ratios and start phases              cold start with noise\n"
    "  warm       warm_settle_us over ratios and start errors            noiseless warm start\n"
    "  ramp       fine and band range, edge error under env ramps\n"
    "  loss       loss_drift_pct                                        output while the reference is missing\n"
    "  cpu        cpu_s_per_us\n"
    "  logic      failures refloss_periods refloss_drift_pct             self-checking bench of the logic\n"
    "  preset     preset_settle_ns preset_excursion_ps                   the loop bench's settling run, --logic LIB\n"
    "  all        every figure above except warm, ramp and loss\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

std::vector<double> numbers(const std::string& text, const std::string& option)
{
    std::vector<double> values;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        values.push_back(parse_number(item, "option " + option));
    if (values.empty())
        throw UsageError("option " + option + " needs a list of numbers");
    return values;
}

std::vector<int> ratios_of(const std::vector<double>& values)
{
    std::vector<int> ratios;
    for (double value : values) {
        if (value != std::floor(value) || value < 10 || value > 16)
            throw UsageError("a division ratio is a whole number from 10 to 16");
        ratios.push_back(static_cast<int>(value));
    }
    return ratios;
}

void figure(const std::string& name, double value, int decimals)
{
    if (!std::isfinite(value))
        throw ModelError(name + " came out as " + std::to_string(value));
    std::printf("%s = %.*f\n", name.c_str(), decimals, value);
    std::fflush(stdout);
}

struct Options {
    std::string command;
    std::string params;
    std::vector<int> ratios;
    std::vector<double> tones{0.5e6, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6, 12e6, 20e6};
    int phases = 16;
    bool trace = false;
    std::string library;
    std::vector<std::string> overrides;
};

Options parse(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no command");
    Options options;
    options.command = argv[1];
    const std::vector<std::string> known{"step", "bandwidth", "jitter", "spur", "settle", "warm", "ramp", "loss", "cpu", "logic", "preset",
                                         "all", "help"};
    if (std::find(known.begin(), known.end(), options.command) == known.end())
        throw UsageError("unknown command " + options.command);
    if (options.command == "help")
        return options;
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word == "--trace") {
            options.trace = true;
        } else if (word.compare(0, 2, "--") == 0) {
            if (i + 1 >= argc)
                throw UsageError("option " + word + " needs a value");
            const std::string value = argv[++i];
            if (word == "--params")
                options.params = value;
            else if (word == "--logic")
                options.library = value;
            else if (word == "--ratio")
                options.ratios = ratios_of(numbers(value, word));
            else if (word == "--tones") {
                options.tones.clear();
                for (double mhz : numbers(value, word))
                    options.tones.push_back(mhz * 1e6);
            } else if (word == "--phases") {
                const std::vector<double> count = numbers(value, word);
                if (count.size() != 1 || count[0] < 1 || count[0] > 256 || count[0] != std::floor(count[0]))
                    throw UsageError("option --phases needs a whole number from 1 to 256");
                options.phases = static_cast<int>(count[0]);
            } else
                throw UsageError("unknown option " + word);
        } else if (word.find('=') != std::string::npos) {
            options.overrides.push_back(word);
        } else {
            throw UsageError("expected an option or name=number, got " + word);
        }
    }
    if (options.params.empty())
        throw UsageError("option --params is required");
    if (options.library.empty() == (options.command == "preset"))
        throw UsageError("option --logic goes with the preset command, which needs it");
    return options;
}

// The settling run of the loop bench, judged by the measurement code's step rule
void preset(const Options& options, const Parameters& parameters)
{
    const std::clock_t begin = std::clock();
    const PresetRun run = preset_run(preset_settings(parameters, options.library));
    const double seconds = static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC;
    const double period = 1.0 / parameters.get("ref.frequency_hz");
    const measure::Window seen{run.reference.front() - 0.5 * period, run.reference.back() + 0.5 * period};
    const measure::EdgeErrors errors = measure::edge_errors(run.reference, run.feedback,
                                                            {run.reference.front(), run.reference.back()}, seen);
    const measure::StepFigures result = measure::step_figures(errors);
    figure("preset_band", run.band, 0);
    figure("preset_fine", run.fine, 0);
    figure("preset_kp", run.kp, 0);
    figure("preset_edges", static_cast<double>(errors.time.size()), 0);
    figure("preset_limit_cycle_ps", result.limit_cycle * 1e12, 3);
    figure("preset_band_ps", result.band * 1e12, 3);
    figure("preset_settle_ns", result.settle * 1e9, 3);
    figure("preset_excursion_ps", result.excursion * 1e12, 3);
    figure("preset_overshoot_ps", result.overshoot * 1e12, 3);
    figure("preset_cpu_s_per_us", seconds / (run.reference.back() * 1e6), 6);
    if (options.trace)
        for (double error : errors.error)
            figure("preset_error_ps", error * 1e12, 3);
}

void run(const Options& options, const Setup& setup)
{
    const std::string& command = options.command;
    const bool all = command == "all";
    const int default_ratio = setup.parameters.get_int("loop.n", 16);
    auto ratios_or = [&](std::vector<int> fallback) { return options.ratios.empty() ? fallback : options.ratios; };

    if (command == "step" || all) {
        const double step = setup.parameters.get("step.ps", 20.0) * 1e-12;
        for (int ratio : ratios_or({default_ratio})) {
            const Start start = prepare(setup, ratio);
            figure("step_band", start.preset.band, 0);
            figure("step_fine", start.preset.fine, 0);
            figure("step_kdco_khz", start.kdco * 1e-3, 3);
            figure("step_kp", start.gains.kp, 0);
            figure("step_ki", start.gains.ki, 0);
            const StepResult result = step_response(setup, ratio, step, setup.parameters.get_int("step.cycles", 82));
            figure("step_settle_ns", result.settle * 1e9, 3);
            figure("step_excursion_ps", result.excursion * 1e12, 3);
            figure("step_overshoot_ps", result.overshoot * 1e12, 3);
            figure("step_limit_cycle_ps", result.limit_cycle * 1e12, 3);
            if (options.trace)
                for (double error : result.errors)
                    figure("step_error_ps", error * 1e12, 3);
        }
    }

    Bandwidth at_jitter_ratio;
    const int jitter_ratio = options.ratios.empty() ? 16 : options.ratios.back();
    bool have_fit = false;
    if (command == "bandwidth" || all) {
        for (int ratio : ratios_or({10, 13, 16})) {
            const Bandwidth result = bandwidth(setup, ratio, options.tones);
            figure("ugb_mhz", result.crossover * 1e-6, 4);
            figure("pm_deg", result.margin, 2);
            figure("bw_ratio", ratio, 0);
            figure("bw_peaking_db", result.peaking, 2);
            figure("bw_equal_share", result.equal_share, 4);
            figure("bw_latency_ns", result.fit.delay * 1e9, 3);
            figure("bw_fit_residual", result.fit.residual, 4);
            figure("bw_kp", result.gains.kp, 0);
            figure("bw_ki", result.gains.ki, 0);
            if (result.step_code >= 0) {
                figure("bw_step_code", result.step_code, 0);
                figure("bw_on_step", result.on_step, 4);
            }
            for (const Tone& tone : result.tones) {
                figure("bw_tone_mhz", tone.frequency * 1e-6, 4);
                figure("bw_gain_db", 20 * std::log10(std::abs(tone.response)), 3);
                figure("bw_phase_deg", std::arg(tone.response) * 180 / 3.14159265358979323846, 2);
                figure("bw_fit_gain_db", 20 * std::log10(std::abs(closed_loop(result.fit, tone.frequency))), 3);
            }
            if (ratio == jitter_ratio) {
                at_jitter_ratio = result;
                have_fit = true;
            }
        }
    }

    if (command == "jitter" || all) {
        if (!have_fit)
            at_jitter_ratio = bandwidth(setup, jitter_ratio, options.tones);
        const Jitter result = jitter(setup, jitter_ratio, at_jitter_ratio.fit);
        figure("jitter_ps", result.total * 1e12, 4);
        for (const auto& [name, value] : result.parts)
            figure("jitter_" + name + "_ps", value * 1e12, 4);
    }

    if (command == "spur" || all)
        for (int ratio : ratios_or({16})) {
            const SpurResult result = reference_spur(setup, ratio);
            figure("spur_dbc", result.level, 2);
            figure("spur_floor_dbc", result.floor, 2);
        }

    if (command == "settle" || all) {
        const LockTimes result = lock_times(setup, ratios_or({10, 11, 12, 13, 14, 15, 16}), options.phases);
        figure("lock_cases", result.cases, 0);
        figure("lock_failed", result.failed, 0);
        if (result.failed < result.cases) {
            figure("lock_time_us", result.worst * 1e6, 4);
            figure("lock_worst_ratio", result.worst_ratio, 0);
            figure("lock_worst_phase_ps", result.worst_phase * 1e12, 1);
        }
    }

    if (command == "warm") {
        const Settling result = warm_settling(setup, ratios_or({10, 11, 12, 13, 14, 15, 16}), options.phases);
        figure("warm_cases", result.cases, 0);
        figure("warm_unsettled", result.unsettled, 0);
        if (result.unsettled < result.cases) {
            figure("warm_settle_us", result.worst * 1e6, 4);
            figure("warm_worst_ratio", result.worst_ratio, 0);
            figure("warm_worst_start_ps", result.worst_error * 1e12, 1);
        }
    }

    if (command == "ramp")
        for (int ratio : ratios_or({default_ratio})) {
            const Ramp result = ramp(setup, ratio);
            figure("ramp_fine_min", result.fine_min, 0);
            figure("ramp_fine_max", result.fine_max, 0);
            figure("ramp_band_min", result.band_min, 0);
            figure("ramp_band_max", result.band_max, 0);
            figure("ramp_max_error_ps", result.max_error * 1e12, 3);
            figure("ramp_lock_drops", result.lock_drops, 0);
            figure("ramp_searches", result.searches, 0);
            figure("ramp_handovers", result.handovers, 0);
            figure("ramp_window_cycles", result.window_cycles, 4);
            figure("ramp_no_lock", result.no_lock, 0);
        }

    if (command == "loss")
        for (int ratio : ratios_or({default_ratio})) {
            const Loss result = reference_loss(setup, ratio);
            figure("loss_drift_pct", result.drift * 100, 4);
            figure("loss_windows", result.windows, 0);
        }

    if (command == "logic") {
        const LogicBenchResult result = logic_bench(setup);
        for (const BenchCheck& check : result.checks)
            std::printf("%s %s%s%s\n", check.passed ? "PASS" : "FAIL", check.name.c_str(),
                        check.detail.empty() ? "" : ": ", check.detail.c_str());
        figure("checks", static_cast<double>(result.checks.size()), 0);
        figure("failures", result.failures(), 0);
        figure("outages", result.outages, 0);
        figure("searches", result.searches, 0);
        figure("lock_worst_us", result.lock_worst * 1e6, 3);
        figure("relock_worst_us", result.relock_worst * 1e6, 3);
        figure("refloss_periods", result.refloss_periods, 3);
        figure("refloss_drift_pct", result.refloss_drift * 100, 4);
        figure("edge_starts", result.edge_starts, 0);
        figure("gear_ratio_worst", result.gear_ratio_worst, 2);
        figure("handovers", result.handovers, 0);
    }

    if (command == "cpu" || all)
        figure("cpu_s_per_us", cpu_per_microsecond(setup, default_ratio), 4);
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        const Options options = parse(argc, argv);
        if (options.command == "help") {
            std::cout << usage_text;
            return 0;
        }
        Parameters parameters = Parameters::from_file(options.params);
        for (const std::string& assignment : options.overrides)
            parameters.set_text(assignment);
        if (options.command == "preset") {
            preset(options, parameters);
        } else {
            const Setup setup(parameters);
            run(options, setup);
        }

        // An override that no run read is most likely misspelt.
        const std::vector<std::string> unread = parameters.unread();
        for (const std::string& assignment : options.overrides) {
            const std::string name = assignment.substr(0, assignment.find('='));
            if (std::find(unread.begin(), unread.end(), name) != unread.end())
                throw ModelError("the override " + name + " was not read by this command");
        }
        return 0;
    } catch (const UsageError& error) {
        std::cerr << "flebo-model: " << error.what() << "\n" << usage_text;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "flebo-model: error: " << error.what() << "\n";
        return 1;
    }
}
