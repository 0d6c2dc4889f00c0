#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <memory>

#include "measure.hpp"
#include "spectrum.hpp"
#include "spur.hpp"

namespace flebo::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;

LoopSettings quiet(LoopSettings settings)
{
    settings.dco.noise = false;
    settings.detector.noise = 0.0;
    return settings;
}

// Edge errors t_fb - t_ref of a closed-loop record, through the measurement code that reads the
// transistor loop. The last reference edge is left out because its feedback edge may not have come.
measure::EdgeErrors loop_errors(const Record& record, double period)
{
    if (record.reference.size() < 3 || record.feedback.empty())
        throw ModelError("the loop record holds too few edges");
    const measure::Window seen{record.closed - 0.5 * period, std::max(record.feedback.back(), record.reference.back())};
    const measure::Window window{record.reference.front(), record.reference[record.reference.size() - 2]};
    return measure::edge_errors(record.reference, record.feedback, window, seen);
}

// Warm codes and gains from the table unless loop.cold is set, when the logic calibrates itself from
// its trim registers.
std::unique_ptr<Loop> start_loop(const Setup& setup, const LoopSettings& settings, const Start& start, double error,
                                 bool keep_output)
{
    if (setup.parameters.get_int("loop.cold", 0) != 0)
        return std::make_unique<Loop>(settings, setup.table, start.ratio, ColdStart{trim_registers(setup.parameters)},
                                      error, keep_output);
    return std::make_unique<Loop>(settings, setup.table, start.ratio, start.gains, start.preset, error, keep_output);
}

int count_of(const Parameters& parameters, const std::string& name, int fallback)
{
    const int value = parameters.get_int(name, fallback);
    if (value < 1)
        throw ModelError(name + " must be at least 1");
    return value;
}

}  // namespace

Setup::Setup(const Parameters& parameters) : parameters(parameters), table(parameters), loop(loop_settings(parameters))
{
}

TrimRegisters trim_registers(const Parameters& parameters)
{
    TrimRegisters trim;
    trim.crossover_khz = static_cast<int>(std::lround(parameters.get("trim.fu_hz") / 1e3));
    trim.zero_khz = static_cast<int>(std::lround(parameters.get("trim.fz_hz") / 1e3));
    trim.sigma_j = static_cast<int>(std::lround(parameters.get("trim.sigma_ps") * 16));
    trim.adapt_target = parameters.get_int("logic.adapt_target", trim.adapt_target);
    trim.adapt = parameters.get_int("logic.adapt", 1) != 0;
    if (trim.crossover_khz < 1 || trim.crossover_khz > 8191 || trim.zero_khz < 1 || trim.zero_khz > 8191)
        throw ModelError("trim.fu_hz and trim.fz_hz must lie within 1 kHz to 8.191 MHz");
    if (trim.sigma_j < 1 || trim.sigma_j > 255)
        throw ModelError("trim.sigma_ps must lie within 1/16 ps to 15.9 ps");
    if (trim.adapt_target < 0 || trim.adapt_target > 4095)
        throw ModelError("logic.adapt_target must lie within 0 to 4095");
    return trim;
}

Start prepare(const Setup& setup, int ratio)
{
    const Parameters& parameters = setup.parameters;
    Start start;
    start.ratio = ratio;
    start.target = ratio * setup.loop.reference.frequency;
    start.preset = setup.table.preset(start.target);
    start.kdco = setup.table.gain(start.preset.band, start.preset.fine);

    if (parameters.has("logic.kp") || parameters.has("logic.ki")) {
        start.gains = {parameters.get_int("logic.kp"), parameters.get_int("logic.ki")};
    } else {
        const double sigma = parameters.get("trim.sigma_ps") * ps;
        const double crossover = parameters.get("trim.fu_hz");
        const double zero = parameters.get("trim.fz_hz");
        const double margin = std::atan2(crossover, zero);
        const double detector_gain = std::sqrt(2 / pi) / sigma;
        const double proportional_hz = 2 * pi * crossover * start.target * std::sin(margin) / detector_gain;
        const int kp = static_cast<int>(std::lround(8 * proportional_hz / start.kdco));
        const int ki = static_cast<int>(std::lround(kp * 256 * 2 * pi * zero / setup.loop.reference.frequency));
        start.gains = {kp, ki};
    }
    if (start.gains.kp < 0 || start.gains.kp > 63 || start.gains.ki < 0 || start.gains.ki > 1023)
        throw ModelError("KP " + std::to_string(start.gains.kp) + " or KI " + std::to_string(start.gains.ki) +
                         " does not fit its register");
    return start;
}

