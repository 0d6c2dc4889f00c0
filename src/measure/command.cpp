#include "command.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>

#include "measure.hpp"
#include "spur.hpp"
#include "waveform.hpp"

namespace flebo::measure {

namespace {

const char* const usage_text =
    "usage: flebo-measure COMMAND --file FILE [--OPTION VALUE]...\n"
    "\n"
    "  period      --signal V                                period_ps freq_ghz periods\n"
    "  halfperiod  --signal V                                period_ps high_min_pct low_min_pct half_min_pct\n"
    "  edges       --ref V --fb V [--band S --hold N]        edges max_error_ps mean_error_ps [settle_ns]\n"
    "  power       --supply I[,I...]                         power_mw\n"
    "  code        --code V,... [--code-hold S]              code_min code_max\n"
    "  lock        --ref V --fb V --out V --supply I[,I...] --code V,... --target HZ\n"
    "              [--cycles N] [--band S --start S --hold N] [--code-hold S]\n"
    "                                                        locked max_error_ps mean_error_ps freq_ppm\n"
    "                                                        fine_min fine_max power_mw [settle_ns]\n"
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
    if (options.has("band"))
        figure(out, "settle_ns", settling_time(errors, band, window.from, hold) * 1e9, 3);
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

    const CodeRange range = code_range(record.time, columns_of(record, bits), vdd, window, hold);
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
                            code_hold_of(options)};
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
            {"power", {with({"supply"}), power}},
            {"code", {with({"code", "code-hold"}), code}},
            {"lock", {with({"ref", "fb", "out", "supply", "code", "target", "cycles", "band", "start", "hold",
                            "code-hold"}),
                      lock}},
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
