// Verilated logic adapter
#include "verilated_logic.hpp"

#include <cmath>

#include "Vsawquell_logic.h"
#include "verilated.h"

namespace sawquell {

std::uint32_t ratio_word(double ratio) { return static_cast<std::uint32_t>(std::llround(ratio * (1 << 24))); }

VerilatedLogic::VerilatedLogic(double release_time, double pclk_period)
    : context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vsawquell_logic>(context_.get())),
      release_time_(release_time),
      pclk_period_(pclk_period) {
    top_->rst_n = 0;
    top_->presetn = 0;
    top_->ref_clk = 0;
    top_->fdiv = 0;
    top_->pclk = 0;
    top_->psel = 0;
    top_->penable = 0;
    top_->pwrite = 0;
    top_->paddr = 0;
    top_->pwdata = 0;
    top_->count_carry = 1;
    top_->eval();
}

VerilatedLogic::~VerilatedLogic() { top_->final(); }

void VerilatedLogic::set_inputs(const LogicInputs& inputs) {
    top_->count_q = static_cast<std::uint8_t>(inputs.count_q & 63);
    top_->count_carry = inputs.count_carry;
    top_->mon_hi = inputs.mon_hi;
    top_->mon_lo = inputs.mon_lo;
    top_->up_wide = inputs.up_wide;
    top_->dn_wide = inputs.dn_wide;
    top_->eval();
}

void VerilatedLogic::reference_clock(bool level) {
    top_->ref_clk = level;
    top_->eval();
}

void VerilatedLogic::divider_clock(bool level) {
    top_->fdiv = level;
    top_->eval();
}

LogicOutputs VerilatedLogic::outputs() const {
    LogicOutputs out;
    out.en = top_->en;
    out.pre = top_->pre;
    out.band = top_->band;
    out.p = top_->p;
    out.count_en = top_->count_en;
    out.locked = top_->locked;
    out.cal_fail = top_->cal_fail;
    return out;
}

double VerilatedLogic::next_own_event() const {
    double pclk = static_cast<double>(pclk_edges_ + 1) * 0.5 * pclk_period_;
    return top_->rst_n ? pclk : std::min(pclk, release_time_);
}

void VerilatedLogic::write(std::uint8_t address, std::uint32_t data) { queue_.push_back({true, address, data}); }

void VerilatedLogic::read(std::uint8_t address) { queue_.push_back({false, address, 0}); }

void VerilatedLogic::own_event(double t) {
    if (!top_->rst_n && t >= release_time_ && t < static_cast<double>(pclk_edges_ + 1) * 0.5 * pclk_period_) {
        top_->rst_n = 1;
        top_->presetn = 1;
        top_->eval();
        return;
    }

    ++pclk_edges_;
    bool rising = pclk_edges_ % 2 == 0;
    if (rising) {
        // A transfer completes on the rising edge of its access phase with pready high
        bool completes = phase_ == Phase::access && top_->pready;
        if (completes) {
            if (top_->pslverr) bus_error_ = true;
            if (!queue_.front().write) reads_.push_back(top_->prdata);
        }
        top_->pclk = 1;
        top_->eval();
        if (completes) {
            queue_.pop_front();
            phase_ = Phase::idle;
            last_transfer_end_ = t;
        }
        return;
    }

    // Bus signals change on the falling edge, half a cycle ahead of the edge that takes them
    top_->pclk = 0;
    if (phase_ == Phase::setup) {
        top_->penable = 1;
        phase_ = Phase::access;
    } else if (phase_ == Phase::idle && !queue_.empty() && top_->presetn) {
        const Transfer& next = queue_.front();
        top_->psel = 1;
        top_->penable = 0;
        top_->pwrite = next.write;
        top_->paddr = next.address;
        top_->pwdata = next.data;
        phase_ = Phase::setup;
    } else if (phase_ == Phase::idle) {
        top_->psel = 0;
        top_->penable = 0;
        top_->pwrite = 0;
    }
    top_->eval();
}

}  // namespace sawquell
