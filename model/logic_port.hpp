// ------------------------------------------------------------------------------------------------
// logic_port.hpp: pins of the Verilated logic seen by the model
// ------------------------------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <memory>

namespace fracn::model {

struct LogicPort {
    virtual ~LogicPort() = default;

    // inputs
    bool          refclk  = false;
    bool          divclk  = false;
    bool          rst_n   = false;
    bool          psel    = false;
    bool          penable = false;
    bool          pwrite  = false;
    std::uint8_t  paddr   = 0;
    std::uint32_t pwdata  = 0;
    bool          pe_ok   = false;
    bool          vc_hi   = false;
    bool          vc_lo   = false;

    // outputs, valid after eval
    std::uint32_t prdata  = 0;
    bool          pready  = false;
    bool          pslverr = false;
    int           c       = 0;
    int           p       = 0;
    int           band    = 0;
    int           icp     = 0;
    int           bleed   = 0;
    bool          hold    = false;
    bool          en      = false;
    bool          wsel    = false;
    bool          lock    = false;
    bool          lol     = false;
    bool          cal_err = false;

    virtual void eval() = 0;
};

std::unique_ptr<LogicPort> make_logic();

}  // namespace fracn::model
