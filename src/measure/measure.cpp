#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace flebo::measure {

namespace {

std::string ns(double time)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g ns", time * 1e9);
    return text;
}

std::string ps(double time)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g ps", time * 1e12);
    return text;
}

std::string span(Window window)
{
    return ns(window.from) + " to " + ns(window.to);
}

double interpolate(double t0, double v0, double t1, double v1, double t)
{
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

}  // namespace

Window record_window(const std::vector<double>& time)
{
    if (time.size() < 2)
        throw MeasureError("record holds fewer than two samples");
    return {time.front(), time.back()};
}

void check_window(Window window, Window record)
{
    if (!(window.to > window.from))
        throw MeasureError("window " + span(window) + " is empty");
    if (window.from < record.from || window.to > record.to)
        throw MeasureError("window " + span(window) + " reaches outside the record (" +
                           span(record) + ")");
}

// CROSSINGS

std::vector<double> crossings(const Trace& trace, double threshold, Edge edge)
{
    const auto& t = trace.time;
    const auto& v = trace.value;
    std::vector<double> times;
    for (std::size_t k = 1; k < t.size(); ++k) {
        const bool was_above = v[k - 1] >= threshold;
        const bool is_above = v[k] >= threshold;
        if (was_above == is_above || is_above != (edge == Edge::rising))
            continue;
        times.push_back(t[k - 1] + (threshold - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]));
    }
    return times;
}

std::vector<double> within(const std::vector<double>& times, Window window)
{
    std::vector<double> inside;
    for (double t : times)
        if (t >= window.from && t <= window.to)
            inside.push_back(t);
    return inside;
}

// PERIOD AND HALF-PERIODS

Period mean_period(const std::vector<double>& rising, Window window)
{
    const std::vector<double> edges = within(rising, window);
    if (edges.size() < 2)
        throw MeasureError(std::to_string(edges.size()) + " rising crossings in " + span(window) +
                           ", so no complete period");
    const std::size_t count = edges.size() - 1;
    const double mean = (edges.back() - edges.front()) / static_cast<double>(count);
    return {mean, 1.0 / mean, count};
}

HalfPeriods half_periods(const std::vector<double>& rising, const std::vector<double>& falling,
                         Window window)
{
    const std::vector<double> up = within(rising, window);
    const std::vector<double> down = within(falling, window);
    const Period period = mean_period(rising, window);

    double shortest_high = INFINITY;
    for (double t : up) {
        const auto next = std::upper_bound(down.begin(), down.end(), t);
        if (next != down.end())
            shortest_high = std::min(shortest_high, *next - t);
    }
    double shortest_low = INFINITY;
    for (double t : down) {
        const auto next = std::upper_bound(up.begin(), up.end(), t);
        if (next != up.end())
            shortest_low = std::min(shortest_low, *next - t);
    }
    if (std::isinf(shortest_high) || std::isinf(shortest_low))
        throw MeasureError("no complete high and low time in " + span(window));

    return {period.mean, shortest_high, shortest_low,
            100.0 * shortest_high / period.mean, 100.0 * shortest_low / period.mean};
}

// EDGE ERROR

EdgeErrors edge_errors(const std::vector<double>& reference, const std::vector<double>& feedback,
                       Window window, Window record)
{
    if (feedback.empty())
        throw MeasureError("feedback has no rising edge");
    const std::vector<double> edges = within(reference, window);
    if (edges.empty())
        throw MeasureError("reference has no rising edge in " + span(window));

    EdgeErrors result{{}, {}, 0.0, 0.0};
    double sum = 0.0;
    for (double t_ref : edges) {
        const auto after = std::lower_bound(feedback.begin(), feedback.end(), t_ref);
        double t_fb = 0.0;
        if (after == feedback.end())
            t_fb = feedback.back();
        else if (after == feedback.begin())
            t_fb = *after;
        else
            t_fb = (*after - t_ref <= t_ref - *(after - 1)) ? *after : *(after - 1);

        const double distance = std::fabs(t_fb - t_ref);
        if (t_ref - distance < record.from || t_ref + distance > record.to)
            throw MeasureError("reference edge at " + ns(t_ref) + " has its nearest feedback edge " +
                               ps(t_fb - t_ref) + " away, and a nearer one could lie outside the record");

        const double error = t_fb - t_ref;
        result.time.push_back(t_ref);
        result.error.push_back(error);
        result.max_abs = std::max(result.max_abs, std::fabs(error));
        sum += error;
    }
    result.mean = sum / static_cast<double>(edges.size());
    return result;
}

