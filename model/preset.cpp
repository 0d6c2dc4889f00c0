#include "preset.hpp"

#include <dlfcn.h>

#include <array>
#include <cmath>
#include <cstdint>
#include <deque>
#include <initializer_list>
#include <queue>

#include "logic.hpp"
#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace flebo::model {

namespace {

constexpr double ps = 1e-12;

// PORTS OF FLEBO_COSIM
// Inputs {j[3:0], up, clk_tap, clk_ref, rst_n} and outputs pp[31:0], {dith, ct[30:0]},
// {en_gate, restart, s, p[3:0], dco_en, bias_en, fc[126:104]}, fc[103:72], fc[71:40], fc[39:20] and fc[19:0],
// each word MSB first, so fc[k] is output 199 - k.
constexpr unsigned input_count = 8;
constexpr unsigned output_count = 200;
constexpr unsigned input_j3 = 0;
constexpr unsigned input_up = 4;
constexpr unsigned input_tap = 5;
constexpr unsigned input_reference = 6;
constexpr unsigned input_reset = 7;
constexpr unsigned output_pp = 0;     // 32 lines
constexpr unsigned output_dith = 32;
constexpr unsigned output_ct = 33;    // 31 lines
constexpr unsigned output_fc0 = 199;  // 127 lines, down from here

struct Code {
    int band = 0;
    int fine = 0;
    int dith = 0;
    int cells = 0;
    bool operator!=(const Code& other) const
    {
        return band != other.band || fine != other.fine || dith != other.dith || cells != other.cells;
    }
};

// LOGIC LIBRARY
// The shim of vlnggen keeps its last outputs in static storage, so one process runs one library.
std::vector<bool>* receiving = nullptr;

void receive(co_info*, unsigned int index, Digital_t* value)
{
    if (receiving && index < receiving->size())
        (*receiving)[index] = value->state == ONE;
}

class CosimLogic {
public:
    explicit CosimLogic(const std::string& path) : outputs_(output_count, false)
    {
        handle_ = dlopen(path.c_str(), RTLD_NOW | RTLD_LOCAL);
        if (!handle_)
            throw ModelError("cannot load the logic library " + path + ": " + dlerror());
        auto setup = reinterpret_cast<void (*)(co_info*)>(dlsym(handle_, "Cosim_setup"));
        if (!setup)
            throw ModelError(path + " has no Cosim_setup, so it is not a d_cosim library");
        setup(&info_);
        if (info_.in_count != input_count || info_.out_count != output_count || info_.inout_count != 0)
            throw ModelError(path + " has " + std::to_string(info_.in_count) + " inputs and " +
                             std::to_string(info_.out_count) + " outputs, not those of flebo_cosim");
        info_.out_fn = receive;
    }

    CosimLogic(const CosimLogic&) = delete;
    CosimLogic& operator=(const CosimLogic&) = delete;

    // Verilator evaluates only after an input, so every change is followed by a step.
    void set(std::initializer_list<unsigned> indices, bool level)
    {
        Digital_t value{level ? ONE : ZERO, STRONG};
        for (unsigned index : indices)
            info_.in_fn(&info_, index, &value);
        receiving = &outputs_;
        info_.step(&info_);
        receiving = nullptr;
    }

    bool output(unsigned index) const { return outputs_[index]; }

    int ones(unsigned first, unsigned count) const
    {
        int sum = 0;
        for (unsigned k = first; k < first + count; ++k)
            sum += outputs_[k];
        return sum;
    }

    Code code() const
    {
        std::array<std::uint32_t, 4> fine{};
        for (unsigned k = 0; k < fine_cells; ++k)
            fine[k / 32] |= static_cast<std::uint32_t>(outputs_[output_fc0 - k]) << (k % 32);
        const DcoCode header = header_code(0, fine, false, 0);
        Code code;
        code.band = ones(output_ct, 31);
        code.fine = header.fine;
        code.dith = outputs_[output_dith];
        code.cells = ones(output_pp, 32);
        return code;
    }

private:
    void* handle_ = nullptr;
    co_info info_{};
    std::vector<bool> outputs_;
};

// OSCILLATOR
// Phase runs at the frequency of the last code, and an edge falls at every whole cycle.
class Oscillator {
public:
    explicit Oscillator(const PresetSettings& settings) : settings_(settings) {}

