#include "dco.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iterator>
#include <sstream>

namespace flebo::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int fine_top = 1023;
constexpr int position_top = array_cells * fine_cell_lsb;

}  // namespace

// CODE TO FREQUENCY

DcoTable::DcoTable(const Parameters& parameters)
{
    std::map<int, std::map<int, double>> points;
    for (const std::string& name : parameters.names_with("dco.f.")) {
        int band = -1;
        int fine = -1;
        char tail = 0;
        if (std::sscanf(name.c_str(), "dco.f.%d.%d%c", &band, &fine, &tail) != 2 || band < 0 || band > 31 ||
            fine < 0 || fine > position_top)
            throw ModelError(name + " does not name a code as dco.f.BAND.FINE with BAND 0 to 31 and FINE 0 to 1024");
        const double hz = parameters.get(name);
        if (!(hz > 0.0))
            throw ModelError(name + " is not a positive frequency");
        points[band][fine] = hz;
    }
    if (points.empty())
        throw ModelError("the parameters hold no measured DCO code (dco.f.BAND.FINE)");
    gain_scale_ = parameters.get("dco.gain_scale", 1.0);
    if (!(gain_scale_ > 0.0))
        throw ModelError("dco.gain_scale must be positive");

    for (const auto& [band, codes] : points) {
        if (codes.size() < 2)
            throw ModelError("band " + std::to_string(band) + " has one measured code, and a band needs two");
        Curve curve;
        for (const auto& [fine, hz] : codes) {
            if (!curve.hz.empty() && hz <= curve.hz.back())
                throw ModelError("band " + std::to_string(band) + " does not rise with the fine code at " +
                                 std::to_string(fine));
            curve.code.push_back(fine);
            curve.hz.push_back(hz);
        }

        // Fritsch-Carlson slopes keep the cubic monotone between measured codes.
        const std::size_t count = curve.code.size();
        std::vector<double> secant(count - 1);
        for (std::size_t k = 0; k + 1 < count; ++k)
            secant[k] = (curve.hz[k + 1] - curve.hz[k]) / (curve.code[k + 1] - curve.code[k]);
        curve.slope.resize(count);
        curve.slope.front() = secant.front();
        curve.slope.back() = secant.back();
        for (std::size_t k = 1; k + 1 < count; ++k) {
            const double h0 = curve.code[k] - curve.code[k - 1];
            const double h1 = curve.code[k + 1] - curve.code[k];
            const double w0 = 2 * h1 + h0;
            const double w1 = h1 + 2 * h0;
            curve.slope[k] = (w0 + w1) / (w0 / secant[k - 1] + w1 / secant[k]);
        }
        bands_[band] = curve;
    }
}

double DcoTable::Curve::at(double fine) const
{
    if (fine <= code.front())
        return hz.front() + slope.front() * (fine - code.front());
    if (fine >= code.back())
        return hz.back() + slope.back() * (fine - code.back());
    const std::size_t k = static_cast<std::size_t>(std::upper_bound(code.begin(), code.end(), fine) - code.begin()) - 1;
    const double h = code[k + 1] - code[k];
    const double s = (fine - code[k]) / h;
    const double h00 = (1 + 2 * s) * (1 - s) * (1 - s);
    const double h10 = s * (1 - s) * (1 - s);
    const double h01 = s * s * (3 - 2 * s);
    const double h11 = s * s * (s - 1);
    return h00 * hz[k] + h10 * h * slope[k] + h01 * hz[k + 1] + h11 * h * slope[k + 1];
}

double DcoTable::frequency(int band, double fine) const
{
    if (gain_scale_ != 1.0)
        return measured(band, 512) + gain_scale_ * (measured(band, fine) - measured(band, 512));
    return measured(band, fine);
}

double DcoTable::measured(int band, double fine) const
{
    const auto exact = bands_.find(band);
    if (exact != bands_.end())
        return exact->second.at(fine);

    const auto above = bands_.upper_bound(band);
    if (above == bands_.begin() || above == bands_.end())
        throw ModelError("band " + std::to_string(band) + " lies outside the measured bands " +
                         std::to_string(lowest_band()) + " to " + std::to_string(highest_band()));
    const auto below = std::prev(above);
    const double share = static_cast<double>(band - below->first) / (above->first - below->first);
    const double low = std::log(below->second.at(fine));
    const double high = std::log(above->second.at(fine));
    return std::exp(low + share * (high - low));
}