EdgeRatio edge_ratio(const std::vector<double>& fast, const std::vector<double>& slow, Window window)
{
    const std::vector<double> edges = within(slow, window);
    if (edges.size() < 2)
        throw MeasureError("fewer than two slow edges in " + span(window) + ", so no whole period to count");
    EdgeRatio result{0, 0, 0};
    for (std::size_t k = 0; k + 1 < edges.size(); ++k) {
        const auto first = std::lower_bound(fast.begin(), fast.end(), edges[k]);
        const auto last = std::lower_bound(fast.begin(), fast.end(), edges[k + 1]);
        const long count = static_cast<long>(last - first);
        result.minimum = (k == 0) ? count : std::min(result.minimum, count);
        result.maximum = (k == 0) ? count : std::max(result.maximum, count);
        ++result.periods;
    }
    return result;
}

double settling_time(const EdgeErrors& errors, double band, double start, std::size_t hold)
{
    if (!(band > 0.0))
        throw MeasureError("settling band must be positive");
    const auto first = std::lower_bound(errors.time.begin(), errors.time.end(), start);
    const std::size_t begin = static_cast<std::size_t>(first - errors.time.begin());
    const std::size_t count = errors.time.size();
    if (begin == count)
        throw MeasureError("no reference edge after the settling start " + ns(start));

    std::size_t settled = begin;
    for (std::size_t i = begin; i < count; ++i)
        if (std::fabs(errors.error[i]) > band)
            settled = i + 1;

    const std::size_t in_band = count - settled;
    if (in_band < std::max<std::size_t>(hold, 1))
        throw MeasureError("edge error does not settle within +-" + ps(band) + ": only the last " +
                           std::to_string(in_band) + " edges stay in the band, " +
                           std::to_string(std::max<std::size_t>(hold, 1)) + " needed");
    return errors.time[settled] - start;
}

// STEP RESPONSE

StepFigures step_figures(const EdgeErrors& errors)
{
    const std::size_t count = errors.error.size();
    if (count < step_limit_edges || errors.time.size() != count)
        throw MeasureError("a step response needs at least " + std::to_string(step_limit_edges) + " edges, got " +
                           std::to_string(count));

    StepFigures result{0.0, 0.0, 0.0, 0.0, 0.0};
    for (std::size_t k = count - step_limit_edges; k < count; ++k)
        result.limit_cycle = std::max(result.limit_cycle, std::fabs(errors.error[k]));
    result.band = std::max(3 * result.limit_cycle, 1e-12);
    result.settle = settling_time(errors, result.band, errors.time.front(), step_hold_edges);

    const double sign = errors.error.front() < 0.0 ? -1.0 : 1.0;
    for (double error : errors.error) {
        result.excursion = std::max(result.excursion, std::fabs(error));
        result.overshoot = std::max(result.overshoot, -sign * error);
    }
    return result;
}

double agreement_percent(double model, double transistors)
{
    if (!std::isfinite(model) || !std::isfinite(transistors))
        throw MeasureError("agreement needs two finite figures");
    if (!(transistors > 0.0) || model < 0.0)
        throw MeasureError("agreement needs a positive transistor figure and a model figure of at least 0");
    return 100.0 * std::fabs(model - transistors) / transistors;
}

// DETECTOR FIT

