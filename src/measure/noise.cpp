#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace flebo::measure {

namespace {

const double pi = 3.14159265358979323846;

std::string ns(double time)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g ns", time * 1e9);
    return text;
}

// Last crossing strictly before time, or a negative index.
long last_before(const std::vector<double>& times, double time)
{
    const auto found = std::lower_bound(times.begin(), times.end(), time);
    return static_cast<long>(found - times.begin()) - 1;
}

double nearest(const std::vector<double>& times, double time)
{
    const auto found = std::lower_bound(times.begin(), times.end(), time);
    double best = INFINITY;
    if (found != times.end())
        best = *found;
    if (found != times.begin() && std::fabs(*(found - 1) - time) < std::fabs(best - time))
        best = *(found - 1);
    return best;
}

struct Edges {
    std::vector<double> rising;
    std::vector<double> falling;
};

Edges edges_of(const Trace& trace, double threshold)
{
    return {crossings(trace, threshold, Edge::rising), crossings(trace, threshold, Edge::falling)};
}

// Mean of t_minus - t_plus over the last count crossings of the plus run before time and
// after floor. Each crossing is matched with the nearest one of the same edge in the other run.
double timing_difference(const Edges& plus, const Edges& minus, double floor, double time,
                         std::size_t count, double period)
{
    std::vector<std::pair<double, const std::vector<double>*>> candidates;
    for (double t : plus.rising)
        if (t > floor && t < time)
            candidates.emplace_back(t, &minus.rising);
    for (double t : plus.falling)
        if (t > floor && t < time)
            candidates.emplace_back(t, &minus.falling);
    std::sort(candidates.begin(), candidates.end());
    if (candidates.size() < count)
        throw MeasureError("only " + std::to_string(candidates.size()) + " settled crossings between " +
                           ns(floor) + " and " + ns(time) + ", " + std::to_string(count) + " needed");

    double sum = 0.0;
    for (std::size_t i = candidates.size() - count; i < candidates.size(); ++i) {
        const double own = candidates[i].first;
        const double other = nearest(*candidates[i].second, own);
        if (!(std::fabs(other - own) < 0.25 * period))
            throw MeasureError("the kicked runs no longer match near " + ns(own) +
                               ", so a kick is too large or a run stopped");
        sum += other - own;
    }
    return sum / static_cast<double>(count);
}

// Periodic linear interpolation of values given at sorted phases in [0, 1).
double periodic(const std::vector<double>& phase, const std::vector<double>& value, double x)
{
    x -= std::floor(x);
    const std::size_t n = phase.size();
    const auto upper = std::upper_bound(phase.begin(), phase.end(), x);
    const std::size_t j = static_cast<std::size_t>(upper - phase.begin());
    const std::size_t right = (j == n) ? 0 : j;
    const std::size_t left = (j == 0) ? n - 1 : j - 1;
    double x0 = phase[left];
    double x1 = phase[right];
    if (j == 0)
        x0 -= 1.0;
    if (j == n)
        x1 += 1.0;
    if (!(x1 > x0))
        return value[left];
    return value[left] + (value[right] - value[left]) * (x - x0) / (x1 - x0);
}

void check_phases(const std::vector<double>& phase, const std::string& what)
{
    if (phase.size() < 4)
        throw MeasureError(what + " has " + std::to_string(phase.size()) + " points, at least 4 needed");
    for (std::size_t i = 0; i < phase.size(); ++i) {
        if (!(phase[i] >= 0.0 && phase[i] < 1.0))
            throw MeasureError(what + " has a phase outside 0 to 1");
        if (i > 0 && !(phase[i] > phase[i - 1]))
            throw MeasureError(what + " repeats a phase or is not sorted");
    }
}

bool parse(const std::string& word, double& value)
{
    const char* begin = word.c_str();
    char* stop = nullptr;
    value = std::strtod(begin, &stop);
    return stop != begin && *stop == '\0' && std::isfinite(value);
}

}  // namespace

