#include "command.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <algorithm>
#include <fstream>
#include <map>
#include <set>
#include <stdexcept>

#include "measure.hpp"
#include "noise.hpp"
#include "spur.hpp"
#include "waveform.hpp"

namespace flebo::measure {

namespace {

const char* const usage_text =
    "usage: flebo-measure COMMAND --file FILE [--OPTION VALUE]...\n"
    "\n"
    "  period      --signal V                                period_ps freq_ghz periods\n"
    "  halfperiod  --signal V                                period_ps high_min_pct low_min_pct half_min_pct\n"
    "  edges       --ref V --fb V [--band S --hold N]        edges max_error_ps mean_error_ps first_error_ps\n"
    "                                                        last_error_ps [settle_ns]\n"
    "  step        --ref V --fb V                            step_edges limit_cycle_ps band_ps settle_ns\n"
    "                                                        excursion_ps overshoot_ps\n"
    "  detector    --ref V --fb V --up V                     flip_ps flip_gap_ps misfits decisions latency_ps\n"
    "  agree       --model X --transistors X                 error_pct\n"
    "  ratio       --out V --fb V                            ratio_min ratio_max ratio_periods\n"
    "  power       --supply I[,I...]                         power_mw\n"
    "  code        --code V,... [--code-weights W,...] [--code-hold S]\n"
    "                                                        code_min code_max\n"
    "  lock        --ref V --fb V --out V --supply I[,I...] --code V,... --target HZ\n"
    "              [--cycles N] [--band S --start S --hold N] [--code-weights W,...] [--code-hold S]\n"
    "                                                        locked max_error_ps mean_error_ps freq_ppm\n"
    "                                                        fine_min fine_max power_mw [settle_ns]\n"
    "  isf         --plus F --minus F --signal V --kicks F --charge C --nodes NODE=V,...\n"
    "              --isf-out F --bias-out F [--threshold V --count N --points N --settle S]\n"
    "                                                        freq_ghz and, a node, h_rms h_dc c_ff swing_mv\n"
    "                                                        gamma_rms gamma_dc\n"
    "  phasenoise  --isf F --spectra F,... --sources F --carrier HZ --power W [--fit-error X --highpass HZ]\n"
    "                                                        pn_*_dbc fom_db white flicker corner_khz\n"
    "                                                        jitter_highpass_ps\n"
    "                                                        period_jitter_fs, a group, pn_1mhz_dbc share_pct\n"
    "  spur        --signal V --offset HZ                    spur_dbc carrier_ghz spur_periods\n"
    "\n"
    "  --vdd VOLTS        supply voltage, needed by power, code and lock\n"
    "  --threshold VOLTS  crossing threshold, vdd/2 by default\n"
    "  --from S --to S    window, the whole record by default (not for lock)\n"
    "\n"
    "Code lines are listed MSB first. Times are in seconds and frequencies in hertz.\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// OPTIONS

class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& allowed)
    {
        for (std::size_t i = 1; i < args.size(); i += 2) {
            const std::string& name = args[i];
            if (name.size() < 3 || name.compare(0, 2, "--") != 0)
                throw UsageError("expected an option, got " + name);
            const std::string key = name.substr(2);
            if (!allowed.count(key))
                throw UsageError("option " + name + " does not apply to " + args[0]);
            if (i + 1 >= args.size())
                throw UsageError("option " + name + " needs a value");
            if (!values_.emplace(key, args[i + 1]).second)
                throw UsageError("option " + name + " is given twice");
        }
    }

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    const std::string& text(const std::string& key) const
    {
        const auto found = values_.find(key);
        if (found == values_.end())
            throw UsageError("option --" + key + " is required");
        return found->second;
    }

    double number(const std::string& key) const
    {
        const std::string& word = text(key);
        char* stop = nullptr;
        const double value = std::strtod(word.c_str(), &stop);
        if (word.empty() || *stop != '\0' || !std::isfinite(value))
            throw UsageError("option --" + key + " needs a number, got " + word);
        return value;
    }

    double number_or(const std::string& key, double fallback) const
    {
        return has(key) ? number(key) : fallback;
    }

    std::size_t count_or(const std::string& key, std::size_t fallback) const
    {
        if (!has(key))
            return fallback;
        const double value = number(key);
        if (value < 1 || value != std::floor(value) || value > 1e9)
            throw UsageError("option --" + key + " needs a positive whole number");
        return static_cast<std::size_t>(value);
    }