double DcoTable::gain(int band, double fine) const
{
    return frequency(band, fine + 0.5) - frequency(band, fine - 0.5);
}

DcoCode DcoTable::preset(double target) const
{
    DcoCode best;
    double best_distance = INFINITY;
    for (int band = lowest_band(); band <= highest_band(); ++band) {
        if (target < frequency(band, 0) || target > frequency(band, fine_top))
            continue;
        double low = 0.0;
        double high = fine_top;
        for (int step = 0; step < 40; ++step) {
            const double middle = 0.5 * (low + high);
            (frequency(band, middle) < target ? low : high) = middle;
        }
        const double fine = 0.5 * (low + high);
        if (std::fabs(fine - 512.0) < best_distance) {
            best_distance = std::fabs(fine - 512.0);
            best.band = band;
            best.fine = static_cast<int>(std::lround(fine));
        }
    }
    if (std::isinf(best_distance)) {
        std::ostringstream text;
        text << "no measured band reaches " << target * 1e-9 << " GHz within its fine range";
        throw ModelError(text.str());
    }
    return best;
}

// FLICKER SOURCE

FlickerSource::FlickerSource(double level, std::uint64_t seed) : random_(seed)
{
    const double ratio = std::pow(10.0, 1.0 / 3.0);
    for (double corner = 1e3; corner < 1.01e8; corner *= ratio)
        rate_.push_back(2 * pi * corner);
    // Equal variances v on corners spaced by a ratio r sum to v / (ln(r) f) between the corners.
    variance_ = level * std::log(ratio);
    state_.assign(rate_.size(), 0.0);
    for (double& x : state_)
        x = std::sqrt(variance_) * gauss_(random_);
}

double FlickerSource::next(double step)
{
    if (std::fabs(step - cached_step_) > 1e-3 * step) {
        cached_step_ = step;
        decay_.resize(rate_.size());
        kick_.resize(rate_.size());
        for (std::size_t k = 0; k < rate_.size(); ++k) {
            decay_[k] = std::exp(-rate_[k] * step);
            kick_[k] = std::sqrt(variance_ * (1 - decay_[k] * decay_[k]));
        }
    }
    double sum = 0.0;
    for (std::size_t k = 0; k < state_.size(); ++k) {
        state_[k] = decay_[k] * state_[k] + kick_[k] * gauss_(random_);
        sum += state_[k];
    }
    return sum;
}

// OSCILLATOR