    double frequency(const Code& code) const
    {
        const PresetSettings& s = settings_;
        return s.f0 + s.band_hz * (code.band - s.center_band) +
               s.lsb_hz * (code.fine + fine_cell_lsb * code.dith + s.cell_lsb * code.cells - s.center_fine);
    }

    void set(double t, const Code& code)
    {
        phase_ += (t - since_) * hz_;
        since_ = t;
        hz_ = frequency(code);
        if (!(hz_ > 0.0))
            throw ModelError("the oscillator's frequency is not positive at band " + std::to_string(code.band) +
                             ", fine " + std::to_string(code.fine));
    }

    void edge(double t)
    {
        phase_ = 0.0;
        since_ = t;
    }

    double next_edge() const { return since_ + (1.0 - phase_) / hz_; }
    double hz() const { return hz_; }

private:
    const PresetSettings& settings_;
    double hz_ = 0.0;
    double phase_ = 0.0;
    double since_ = 0.0;
};

}  // namespace

PresetSettings preset_settings(const Parameters& parameters, const std::string& library)
{
    PresetSettings settings;
    settings.library = library;
    settings.reference_frequency = parameters.get("ref.frequency_hz");
    settings.ratio = parameters.get_int("loop.n", 16);
    settings.step = parameters.get("preset.step_ps") * ps;
    settings.cycles = parameters.get_int("preset.cycles");
    settings.preroll = parameters.get("preset.preroll_ns") * 1e-9;

    settings.f0 = parameters.get("linear.f0_hz");
    settings.band_hz = parameters.get("linear.band_hz");
    settings.lsb_hz = parameters.get("linear.lsb_hz");
    settings.center_band = parameters.get("linear.band");
    settings.center_fine = parameters.get("linear.fine");
    settings.cell_lsb = parameters.get("linear.cell_lsb");

    settings.flip = parameters.get("pd.offset_ps") * ps;
    settings.latency = parameters.get("pd.clk_to_q_ps") * ps;
    settings.code_delay = parameters.get("dco.code_delay_ps") * ps;
    settings.divider_delay = parameters.get("div.delay_ps") * ps;

    if (!(settings.reference_frequency > 0.0) || !(settings.f0 > 0.0) || !(settings.lsb_hz > 0.0))
        throw ModelError("ref.frequency_hz, linear.f0_hz and linear.lsb_hz must be positive");
    if (settings.ratio < 10 || settings.ratio > 16)
        throw ModelError("loop.n must be 10 to 16");
    if (settings.cycles < 62)
        throw ModelError("preset.cycles must be at least 62, 51 edges of them for the limit cycle");
    if (settings.latency < 0.0 || settings.code_delay < 0.0 || settings.divider_delay < 0.0)
        throw ModelError("pd.clk_to_q_ps, dco.code_delay_ps and div.delay_ps must not be negative");
    if (settings.latency >= 0.5 / settings.reference_frequency)
        throw ModelError("pd.clk_to_q_ps must be shorter than half a reference period");
    return settings;
}

