#include "cases.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <utility>

namespace flebo::measure::cases {

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double mA = 1e-3;

// PIECEWISE-LINEAR SIGNALS

class Pwl {
public:
    Pwl& add(double t, double v)
    {
        points_.emplace_back(t, v);
        return *this;
    }

    double at(double t) const
    {
        if (t <= points_.front().first)
            return points_.front().second;
        for (std::size_t k = 1; k < points_.size(); ++k)
            if (t <= points_[k].first) {
                const auto [t0, v0] = points_[k - 1];
                const auto [t1, v1] = points_[k];
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
            }
        return points_.back().second;
    }

    const std::vector<std::pair<double, double>>& points() const { return points_; }

private:
    std::vector<std::pair<double, double>> points_;
};

Pwl constant(double value, double end)
{
    return Pwl().add(0.0, value).add(end, value);
}

// Clock with linear ramps centred on the given threshold crossings.
Pwl clock(const std::vector<double>& rising, const std::vector<double>& falling, double ramp, double end)
{
    std::vector<std::pair<double, bool>> edges;
    for (double t : rising)
        edges.emplace_back(t, true);
    for (double t : falling)
        edges.emplace_back(t, false);
    std::sort(edges.begin(), edges.end());

    Pwl wave;
    wave.add(0.0, edges.front().second ? 0.0 : vdd);
    for (const auto& [t, up] : edges) {
        wave.add(t - 0.5 * ramp, up ? 0.0 : vdd);
        wave.add(t + 0.5 * ramp, up ? vdd : 0.0);
    }
    wave.add(end, edges.back().second ? vdd : 0.0);
    return wave;
}

Pwl square(double first_rise, double period, double high, std::size_t cycles, double ramp, double end)
{
    std::vector<double> rising, falling;
    for (std::size_t k = 0; k < cycles; ++k) {
        rising.push_back(first_rise + k * period);
        falling.push_back(first_rise + k * period + high);
    }
    return clock(rising, falling, ramp, end);
}

Pwl shifted(double first_rise, double period, const std::vector<double>& errors, double ramp, double end)
{
    std::vector<double> rising, falling;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        rising.push_back(first_rise + k * period + errors[k]);
        falling.push_back(first_rise + (k + 0.5) * period + errors[k]);
    }
    return clock(rising, falling, ramp, end);
}

// One line of a code held for a fixed time per value. At every change the bits that rise
// and the bits that fall switch skew apart, in alternating order, to make short glitch codes.
Pwl code_bit(const std::vector<long>& codes, int bit, double hold, double skew, double ramp, double end)
{
    Pwl wave;
    auto level = [&](long code) { return ((code >> bit) & 1) ? vdd : 0.0; };
    wave.add(0.0, level(codes.front()));
    for (std::size_t k = 1; k < codes.size(); ++k) {
        const double before = level(codes[k - 1]);
        const double after = level(codes[k]);
        if (before == after)
            continue;
        const bool rises_first = k % 2 == 0;
        const double start = k * hold + ((after > before) == rises_first ? 0.0 : skew);
        wave.add(start, before).add(start + ramp, after);
    }
    wave.add(end, level(codes.back()));
    return wave;
}

// Extra samples at uneven spacing, as a simulator with a varying time step would give.
std::vector<double> uneven(double from, double to, double scale)
{
    static const double steps[] = {7, 19, 3, 31, 11, 23, 5, 13};
    std::vector<double> times;
    std::size_t k = 0;
    for (double t = from + steps[0] * scale; t < to; t += steps[++k % 8] * scale)
        times.push_back(t);
    return times;
}

// WRDATA FORMAT

std::string header(const std::vector<std::string>& names)
{
    std::string text;
    char field[64];
    for (const std::string& name : names) {
        std::snprintf(field, sizeof field, " %-15s", name.c_str());
        text += field;
    }
    return text + "\n";
}

std::string row(const std::vector<double>& values)
{
    std::string text;
    char field[32];
    for (double value : values) {
        std::snprintf(field, sizeof field, "% .8e ", value);
        text += field;
    }
    return text + "\n";
}

// Samples every signal at the union of all breakpoints and extra times, in the layout
// of ngspice wrdata with wr_singlescale and wr_vecnames.
std::string wrdata(const std::vector<std::string>& names, const std::vector<Pwl>& signals,
                   std::vector<double> times = {})
{
    double end = 0.0;
    for (const Pwl& signal : signals)
        end = std::max(end, signal.points().back().first);
    times.erase(std::remove_if(times.begin(), times.end(), [end](double t) { return t > end; }), times.end());
    for (const Pwl& signal : signals)
        for (const auto& point : signal.points())
            times.push_back(point.first);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end(),
                            [](double a, double b) { return b - a < 1e-16; }),
                times.end());

    std::vector<std::string> all{"time"};
    all.insert(all.end(), names.begin(), names.end());
    std::string text = header(all);
    for (double t : times) {
        std::vector<double> values{t};
        for (const Pwl& signal : signals)
            values.push_back(signal.at(t));
        text += row(values);
    }
    return text;
}