// TRACE VALUES

double value_at(const Trace& trace, double time)
{
    const auto& t = trace.time;
    if (!(time >= t.front() && time <= t.back()))
        throw MeasureError("time " + ns(time) + " lies outside the record");
    const std::size_t k = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), time) - t.begin());
    if (k == t.size())
        return trace.value.back();
    return trace.value[k - 1] + (trace.value[k] - trace.value[k - 1]) * (time - t[k - 1]) / (t[k] - t[k - 1]);
}

double mean_value(const Trace& trace, Window window)
{
    check_window(window, record_window(trace.time));
    const auto& t = trace.time;
    double area = 0.0;
    for (std::size_t k = 1; k < t.size(); ++k) {
        const double a = std::max(t[k - 1], window.from);
        const double b = std::min(t[k], window.to);
        if (b > a)
            area += 0.5 * (value_at(trace, a) + value_at(trace, b)) * (b - a);
    }
    return area / (window.to - window.from);
}

// IMPULSE SENSITIVITY

std::vector<IsfPoint> kick_sensitivities(const KickRuns& runs, const std::vector<Kick>& kicks, double period)
{
    if (kicks.empty())
        throw MeasureError("no kicks");
    if (!(runs.charge > 0.0) || !(period > 0.0) || runs.count == 0)
        throw MeasureError("kick charge, period and crossing count must be positive");
    for (std::size_t k = 1; k < kicks.size(); ++k)
        if (!(kicks[k].time > kicks[k - 1].time))
            throw MeasureError("kick times must increase");

    const Edges plus = edges_of(runs.plus, runs.threshold);
    const Edges minus = edges_of(runs.minus, runs.threshold);
    const double end = std::min(runs.plus.time.back(), runs.minus.time.back());
    if (!(kicks.back().time + 2.0 * period < end))
        throw MeasureError("the runs end before the last kick has settled");

    // A crossing within a guard of the next kick may already carry part of it.
    const double guard = 0.05 * period;
    double before = timing_difference(plus, minus, runs.plus.time.front(), kicks.front().time - guard,
                                      runs.count, period);
    std::vector<IsfPoint> points;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const double next = (k + 1 < kicks.size()) ? kicks[k + 1].time : end;
        const double after = timing_difference(plus, minus, kicks[k].time + period, next - guard, runs.count,
                                               period);

        // The minus run's crossing is the one matching the plus run's, which may fall after a kick
        // placed just behind the plus crossing.
        const long i = last_before(plus.rising, kicks[k].time);
        if (i < 0)
            throw MeasureError("no rising crossing before the kick at " + ns(kicks[k].time));
        const double matching = nearest(minus.rising, plus.rising[i]);
        if (!(std::fabs(matching - plus.rising[i]) < 0.25 * period))
            throw MeasureError("the kicked runs no longer match before the kick at " + ns(kicks[k].time));
        const double anchor = 0.5 * (plus.rising[i] + matching);
        double phase = (kicks[k].time - anchor) / period;
        if (!(phase > -0.25 && phase < 1.5))
            throw MeasureError("the oscillation stopped before the kick at " + ns(kicks[k].time));
        phase -= std::floor(phase);

        points.push_back({phase, 2.0 * pi * (after - before) / (2.0 * runs.charge * period), before});
        before = after;
    }
    return points;
}

double kick_step(const Trace& plus, const Trace& minus, double time, double shift, double settle)
{
    const auto difference = [&](double t) { return value_at(plus, t) - value_at(minus, t + shift); };
    return difference(time + settle) - difference(time - settle);
}

