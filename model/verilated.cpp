// habsp_ctrl through Verilator

#include "controller.hpp"
#include "params.hpp"

#ifdef HABSP_VERILATED

#include "Vhabsp_ctrl.h"
#include "verilated.h"

namespace model {

namespace {

class VerilatedLogic : public Controller {
public:
    VerilatedLogic() : context_(new VerilatedContext), top_(new Vhabsp_ctrl(context_.get()))
    {
        top_->ref_clk = 0;
        top_->rst_n = 0;
        top_->reg_write = 0;
        top_->reg_addr = reg_status;
        top_->reg_wdata = 0;
        top_->divm = 0;
        top_->lockwin = 0;
        top_->eval();

        // Verilator takes an asynchronous reset only on an edge, and rst_n is low from the
        // start, so one REF cycle in reset sets every flop, the falling-edge M flops included.
        top_->ref_clk = 1;
        top_->eval();
        top_->ref_clk = 0;
        top_->eval();
    }

    ~VerilatedLogic() override { top_->final(); }

    void set_reset(bool rst_n) override
    {
        top_->rst_n = rst_n ? 1 : 0;
        top_->eval();
    }

    void ref_clock(bool level) override
    {
        if (level && !top_->ref_clk && pending_) {
            top_->reg_write = 1;
            top_->reg_addr = static_cast<uint8_t>(pending_address_);
            top_->reg_wdata = static_cast<uint16_t>(pending_data_);
            top_->eval();
            pending_ = false;
            written_ = true;
        }
        top_->ref_clk = level ? 1 : 0;
        top_->eval();

        // drop the strobe after the edge that took it
        if (level && written_) {
            top_->reg_write = 0;
            top_->reg_addr = reg_status;
            top_->eval();
            written_ = false;
        }
    }

    void divm(bool level) override
    {
        top_->divm = level ? 1 : 0;
        top_->eval();
    }

    void lockwin(bool level) override
    {
        top_->lockwin = level ? 1 : 0;
        top_->eval();
    }

    void write(int address, int data) override
    {
        pending_ = true;
        pending_address_ = address;
        pending_data_ = data;
    }

    int read(int address) override
    {
        top_->reg_addr = static_cast<uint8_t>(address);
        top_->eval();
        const int value = top_->reg_rdata;
        top_->reg_addr = reg_status;
        top_->eval();
        return value;
    }

    Controls outputs() const override
    {
        Controls out;
        out.bias_en = top_->bias_en;
        out.vco_en = top_->vco_en;
        out.pump_en = top_->pump_en;
        out.div_rstb = top_->div_rstb;
        out.pre = top_->pre;
        out.gear = top_->gear;
        out.band = top_->band;
        out.m = top_->m;
        out.lock = top_->lock;
        out.cal_fail = top_->cal_fail;
        return out;
    }

    std::string name() const override { return "habsp_ctrl (Verilated)"; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vhabsp_ctrl> top_;
    bool pending_ = false;
    bool written_ = false;
    int pending_address_ = 0;
    int pending_data_ = 0;
};

}  // namespace

bool have_verilated() { return true; }

std::unique_ptr<Controller> make_verilated() { return std::make_unique<VerilatedLogic>(); }

}  // namespace model

#else

namespace model {

bool have_verilated() { return false; }

std::unique_ptr<Controller> make_verilated()
{
    throw ModelError("this build has no Verilated habsp_ctrl (rtl/habsp_ctrl.sv was not built in)");
}

}  // namespace model

#endif