// STEP RESPONSE

StepResult step_response(const Setup& setup, int ratio, double step, int cycles)
{
    if (cycles < static_cast<int>(measure::step_limit_edges) + 11)
        throw ModelError("a step run needs at least 62 reference cycles, 51 edges of them for the limit cycle");
    const Start start = prepare(setup, ratio);
    const std::unique_ptr<Loop> loop = start_loop(setup, quiet(setup.loop), start, step, false);
    loop->run(cycles);
    const measure::EdgeErrors errors = loop_errors(loop->record(), loop->reference_period());
    const measure::StepFigures figures = measure::step_figures(errors);
    return {figures.settle, figures.excursion, figures.overshoot, figures.limit_cycle, errors.error};
}

// LOOP RESPONSE

// Each tone runs its own loop from the warm start: the reference is phase-modulated by a small
// sinusoid while the loop's own noise keeps the sign detector linear.
Bandwidth bandwidth(const Setup& setup, int ratio, const std::vector<double>& tones)
{
    const Parameters& parameters = setup.parameters;
    const double amplitude = parameters.get("bw.amplitude_ps", 0.75) * ps;
    const int settle = count_of(parameters, "bw.settle_cycles", 2000);
    const int cycles = count_of(parameters, "bw.cycles", 200000);
    const Start start = prepare(setup, ratio);
    const double period = 1.0 / setup.loop.reference.frequency;
    if (!setup.loop.dco.noise)
        throw ModelError("the loop response needs the loop's own noise to linearise the detector (noise.on = 1)");

    Bandwidth result;
    result.peaking = -INFINITY;
    long equal = 0;
    long pairs = 0;
    long under_step = 0;
    long edges = 0;
    for (double requested : tones) {
        // whole modulation periods in the measured record
        const double span = cycles * period;
        const double frequency = std::max(1.0, std::round(requested * span)) / span;

        LoopSettings settings = setup.loop;
        settings.reference.amplitude = amplitude;
        settings.reference.modulation = frequency;
        settings.step_cycles = settle / 2;
        const std::unique_ptr<Loop> loop = start_loop(setup, settings, start, 0.0, false);
        loop->run(settle + cycles + 2);
        result.gains = loop->gains();
        const Record& record = loop->record();
        const measure::EdgeErrors errors = loop_errors(record, period);

        std::vector<double> time, reference, feedback;
        for (int k = settle; k < settle + cycles; ++k) {
            const double drift = record.reference[k] - record.ideal[k];
            time.push_back(record.ideal[k]);
            reference.push_back(drift);
            feedback.push_back(drift + errors.error[k]);
        }
        for (std::size_t k = settle + 1; k < record.decisions.size(); ++k, ++pairs)
            equal += record.decisions[k] == record.decisions[k - 1];
        if (record.step_code >= 0) {
            if (result.step_code < 0)
                result.step_code = record.step_code;
            for (int k = settle; k < settle + cycles; ++k, ++edges)
                under_step += record.fine[k] == record.step_code;
        }

        const Tone tone{frequency, tone_response(time, reference, feedback, frequency)};
        result.tones.push_back(tone);
        result.peaking = std::max(result.peaking, 20 * std::log10(std::abs(tone.response)));
    }

    const LoopFit guess = loop_guess(parameters.get("trim.fu_hz", 4e6), parameters.get("trim.fz_hz", 1.2e6),
                                     2.5 * period);
    result.equal_share = static_cast<double>(equal) / static_cast<double>(pairs);
    if (edges > 0)
        result.on_step = static_cast<double>(under_step) / static_cast<double>(edges);
    result.fit = fit_loop(result.tones, guess);
    result.crossover = crossover(result.fit);
    result.margin = phase_margin(result.fit);
    return result;
}