    // Commas inside parentheses belong to the name, as in v(a,b).
    std::vector<std::string> list(const std::string& key) const
    {
        std::vector<std::string> names(1);
        int depth = 0;
        for (char c : text(key)) {
            depth += (c == '(') - (c == ')');
            if (c == ',' && depth == 0)
                names.emplace_back();
            else
                names.back() += c;
        }
        for (const std::string& name : names)
            if (name.empty())
                throw UsageError("option --" + key + " has an empty name in " + text(key));
        return names;
    }

private:
    std::map<std::string, std::string> values_;
};

double positive(const Options& options, const std::string& key)
{
    const double value = options.number(key);
    if (!(value > 0.0))
        throw UsageError("option --" + key + " must be positive");
    return value;
}

double threshold_of(const Options& options)
{
    if (options.has("threshold"))
        return options.number("threshold");
    if (options.has("vdd"))
        return 0.5 * positive(options, "vdd");
    throw UsageError("give --vdd or --threshold");
}

// Each code line's weight, in the order of --code; none means binary lines.
std::vector<long> code_weights_of(const Options& options, std::size_t lines)
{
    std::vector<long> weights;
    if (!options.has("code-weights"))
        return weights;
    for (const std::string& item : options.list("code-weights")) {
        std::size_t used = 0;
        long weight = 0;
        try {
            weight = std::stol(item, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != item.size() || weight <= 0)
            throw UsageError("option --code-weights needs positive whole numbers, got " + item);
        weights.push_back(weight);
    }
    if (weights.size() != lines)
        throw UsageError("option --code-weights needs one weight for each --code line");
    return weights;
}

double code_hold_of(const Options& options)
{
    const double hold = options.number_or("code-hold", 100e-12);
    if (hold < 0.0)
        throw UsageError("option --code-hold must not be negative");
    return hold;
}

void need_band(const Options& options)
{
    for (const char* key : {"start", "hold"})
        if (options.has(key) && !options.has("band"))
            throw UsageError(std::string("option --") + key + " only applies with --band");
}

Window window_of(const Options& options, const Waveforms& record)
{
    const Window window{options.number_or("from", record.start()), options.number_or("to", record.end())};
    check_window(window, record_window(record.time));
    return window;
}

void figure(std::ostream& out, const char* name, double value, int decimals)
{
    if (std::fabs(value) < 0.5 * std::pow(10.0, -decimals))
        value = 0.0;
    char text[64];
    std::snprintf(text, sizeof text, "%s = %.*f\n", name, decimals, value);
    out << text << std::flush;
}

std::vector<const std::vector<double>*> columns_of(const Waveforms& record, const std::vector<std::string>& names)
{
    std::vector<const std::vector<double>*> columns;
    for (const std::string& name : names)
        columns.push_back(&record.column(name));
    return columns;
}

std::vector<std::string> joined(std::vector<std::string> first, const std::vector<std::string>& second)
{
    first.insert(first.end(), second.begin(), second.end());
    return first;
}

// COMMANDS

const std::set<std::string> common{"file", "vdd", "threshold", "from", "to"};

std::set<std::string> with(std::set<std::string> keys)
{
    keys.insert(common.begin(), common.end());
    return keys;
}

void period(const Options& options, std::ostream& out)
{
    const std::string signal = options.text("signal");
    const double threshold = threshold_of(options);
    const Waveforms record = read_wrdata(options.text("file"), {signal});
    const Window window = window_of(options, record);

    const Period result = mean_period(crossings(record.trace(signal), threshold, Edge::rising), window);
    figure(out, "period_ps", result.mean * 1e12, 4);
    figure(out, "freq_ghz", result.frequency * 1e-9, 9);
    figure(out, "periods", static_cast<double>(result.count), 0);
}

void halfperiod(const Options& options, std::ostream& out)
{
    const std::string signal = options.text("signal");
    const double threshold = threshold_of(options);
    const Waveforms record = read_wrdata(options.text("file"), {signal});
    const Window window = window_of(options, record);

    const Trace trace = record.trace(signal);
    const HalfPeriods result = half_periods(crossings(trace, threshold, Edge::rising),
                                            crossings(trace, threshold, Edge::falling), window);
    figure(out, "period_ps", result.period * 1e12, 4);
    figure(out, "high_min_pct", result.high_percent, 3);
    figure(out, "low_min_pct", result.low_percent, 3);
    figure(out, "half_min_pct", std::min(result.high_percent, result.low_percent), 3);
}

void edges(const Options& options, std::ostream& out)
{
    const std::string reference_name = options.text("ref");
    const std::string feedback_name = options.text("fb");
    const double threshold = threshold_of(options);
    need_band(options);
    const double band = options.has("band") ? positive(options, "band") : 0.0;
    const std::size_t hold = options.count_or("hold", 10);
    const Waveforms record = read_wrdata(options.text("file"), {reference_name, feedback_name});
    const Window window = window_of(options, record);

    const EdgeErrors errors = edge_errors(crossings(record.trace(reference_name), threshold, Edge::rising),
                                          crossings(record.trace(feedback_name), threshold, Edge::rising),
                                          window, record_window(record.time));
    figure(out, "edges", static_cast<double>(errors.time.size()), 0);
    figure(out, "max_error_ps", errors.max_abs * 1e12, 3);
    figure(out, "mean_error_ps", errors.mean * 1e12, 3);
    figure(out, "first_error_ps", errors.error.front() * 1e12, 3);
    figure(out, "last_error_ps", errors.error.back() * 1e12, 3);
    if (options.has("band"))
        figure(out, "settle_ns", settling_time(errors, band, window.from, hold) * 1e9, 3);
}

// Edge errors of a phase step in the window, without the edges of the last half reference period,
// whose feedback edge may come after the end of the run
EdgeErrors step_errors(const Options& options, const Waveforms& record, double threshold)
{
    const Window window = window_of(options, record);
    const std::vector<double> reference =
        within(crossings(record.trace(options.text("ref")), threshold, Edge::rising), window);
    if (reference.size() < 2)
        throw MeasureError("fewer than two reference edges in the window");
    const double half = 0.5 * (reference.back() - reference.front()) / static_cast<double>(reference.size() - 1);
    std::vector<double> usable;
    for (double t : reference)
        if (t <= record.end() - half)
            usable.push_back(t);
    return edge_errors(usable, crossings(record.trace(options.text("fb")), threshold, Edge::rising),
                       {usable.front(), usable.back()}, record_window(record.time));
}

void step(const Options& options, std::ostream& out)
{
    const double threshold = threshold_of(options);
    const Waveforms record = read_wrdata(options.text("file"), {options.text("ref"), options.text("fb")});
    const EdgeErrors errors = step_errors(options, record, threshold);
    const StepFigures result = step_figures(errors);

    figure(out, "step_edges", static_cast<double>(errors.time.size()), 0);
    figure(out, "limit_cycle_ps", result.limit_cycle * 1e12, 3);
    figure(out, "band_ps", result.band * 1e12, 3);
    figure(out, "settle_ns", result.settle * 1e9, 3);
    figure(out, "excursion_ps", result.excursion * 1e12, 3);
    figure(out, "overshoot_ps", result.overshoot * 1e12, 3);
}

void detector(const Options& options, std::ostream& out)
{
    const double threshold = threshold_of(options);
    const std::string up = options.text("up");
    const Waveforms record = read_wrdata(options.text("file"), {options.text("ref"), options.text("fb"), up});
    const EdgeErrors errors = step_errors(options, record, threshold);
    const DetectorFit result =
        fit_detector(errors, crossings(record.trace(options.text("ref")), threshold, Edge::falling), record.trace(up),
                     threshold);

    figure(out, "flip_ps", result.flip * 1e12, 3);
    figure(out, "flip_gap_ps", result.gap * 1e12, 3);
    figure(out, "misfits", static_cast<double>(result.misfits), 0);
    figure(out, "decisions", static_cast<double>(result.decisions), 0);
    figure(out, "latency_ps", result.latency * 1e12, 2);
}

void agree(const Options& options, std::ostream& out)
{
    figure(out, "error_pct", agreement_percent(options.number("model"), options.number("transistors")), 2);
}

void ratio(const Options& options, std::ostream& out)
{
    const std::string output_name = options.text("out");
    const std::string feedback_name = options.text("fb");
    const double threshold = threshold_of(options);
    const Waveforms record = read_wrdata(options.text("file"), {output_name, feedback_name});
    const Window window = window_of(options, record);

    const EdgeRatio result = edge_ratio(crossings(record.trace(output_name), threshold, Edge::rising),
                                        crossings(record.trace(feedback_name), threshold, Edge::rising), window);
    figure(out, "ratio_min", static_cast<double>(result.minimum), 0);
    figure(out, "ratio_max", static_cast<double>(result.maximum), 0);
    figure(out, "ratio_periods", static_cast<double>(result.periods), 0);
}

void power(const Options& options, std::ostream& out)
{
    const std::vector<std::string> supplies = options.list("supply");
    const double vdd = positive(options, "vdd");
    const Waveforms record = read_wrdata(options.text("file"), supplies);
    const Window window = window_of(options, record);

    double total = 0.0;
    for (const std::string& supply : supplies)
        total += average_power(record.trace(supply), vdd, window);
    figure(out, "power_mw", total * 1e3, 4);
}

void code(const Options& options, std::ostream& out)
{
    const std::vector<std::string> bits = options.list("code");
    const double vdd = positive(options, "vdd");
    const double hold = code_hold_of(options);
    const Waveforms record = read_wrdata(options.text("file"), bits);
    const Window window = window_of(options, record);

    const CodeRange range =
        code_range(record.time, columns_of(record, bits), vdd, window, hold, code_weights_of(options, bits.size()));
    figure(out, "code_min", static_cast<double>(range.minimum), 0);
    figure(out, "code_max", static_cast<double>(range.maximum), 0);
}

void lock(const Options& options, std::ostream& out)
{
    if (options.has("from") || options.has("to"))
        throw UsageError("lock always judges the last reference cycles, so --from and --to do not apply");
    const std::string reference_name = options.text("ref");
    const std::string feedback_name = options.text("fb");
    const std::string output_name = options.text("out");
    const std::vector<std::string> supplies = options.list("supply");
    const std::vector<std::string> fine = options.list("code");
    const double vdd = positive(options, "vdd");
    const double threshold = threshold_of(options);
    const double target = positive(options, "target");
    need_band(options);
    const double band = options.has("band") ? positive(options, "band") : 0.0;
    const std::size_t hold = options.count_or("hold", 10);
    LockLimits limits;
    limits.cycles = options.count_or("cycles", limits.cycles);

    const Waveforms record = read_wrdata(
        options.text("file"), joined(joined({reference_name, feedback_name, output_name}, supplies), fine));
    const double start = options.number_or("start", record.start());

    std::vector<Trace> supply_traces;
    for (const std::string& supply : supplies)
        supply_traces.push_back(record.trace(supply));
    const LockInputs inputs{record.trace(reference_name), record.trace(feedback_name), record.trace(output_name),
                            supply_traces, columns_of(record, fine), vdd, threshold, target,
                            code_hold_of(options), code_weights_of(options, fine.size())};
    const LockResult result = decide_lock(inputs, limits);

    figure(out, "locked", result.locked ? 1.0 : 0.0, 0);
    figure(out, "max_error_ps", result.errors.max_abs * 1e12, 3);
    figure(out, "mean_error_ps", result.errors.mean * 1e12, 3);
    figure(out, "freq_ppm", result.ppm, 2);
    figure(out, "fine_min", static_cast<double>(result.fine.minimum), 0);
    figure(out, "fine_max", static_cast<double>(result.fine.maximum), 0);
    figure(out, "power_mw", result.power * 1e3, 4);

    if (options.has("band")) {
        const Window settling{start, result.window.to};
        check_window(settling, record_window(record.time));
        const EdgeErrors errors = edge_errors(crossings(inputs.reference, threshold, Edge::rising),
                                              crossings(inputs.feedback, threshold, Edge::rising),
                                              settling, record_window(record.time));
        figure(out, "settle_ns", settling_time(errors, band, start, hold) * 1e9, 3);
    }
}

// NOISE

// Pairs NAME=VECTOR, separated by commas outside parentheses.
std::vector<std::pair<std::string, std::string>> pairs_of(const Options& options, const std::string& key)
{
    std::vector<std::pair<std::string, std::string>> pairs;
    for (const std::string& item : options.list(key)) {
        const std::size_t equals = item.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == item.size())
            throw UsageError("option --" + key + " needs NAME=VECTOR items, got " + item);
        pairs.emplace_back(item.substr(0, equals), item.substr(equals + 1));
    }
    return pairs;
}

