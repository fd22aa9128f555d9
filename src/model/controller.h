#pragma once

#include <cstdint>
#include <memory>

namespace model {

struct ControllerInputs {
    bool clk_ctl = false;
    bool fb_half = false;
    bool rst_n = false;
    bool wide = false;
    bool vint_hi = false;
    bool vint_lo = false;
    uint8_t reg_addr = 0;
    bool reg_write = false;
    uint8_t reg_wdata = 0;
};

struct ControllerOutputs {
    uint8_t reg_rdata = 0;
    bool bias_en = false;
    bool osc_en = false;
    bool tail_fast = false;
    uint8_t band = 0;
    uint8_t track = 0;
    uint8_t icp = 0;
    bool hold = false;
    bool cp_en = false;
    bool div_rst = false;
    bool lock = false;

    bool operator==(const ControllerOutputs& other) const;
    bool operator!=(const ControllerOutputs& other) const { return !(*this == other); }
};

// The Verilated pll_ctl behind a plain interface
class Controller {
public:
    Controller();
    ~Controller();
    Controller(const Controller&) = delete;
    Controller& operator=(const Controller&) = delete;

    ControllerOutputs evaluate(const ControllerInputs& inputs);

    // The icp code that pll_ctl sets at calibration for a band, from its own parameters
    static int icp_for_band(int band);

private:
    struct Core;
    std::unique_ptr<Core> core_;
};

}