DcoSettings dco_settings(const Parameters& parameters)
{
    DcoSettings settings;
    settings.tau = parameters.get("dco.tau_ps") * 1e-12;
    // A cell is given in Hz, or as a share of the fine LSB's current, which moves with the local slope.
    if (parameters.has("dco.cell_hz") == parameters.has("dco.cell_lsb"))
        throw ModelError("give exactly one of dco.cell_hz and dco.cell_lsb");
    settings.cell_hz = parameters.get("dco.cell_hz", 0.0);
    settings.cell_lsb = parameters.get("dco.cell_lsb", 0.0);
    settings.table_cells = parameters.get_int("dco.table_cells", 0);
    settings.table_temperature = parameters.get("dco.table_temp_c");
    settings.table_supply = parameters.get("dco.table_vdd");
    // A run that stays at the table's temperature and supply needs neither slope.
    settings.temperature_known = parameters.has("dco.temp_slope_per_c");
    settings.supply_known = parameters.has("dco.vdd_slope_per_v");
    settings.temperature_slope = parameters.get("dco.temp_slope_per_c", 0.0);
    settings.supply_slope = parameters.get("dco.vdd_slope_per_v", 0.0);
    settings.offset = parameters.get("dco.offset_ppm", 0.0) * 1e-6;

    // L(f) = f0^2 D / f^2 for white frequency noise. The level comes either as L at one offset or as
    // the noise bench's S_phi = white / f^2 + flicker / f^3, both at a given carrier.
    const double carrier = parameters.get("dco.pn_carrier_hz");
    if (parameters.has("dco.pn_white_rad2hz") == parameters.has("dco.pn_white_dbc"))
        throw ModelError("give exactly one of dco.pn_white_rad2hz and dco.pn_white_dbc");
    if (parameters.has("dco.pn_flicker_rad2hz2") == parameters.has("dco.pn_flicker_corner_hz"))
        throw ModelError("give exactly one of dco.pn_flicker_rad2hz2 and dco.pn_flicker_corner_hz");
    if (parameters.has("dco.pn_white_rad2hz")) {
        const double white = parameters.get("dco.pn_white_rad2hz");
        settings.white_level = white / (2 * carrier * carrier);
    } else {
        const double level = std::pow(10.0, parameters.get("dco.pn_white_dbc") / 10.0);
        const double offset = parameters.get("dco.pn_offset_hz");
        settings.white_level = level * offset * offset / (carrier * carrier);
    }
    if (parameters.has("dco.pn_flicker_rad2hz2"))
        settings.flicker_corner = parameters.get("dco.pn_flicker_rad2hz2") / (2 * carrier * carrier * settings.white_level);
    else
        settings.flicker_corner = parameters.get("dco.pn_flicker_corner_hz");
    if (!(settings.white_level > 0.0))
        throw ModelError("the DCO's white noise level must be positive");
    settings.noise = parameters.get_int("noise.on", 1) != 0;

    // Fine cells of a mismatch run, each in its own run's mean LSB. A cell not given is nominal.
    settings.fine_cell.assign(array_cells, fine_cell_lsb);
    for (const std::string& name : parameters.names_with("dco.fine_cell_lsb.")) {
        int cell = -1;
        char tail = 0;
        if (std::sscanf(name.c_str(), "dco.fine_cell_lsb.%d%c", &cell, &tail) != 1 || cell < 0 || cell >= array_cells)
            throw ModelError(name + " does not name a fine cell as dco.fine_cell_lsb.CELL with CELL 0 to 127");
        settings.fine_cell[cell] = parameters.get(name);
        if (!(settings.fine_cell[cell] > 0.0) || settings.fine_cell[cell] > 4.0 * fine_cell_lsb)
            throw ModelError(name + " must lie above 0 and at most 32 LSB");
    }
    settings.dith_ratio = parameters.get("dco.dith_path_ratio", 1.0);
    if (!(settings.dith_ratio > 0.5 && settings.dith_ratio < 1.5))
        throw ModelError("dco.dith_path_ratio must lie within 0.5 to 1.5");
    if (parameters.has("dco.step_lsb") && parameters.has("dco.step_cell"))
        throw ModelError("give at most one of dco.step_lsb and dco.step_cell");
    settings.step = parameters.has("dco.step_lsb") || parameters.has("dco.step_cell");
    settings.step_lsb = parameters.get("dco.step_lsb", 1.0);
    settings.step_cell = parameters.get_int("dco.step_cell", -1);
    if (!(settings.step_lsb > 0.0 && settings.step_lsb <= 4.0))
        throw ModelError("dco.step_lsb must lie above 0 and at most 4 LSB");
    if (parameters.has("dco.step_cell") && (settings.step_cell < 0 || settings.step_cell >= array_cells))
        throw ModelError("dco.step_cell must name a cell 0 to 127");
    if (!(settings.tau > 0.0))
        throw ModelError("dco.tau_ps must be positive");
    if (settings.flicker_corner < 0.0)
        throw ModelError("dco.pn_flicker_corner_hz must not be negative");
    return settings;
}

// S_y = 2 D for white frequency noise, so its flicker part is 2 D fc / f.
Dco::Dco(const DcoTable& table, const DcoSettings& settings, std::uint64_t seed)
    : table_(table),
      settings_(settings),
      temperature_(settings.table_temperature),
      supply_(settings.table_supply),
      flicker_(2 * settings.white_level * settings.flicker_corner, seed ^ 0x9e3779b97f4a7c15ULL),
      random_(seed)
{
    // A run that places a cell keeps the nominal array until then.
    build(settings.step ? std::vector<double>(array_cells, fine_cell_lsb) : settings.fine_cell);
}

void Dco::build(const std::vector<double>& cells)
{
    prefix_.assign(array_cells + 1, 0.0);
    for (int k = 0; k < array_cells; ++k)
        prefix_[k + 1] = prefix_[k] + cells[k];
}