// RANDOM JITTER

// The output's excess time at every DCO edge, against the ideal 1/(N f_ref), gives the phase
// spectrum. Each source's part is its open-loop spectrum through the fitted loop: the DCO's through
// 1/(1 + G), the detector's input noise through G/(1 + G).
Jitter jitter(const Setup& setup, int ratio, const LoopFit& fit)
{
    const Parameters& parameters = setup.parameters;
    const int settle = count_of(parameters, "jitter.settle_cycles", 2000);
    const int cycles = count_of(parameters, "jitter.cycles", 100000);
    const int segment = count_of(parameters, "jitter.segment", 1 << 19);
    const double from = 10e3;
    const double to = 125e6;
    if (!setup.loop.dco.noise)
        throw ModelError("random jitter needs the noise sources (noise.on = 1)");

    const Start start = prepare(setup, ratio);
    const std::unique_ptr<Loop> loop = start_loop(setup, setup.loop, start, 0.0, true);
    loop->run(settle + cycles);
    const Record& record = loop->record();

    const double begin = record.reference[settle];
    const auto first = std::lower_bound(record.output.begin(), record.output.end(), begin);
    const double period = 1.0 / start.target;
    std::vector<double> excess;
    for (auto edge = first; edge != record.output.end(); ++edge)
        excess.push_back(*edge - *first - period * static_cast<double>(edge - first));

    Jitter result;
    result.total = std::sqrt(integrate(welch(excess, start.target, static_cast<std::size_t>(segment)), from, to));

    // PARTS
    const DcoSettings& dco = setup.loop.dco;
    const double reference = setup.loop.reference.frequency;
    const double detector = setup.loop.detector.noise;
    double white = 0.0, flicker = 0.0, pd = 0.0;
    const int points = 4000;
    const double ratio_step = std::pow(to / from, 1.0 / points);
    for (int k = 0; k < points; ++k) {
        const double f = from * std::pow(ratio_step, k + 0.5);
        const double width = from * std::pow(ratio_step, k) * (ratio_step - 1);
        const std::complex<double> g = open_loop(fit, f);
        const double error_gain = std::norm(1.0 / (1.0 + g));
        const double track_gain = std::norm(g / (1.0 + g));
        const double white_x = 2 * dco.white_level / std::pow(2 * pi * f, 2);
        white += white_x * error_gain * width;
        flicker += white_x * dco.flicker_corner / f * error_gain * width;
        if (f < 0.5 * reference)
            pd += 2 * detector * detector / reference * track_gain * width;
    }
    result.parts = {{"dco_white", std::sqrt(white)}, {"dco_flicker", std::sqrt(flicker)}, {"detector", std::sqrt(pd)}};
    const double other = result.total * result.total - white - flicker - pd;
    result.parts.emplace_back("other", std::sqrt(std::max(0.0, other)));
    return result;
}

// REFERENCE SPUR

// The floor is the mean sideband power at eight offsets beside the reference, from the same record.
SpurResult reference_spur(const Setup& setup, int ratio)
{
    const Parameters& parameters = setup.parameters;
    const int settle = count_of(parameters, "spur.settle_cycles", 2000);
    const int cycles = count_of(parameters, "spur.cycles", 20000);
    const Start start = prepare(setup, ratio);
    const std::unique_ptr<Loop> loop = start_loop(setup, setup.loop, start, 0.0, true);
    loop->run(settle + cycles);
    const Record& record = loop->record();
    const auto first = std::lower_bound(record.output.begin(), record.output.end(), record.reference[settle]);
    const std::vector<double> edges(first, record.output.end());
    const double reference = setup.loop.reference.frequency;
    SpurResult result{measure::spur_level(edges, reference).dbc, 0.0};
    if (!std::isfinite(result.level))
        throw ModelError("no reference sideband above the numerical floor");
    double power = 0.0;
    for (int j : {-4, -3, -2, -1, 1, 2, 3, 4})
        power += std::pow(10.0, measure::spur_level(edges, reference * (1 + 0.002 * j)).dbc / 10) / 8;
    result.floor = 10 * std::log10(power);
    return result;
}

