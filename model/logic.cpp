#include "logic.hpp"

#include <algorithm>

#include "Vflebo_ctrl.h"
#include "verilated.h"

namespace flebo::model {

namespace {

// REGISTERS
constexpr int address_control = 0x0;
constexpr int address_ratio = 0x1;
constexpr int address_crossover = 0x2;
constexpr int address_zero = 0x3;
constexpr int address_sigma = 0x4;
constexpr int address_adapt_target = 0x5;
constexpr int address_warm_coarse = 0x6;
constexpr int address_warm_fine = 0x7;
constexpr int address_warm_gains = 0x8;
constexpr int address_status = 0xA;
constexpr int address_codes = 0xB;
constexpr int address_gains = 0xC;

constexpr int control_warm = 0x2;
constexpr int control_recalibrate = 0x4;
constexpr int control_adapt = 0x8;

int ones(std::uint32_t word)
{
    return __builtin_popcount(word);
}

}  // namespace

DcoCode header_code(std::uint32_t coarse_units, const std::array<std::uint32_t, 4>& fine_lines, bool dith,
                    std::uint32_t cells)
{
    if (coarse_units >> 31 || fine_lines[3] >> 31)
        throw ModelError("a header code has bits beyond its port");
    int on = 0;
    for (std::uint32_t word : fine_lines)
        on += ones(word);
    // Cell k is on exactly when k < on: word w holds cells 32w to 32w + 31, its lowest min(max(on - 32w, 0), 32) on.
    for (int w = 0; w < 4; ++w) {
        const int lit = std::min(std::max(on - 32 * w, 0), 32);
        const std::uint32_t thermometer = lit == 32 ? ~std::uint32_t{0} : (std::uint32_t{1} << lit) - 1;
        if (fine_lines[w] != thermometer)
            throw ModelError("the fine cells are not in thermometer order (" + std::to_string(on) + " on)");
    }
    DcoCode code;
    code.band = ones(coarse_units);
    code.fine = fine_cell_lsb * on;
    code.dith = dith ? 1 : 0;
    code.cells = ones(cells);
    return code;
}

Logic::Logic() : context_(std::make_unique<VerilatedContext>())
{
    top_ = std::make_unique<Vflebo_ctrl>(context_.get());
    top_->rst_n = 1;
    top_->clk_ref = 0;
    top_->clk_tap = 0;
    top_->j = 0;
    top_->eval();
}

Logic::~Logic()
{
    top_->final();
}

// Verilator starts every flop at 0 and needs a falling rst_n to see the reset.
void Logic::reset(bool asserted)
{
    top_->rst_n = asserted ? 0 : 1;
    top_->eval();
}

void Logic::reference(bool level)
{
    if (level && !writes_.empty()) {
        top_->reg_write = 1;
        top_->reg_addr = writes_.front().first;
        top_->reg_wdata = writes_.front().second;
        writes_.pop_front();
    }
    top_->clk_ref = level;
    top_->eval();
    if (level) {
        top_->reg_write = 0;
        top_->eval();
    }
}

// j is only sampled on clock edges, so a step that leaves j3 alone needs no evaluation.
bool Logic::johnson(int state)
{
    top_->j = state & 0xF;
    const int tap = (state >> 3) & 1;
    if (tap == top_->clk_tap)
        return false;
    top_->clk_tap = tap;
    top_->eval();
    return true;
}

void Logic::detector(bool up)
{
    top_->up = up;
    top_->eval();
}

// The sequencer ignores register events while it settles after reset, so the warm codes and gains are
// written first and the warm start itself comes later from warm_start().
void Logic::configure(int ratio, const Gains& gains, const DcoCode& preset)
{
    writes_.emplace_back(address_ratio, ratio);
    writes_.emplace_back(address_warm_gains, (gains.ki << 6) | gains.kp);
    writes_.emplace_back(address_warm_coarse, preset.band);
    writes_.emplace_back(address_warm_fine, preset.fine);
    writes_.emplace_back(address_control, 0);
}

// Without NDIV, so that a loop in lock sees no write of N before the warm bit.
void Logic::store_warm(const Gains& gains, const DcoCode& preset)
{
    writes_.emplace_back(address_warm_gains, (gains.ki << 6) | gains.kp);
    writes_.emplace_back(address_warm_coarse, preset.band);
    writes_.emplace_back(address_warm_fine, preset.fine);
}

void Logic::warm_start(bool adapt)
{
    writes_.emplace_back(address_control, control_warm | (adapt ? control_adapt : 0));
}

void Logic::start_cold(int ratio, const TrimRegisters& trim)
{
    writes_.emplace_back(address_ratio, ratio);
    writes_.emplace_back(address_crossover, trim.crossover_khz);
    writes_.emplace_back(address_zero, trim.zero_khz);
    writes_.emplace_back(address_sigma, trim.sigma_j);
    writes_.emplace_back(address_adapt_target, trim.adapt_target);
    writes_.emplace_back(address_control, trim.adapt ? control_adapt : 0);
}

void Logic::write_ratio(int ratio)
{
    writes_.emplace_back(address_ratio, ratio);
}

void Logic::recalibrate(bool adapt)
{
    writes_.emplace_back(address_control, control_recalibrate | (adapt ? control_adapt : 0));
}

LogicOutputs Logic::outputs() const
{
    LogicOutputs result;
    const std::array<std::uint32_t, 4> fine{top_->fc[0], top_->fc[1], top_->fc[2], top_->fc[3]};
    result.code = header_code(top_->ct, fine, top_->dith != 0, top_->pp);
    result.ratio = 2 * top_->p + top_->s;
    result.restart = top_->restart != 0;
    result.locked = top_->locked != 0;
    result.en_gate = top_->en_gate != 0;
    result.fail = top_->fail != 0;
    result.no_reference = top_->no_reference != 0;
    return result;
}

int Logic::read(int address)
{
    if (top_->reg_write)
        throw ModelError("a register read during a write");
    top_->reg_addr = address;
    top_->eval();
    return top_->reg_rdata;
}

LogicStatus Logic::status()
{
    const int word = read(address_status);
    const Gains now = gains();
    return {(word >> 4) & 0xF, (word >> 8) & 0x3, now.kp, now.ki};
}

DcoCode Logic::codes()
{
    const int word = read(address_codes);
    DcoCode code;
    code.band = word & 0x1F;
    code.fine = (word >> 5) & 0x3FF;
    return code;
}

Gains Logic::gains()
{
    const int word = read(address_gains);
    return {word & 0x3F, (word >> 6) & 0x3FF};
}

int Logic::state()
{
    return (read(address_status) >> 4) & 0xF;
}

int Logic::gear()
{
    return (read(address_status) >> 8) & 0x3;
}

}  // namespace flebo::model