// Cells on in thermometer order, and the next one through its dither path. A code between whole cells, which
// only a test gives, takes that share of the next cell.
double Dco::position(const DcoCode& code) const
{
    const int on = std::clamp(code.fine / fine_cell_lsb, 0, fine_cells);
    const double next = prefix_[on + 1] - prefix_[on];
    const int rest = code.fine - on * fine_cell_lsb;
    return prefix_[on] + code.dith * settings_.dith_ratio * next + rest * next / fine_cell_lsb + position_offset_;
}

double Dco::target() const
{
    const double cell = settings_.cell_hz + settings_.cell_lsb * table_.gain(code_.band, code_.fine);
    const double cells = (code_.cells - settings_.table_cells) * cell;
    const double hz = table_.frequency(code_.band, position(code_)) + cells;
    return hz * (1 + settings_.offset) * (1 + settings_.temperature_slope * (temperature_ - settings_.table_temperature)) *
           (1 + settings_.supply_slope * (supply_ - settings_.table_supply));
}

void Dco::retarget(double t)
{
    from_hz_ = frequency(t);
    to_hz_ = target();
    changed_ = t;
}

void Dco::set_code(double t, const DcoCode& code)
{
    const bool first = to_hz_ == 0.0;
    code_ = code;
    retarget(t);
    if (first)
        from_hz_ = to_hz_;
}

void Dco::set_environment(double t, double temperature, double supply)
{
    if (temperature != settings_.table_temperature && !settings_.temperature_known)
        throw ModelError("a run away from the table's temperature needs dco.temp_slope_per_c");
    if (supply != settings_.table_supply && !settings_.supply_known)
        throw ModelError("a run away from the table's supply needs dco.vdd_slope_per_v");
    temperature_ = temperature;
    supply_ = supply;
    retarget(t);
}

void Dco::set_offset(double t, double offset)
{
    settings_.offset = offset;
    retarget(t);
}

// Cell k is dithered from code 8k to 8k + 7 and fully on from 8k + 8. Array cells that the move takes past
// either end are nominal.
int Dco::place_step(double t, double at)
{
    if (!(at >= 0.0 && at < fine_cells * fine_cell_lsb))
        throw ModelError("no fine cell can be placed at fine position " + std::to_string(at));
    const int placed = std::clamp(static_cast<int>(std::floor(at / fine_cell_lsb)), 0, fine_cells - 1);
    std::vector<double> cells(array_cells, fine_cell_lsb);
    if (settings_.step_cell >= 0) {
        const int shift = settings_.step_cell - placed;
        for (int k = 0; k < array_cells; ++k)
            if (k + shift >= 0 && k + shift < array_cells)
                cells[k] = settings_.fine_cell[k + shift];
    } else {
        cells = settings_.fine_cell;
        cells[placed] = fine_cell_lsb * settings_.step_lsb / settings_.dith_ratio;
    }
    build(cells);
    position_offset_ = at - prefix_[placed] - 0.5 * cells[placed];
    retarget(t);
    return placed * fine_cell_lsb;
}

double Dco::frequency(double t) const
{
    return to_hz_ + (from_hz_ - to_hz_) * std::exp(-(t - changed_) / settings_.tau);
}

double Dco::next_edge(double t)
{
    // One cycle of phase: to_hz T + a tau (1 - exp(-T/tau)) = 1, with a the distance from target at t.
    const double a = frequency(t) - to_hz_;
    const double tau = settings_.tau;
    double period = 1.0 / frequency(t);
    for (int step = 0; step < 4; ++step) {
        const double decay = std::exp(-period / tau);
        const double cycles = to_hz_ * period + a * tau * (1 - decay);
        period -= (cycles - 1.0) / (to_hz_ + a * decay);
    }

    // The flicker part moves once every eight cycles. Its corners stop at 100 MHz, where it lies
    // far below the white part.
    if (settings_.noise) {
        if (settings_.flicker_corner > 0.0 && ++flicker_count_ >= 8) {
            flicker_count_ = 0;
            drift_ = flicker_.next(8 * period);
        }
        period = period / (1 + drift_) + std::sqrt(settings_.white_level * period) * gauss_(random_);
    }
    return t + period;
}

}  // namespace flebo::model