IsfSummary summarize(std::vector<IsfPoint> points)
{
    std::sort(points.begin(), points.end(), [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
    std::vector<double> phase;
    for (const IsfPoint& point : points)
        phase.push_back(point.phase);
    check_phases(phase, "an impulse sensitivity function");

    // Exact for a piecewise linear function: the mean of h and of h^2 on each segment.
    double mean = 0.0;
    double square = 0.0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const std::size_t j = (i + 1) % points.size();
        const double width = (j == 0 ? points[j].phase + 1.0 : points[j].phase) - points[i].phase;
        const double a = points[i].sensitivity;
        const double b = points[j].sensitivity;
        mean += width * 0.5 * (a + b);
        square += width * (a * a + a * b + b * b) / 3.0;
    }
    return {std::sqrt(square), mean};
}

std::vector<Kick> read_kicks(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");
    std::vector<Kick> kicks;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream stream(line);
        std::string node, time_word, extra;
        double time = 0.0;
        if (!(stream >> node >> time_word) || (stream >> extra) || !parse(time_word, time))
            throw MeasureError(path + ": line " + std::to_string(line_number) + ": expected NODE TIME");
        kicks.push_back({node, time});
    }
    if (kicks.empty())
        throw MeasureError(path + ": no kicks");
    return kicks;
}

std::map<std::string, std::vector<IsfPoint>> read_isf(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");
    std::map<std::string, std::vector<IsfPoint>> isf;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream stream(line);
        std::string node, phase_word, value_word, extra;
        double phase = 0.0;
        double value = 0.0;
        if (!(stream >> node >> phase_word >> value_word) || (stream >> extra) || !parse(phase_word, phase) ||
            !parse(value_word, value))
            throw MeasureError(path + ": line " + std::to_string(line_number) + ": expected NODE PHASE SENSITIVITY");
        isf[node].push_back({phase, value, 0.0});
    }
    if (isf.empty())
        throw MeasureError(path + ": no impulse sensitivity");
    for (auto& [node, points] : isf) {
        std::sort(points.begin(), points.end(),
                  [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
        std::vector<double> phase;
        for (const IsfPoint& point : points)
            phase.push_back(point.phase);
        check_phases(phase, path + ": node " + node);
    }
    return isf;
}

double sensitivity_at(const std::vector<IsfPoint>& points, double phase)
{
    std::vector<double> x;
    std::vector<double> h;
    for (const IsfPoint& point : points) {
        x.push_back(point.phase);
        h.push_back(point.sensitivity);
    }
    check_phases(x, "an impulse sensitivity function");
    return periodic(x, h, phase);
}

// NOISE SPECTRA

std::vector<Spectrum> read_spectra(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");

    std::vector<Spectrum> spectra;
    std::set<std::string> names;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        const std::string where = path + ": line " + std::to_string(line_number);
        std::istringstream stream(line);
        std::vector<std::string> words;
        std::string word;
        while (stream >> word)
            words.push_back(word);
        if (words.empty())
            throw MeasureError(where + ": blank line");

        double frequency = 0.0;
        double density = 0.0;
        if (!parse(words[0], frequency)) {
            if (words.size() != 2 || words[0] != "frequency")
                throw MeasureError(where + ": expected a header \"frequency NAME\" (set wr_vecnames)");
            if (!names.insert(words[1]).second)
                throw MeasureError(where + ": spectrum " + words[1] + " appears twice");
            spectra.push_back({words[1], {}, {}});
            continue;
        }
        if (spectra.empty())
            throw MeasureError(where + ": numbers before the first header");
        if (words.size() != 2)
            throw MeasureError(where + ": " + std::to_string(words.size()) + " numbers, expected frequency and density");
        if (!parse(words[1], density))
            throw MeasureError(where + ": " + words[1] + " is not a finite number");
        if (!(frequency > 0.0) || density < 0.0)
            throw MeasureError(where + ": a frequency must be positive and a density must not be negative");
        Spectrum& spectrum = spectra.back();
        if (!spectrum.frequency.empty() && !(frequency > spectrum.frequency.back()))
            throw MeasureError(where + ": frequency does not increase");
        spectrum.frequency.push_back(frequency);
        spectrum.density.push_back(density);
    }
    if (file.bad())
        throw MeasureError(path + ": read error");
    if (spectra.empty())
        throw MeasureError(path + ": no spectrum");
    for (const Spectrum& spectrum : spectra)
        if (spectrum.frequency.size() < 3)
            throw MeasureError(path + ": spectrum " + spectrum.name + " has fewer than 3 points");
    return spectra;
}