// CASES

std::string square_case()
{
    const double end = 2.0 * ns;
    return wrdata({"v(clk)"}, {square(25 * ps, 250 * ps, 100 * ps, 8, 10 * ps, end)}, uneven(0.0, end, ps));
}

std::string duty_case(std::vector<double> highs)
{
    std::vector<double> rising, falling;
    for (std::size_t k = 0; k <= highs.size(); ++k)
        rising.push_back(25 * ps + k * 250 * ps);
    for (std::size_t k = 0; k < highs.size(); ++k)
        falling.push_back(rising[k] + highs[k] * ps);
    const double end = 1.6 * ns;
    return wrdata({"v(clk)"}, {clock(rising, falling, 10 * ps, end)}, uneven(0.0, end, ps));
}

std::string edge_case(const std::vector<double>& errors_ps, double first_rise, double end)
{
    std::vector<double> errors;
    for (double e : errors_ps)
        errors.push_back(e * ps);
    const std::vector<double> none(errors.size(), 0.0);
    return wrdata({"v(ref)", "v(fb)"},
                  {shifted(first_rise, 4 * ns, none, 20 * ps, end), shifted(first_rise, 4 * ns, errors, 20 * ps, end)});
}

// A phase step of the given errors, ending 2.5 ns after the last reference edge
std::string step_case(const std::vector<double>& errors_ps)
{
    return edge_case(errors_ps, 2 * ns, 2 * ns + (errors_ps.size() - 1) * 4 * ns + 2.5 * ns);
}

// Step errors of 20 ps falling to a limit cycle of 0.5 ps with one error of 1 ps inside the last
// 51 edges (at edge peak) and 2.9 ps just outside them (edge 8); the step settles at edge 5.
std::vector<double> step_errors(std::size_t peak)
{
    std::vector<double> errors{20, 15, 10, 6, 3.5, -2};
    for (std::size_t k = errors.size(); k < 60; ++k)
        errors.push_back(k % 2 ? 0.5 : -0.5);
    errors[8] = 2.9;
    errors[peak] = -1;
    return errors;
}

// Reference, feedback and the detector's up, which follows each decision (error above the flip
// point, except at edge wrong) the given latency after the falling reference edge.
std::string detector_case(const std::vector<double>& errors_ps, double flip_ps, double latency_ps,
                          std::size_t wrong = SIZE_MAX)
{
    const double first = 2 * ns;
    const double end = first + errors_ps.size() * 4 * ns + 1 * ns;
    std::vector<double> errors, rising, falling;
    bool level = false;
    for (std::size_t k = 0; k < errors_ps.size(); ++k) {
        errors.push_back(errors_ps[k] * ps);
        const bool up = (errors_ps[k] > flip_ps) != (k == wrong);
        if (up != level)
            (up ? rising : falling).push_back(first + (k + 0.5) * 4 * ns + latency_ps * ps);
        level = up;
    }
    const std::vector<double> none(errors.size(), 0.0);
    return wrdata({"v(ref)", "v(fb)", "v(up)"},
                  {shifted(first, 4 * ns, none, 20 * ps, end), shifted(first, 4 * ns, errors, 20 * ps, end),
                   clock(rising, falling, 20 * ps, end)});
}

std::vector<double> detector_errors()
{
    return {20, 15, 10, 6, 3, 1, -0.5, 0.8, -0.3, 0.4, -0.6, 0.2, -0.9, 0.6, -0.4, 0.3, -0.7, 1.1};
}

std::string power_constant_case()
{
    const double end = 10 * ns;
    return wrdata({"i(vdd)", "i(vaux)", "i(vrev)"},
                  {constant(-2 * mA, end), constant(-0.5 * mA, end), constant(1 * mA, end)},
                  uneven(0.0, end, 20 * ps));
}