std::ofstream output_file(const Options& options, const std::string& key)
{
    std::ofstream file(options.text(key));
    if (!file)
        throw MeasureError("cannot write " + options.text(key));
    file.precision(10);
    return file;
}

double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    const std::size_t n = values.size();
    return (n % 2) ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

void isf(const Options& options, std::ostream& out)
{
    const std::string signal = options.text("signal");
    const auto nodes = pairs_of(options, "nodes");
    const double charge = positive(options, "charge");
    const std::size_t count = options.count_or("count", 4);
    const std::size_t points = options.count_or("points", 24);
    const double settle = options.has("settle") ? positive(options, "settle") : 1.25e-12;
    const std::vector<Kick> kicks = read_kicks(options.text("kicks"));

    std::vector<std::string> vectors{signal};
    for (const auto& node : nodes)
        if (std::find(vectors.begin(), vectors.end(), node.second) == vectors.end())
            vectors.push_back(node.second);
    const Waveforms plus = read_wrdata(options.text("plus"), vectors);
    const Waveforms minus = read_wrdata(options.text("minus"), vectors);
    const auto vector_of = [&](const std::string& node) {
        for (const auto& pair : nodes)
            if (pair.first == node)
                return pair.second;
        throw MeasureError("kicked node " + node + " is not in --nodes");
    };

    // REFERENCE CYCLE
    // The last whole cycle before the first kick sets the period, the phase origin and the bias points.
    // Without --threshold the signal's mean over the second half of the warm-up is taken.
    const double first = kicks.front().time;
    const double threshold = options.has("threshold")
                                 ? options.number("threshold")
                                 : mean_value(plus.trace(signal), {0.5 * (plus.start() + first), first});
    const std::vector<double> edges = crossings(plus.trace(signal), threshold, Edge::rising);
    std::vector<double> settled;
    for (double t : edges)
        if (t < first)
            settled.push_back(t);
    if (settled.size() < 10)
        throw MeasureError("fewer than ten rising crossings of " + signal + " before the first kick");
    const std::vector<double> last(settled.end() - 9, settled.end());
    const Cycle cycle{last[7], (last[8] - last[0]) / 8.0};

    // KICKS
    const KickRuns runs{plus.trace(signal), minus.trace(signal), threshold, charge, count};
    const std::vector<IsfPoint> sensitivity = kick_sensitivities(runs, kicks, cycle.period);

    std::ofstream isf_file = output_file(options, "isf-out");
    figure(out, "freq_ghz", 1e-9 / cycle.period, 6);
    std::vector<std::string> order;
    for (const Kick& kick : kicks)
        if (std::find(order.begin(), order.end(), kick.node) == order.end())
            order.push_back(kick.node);
    for (const std::string& node : order) {
        const std::string vector = vector_of(node);
        std::vector<IsfPoint> own;
        std::vector<double> steps;
        for (std::size_t k = 0; k < kicks.size(); ++k)
            if (kicks[k].node == node) {
                own.push_back(sensitivity[k]);
                steps.push_back(kick_step(plus.trace(vector), minus.trace(vector), kicks[k].time,
                                          sensitivity[k].shift, settle));
            }
        for (const IsfPoint& point : own)
            isf_file << node << " " << point.phase << " " << point.sensitivity << "\n";
        const IsfSummary summary = summarize(own);

        const Trace trace = plus.trace(vector);
        double low = INFINITY;
        double high = -INFINITY;
        for (std::size_t i = 0; i < trace.time.size(); ++i)
            if (trace.time[i] >= cycle.start && trace.time[i] <= cycle.start + cycle.period) {
                low = std::min(low, trace.value[i]);
                high = std::max(high, trace.value[i]);
            }
        const double step = median(steps);
        if (!(step > 0.0))
            throw MeasureError("the kicks on " + node + " did not raise it");
        const double capacitance = 2.0 * charge / step;

        figure(out, ("h_" + node + "_rms_rad_pc").c_str(), summary.rms * 1e-12, 5);
        figure(out, ("h_" + node + "_dc_rad_pc").c_str(), summary.dc * 1e-12, 5);
        figure(out, ("c_" + node + "_ff").c_str(), capacitance * 1e15, 1);
        figure(out, ("swing_" + node + "_mv").c_str(), (high - low) * 1e3, 1);
        // A node that barely moves (vddr) has no meaningful q_max, so it has no normalised ISF.
        if (high - low > 0.05) {
            const double qmax = capacitance * (high - low);
            figure(out, ("gamma_" + node + "_rms").c_str(), summary.rms * qmax, 4);
            figure(out, ("gamma_" + node + "_dc").c_str(), summary.dc * qmax, 4);
        }
    }
    if (!isf_file)
        throw MeasureError("cannot write " + options.text("isf-out"));

    // BIAS POINTS
    std::ofstream bias_file = output_file(options, "bias-out");
    bias_file << "phase";
    for (const auto& node : nodes)
        bias_file << " " << node.first;
    bias_file << "\n";
    for (std::size_t m = 0; m < points; ++m) {
        const double phase = static_cast<double>(m) / static_cast<double>(points);
        bias_file << phase;
        for (const auto& node : nodes)
            bias_file << " " << value_at(plus.trace(node.second), cycle.start + phase * cycle.period);
        bias_file << "\n";
    }
    if (!bias_file)
        throw MeasureError("cannot write " + options.text("bias-out"));
}

