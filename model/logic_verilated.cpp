// ------------------------------------------------------------------------------------------------
// logic_verilated.cpp: the Verilated fracn_logic behind the model's pins
// ------------------------------------------------------------------------------------------------
#include "logic_port.hpp"

#include "Vfracn_logic.h"
#include "verilated.h"

namespace fracn::model {

namespace {

class VerilatedLogic : public LogicPort {
public:
    VerilatedLogic() : context(std::make_unique<VerilatedContext>())
    {
        // Start every flop at one, so that the first fall of rst_n and of each domain's
        // synchronised reset is an edge that the asynchronous resets see
        context->randReset(1);
        top = std::make_unique<Vfracn_logic>(context.get());
        eval();
    }

    ~VerilatedLogic() override { top->final(); }

    void eval() override
    {
        top->refclk  = refclk;
        top->divclk  = divclk;
        top->rst_n   = rst_n;
        top->psel    = psel;
        top->penable = penable;
        top->pwrite  = pwrite;
        top->paddr   = paddr;
        top->pwdata  = pwdata;
        top->pe_ok   = pe_ok;
        top->vc_hi   = vc_hi;
        top->vc_lo   = vc_lo;
        top->eval();

        prdata  = top->prdata;
        pready  = top->pready;
        pslverr = top->pslverr;
        c       = top->c;
        p       = top->p;
        band    = top->band;
        icp     = top->icp;
        bleed   = top->bleed;
        hold    = top->hold;
        en      = top->en;
        wsel    = top->wsel;
        lock    = top->lock;
        lol     = top->lol;
        cal_err = top->cal_err;
    }

private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vfracn_logic>     top;
};

}  // namespace

std::unique_ptr<LogicPort> make_logic()
{
    return std::make_unique<VerilatedLogic>();
}

}  // namespace fracn::model