std::vector<SourceSpec> read_sources(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");
    std::vector<SourceSpec> sources;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        const std::string where = path + ": line " + std::to_string(line_number);
        std::istringstream stream(line);
        std::vector<std::string> words;
        std::string word;
        while (stream >> word)
            words.push_back(word);
        if (words.empty())
            throw MeasureError(where + ": blank line");

        if (words[0] == "source") {
            SourceSpec source;
            if (words.size() != 8 || !parse(words[5], source.count) || !parse(words[6], source.fit_from) ||
                !parse(words[7], source.fit_to))
                throw MeasureError(where + ": expected source NAME GROUP NODE_A NODE_B COUNT FROM TO");
            source.name = words[1];
            source.group = words[2];
            source.node_a = words[3];
            source.node_b = words[4];
            sources.push_back(source);
            continue;
        }
        if (sources.empty())
            throw MeasureError(where + ": " + words[0] + " before the first source line");
        SourceSpec& source = sources.back();
        const bool stationary = !source.spectrum.empty() && source.phase.empty();
        if (words[0] == "point" && words.size() == 3 && !stationary) {
            double phase = 0.0;
            if (!parse(words[1], phase))
                throw MeasureError(where + ": " + words[1] + " is not a phase");
            source.phase.push_back(phase);
            source.spectrum.push_back(words[2]);
        } else if (words[0] == "spectrum" && words.size() == 2 && source.spectrum.empty()) {
            source.spectrum.push_back(words[1]);
        } else if (words[0] == "difference" && words.size() == 3 && source.spectrum.empty()) {
            source.spectrum.push_back(words[1]);
            source.less = words[2];
        } else {
            throw MeasureError(where + ": expected point PHASE SPECTRUM, spectrum SPECTRUM or difference "
                                       "SPECTRUM SPECTRUM, and no mix of them in one source");
        }
    }
    if (sources.empty())
        throw MeasureError(path + ": no sources");
    for (const SourceSpec& source : sources)
        if (source.spectrum.empty())
            throw MeasureError(path + ": source " + source.name + " has no spectrum");
    return sources;
}

Spectrum difference(const Spectrum& total, const Spectrum& part, double tolerance)
{
    if (total.frequency != part.frequency)
        throw MeasureError("spectra " + total.name + " and " + part.name + " have different frequencies");
    Spectrum result{total.name + "-" + part.name, total.frequency, {}};
    for (std::size_t i = 0; i < total.density.size(); ++i) {
        const double value = total.density[i] - part.density[i];
        if (value < -tolerance * total.density[i])
            throw MeasureError("spectrum " + part.name + " exceeds " + total.name + " at " +
                               std::to_string(total.frequency[i]) + " Hz");
        result.density.push_back(std::max(value, 0.0));
    }
    return result;
}

