#include "controller.h"

#include "Vpll_ctl.h"
#include "Vpll_ctl_pll_ctl.h"
#include "verilated.h"

namespace model {

bool ControllerOutputs::operator==(const ControllerOutputs& other) const
{
    return reg_rdata == other.reg_rdata && bias_en == other.bias_en && osc_en == other.osc_en &&
           tail_fast == other.tail_fast && band == other.band && track == other.track && icp == other.icp &&
           hold == other.hold && cp_en == other.cp_en && div_rst == other.div_rst && lock == other.lock;
}

struct Controller::Core {
    VerilatedContext context;
    Vpll_ctl top{&context, "pll_ctl"};
};

Controller::Controller() : core_(std::make_unique<Core>())
{
    core_->context.debug(0);
    core_->context.randReset(0);
}

Controller::~Controller()
{
    core_->top.final();
}

ControllerOutputs Controller::evaluate(const ControllerInputs& inputs)
{
    Vpll_ctl& top = core_->top;
    top.clk_ctl = inputs.clk_ctl;
    top.fb_half = inputs.fb_half;
    top.rst_n = inputs.rst_n;
    top.wide = inputs.wide;
    top.vint_hi = inputs.vint_hi;
    top.vint_lo = inputs.vint_lo;
    top.reg_addr = inputs.reg_addr & 15;
    top.reg_write = inputs.reg_write;
    top.reg_wdata = inputs.reg_wdata;
    top.eval();

    ControllerOutputs outputs;
    outputs.reg_rdata = top.reg_rdata;
    outputs.bias_en = top.bias_en;
    outputs.osc_en = top.osc_en;
    outputs.tail_fast = top.tail_fast;
    outputs.band = top.band & 15;
    outputs.track = top.track & 31;
    outputs.icp = top.icp & 3;
    outputs.hold = top.hold;
    outputs.cp_en = top.cp_en;
    outputs.div_rst = top.div_rst;
    outputs.lock = top.lock;
    return outputs;
}

int Controller::icp_for_band(int band)
{
    return int(uint32_t(Vpll_ctl_pll_ctl::ICP_TABLE) >> (2 * band) & 3u);
}

}