// WARM START

// Start errors spread over one reference period, from -T/2 to T/2, for every ratio. A case has settled
// when the edge error stays within the band for the hold count.
Settling warm_settling(const Setup& setup, const std::vector<int>& ratios, int phases)
{
    const Parameters& parameters = setup.parameters;
    const int cycles = count_of(parameters, "settle.max_cycles", 10000);
    const double band = parameters.get("settle.band_ps", 5.0) * ps;
    const int hold = count_of(parameters, "settle.hold", 50);
    const double period = 1.0 / setup.loop.reference.frequency;

    Settling result{0, 0, 0.0, 0, 0.0};
    for (int ratio : ratios) {
        const Start start = prepare(setup, ratio);
        for (int phase = 0; phase < phases; ++phase) {
            const double error = ((phase + 0.5) / phases - 0.5) * period;
            Loop loop(quiet(setup.loop), setup.table, ratio, start.gains, start.preset, error, false);
            loop.run(cycles);
            ++result.cases;
            try {
                const measure::EdgeErrors errors = loop_errors(loop.record(), period);
                const double time = measure::settling_time(errors, band, loop.record().closed, hold);
                if (time > result.worst) {
                    result.worst = time;
                    result.worst_ratio = ratio;
                    result.worst_error = error;
                }
            } catch (const measure::MeasureError&) {
                ++result.unsettled;
            }
        }
    }
    return result;
}

// COLD START

LockTimes lock_times(const Setup& setup, const std::vector<int>& ratios, int phases)
{
    const int cycles = count_of(setup.parameters, "settle.max_cycles", 10000);
    const double period = 1.0 / setup.loop.reference.frequency;
    const TrimRegisters trim = trim_registers(setup.parameters);
    LockTimes result{0, 0, 0.0, 0, 0.0};
    for (int ratio : ratios)
        for (int phase = 0; phase < phases; ++phase) {
            const double start = period * phase / phases;
            Loop loop(setup.loop, setup.table, ratio, ColdStart{trim, start, true}, 0.0, false);
            loop.run(cycles, true);
            ++result.cases;
            const double time = loop.record().locked;
            if (time < 0.0) {
                ++result.failed;
            } else if (time > result.worst) {
                result.worst = time;
                result.worst_ratio = ratio;
                result.worst_phase = start;
            }
        }
    return result;
}

// TEMPERATURE AND SUPPLY RAMP
// The loop runs with its noise, because the gain adaptation drives KP to its floor in a noiseless
// loop and the handover's landing error then takes hundreds of cycles to work off.