// Pulses are sampled every picosecond and the baseline about every 50 ps, so a plain mean
// of the samples would overstate the current several times.
std::string power_pulse_case()
{
    const double end = 2.5 * ns;
    Pwl current;
    std::vector<double> times;
    current.add(0.0, -1 * mA);
    for (int k = 0; k < 10; ++k) {
        const double start = 100 * ps + k * 250 * ps;
        current.add(start, -1 * mA).add(start + 10 * ps, -11 * mA);
        current.add(start + 30 * ps, -11 * mA).add(start + 40 * ps, -1 * mA);
        for (int step = 1; step < 40; ++step)
            times.push_back(start + step * ps);
        for (double t : uneven(start + 40 * ps, start + 250 * ps, 4 * ps))
            times.push_back(t);
    }
    current.add(end, -1 * mA);
    return wrdata({"i(vdd)"}, {current}, times);
}

std::string code_case(const std::vector<long>& codes)
{
    const double hold = 4 * ns;
    const double end = hold * codes.size();
    std::vector<std::string> names;
    std::vector<Pwl> bits;
    for (int bit = 9; bit >= 0; --bit) {
        names.push_back("v(fine" + std::to_string(bit) + ")");
        bits.push_back(code_bit(codes, bit, hold, 20 * ps, 10 * ps, end));
    }
    return wrdata(names, bits);
}

// Reference at 1 GHz, output at 4 GHz, twelve reference cycles. The first three cycles
// carry large edge errors and extreme codes, which only a window over the last eight
// cycles leaves out.
std::string lock_case()
{
    const double end = 12.2 * ns;
    const std::vector<double> good{30, -25, 12, 3, -4, 2, -1, 4.5, -3, 1, -2, 3};
    std::vector<double> late = good, early = good;
    late[7] = 6;
    early[5] = -6;
    auto in_seconds = [](std::vector<double> errors) {
        for (double& e : errors)
            e *= ps;
        return errors;
    };

    const std::vector<long> fine{0, 7, 0, 1, 3, 6, 4, 2, 5, 6, 1, 3, 2};
    std::vector<long> zero = fine, full = fine;
    zero[7] = 0;
    full[9] = 7;

    std::vector<std::string> names{"v(ref)", "v(fb)", "v(fb_late)", "v(fb_early)", "v(out)", "i(vdd)",
                                   "v(low)", "v(high)"};
    std::vector<Pwl> signals{
        shifted(0.5 * ns, 1 * ns, std::vector<double>(12, 0.0), 20 * ps, end),
        shifted(0.5 * ns, 1 * ns, in_seconds(good), 20 * ps, end),
        shifted(0.5 * ns, 1 * ns, in_seconds(late), 20 * ps, end),
        shifted(0.5 * ns, 1 * ns, in_seconds(early), 20 * ps, end),
        square(0.1 * ns, 0.25 * ns, 0.125 * ns, 48, 10 * ps, end),
        Pwl().add(0.0, -20 * mA).add(3.0 * ns, -20 * mA).add(3.01 * ns, -14 * mA).add(end, -14 * mA),
        constant(0.0, end),
        constant(vdd, end),
    };
    const std::pair<const char*, const std::vector<long>*> sets[] = {{"fine", &fine}, {"zero", &zero}, {"full", &full}};
    for (const auto& [name, codes] : sets)
        for (int bit = 2; bit >= 0; --bit) {
            names.push_back(std::string("v(") + name + std::to_string(bit) + ")");
            signals.push_back(code_bit(*codes, bit, 1 * ns, 0.0, 10 * ps, end));
        }
    return wrdata(names, signals);
}

// A 4 GHz clock with a divided clock of 16 output periods, and one whose third period holds 17.
std::string ratio_case()
{
    const double period = 250 * ps;
    const double end = 30 * ns;
    std::vector<double> fb_rising, fb_falling, slip_rising, slip_falling;
    for (int k = 0; k < 6; ++k) {
        const double t = 0.2 * ns + 16 * k * period;
        fb_rising.push_back(t);
        fb_falling.push_back(t + 8 * period);
        const double slip = t + (k >= 3 ? period : 0.0);
        slip_rising.push_back(slip);
        slip_falling.push_back(slip + 8 * period);
    }
    std::vector<std::string> names{"v(out)", "v(fb)", "v(fb_slip)"};
    std::vector<Pwl> signals{square(0.1 * ns, period, 0.5 * period, 110, 10 * ps, end),
                             clock(fb_rising, fb_falling, 20 * ps, end), clock(slip_rising, slip_falling, 20 * ps, end)};
    return wrdata(names, signals);
}