NoiseFit fit_noise(const Spectrum& spectrum, double from, double to)
{
    std::vector<double> f;
    std::vector<double> s;
    for (std::size_t i = 0; i < spectrum.frequency.size(); ++i)
        if (spectrum.frequency[i] >= from && spectrum.frequency[i] <= to) {
            f.push_back(spectrum.frequency[i]);
            s.push_back(spectrum.density[i]);
        }
    if (f.size() < 3)
        throw MeasureError("spectrum " + spectrum.name + " has fewer than 3 points to fit");
    for (double value : s)
        if (!(value > 0.0))
            throw MeasureError("spectrum " + spectrum.name + " has a zero density, which a relative fit cannot take");

    // Normal equations of sum ((white + flicker/f) / S - 1)^2.
    double a11 = 0.0, a12 = 0.0, a22 = 0.0, b1 = 0.0, b2 = 0.0;
    for (std::size_t i = 0; i < f.size(); ++i) {
        const double u = 1.0 / s[i];
        const double v = 1.0 / (f[i] * s[i]);
        a11 += u * u;
        a12 += u * v;
        a22 += v * v;
        b1 += u;
        b2 += v;
    }
    const double determinant = a11 * a22 - a12 * a12;
    NoiseFit fit{(b1 * a22 - b2 * a12) / determinant, (a11 * b2 - a12 * b1) / determinant, 0.0};

    // A term that comes out negative is absent, and the other is fitted alone.
    if (!(determinant > 0.0) || fit.flicker < 0.0)
        fit = {b1 / a11, 0.0, 0.0};
    else if (fit.white < 0.0)
        fit = {0.0, b2 / a22, 0.0};

    for (std::size_t i = 0; i < f.size(); ++i)
        fit.worst_error = std::max(fit.worst_error, std::fabs((fit.white + fit.flicker / f[i]) / s[i] - 1.0));
    return fit;
}

double source_misfit(const std::vector<Spectrum>& spectra, const std::vector<NoiseFit>& fits, double from, double to)
{
    if (spectra.empty() || spectra.size() != fits.size())
        throw MeasureError("one fit a spectrum is needed");
    for (const Spectrum& spectrum : spectra)
        if (spectrum.frequency != spectra.front().frequency)
            throw MeasureError("spectra " + spectrum.name + " and " + spectra.front().name +
                               " have different frequencies");
    double worst = 0.0;
    const std::vector<double>& frequency = spectra.front().frequency;
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (frequency[i] < from || frequency[i] > to)
            continue;
        double peak = 0.0;
        for (const Spectrum& spectrum : spectra)
            peak = std::max(peak, spectrum.density[i]);
        if (!(peak > 0.0))
            continue;
        for (std::size_t k = 0; k < spectra.size(); ++k) {
            const double fitted = fits[k].white + fits[k].flicker / frequency[i];
            worst = std::max(worst, std::fabs(fitted - spectra[k].density[i]) / peak);
        }
    }
    return worst;
}

// PHASE NOISE

PhaseNoiseTerms phase_noise_terms(const NoiseSource& source, const std::map<std::string, std::vector<IsfPoint>>& isf)
{
    const auto function_of = [&](const std::string& node) -> const std::vector<IsfPoint>* {
        if (node == "0")
            return nullptr;
        const auto found = isf.find(node);
        if (found == isf.end())
            throw MeasureError("source " + source.name + " reaches node " + node + ", which has no ISF");
        return &found->second;
    };
    const std::vector<IsfPoint>* a = function_of(source.node_a);
    const std::vector<IsfPoint>* b = function_of(source.node_b);

    const bool stationary = source.phase.empty();
    if (stationary && source.fit.size() != 1)
        throw MeasureError("stationary source " + source.name + " needs exactly one fit");
    if (!stationary) {
        check_phases(source.phase, "source " + source.name);
        if (source.fit.size() != source.phase.size())
            throw MeasureError("source " + source.name + " needs one fit a bias point");
    }
    if (!(source.count > 0.0))
        throw MeasureError("source " + source.name + " needs a positive count");

    std::vector<double> white;
    std::vector<double> flicker;
    for (const NoiseFit& fit : source.fit) {
        white.push_back(fit.white);
        flicker.push_back(std::sqrt(fit.flicker));
    }

    // A fine even grid; every function on it is piecewise linear between its own points.
    const std::size_t steps = 4096;
    double square = 0.0;
    double mean = 0.0;
    for (std::size_t i = 0; i < steps; ++i) {
        const double x = (i + 0.5) / steps;
        const double h = (a ? sensitivity_at(*a, x) : 0.0) - (b ? sensitivity_at(*b, x) : 0.0);
        const double w = stationary ? white[0] : periodic(source.phase, white, x);
        const double k = stationary ? flicker[0] : periodic(source.phase, flicker, x);
        square += h * h * w;
        mean += h * k;
    }
    square /= steps;
    mean /= steps;
    return {source.count * square / (4.0 * pi * pi), source.count * mean * mean / (4.0 * pi * pi)};
}