PresetRun preset_run(const PresetSettings& settings)
{
    enum class Kind { oscillator, feedback, tap, reference_rise, reference_fall, decision, code, place };
    struct Event {
        double time;
        long order;
        Kind kind;
        long tag;  // oscillator generation, tap level or decision
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events;
    long order = 0;
    auto schedule = [&](double time, Kind kind, long tag) { events.push({time, order++, kind, tag}); };

    CosimLogic logic(settings.library);
    Oscillator oscillator(settings);
    const double period = 1.0 / settings.reference_frequency;
    PresetRun run{};

    // RESET
    // rst_n must fall after the first evaluation for Verilator to see it, as in the deck.
    logic.set({input_reset}, true);
    logic.set({input_reset}, false);
    logic.set({input_reset}, true);
    Code scheduled = logic.code();
    run.band = scheduled.band;
    run.fine = scheduled.fine;
    oscillator.set(0.0, scheduled);

    long generation = 0;
    schedule(oscillator.next_edge(), Kind::oscillator, generation);
    schedule(settings.preroll, Kind::place, 0);

    std::deque<Code> codes;
    auto logic_moved = [&](double t) {
        const Code code = logic.code();
        if (code != scheduled) {
            scheduled = code;
            codes.push_back(code);
            schedule(t + settings.code_delay, Kind::code, 0);
        }
        if (code.cells > 0 && run.kp == 0)
            run.kp = code.cells;
    };

    long edge = 0;
    bool tap = false;
    double first_reference = -1.0;
    long reference_index = 0;
    std::deque<double> recent_feedback;
    const double stop = settings.preroll + (settings.cycles + settings.ratio) * period;
    const long budget = static_cast<long>(stop * settings.f0 * 4) + 10000;

    for (long count = 0;; ++count) {
        if (count > budget)
            throw ModelError("the run did not end within " + std::to_string(budget) + " events");
        const Event event = events.top();
        events.pop();
        const double t = event.time;
        if (first_reference >= 0.0 && t > first_reference + (settings.cycles - 0.5) * period)
            break;

        switch (event.kind) {
        case Kind::oscillator:
            if (event.tag != generation)
                break;
            oscillator.edge(t);
            // dividers by 8 (tap clock) and by N, both rising on edge 0
            if (edge % 4 == 0) {
                tap = !tap;
                schedule(t + settings.divider_delay, Kind::tap, tap);
            }
            if (edge % settings.ratio == 0)
                schedule(t + settings.divider_delay, Kind::feedback, 0);
            ++edge;
            schedule(oscillator.next_edge(), Kind::oscillator, generation);
            break;

        case Kind::tap:
            logic.set({input_j3, input_tap}, event.tag != 0);
            logic_moved(t);
            break;

        case Kind::feedback:
            recent_feedback.push_back(t);
            if (recent_feedback.size() > 4)
                recent_feedback.pop_front();
            if (first_reference >= 0.0 && t >= first_reference - 0.5 * period)
                run.feedback.push_back(t);
            break;

        // The first reference edge leads the first feedback edge after the pre-roll by the step,
        // taken from the oscillator's present frequency and the divider's count.
        case Kind::place: {
            const double hz = oscillator.hz();
            double feedback = oscillator.next_edge() + ((settings.ratio - edge % settings.ratio) % settings.ratio) / hz +
                              settings.divider_delay;
            while (feedback - settings.step <= t)
                feedback += settings.ratio / hz;
            first_reference = feedback - settings.step;
            schedule(first_reference, Kind::reference_rise, 0);
            break;
        }

        case Kind::reference_rise:
            run.reference.push_back(t);
            logic.set({input_reference}, true);
            logic_moved(t);
            schedule(t + 0.5 * period, Kind::reference_fall, 0);
            ++reference_index;
            schedule(first_reference + reference_index * period, Kind::reference_rise, 0);
            break;

        // The nearest feedback edge gives the error, and the retiming flop passes the decision on.
        case Kind::reference_fall: {
            const double sample = run.reference.back();
            double error = 0.5 * period;
            for (double feedback : recent_feedback)
                if (std::fabs(feedback - sample) < std::fabs(error))
                    error = feedback - sample;
            schedule(t + settings.latency, Kind::decision, error > settings.flip);
            logic.set({input_reference}, false);
            logic_moved(t);
            break;
        }

        case Kind::decision:
            logic.set({input_up}, event.tag != 0);
            logic_moved(t);
            break;

        case Kind::code:
            oscillator.set(t, codes.front());
            codes.pop_front();
            ++generation;
            schedule(oscillator.next_edge(), Kind::oscillator, generation);
            break;
        }
    }

    if (static_cast<int>(run.reference.size()) < settings.cycles)
        throw ModelError("the run ended after " + std::to_string(run.reference.size()) + " reference edges");
    run.reference.resize(static_cast<std::size_t>(settings.cycles));

    // A code that moved during the pre-roll would have put the first edge off its step.
    double first_error = period;
    for (double feedback : run.feedback)
        if (std::fabs(feedback - run.reference.front()) < std::fabs(first_error))
            first_error = feedback - run.reference.front();
    if (std::fabs(first_error - settings.step) > 0.01 * ps)
        throw ModelError("the first reference edge found the feedback " + std::to_string(first_error / ps) +
                         " ps late, not the step");
    return run;
}

}  // namespace flebo::model