Ramp ramp(const Setup& setup, int ratio)
{
    namespace state = sequencer_state;
    const double span = setup.loop.environment.ramp;
    if (!(span > 0.0))
        throw ModelError("a ramp run needs env.ramp_us");
    const int settle = count_of(setup.parameters, "ramp.settle_cycles", 2000);
    const int cycles = settle + static_cast<int>(std::ceil(span * setup.loop.reference.frequency));
    const Start start = prepare(setup, ratio);
    const std::unique_ptr<Loop> loop = start_loop(setup, setup.loop, start, 0.0, false);
    loop->watch();

    // A start where no band holds the target, as at the hot end of the fast corner, is a failed case
    // of the ramp rather than an error of the run.
    try {
        loop->run(cycles);
    } catch (const ModelError&) {
        if (loop->record().locked >= 0.0)
            throw;
        return Ramp{0, 0, 0, 0, 0.0, 0, 0, 0, 0.0, 1};
    }
    const Record& record = loop->record();
    const measure::EdgeErrors errors = loop_errors(record, loop->reference_period());

    Ramp result{1 << 30, -1, 1 << 30, -1, 0.0, 0, 0, 0, 0.0, 0};
    for (std::size_t k = 0; k < record.fine.size(); ++k) {
        result.fine_min = std::min(result.fine_min, record.fine[k]);
        result.fine_max = std::max(result.fine_max, record.fine[k]);
        result.band_min = std::min(result.band_min, record.band[k]);
        result.band_max = std::max(result.band_max, record.band[k]);
        if (k > 0 && record.band[k] != record.band[k - 1])
            ++result.handovers;
    }
    for (std::size_t k = static_cast<std::size_t>(settle); k < errors.error.size(); ++k)
        result.max_error = std::max(result.max_error, std::fabs(errors.error[k]));

    // LOCK HELD
    // A window of 32 reference periods counts the output cycles as the lock detector does, so the
    // drift of the edge error across it, times the output frequency, is the count's error.
    const Watch& watch = loop->watched();
    // The flags are kept only when one changes, so the state at closing comes from the entries before it.
    bool was_locked = false;
    for (const Watch::Flags& entry : watch.flags) {
        if (entry.time >= record.closed && was_locked && !entry.locked)
            ++result.lock_drops;
        was_locked = entry.locked;
    }
    for (const Watch::Edge& edge : watch.edges)
        if (edge.time >= record.closed && (edge.status.state == state::search || edge.status.state == state::trim))
            ++result.searches;
    const double output = ratio * setup.loop.reference.frequency;
    for (std::size_t k = 0; k + 32 < errors.error.size(); ++k)
        result.window_cycles = std::max(result.window_cycles, std::fabs(errors.error[k + 32] - errors.error[k]) * output);
    return result;
}

// REFERENCE LOSS

Loss reference_loss(const Setup& setup, int ratio)
{
    const Parameters& parameters = setup.parameters;
    const int settle = count_of(parameters, "loss.settle_cycles", 2000);
    const int missing = count_of(parameters, "loss.cycles", 64);
    const double period = 1.0 / setup.loop.reference.frequency;
    const Start start = prepare(setup, ratio);

    LoopSettings settings = setup.loop;
    settings.reference.loss_time = settle * period;
    settings.reference.loss_cycles = missing;
    const std::unique_ptr<Loop> loop = start_loop(setup, settings, start, 0.0, true);
    loop->run(settle + 16);
    const Record& record = loop->record();

    Loss result{0.0, 0};
    const double begin = record.closed + settle * period;
    for (int window = 0; window + 8 <= missing; window += 8) {
        const auto first = std::lower_bound(record.output.begin(), record.output.end(), begin + window * period);
        const auto last = std::lower_bound(first, record.output.end(), begin + (window + 8) * period) - 1;
        if (last - first < 8)
            throw ModelError("too few output edges in a window of the reference loss");
        const double frequency = static_cast<double>(last - first) / (*last - *first);
        result.drift = std::max(result.drift, std::fabs(frequency / start.target - 1));
        ++result.windows;
    }
    if (result.windows == 0)
        throw ModelError("loss.cycles must cover at least one window of eight reference periods");
    return result;
}

// CPU TIME

double cpu_per_microsecond(const Setup& setup, int ratio)
{
    const double span = setup.parameters.get("cpu.us", 10.0) * 1e-6;
    const int cycles = static_cast<int>(std::ceil(span * setup.loop.reference.frequency));
    const Start start = prepare(setup, ratio);
    const std::clock_t begin = std::clock();
    const std::unique_ptr<Loop> loop = start_loop(setup, setup.loop, start, 0.0, false);
    loop->run(cycles);
    const double seconds = static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC;
    return seconds / (cycles / setup.loop.reference.frequency * 1e6);
}

}  // namespace flebo::model
