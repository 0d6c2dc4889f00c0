#include "spur.hpp"

#include <cmath>
#include <complex>
#include <string>

namespace flebo::measure {

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

Spur spur_level(const std::vector<double>& edges, double offset)
{
    if (!(offset > 0.0))
        throw MeasureError("the spur offset must be positive");
    if (edges.size() < 16)
        throw MeasureError(std::to_string(edges.size()) + " rising edges, too few for a spur");
    for (std::size_t k = 1; k < edges.size(); ++k)
        if (!(edges[k] > edges[k - 1]))
            throw MeasureError("edge times do not increase");

    // WINDOW
    const double span = edges.back() - edges.front();
    const std::size_t periods = static_cast<std::size_t>(std::floor(span * offset));
    if (periods < 4)
        throw MeasureError("the record spans " + std::to_string(span * offset) +
                           " periods of the offset, and a spur needs four");
    const double end = edges.front() + static_cast<double>(periods) / offset;
    std::size_t count = 0;
    while (count < edges.size() && edges[count] <= end)
        ++count;

    // CARRIER
    const double middle = 0.5 * static_cast<double>(count - 1);
    double mean = 0.0;
    for (std::size_t k = 0; k < count; ++k)
        mean += edges[k];
    mean /= static_cast<double>(count);
    double slope_sum = 0.0;
    double square_sum = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        const double u = static_cast<double>(k) - middle;
        slope_sum += u * (edges[k] - mean);
        square_sum += u * u;
    }
    const double period = slope_sum / square_sum;

    // SIDEBAND
    std::complex<double> sum = 0.0;
    double weight = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        const double excess = edges[k] - mean - period * (static_cast<double>(k) - middle);
        const double phase = 2 * pi * excess / period;
        const double since = edges[k] - edges.front();
        const double window = 0.5 - 0.5 * std::cos(2 * pi * since / (end - edges.front()));
        sum += window * phase * std::polar(1.0, -2 * pi * offset * since);
        weight += window;
    }
    const double amplitude = 2.0 * std::abs(sum) / weight;
    const double carrier_share = std::cyl_bessel_j(0.0, amplitude);
    if (!(carrier_share > 0.0))
        throw MeasureError("phase deviation of " + std::to_string(amplitude) +
                           " rad at the offset leaves no carrier, so no spur level");
    return {1.0 / period, amplitude, 20.0 * std::log10(std::cyl_bessel_j(1.0, amplitude) / carrier_share), periods};
}

}  // namespace flebo::measure