namespace {

double level_at(const Trace& trace, double t)
{
    const auto after = std::lower_bound(trace.time.begin(), trace.time.end(), t);
    if (after == trace.time.begin() || after == trace.time.end())
        throw MeasureError("no sample of up around " + ns(t));
    const std::size_t i = static_cast<std::size_t>(after - trace.time.begin());
    return interpolate(trace.time[i - 1], trace.value[i - 1], trace.time[i], trace.value[i], t);
}

}  // namespace

DetectorFit fit_detector(const EdgeErrors& errors, const std::vector<double>& falling, const Trace& up,
                         double threshold)
{
    const std::vector<double> rising_up = crossings(up, threshold, Edge::rising);
    const std::vector<double> falling_up = crossings(up, threshold, Edge::falling);
    std::vector<double> changes = rising_up;
    changes.insert(changes.end(), falling_up.begin(), falling_up.end());
    std::sort(changes.begin(), changes.end());

    // DECISIONS AND LATENCY
    std::vector<std::pair<double, bool>> decided;
    double delay_sum = 0.0;
    std::size_t delays = 0;
    for (std::size_t k = 0; k + 1 < errors.time.size(); ++k) {
        const double next = errors.time[k + 1];
        decided.emplace_back(errors.error[k], level_at(up, next - 1e-12) > threshold);
        const auto fall = std::upper_bound(falling.begin(), falling.end(), errors.time[k]);
        if (fall == falling.end() || *fall >= next)
            throw MeasureError("no falling reference edge between " + ns(errors.time[k]) + " and " + ns(next));
        const auto change = std::upper_bound(changes.begin(), changes.end(), *fall);
        if (change != changes.end() && *change < next) {
            delay_sum += *change - *fall;
            ++delays;
        }
    }
    if (delays == 0)
        throw MeasureError("up never changed after a falling reference edge, so the detector has no latency");

    // FLIP POINT
    std::sort(decided.begin(), decided.end());
    const std::size_t n = decided.size();
    std::size_t ups = 0;
    for (const auto& entry : decided)
        ups += entry.second;
    if (ups == 0 || ups == n)
        throw MeasureError("the detector decided " + std::string(ups ? "up" : "down") + " on every one of " +
                           std::to_string(n) + " edges, so it has no flip point");

    std::size_t best = 0;
    std::size_t best_misfits = n + 1;
    double best_gap = -INFINITY;
    std::size_t ups_below = 0;
    for (std::size_t split = 1; split < n; ++split) {
        ups_below += decided[split - 1].second;
        const std::size_t misfits = ups_below + (n - split) - (ups - ups_below);
        const double gap = decided[split].first - decided[split - 1].first;
        if (misfits < best_misfits || (misfits == best_misfits && gap > best_gap)) {
            best = split;
            best_misfits = misfits;
            best_gap = gap;
        }
    }
    return {0.5 * (decided[best - 1].first + decided[best].first), best_gap, best_misfits, n,
            delay_sum / static_cast<double>(delays)};
}

// SUPPLY POWER

double average_power(const Trace& current, double vdd, Window window)
{
    const auto& t = current.time;
    const auto& i = current.value;
    check_window(window, record_window(t));

    double charge = 0.0;
    for (std::size_t k = 1; k < t.size(); ++k) {
        const double a = std::max(t[k - 1], window.from);
        const double b = std::min(t[k], window.to);
        if (b <= a)
            continue;
        const double i_a = interpolate(t[k - 1], i[k - 1], t[k], i[k], a);
        const double i_b = interpolate(t[k - 1], i[k - 1], t[k], i[k], b);
        charge += 0.5 * (i_a + i_b) * (b - a);
    }
    const double power = -vdd * charge / (window.to - window.from);
    if (power < 0.0)
        throw MeasureError("supply absorbs power on average (" + std::to_string(power * 1e3) +
                           " mW), so its current is read with the wrong sign or from the wrong source");
    return power;
}

// DIGITAL CODE

