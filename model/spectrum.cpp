#include "spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <complex>

#include "parameters.hpp"

namespace flebo::model {

namespace {

constexpr double pi = 3.14159265358979323846;

void fft(std::vector<std::complex<double>>& data)
{
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const std::complex<double> step = std::polar(1.0, -2 * pi / static_cast<double>(length));
        for (std::size_t start = 0; start < n; start += length) {
            std::complex<double> twiddle = 1.0;
            for (std::size_t k = 0; k < length / 2; ++k) {
                const std::complex<double> a = data[start + k];
                const std::complex<double> b = data[start + k + length / 2] * twiddle;
                data[start + k] = a + b;
                data[start + k + length / 2] = a - b;
                twiddle *= step;
            }
        }
    }
}

}  // namespace

Spectrum welch(const std::vector<double>& samples, double rate, std::size_t segment)
{
    if (segment < 16 || (segment & (segment - 1)) != 0)
        throw ModelError("the Welch segment must be a power of two of at least 16");
    if (samples.size() < segment)
        throw ModelError("the record holds " + std::to_string(samples.size()) + " samples, fewer than one segment of " +
                         std::to_string(segment));

    std::vector<double> window(segment);
    double window_power = 0.0;
    for (std::size_t k = 0; k < segment; ++k) {
        window[k] = 0.5 - 0.5 * std::cos(2 * pi * static_cast<double>(k) / static_cast<double>(segment));
        window_power += window[k] * window[k];
    }

    Spectrum spectrum{rate / static_cast<double>(segment), std::vector<double>(segment / 2 + 1, 0.0)};
    std::vector<std::complex<double>> data(segment);
    std::size_t count = 0;
    for (std::size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
        // least-squares line over the segment
        const double middle = 0.5 * static_cast<double>(segment - 1);
        double sum = 0.0;
        double slope_sum = 0.0;
        double square_sum = 0.0;
        for (std::size_t k = 0; k < segment; ++k) {
            const double u = static_cast<double>(k) - middle;
            sum += samples[start + k];
            slope_sum += u * samples[start + k];
            square_sum += u * u;
        }
        const double level = sum / static_cast<double>(segment);
        const double slope = slope_sum / square_sum;
        for (std::size_t k = 0; k < segment; ++k)
            data[k] = (samples[start + k] - level - slope * (static_cast<double>(k) - middle)) * window[k];

        fft(data);
        for (std::size_t k = 0; k <= segment / 2; ++k) {
            const double scale = (k == 0 || k == segment / 2) ? 1.0 : 2.0;
            spectrum.power[k] += scale * std::norm(data[k]) / (rate * window_power);
        }
        ++count;
    }
    for (double& value : spectrum.power)
        value /= static_cast<double>(count);
    return spectrum;
}

double integrate(const Spectrum& spectrum, double from, double to)
{
    const double top = spectrum.bin * static_cast<double>(spectrum.power.size() - 1);
    if (!(from > 0.0) || !(to > from) || to > top)
        throw ModelError("the integration band must lie inside 0 to " + std::to_string(top) + " Hz");
    if (from < spectrum.bin)
        throw ModelError("the integration starts below the first bin of the spectrum");

    // Bin k covers (k - 1/2) to (k + 1/2) bins.
    double sum = 0.0;
    for (std::size_t k = 1; k < spectrum.power.size(); ++k) {
        const double low = std::max(from, (static_cast<double>(k) - 0.5) * spectrum.bin);
        const double high = std::min(to, (static_cast<double>(k) + 0.5) * spectrum.bin);
        if (high > low)
            sum += spectrum.power[k] * (high - low);
    }
    return sum;
}

double profile_jitter(const std::vector<ProfilePoint>& profile, double carrier, double from, double to)
{
    if (profile.size() < 2)
        throw ModelError("a phase-noise profile needs two points");
    for (std::size_t k = 1; k < profile.size(); ++k)
        if (!(profile[k].offset > profile[k - 1].offset))
            throw ModelError("the profile's offsets must rise");
    if (from < profile.front().offset || to > profile.back().offset || !(to > from))
        throw ModelError("the integration band lies outside the profile");

    // L = L0 (f/f0)^a on each piece, and the phase variance is twice the integral of L.
    double variance = 0.0;
    for (std::size_t k = 1; k < profile.size(); ++k) {
        const double f0 = profile[k - 1].offset;
        const double f1 = profile[k].offset;
        const double low = std::max(from, f0);
        const double high = std::min(to, f1);
        if (high <= low)
            continue;
        const double level = std::pow(10.0, profile[k - 1].dbc / 10.0);
        const double slope = (profile[k].dbc - profile[k - 1].dbc) / 10.0 / std::log10(f1 / f0);
        if (std::fabs(slope + 1.0) < 1e-9)
            variance += 2 * level * f0 * std::log(high / low);
        else
            variance += 2 * level * f0 / (slope + 1) * (std::pow(high / f0, slope + 1) - std::pow(low / f0, slope + 1));
    }
    return std::sqrt(variance) / (2 * pi * carrier);
}

}  // namespace flebo::model
