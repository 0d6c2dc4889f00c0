#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <memory>
#include <utility>

#include "dco.hpp"

class Vflebo_ctrl;
class VerilatedContext;

namespace flebo::model {

struct Gains {
    int kp;  // proportional bank cells of a quarter fine LSB, so the DAC swings by KP/8 LSB each way
    int ki;  // integral step, 1/2048 fine LSB
};

// Trim targets and adaptation, as written to CROSSOVER, ZERO, SIGMA_J, ADAPT_TARGET and CTRL.
struct TrimRegisters {
    int crossover_khz = 4000;
    int zero_khz = 1200;
    int sigma_j = 64;  // 1/16 ps
    int adapt_target = 3460;  // equal consecutive decisions in 4096
    bool adapt = true;
};

struct LogicOutputs {
    DcoCode code;
    int ratio;     // N = 2P + S
    bool restart;
    bool locked;
    bool en_gate;
    bool fail;
    bool no_reference;
};

// STATUS and GAINS as the register port reads them.
struct LogicStatus {
    int state;
    int gear;
    int kp;
    int ki;
};

// Sequencer states of the STATUS register.
namespace sequencer_state {
constexpr int settle = 0, close = 1, search = 2, trim = 3, check = 4, restart = 5, acquire = 6, locking = 7,
              track = 8, hold = 9, fail = 10, override = 11, preset = 12, warm = 13, power_down = 14;
}

// Header code from its ports: 31 equal coarse units, 127 fine cells of 8 LSB (fc, four words from bit 0),
// the dithered cell and the proportional cells. The coarse units and proportional cells count wherever they
// lie. The fine cells carry their own mismatch, so they must be in thermometer order from fc0. Bits beyond a
// port's width are an error.
DcoCode header_code(std::uint32_t coarse_units, const std::array<std::uint32_t, 4>& fine_lines, bool dith,
                    std::uint32_t cells);

// The only place that knows the ports and registers of flebo_ctrl. When the logic's ports change,
// this adapter changes and the loop around it does not.
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void reset(bool asserted);
    void reference(bool level);
    bool johnson(int state);  // true when j3, the tap clock, moved
    void detector(bool up);

    // Register writes go out one a reference cycle, in order.
    void configure(int ratio, const Gains& gains, const DcoCode& preset);
    void store_warm(const Gains& gains, const DcoCode& preset);
    void warm_start(bool adapt = false);
    void start_cold(int ratio, const TrimRegisters& trim);
    void write_ratio(int ratio);
    void recalibrate(bool adapt);
    bool idle() const { return writes_.empty(); }

    LogicOutputs outputs() const;
    LogicStatus status();
    DcoCode codes();  // band and whole fine code from CODES, without cells or dither
    Gains gains();
    int state();
    int gear();

private:
    int read(int address);

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vflebo_ctrl> top_;
    std::deque<std::pair<int, int>> writes_;
};

}  // namespace flebo::model
