// The Verilated sawquell_logic on the loop's clocks, with an APB master on pclk
#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <vector>

#include "loop.hpp"

class VerilatedContext;
class Vsawquell_logic;

namespace sawquell {

// Register addresses
namespace reg {
constexpr std::uint8_t ctrl = 0x00;
constexpr std::uint8_t ratio = 0x04;
constexpr std::uint8_t band = 0x08;
constexpr std::uint8_t status = 0x0C;
constexpr std::uint8_t clear = 0x10;
constexpr std::uint8_t count = 0x14;
}  // namespace reg

// 5.24 fixed-point ratio word, rounded to the nearest step
std::uint32_t ratio_word(double ratio);

// Ends of the accepted range, the decimal limits rounded inward
constexpr std::uint32_t ratio_word_lowest = 0x19558107;   // 25.334
constexpr std::uint32_t ratio_word_highest = 0x1A999999;  // 26.600

class VerilatedLogic : public Logic {
public:
    // Both resets are held until release_time; pclk runs from time zero
    explicit VerilatedLogic(double release_time, double pclk_period = 20e-9);
    ~VerilatedLogic() override;

    void set_inputs(const LogicInputs& inputs) override;
    void reference_clock(bool level) override;
    void divider_clock(bool level) override;
    LogicOutputs outputs() const override;
    double next_own_event() const override;
    void own_event(double t) override;

    // Bus transfers, queued in order
    void write(std::uint8_t address, std::uint32_t data);
    void read(std::uint8_t address);
    bool bus_idle() const { return queue_.empty() && phase_ == Phase::idle; }
    const std::vector<std::uint32_t>& reads() const { return reads_; }
    bool bus_error() const { return bus_error_; }
    double last_transfer_end() const { return last_transfer_end_; }

private:
    struct Transfer {
        bool write;
        std::uint8_t address;
        std::uint32_t data;
    };
    enum class Phase { idle, setup, access };

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vsawquell_logic> top_;
    double release_time_;
    double pclk_period_;
    long pclk_edges_ = 0;
    std::deque<Transfer> queue_;
    Phase phase_ = Phase::idle;
    std::vector<std::uint32_t> reads_;
    bool bus_error_ = false;
    double last_transfer_end_ = 0;
};

}  // namespace sawquell
