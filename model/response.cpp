#include "response.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <numeric>

#include "parameters.hpp"

namespace flebo::model {

namespace {

constexpr double pi = 3.14159265358979323846;

double mean(const std::vector<double>& values)
{
    return std::accumulate(values.begin(), values.end(), 0.0) / static_cast<double>(values.size());
}

}  // namespace

std::complex<double> tone_response(const std::vector<double>& time, const std::vector<double>& reference,
                                   const std::vector<double>& feedback, double frequency)
{
    if (time.size() != reference.size() || time.size() != feedback.size())
        throw ModelError("tone response: the phase records differ in length");
    if (time.size() < 16 || (time.back() - time.front()) * frequency < 2.0)
        throw ModelError("tone response: the record holds fewer than two modulation periods");

    const double reference_mean = mean(reference);
    const double feedback_mean = mean(feedback);
    std::complex<double> reference_sum = 0.0;
    std::complex<double> feedback_sum = 0.0;
    for (std::size_t k = 0; k < time.size(); ++k) {
        const std::complex<double> rotation = std::polar(1.0, -2 * pi * frequency * (time[k] - time.front()));
        reference_sum += (reference[k] - reference_mean) * rotation;
        feedback_sum += (feedback[k] - feedback_mean) * rotation;
    }
    if (std::abs(reference_sum) == 0.0)
        throw ModelError("tone response: the reference holds no modulation at the tone");
    return feedback_sum / reference_sum;
}

std::complex<double> open_loop(const LoopFit& fit, double frequency)
{
    const std::complex<double> s(0.0, 2 * pi * frequency);
    return fit.gain * (1.0 + s / fit.zero) / (s * s) * std::exp(-s * fit.delay);
}

std::complex<double> closed_loop(const LoopFit& fit, double frequency)
{
    const std::complex<double> g = open_loop(fit, frequency);
    return g / (1.0 + g);
}

LoopFit loop_guess(double crossover_hz, double zero_hz, double delay)
{
    const double wu = 2 * pi * crossover_hz;
    const double wz = 2 * pi * zero_hz;
    return {wu * wu / std::sqrt(1 + (wu / wz) * (wu / wz)), wz, delay, 0.0};
}

// Nelder-Mead over log gain, log zero and the delay in reference-scale units.
LoopFit fit_loop(const std::vector<Tone>& tones, const LoopFit& guess)
{
    if (tones.size() < 3)
        throw ModelError("a loop fit needs at least three tones");

    const double delay_scale = 1e-9;
    using Point = std::array<double, 3>;
    auto unpack = [&](const Point& p) {
        return LoopFit{std::exp(p[0]), std::exp(p[1]), p[2] * delay_scale, 0.0};
    };
    auto misfit = [&](const Point& p) {
        const LoopFit fit = unpack(p);
        double sum = 0.0;
        for (const Tone& tone : tones)
            sum += std::norm(tone.response - closed_loop(fit, tone.frequency));
        return sum;
    };

    std::array<Point, 4> simplex;
    simplex[0] = {std::log(guess.gain), std::log(guess.zero), guess.delay / delay_scale};
    for (int k = 1; k < 4; ++k) {
        simplex[k] = simplex[0];
        simplex[k][k - 1] += k == 3 ? 2.0 : 0.3;
    }
    std::array<double, 4> value;
    for (int k = 0; k < 4; ++k)
        value[k] = misfit(simplex[k]);

    for (int iteration = 0; iteration < 4000; ++iteration) {
        std::array<int, 4> order{0, 1, 2, 3};
        std::sort(order.begin(), order.end(), [&](int a, int b) { return value[a] < value[b]; });
        const int best = order[0];
        const int worst = order[3];
        const int second = order[2];
        if (value[worst] - value[best] < 1e-14 * (1 + value[best]) && iteration > 50)
            break;

        Point centre{0, 0, 0};
        for (int k : {order[0], order[1], order[2]})
            for (int d = 0; d < 3; ++d)
                centre[d] += simplex[k][d] / 3;
        auto toward = [&](double factor) {
            Point p;
            for (int d = 0; d < 3; ++d)
                p[d] = centre[d] + factor * (simplex[worst][d] - centre[d]);
            return p;
        };

        const Point reflected = toward(-1.0);
        const double reflected_value = misfit(reflected);
        if (reflected_value < value[best]) {
            const Point expanded = toward(-2.0);
            const double expanded_value = misfit(expanded);
            if (expanded_value < reflected_value) {
                simplex[worst] = expanded;
                value[worst] = expanded_value;
            } else {
                simplex[worst] = reflected;
                value[worst] = reflected_value;
            }
        } else if (reflected_value < value[second]) {
            simplex[worst] = reflected;
            value[worst] = reflected_value;
        } else {
            const Point contracted = toward(0.5);
            const double contracted_value = misfit(contracted);
            if (contracted_value < value[worst]) {
                simplex[worst] = contracted;
                value[worst] = contracted_value;
            } else {
                for (int k : {order[1], order[2], order[3]}) {
                    for (int d = 0; d < 3; ++d)
                        simplex[k][d] = simplex[best][d] + 0.5 * (simplex[k][d] - simplex[best][d]);
                    value[k] = misfit(simplex[k]);
                }
            }
        }
    }

    const int best = static_cast<int>(std::min_element(value.begin(), value.end()) - value.begin());
    LoopFit fit = unpack(simplex[best]);
    fit.residual = std::sqrt(value[best] / static_cast<double>(tones.size()));
    return fit;
}

double crossover(const LoopFit& fit)
{
    double low = 1e2;
    double high = 1e10;
    if (std::abs(open_loop(fit, low)) < 1.0 || std::abs(open_loop(fit, high)) > 1.0)
        throw ModelError("the fitted open loop does not cross unity between 100 Hz and 10 GHz");
    for (int step = 0; step < 200; ++step) {
        const double middle = std::sqrt(low * high);
        (std::abs(open_loop(fit, middle)) > 1.0 ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

double phase_margin(const LoopFit& fit)
{
    const double w = 2 * pi * crossover(fit);
    return (std::atan(w / fit.zero) - w * fit.delay) * 180.0 / pi;
}

}  // namespace flebo::model