StationaryTerm stationary_term(const NoiseSource& source, const Spectrum& spectrum,
                               const std::map<std::string, std::vector<IsfPoint>>& isf)
{
    if (!source.phase.empty() || source.fit.size() != 1)
        throw MeasureError("source " + source.name + " is not stationary");
    // The terms of a unit white source and of a unit 1/f source give the mean square and the
    // squared mean of the ISF.
    NoiseSource unit = source;
    unit.fit = {NoiseFit{1.0, 0.0, 0.0}};
    const double square = phase_noise_terms(unit, isf).white;
    unit.fit = {NoiseFit{0.0, 1.0, 0.0}};
    const double mean = phase_noise_terms(unit, isf).flicker;
    return {spectrum, mean, std::max(square - mean, 0.0) * source.fit[0].white};
}

double phase_density(const PhaseNoiseTerms& fitted, const std::vector<StationaryTerm>& stationary, double offset)
{
    double density = fitted.white / (offset * offset) + fitted.flicker / (offset * offset * offset);
    for (const StationaryTerm& term : stationary) {
        const std::vector<double>& f = term.spectrum.frequency;
        const std::vector<double>& s = term.spectrum.density;
        if (offset < f.front() || offset > f.back())
            throw MeasureError("spectrum " + term.spectrum.name + " does not reach " + std::to_string(offset) + " Hz");
        const std::size_t k = std::max<std::size_t>(
            1, static_cast<std::size_t>(std::lower_bound(f.begin(), f.end(), offset) - f.begin()));
        const double share = std::log(offset / f[k - 1]) / std::log(f[k] / f[k - 1]);
        const double value = (s[k - 1] > 0.0 && s[k] > 0.0)
                                 ? std::exp(std::log(s[k - 1]) + share * (std::log(s[k]) - std::log(s[k - 1])))
                                 : s[k - 1] + share * (s[k] - s[k - 1]);
        density += (term.gain * value + term.harmonic) / (offset * offset);
    }
    return density;
}

double ssb_dbc(double density)
{
    return 10.0 * std::log10(0.5 * density);
}

double ssb_dbc(const PhaseNoiseTerms& terms, double offset)
{
    return ssb_dbc(phase_density(terms, {}, offset));
}

double high_passed_jitter(const PhaseNoiseTerms& fitted, const std::vector<StationaryTerm>& stationary,
                          double carrier, double corner, double low, double high)
{
    if (!(low > 0.0 && high > low && corner > 0.0 && carrier > 0.0))
        throw MeasureError("jitter band and corner must be positive and ordered");
    // Trapezoids in log f: the integrand times f is smooth on a log grid.
    const std::size_t steps = 4000;
    const double ratio = std::log(high / low) / steps;
    double variance = 0.0;
    double previous = 0.0;
    for (std::size_t i = 0; i <= steps; ++i) {
        const double f = low * std::exp(ratio * i);
        const double value = phase_density(fitted, stationary, f) * f * f / (f * f + corner * corner) * f;
        if (i > 0)
            variance += 0.5 * (value + previous) * ratio;
        previous = value;
    }
    return std::sqrt(variance) / (2.0 * pi * carrier);
}

double figure_of_merit(double ssb, double power, double carrier, double offset)
{
    return ssb + 10.0 * std::log10(power / 1e-3) - 20.0 * std::log10(carrier / offset);
}

double period_jitter(const PhaseNoiseTerms& terms, double carrier)
{
    return std::sqrt(terms.white / (2.0 * carrier * carrier * carrier));
}

}  // namespace flebo::measure