void phasenoise(const Options& options, std::ostream& out)
{
    const auto isf_of = read_isf(options.text("isf"));
    const double carrier = positive(options, "carrier");
    const double power = positive(options, "power");
    const double fit_limit = options.has("fit-error") ? positive(options, "fit-error") : 0.25;
    const double highpass = options.has("highpass") ? positive(options, "highpass") : 4e6;

    std::map<std::string, Spectrum> spectra;
    for (const std::string& path : options.list("spectra"))
        for (Spectrum& spectrum : read_spectra(path)) {
            const std::string name = spectrum.name;
            if (!spectra.emplace(name, std::move(spectrum)).second)
                throw MeasureError("spectrum " + name + " is given twice");
        }
    const auto spectrum_of = [&](const std::string& name) -> const Spectrum& {
        const auto found = spectra.find(name);
        if (found == spectra.end())
            throw MeasureError("no spectrum " + name);
        return found->second;
    };

    // SOURCES
    // Cyclostationary sources enter through their fits. Stationary ones keep their spectra for the
    // phase noise at each offset, and their fits only give the coefficients.
    struct Group {
        PhaseNoiseTerms coefficients{0.0, 0.0};
        PhaseNoiseTerms fitted{0.0, 0.0};
        std::vector<StationaryTerm> stationary;
    };
    std::vector<std::string> groups;
    std::map<std::string, Group> by_group;
    Group all;
    double worst_fit = 0.0;
    for (const SourceSpec& spec : read_sources(options.text("sources"))) {
        NoiseSource source{spec.name, spec.group, spec.node_a, spec.node_b, spec.phase, {}, spec.count};
        std::vector<Spectrum> own;
        for (const std::string& name : spec.spectrum) {
            own.push_back(spec.less.empty() ? spectrum_of(name)
                                            : difference(spectrum_of(name), spectrum_of(spec.less), 1e-3));
            source.fit.push_back(fit_noise(own.back(), spec.fit_from, spec.fit_to));
        }
        const double misfit = source_misfit(own, source.fit, spec.fit_from, spec.fit_to);
        if (misfit > fit_limit)
            throw MeasureError("source " + spec.name + " is " + std::to_string(100 * misfit) +
                               " % of its peak density off its white plus 1/f fit");
        worst_fit = std::max(worst_fit, misfit);

        if (!by_group.count(spec.group))
            groups.push_back(spec.group);
        const PhaseNoiseTerms terms = phase_noise_terms(source, isf_of);
        for (Group* group : {&by_group[spec.group], &all}) {
            group->coefficients.white += terms.white;
            group->coefficients.flicker += terms.flicker;
            if (spec.phase.empty()) {
                group->stationary.push_back(stationary_term(source, own.front(), isf_of));
            } else {
                group->fitted.white += terms.white;
                group->fitted.flicker += terms.flicker;
            }
        }
    }
    if (!(all.coefficients.white > 0.0) || !(all.coefficients.flicker > 0.0))
        throw MeasureError("the sources add up to no white or no flicker phase noise");
    const auto pn = [](const Group& group, double offset) {
        return ssb_dbc(phase_density(group.fitted, group.stationary, offset));
    };

    // FIGURES
    const PhaseNoiseTerms& total = all.coefficients;
    figure(out, "pn_100khz_dbc", pn(all, 1e5), 2);
    figure(out, "pn_1mhz_dbc", pn(all, 1e6), 2);
    figure(out, "pn_10mhz_dbc", pn(all, 1e7), 2);
    figure(out, "pn_white_1mhz_dbc", ssb_dbc({total.white, 0.0}, 1e6), 2);
    figure(out, "pn_flicker_1mhz_dbc", ssb_dbc({0.0, total.flicker}, 1e6), 2);
    figure(out, "fom_db", figure_of_merit(pn(all, 1e6), power, carrier, 1e6), 2);
    figure(out, "fom_white_db", figure_of_merit(ssb_dbc({total.white, 0.0}, 1e6), power, carrier, 1e6), 2);
    figure(out, "white_rad2hz", total.white, 6);
    figure(out, "flicker_rad2hz2", total.flicker, 3);
    figure(out, "corner_khz", total.flicker / total.white * 1e-3, 2);
    figure(out, "period_jitter_fs", period_jitter(total, carrier) * 1e15, 3);
    figure(out, "jitter_highpass_ps",
           high_passed_jitter(all.fitted, all.stationary, carrier, highpass, 1e4, 1.25e8) * 1e12, 3);
    figure(out, "fit_error_pct", 100.0 * worst_fit, 1);
    for (const std::string& group : groups) {
        const Group& own = by_group[group];
        figure(out, ("pn_" + group + "_1mhz_dbc").c_str(), pn(own, 1e6), 2);
        figure(out, ("share_" + group + "_white_pct").c_str(), 100.0 * own.coefficients.white / total.white, 2);
        figure(out, ("share_" + group + "_flicker_pct").c_str(), 100.0 * own.coefficients.flicker / total.flicker,
               2);
    }
}

