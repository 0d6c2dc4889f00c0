#include "logic.hpp"

#include "Vflebo_ctrl.h"
#include "verilated.h"

namespace flebo::model {

namespace {

// REGISTERS
constexpr int address_control = 0x0;
constexpr int address_warm_coarse = 0x1;
constexpr int address_warm_fine = 0x2;
constexpr int address_kp = 0x3;
constexpr int address_ki = 0x4;
constexpr int address_ratio = 0x5;

constexpr int control_run = 0x1;
constexpr int control_warm = 0x2;

}  // namespace

DcoCode segmented_code(std::uint32_t coarse_units, std::uint32_t fine_units, std::uint32_t fine_low, bool dith,
                       std::uint32_t cells)
{
    if (coarse_units >> 31 || fine_units >> 15 || fine_low >> 6)
        throw ModelError("a segmented code has bits beyond its port");
    auto ones = [](std::uint32_t word) {
        int count = 0;
        for (; word != 0; word &= word - 1)
            ++count;
        return count;
    };
    DcoCode code;
    code.band = ones(coarse_units);
    code.fine = 64 * ones(fine_units) + static_cast<int>(fine_low);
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

void Logic::tap(bool level, int johnson)
{
    top_->j = johnson & 0xF;
    top_->clk_tap = level;
    top_->eval();
}

void Logic::detector(bool up)
{
    top_->up = up;
    top_->eval();
}

void Logic::configure(int ratio, const Gains& gains, const DcoCode& preset)
{
    writes_.emplace_back(address_ratio, ratio);
    writes_.emplace_back(address_kp, gains.kp);
    writes_.emplace_back(address_ki, gains.ki);
    writes_.emplace_back(address_warm_coarse, preset.band);
    writes_.emplace_back(address_warm_fine, preset.fine);
    writes_.emplace_back(address_control, control_warm);
}

void Logic::start_cold(int ratio)
{
    (void)ratio;
    throw ModelError("flebo_ctrl has no start-up sequencer and no lock flag yet, so it cannot start cold");
}

void Logic::close_loop()
{
    writes_.emplace_back(address_control, control_run);
}

// flebo_ctrl as it stands drives a binary coarse code into 31 thermometer units and sends the proportional
// step through the fine code, so no proportional cell is switched.
LogicOutputs Logic::outputs() const
{
    LogicOutputs result;
    result.code.band = top_->coarse;
    result.code.fine = top_->fine;
    result.code.dith = top_->dith;
    result.code.cells = 0;
    result.ratio = 2 * top_->p + top_->s;
    result.restart = top_->restart != 0;
    result.locked = false;
    return result;
}

}  // namespace flebo::model