long code_full_scale(std::size_t lines, const std::vector<long>& weights)
{
    if (weights.empty())
        return (1L << lines) - 1;
    long sum = 0;
    for (const long weight : weights)
        sum += weight;
    return sum;
}

CodeRange code_range(const std::vector<double>& time, const std::vector<const std::vector<double>*>& bits,
                     double vdd, Window window, double hold, const std::vector<long>& weights)
{
    if (weights.empty() && (bits.empty() || bits.size() > 30))
        throw MeasureError("a binary code needs 1 to 30 bit lines");
    if (!weights.empty() && (bits.empty() || weights.size() != bits.size()))
        throw MeasureError("a weighted code needs one weight for each line");
    for (const long weight : weights)
        if (weight <= 0)
            throw MeasureError("a code line's weight must be positive");
    check_window(window, record_window(time));

    const double threshold = 0.5 * vdd;
    auto code_at = [&](std::size_t k) {
        long code = 0;
        for (std::size_t line = 0; line < bits.size(); ++line) {
            const bool high = (*bits[line])[k] > threshold;
            code = weights.empty() ? 2 * code + (high ? 1 : 0) : code + (high ? weights[line] : 0);
        }
        return code;
    };

    CodeRange range{0, 0};
    bool found = false;
    std::size_t run = 0;
    while (run < time.size()) {
        const long code = code_at(run);
        std::size_t next = run + 1;
        while (next < time.size() && code_at(next) == code)
            ++next;
        const double run_start = time[run];
        const double run_end = next < time.size() ? time[next] : time.back();
        const bool overlaps = run_start <= window.to && run_end >= window.from;
        if (overlaps && run_end - run_start >= hold) {
            range.minimum = found ? std::min(range.minimum, code) : code;
            range.maximum = found ? std::max(range.maximum, code) : code;
            found = true;
        }
        run = next;
    }
    if (!found)
        throw MeasureError("no code holds for " + ps(hold) + " in " + span(window));
    return range;
}

// LOCK DECISION

LockResult decide_lock(const LockInputs& inputs, const LockLimits& limits)
{
    const Window record = record_window(inputs.reference.time);
    const std::vector<double> reference = crossings(inputs.reference, inputs.threshold, Edge::rising);
    const std::vector<double> feedback = crossings(inputs.feedback, inputs.threshold, Edge::rising);
    const std::vector<double> output = crossings(inputs.output, inputs.threshold, Edge::rising);
    if (reference.size() < 2)
        throw MeasureError("reference has fewer than two rising edges");

    // Skip reference edges in the last half reference period, whose feedback edge may
    // fall after the end of the run.
    const double reference_period = mean_period(reference, record).mean;
    std::vector<double> usable;
    for (double t : reference)
        if (t <= record.to - 0.5 * reference_period)
            usable.push_back(t);
    if (usable.size() < limits.cycles + 1)
        throw MeasureError("record holds " + std::to_string(usable.empty() ? 0 : usable.size() - 1) +
                           " complete reference cycles, " + std::to_string(limits.cycles) + " needed");
    const Window window{usable[usable.size() - limits.cycles - 1], usable.back()};

    LockResult result{false, window, edge_errors(reference, feedback, window, record),
                      mean_period(output, window), 0.0,
                      code_range(inputs.reference.time, inputs.fine, inputs.vdd, window, inputs.code_hold, inputs.weights),
                      0.0};
    result.ppm = (result.output.frequency - inputs.target) / inputs.target * 1e6;
    for (const Trace& supply : inputs.supplies)
        result.power += average_power(supply, inputs.vdd, window);

    const long full_scale = code_full_scale(inputs.fine.size(), inputs.weights);
    result.locked = result.errors.max_abs <= limits.max_error &&
                    std::fabs(result.ppm) <= limits.max_ppm &&
                    result.fine.minimum > 0 && result.fine.maximum < full_scale;
    return result;
}

}  // namespace flebo::measure