void spur(const Options& options, std::ostream& out)
{
    const std::string signal = options.text("signal");
    const double threshold = threshold_of(options);
    const double offset = positive(options, "offset");
    const Waveforms record = read_wrdata(options.text("file"), {signal});
    const Window window = window_of(options, record);

    const Spur result = spur_level(within(crossings(record.trace(signal), threshold, Edge::rising), window), offset);
    if (!std::isfinite(result.dbc))
        throw MeasureError("no sideband above the numerical floor at the offset");
    figure(out, "spur_dbc", result.dbc, 3);
    figure(out, "carrier_ghz", result.carrier * 1e-9, 9);
    figure(out, "spur_periods", static_cast<double>(result.periods), 0);
}

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty()) {
        err << usage_text;
        return 2;
    }
    if (args[0] == "help" || args[0] == "--help" || args[0] == "-h") {
        out << usage_text;
        return 0;
    }

    const std::map<std::string, std::pair<std::set<std::string>, void (*)(const Options&, std::ostream&)>>
        commands{
            {"period", {with({"signal"}), period}},
            {"halfperiod", {with({"signal"}), halfperiod}},
            {"edges", {with({"ref", "fb", "band", "hold"}), edges}},
            {"step", {with({"ref", "fb"}), step}},
            {"detector", {with({"ref", "fb", "up"}), detector}},
            {"agree", {{"model", "transistors"}, agree}},
            {"ratio", {with({"out", "fb"}), ratio}},
            {"power", {with({"supply"}), power}},
            {"code", {with({"code", "code-weights", "code-hold"}), code}},
            {"lock", {with({"ref", "fb", "out", "supply", "code", "target", "cycles", "band", "start", "hold",
                            "code-weights", "code-hold"}),
                      lock}},
            {"isf", {{"plus", "minus", "signal", "threshold", "kicks", "charge", "nodes", "count", "points",
                      "settle", "isf-out", "bias-out"},
                     isf}},
            {"phasenoise", {{"isf", "spectra", "sources", "carrier", "power", "fit-error", "highpass"}, phasenoise}},
            {"spur", {with({"signal", "offset"}), spur}},
        };

    try {
        const auto command = commands.find(args[0]);
        if (command == commands.end())
            throw UsageError("unknown command " + args[0]);
        const Options options(args, command->second.first);
        command->second.second(options, out);
        return 0;
    } catch (const UsageError& error) {
        err << "flebo-measure: " << error.what() << "\n" << usage_text;
        return 2;
    } catch (const std::exception& error) {
        out << std::flush;
        err << "flebo-measure: error: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace flebo::measure
