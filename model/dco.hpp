#pragma once

#include <cstdint>
#include <map>
#include <random>
#include <vector>

#include "parameters.hpp"

namespace flebo::model {

// FINE ARRAY
// The fine code is a unary array of equal cells in thermometer order, one a line, and the DSM switches the next
// cell through its own dither path. A 128th cell has only that path.
constexpr int fine_cells = 127;
constexpr int array_cells = 128;
constexpr int fine_cell_lsb = 8;

// What the header sees: coarse units on, the fine cells on (in LSB), the dither bit and the proportional
// cells on.
struct DcoCode {
    int band = 0;
    int fine = 0;   // LSB, 8 for every fine cell on
    int dith = 0;   // the next cell through its dither path
    int cells = 0;

    bool operator==(const DcoCode& other) const
    {
        return band == other.band && fine == other.fine && dith == other.dith && cells == other.cells;
    }
    bool operator!=(const DcoCode& other) const { return !(*this == other); }
};

// CODE TO FREQUENCY

// Measured codes (dco.f.BAND.FINE = Hz), FINE in LSB of the cells on. Within a band the curve is a monotone cubic through the
// measured codes, so the local gain follows the measurement rather than one slope. A band with no
// measured code is interpolated in log frequency between the nearest measured bands.
class DcoTable {
public:
    explicit DcoTable(const Parameters& parameters);

    double frequency(int band, double fine) const;
    double gain(int band, double fine) const;  // Hz per fine LSB
    int lowest_band() const { return bands_.begin()->first; }
    int highest_band() const { return bands_.rbegin()->first; }

    // Band and fine code nearest to a target, preferring the middle of the fine range.
    DcoCode preset(double target) const;

private:
    struct Curve {
        std::vector<double> code;
        std::vector<double> hz;
        std::vector<double> slope;  // Hz per LSB at each code
        double at(double fine) const;
    };
    double measured(int band, double fine) const;

    std::map<int, Curve> bands_;
    double gain_scale_ = 1.0;  // sensitivity runs scale every band's slope about its middle code
};

// FLICKER SOURCE

// Fractional frequency noise with a one-sided spectrum of level/f between 1 kHz and 100 MHz, from a
// sum of first-order processes spaced three to a decade with equal variance.
class FlickerSource {
public:
    FlickerSource(double level, std::uint64_t seed);
    double next(double step);  // value after a step of time

private:
    std::vector<double> rate_;  // rad/s
    std::vector<double> state_;
    double variance_;
    double cached_step_ = -1.0;
    std::vector<double> decay_;
    std::vector<double> kick_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_;
};

// OSCILLATOR

struct DcoSettings {
    double tau;                 // s, first-order settling after a code change
    double cell_hz;             // one proportional cell
    double cell_lsb;            // or one cell as a share of the local fine LSB
    int table_cells;            // proportional cells on while the table was measured
    double table_temperature;   // C
    double table_supply;        // V
    double temperature_slope;   // per C, fractional
    double supply_slope;        // per V, fractional
    bool temperature_known;     // slope measured
    bool supply_known;
    double offset;              // fractional error of the table in this run, against the presets
    double white_level;         // D in L(f) = f0^2 D / f^2, s
    double flicker_corner;      // Hz, where the 1/f^3 part meets the 1/f^2 part
    bool noise;
    std::vector<double> fine_cell;  // LSB, each cell of the fine array in thermometer order, the 128th last
    double dith_ratio;              // a cell's current through its dither path over that through its line
    bool step;                  // a cell placed under the loop once it has locked
    double step_lsb;            // the step of the fine code on that cell, when no cell of the array is named
    int step_cell;              // or this cell of the array, -1 for none
};

DcoSettings dco_settings(const Parameters& parameters);

class Dco {
public:
    Dco(const DcoTable& table, const DcoSettings& settings, std::uint64_t seed);

    void set_code(double t, const DcoCode& code);
    void set_environment(double t, double temperature, double supply);
    void set_offset(double t, double offset);
    // Places a cell under the table position given, in every band, and returns the first code that dithers
    // it. The cell is step_cell of the array, or one sized so that each LSB on it is step_lsb, and the whole
    // array moves so that the position lies in the middle of that cell.
    int place_step(double t, double position);
    double position(const DcoCode& code) const;  // table position in LSB
    double frequency(double t) const;  // noiseless, Hz
    double next_edge(double t);        // rising edge after the one at t

    const DcoCode& code() const { return code_; }

private:
    double target() const;
    void retarget(double t);
    void build(const std::vector<double>& cells);

    const DcoTable& table_;
    DcoSettings settings_;
    DcoCode code_;
    double temperature_;
    double supply_;
    double from_hz_ = 0.0;
    double to_hz_ = 0.0;
    double changed_ = 0.0;
    FlickerSource flicker_;
    int flicker_count_ = 0;
    double drift_ = 0.0;
    std::vector<double> prefix_;  // LSB, the first k cells of the array
    double position_offset_ = 0.0;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_;
};

}  // namespace flebo::model