// A 4 GHz clock phase-modulated at 250 MHz, 0.02 rad on one line and 0.04 rad on the other, with a
// 62.5 MHz tone of 0.05 rad on both that the measurement at 250 MHz must ignore.
std::string spur_case()
{
    constexpr double pi = 3.14159265358979323846;
    const double period = 250 * ps;
    const double end = 100 * ns;
    std::vector<std::string> names{"v(clk_a)", "v(clk_b)"};
    std::vector<Pwl> signals;
    for (double deviation : {0.02, 0.04}) {
        std::vector<double> rising, falling;
        for (int k = 0; 25 * ps + (k + 1) * period < end; ++k) {
            const double t = 25 * ps + k * period;
            auto excess = [&](double at) {
                return (deviation * std::sin(2 * pi * 250e6 * at) + 0.05 * std::cos(2 * pi * 62.5e6 * at)) * period /
                       (2 * pi);
            };
            rising.push_back(t + excess(t));
            falling.push_back(t + 0.5 * period + excess(t + 0.5 * period));
        }
        signals.push_back(clock(rising, falling, 10 * ps, end));
    }
    return wrdata(names, signals);
}

}  // namespace

std::vector<CaseFile> generated()
{
    const std::string two_rows = " 0.00000000e+00  1.00000000e-01 \n 1.00000000e-12  2.00000000e-01 \n";
    return {
        {"square.dat", square_case()},
        {"duty_early.dat", duty_case({86, 100, 100, 100, 100, 112})},
        {"duty_late.dat", duty_case({112, 100, 100, 100, 100, 86})},
        {"late.dat", edge_case({3, 3, 3, 3, 3, 3}, 1 * ns, 24 * ns)},
        {"errors_a.dat", edge_case({-6, 1, 2, -3, 4}, 1 * ns, 20 * ns)},
        {"errors_b.dat", edge_case({4, -3, 2, 1, -6}, 1 * ns, 20 * ns)},
        {"settle.dat", edge_case({20, 14, 9, 5.5, 2.5, -1.3, 3.5, 1, -2, 0.5, 1.2, -0.8, 0.3, -0.4, 0.6, -0.2,
                                  0.1, 0.4, -0.3},
                                 2 * ns, 78 * ns)},
        {"step_a.dat", step_case(step_errors(9))},
        {"step_b.dat", step_case(step_errors(59))},
        {"step_early.dat", step_case([] {
             std::vector<double> errors = step_errors(30);
             for (double& error : errors)
                 error = -error;
             return errors;
         }())},
        {"detector.dat", detector_case(detector_errors(), 0.0, 30)},
        {"detector_reversed.dat", detector_case([] {
             std::vector<double> errors = detector_errors();
             std::reverse(errors.begin(), errors.end());
             return errors;
         }(), 0.0, 30)},
        {"detector_offset.dat", detector_case(detector_errors(), -0.55, 45)},
        {"detector_misfit.dat", detector_case(detector_errors(), 0.0, 30, 7)},
        {"detector_one_way.dat", detector_case({20, 15, 10, 6, 3, 2.5, 2, 1.5}, -5, 30)},
        {"power_constant.dat", power_constant_case()},
        {"power_pulse.dat", power_pulse_case()},
        {"code_a.dat", code_case({512, 300, 700, 120, 900, 450})},
        {"code_b.dat", code_case({450, 900, 120, 700, 300, 512})},
        {"lock.dat", lock_case()},
        {"spur.dat", spur_case()},
        {"ratio.dat", ratio_case()},

        // MALFORMED FILES
        {"empty.dat", ""},
        {"header_only.dat", header({"time", "v(a)"})},
        {"no_header.dat", two_rows},
        {"no_singlescale.dat", header({"time", "v(a)", "time", "v(b)"}) +
                                   " 0.00000000e+00  1.00000000e-01  0.00000000e+00  2.00000000e-01 \n"},
        {"garbled.dat", header({"time", "v(a)"}) + two_rows + " 2.00000000e-12  3.0000O000e-01 \n"},
        {"short_row.dat", header({"time", "v(a)", "v(b)"}) +
                              " 0.00000000e+00  1.00000000e-01  2.00000000e-01 \n 1.00000000e-12  2.00000000e-01 \n"},
        {"long_row.dat", header({"time", "v(a)"}) + two_rows + " 2.00000000e-12  3.00000000e-01  1.0 \n"},
        {"blank_line.dat", header({"time", "v(a)"}) + two_rows + "\n 2.00000000e-12  3.00000000e-01 \n"},
        {"nan_value.dat", header({"time", "v(a)"}) + two_rows + " 2.00000000e-12 nan \n"},
        {"repeated_time.dat", header({"time", "v(a)"}) + two_rows + " 1.00000000e-12  3.00000000e-01 \n"},
        {"time_decreasing.dat", header({"time", "v(a)"}) + two_rows + " 5.00000000e-13  3.00000000e-01 \n"},
        {"spaced_name.dat", " time            v(a) - v(b)     \n" + two_rows},
    };
}

}  // namespace flebo::measure::cases
