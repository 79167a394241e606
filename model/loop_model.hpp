// ------------------------------------------------------------------------------------------------
// loop_model.hpp: event model of the synthesizer loop
// ------------------------------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstdint>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace fracn::model {

// ------------------------------------------------------------------------------------------------
// Parameters
// ------------------------------------------------------------------------------------------------

// Raised for a missing, garbled or non-finite key, which what() names
struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Ring, band DAC and V-to-I at one temperature, with the ranges the decks measured them over
struct Tuning {
    double                 fit_a0       = 0;    // Hz
    double                 fit_a1       = 0;    // Hz/A
    double                 fit_a2       = 0;    // Hz/A^2
    double                 fit_low      = 0;    // ring fit's least tune current, A
    double                 fit_high     = 0;    // ring fit's greatest tune current, A
    std::array<double, 32> coarse_itune = {};   // A, fine code 8, vctrl = vmid
    double                 fine_lsb     = 0;    // A
    double                 v2i_gm       = 0;    // A/V
    double                 v2i_low      = 0;    // V-to-I's least measured vctrl, V
    double                 v2i_high     = 0;    // V-to-I's greatest measured vctrl, V
};

// ------------------------------------------------------------------------------------------------
// Key lists
// ------------------------------------------------------------------------------------------------

// Each command reads its own keys and fails only on a missing one of them
enum class Command {
    rows,     // the blocks bench: every figure of the model's rows
    step,     // the loop bench's model half: the reference step on the loop's own ring fit
    spur,     // the spur bench: fractional and reference spurs
};

// Throws ParamError for a name that is not rows, step or spur
Command command_of(const std::string& name);

// The command's keys; a key ending in _## stands for its list _00, _01, ...
std::vector<std::string> command_keys(Command command);

struct Params {
    Command command = Command::rows;

    double f_ref   = 0;
    double vmid    = 0;
    double vwin_lo = 0;
    double vwin_hi = 0;

    // m40, 27, 125; the step reads 27 alone
    std::array<Tuning, 3>  tuning       = {};
    std::array<double, 3>  temperatures = {-40.0, 27.0, 125.0};
    std::array<bool, 3>    tuning_read  = {};

    // pump's DC currents a code and bleed codes
    std::array<double, 16> cp_icp   = {};
    std::array<double, 4>  cp_bleed = {};

    // pump pulses at the table's codes against cp_pulse_vgrid (T4): the current while a pulse
    // lasts and the charge its edges add, A and C (DN as magnitudes); the idle charge of a period
    static constexpr int                     pulse_codes = 14;
    std::vector<double>                      cp_pulse_vgrid;
    std::array<std::vector<double>, 14>      cp_pulse_up_i;
    std::array<std::vector<double>, 14>      cp_pulse_up_q;
    std::array<std::vector<double>, 14>      cp_pulse_dn_i;
    std::array<std::vector<double>, 14>      cp_pulse_dn_q;
    std::array<double, 14>                   cp_pulse_idle = {};

    // detector and filter
    double pfd_reset    = 0;
    double pe_window_ps = 0;
    double pe_window_fb = 0;
    double lpf_r1       = 0;
    double lpf_c1       = 0;
    double lpf_c2       = 0;

    // per-P edge error, actual minus P*T/8
    std::array<double, 8> edge_delay_2g0 = {};
    std::array<double, 8> edge_delay_3g2 = {};

    // noise tables on noise_freq
    std::vector<double> noise_freq;
    std::vector<double> noise_dac;
    std::vector<double> noise_v2i;
    std::vector<double> noise_cp;
    std::vector<double> noise_vreg;
    std::vector<double> noise_edge;
    std::vector<double> ring_noise_flicker;
    std::vector<double> ring_noise_vbp;          // shared lines' voltage noise, V^2/Hz
    std::vector<double> ring_noise_itune;

    double edge_slew        = 0;
    double ring_supply_sens = 0;
    double ldo_psrr_1m      = 0;

    // ring impulse sensitivity and node noise
    std::vector<double> ring_isf;
    double              ring_qmax        = 0;
    double              ring_noise_white = 0;
    double              ring_nodes       = 0;

    // node noise at the ISF's points (white, and flicker at the table's first frequency)
    std::vector<double> ring_point_white;
    std::vector<double> ring_point_flicker;

    // shared lines' frequency sensitivities at 3.2 GHz, Hz/V
    double ring_vbp_sens   = 0;
    double ring_itune_sens = 0;

};

// Reader of params.txt for a command, throwing ParamError on a missing or bad key of its list.
// Keys of other commands are not read.
Params read_params(const std::string& path, Command command);

// Tuning at a temperature, piecewise linear between the three measured ones; a temperature
// that the command did not read throws ParamError
Tuning tuning_at(const Params& params, double celsius);



// ------------------------------------------------------------------------------------------------
// Loop model
// ------------------------------------------------------------------------------------------------

// Source of the divider's ratio
enum class Divider {
    logic,            // C and P from the logic, taken at the reload and at r6'
    constant_ratio,   // every divider period exactly ratio VCO periods, no pattern
};

// Analog codes that stand in for the logic's outputs
struct Codes {
    int  band  = 264;
    int  icp   = 5;
    int  bleed = 0;
    bool hold  = false;
    bool wsel  = false;
};

struct Options {
    double               ring_scale  = 1.0;      // ring frequency factor (0.75, 1.25 for the spread cases)
    double               celsius     = 27.0;
    Divider              divider     = Divider::logic;
    double               ratio       = 0;        // constant_ratio only
    std::optional<Codes> codes;                  // fixed codes instead of the logic's outputs
    double               vctrl       = -1;       // start voltage of both filter nodes, vmid if negative
    double               start_error = 0;        // first divider edge minus first reference edge, s
    bool                 record      = true;     // keep comparisons and divider edges
};

// One detector comparison
struct Comparison {
    double t_ref = 0;       // reference edge, s
    double t_div = 0;       // divider edge, s
    double error = 0;       // t_div - t_ref, s (positive: divider late)
    double phase = 0;       // VCO phase at the reference edge, cycles
    double vctrl = 0;       // at the end of the comparison, V
    bool   pe_ok = false;
};

// One divider (DIVCLK) rising edge
struct DividerEdge {
    double time = 0;        // s
    int    c    = 0;        // count that made this edge
    int    p    = 0;        // phase pointer that made this edge
};

// Register byte addresses
namespace reg {
constexpr std::uint8_t ctrl   = 0x00;
constexpr std::uint8_t nf     = 0x04;
constexpr std::uint8_t band   = 0x08;
constexpr std::uint8_t settle = 0x0C;
constexpr std::uint8_t status = 0x10;
}

class LoopModel {
public:
    explicit LoopModel(const Params& params, const Options& options = {});
    ~LoopModel();
    LoopModel(const LoopModel&)            = delete;
    LoopModel& operator=(const LoopModel&) = delete;

    // The logic starts in reset. reset() holds rst_n low for the given cycles, then runs four more
    // after the release, so that both clock domains are out of reset before the first transfer.
    void          reset(int reference_cycles = 4);
    void          apb_write(std::uint8_t address, std::uint32_t data);
    std::uint32_t apb_read(std::uint8_t address);
    bool          last_apb_error() const;

    // run
    void run_for(double seconds);
    void run_cycles(long reference_cycles);       // each to just after a reference edge
    bool run_until_lock(double timeout);

    // reference
    void stop_reference();
    void start_reference();
    void step_reference(double seconds);          // later reference edges from now on

    // conditions
    void set_temperature(double celsius);
    void set_ring_scale(double factor);
    void clear_edge_errors();                     // per-P edge errors zero from the next reload

    // state
    double time() const;
    double vctrl() const;
    double vco_frequency() const;
    double vco_phase() const;                     // cycles
    int    band() const;
    int    icp() const;
    int    bleed() const;
    bool   hold() const;
    bool   lock() const;
    bool   lol() const;
    bool   cal_err() const;
    long   lol_events() const;                    // rising edges of the sticky LOL output
    long   range_events() const;                  // entries of the loop outside a measured curve

    // history
    const std::vector<Comparison>&  comparisons() const;
    const std::vector<DividerEdge>& divider_edges() const;
    void                            clear_history();
    void                            set_recording(bool on);

private:
    struct Engine;
    std::unique_ptr<Engine> engine;
};

// ------------------------------------------------------------------------------------------------
// Helpers shared with the analyses
// ------------------------------------------------------------------------------------------------

// Tuning current and ring frequency at a code and control voltage
double itune(const Params& params, const Tuning& tuning, int band, double vctrl);
double ring_frequency(const Tuning& tuning, double current);

// Pump UP and DN magnitudes at a control voltage and icp code
double pump_up(const Params& params, int icp, double vctrl);
double pump_dn(const Params& params, int icp, double vctrl);

// charge that a pulse's edges add (UP into vctrl, DN out of it), and the idle current into vctrl
double pump_up_edge(const Params& params, int icp, double vctrl);
double pump_dn_edge(const Params& params, int icp, double vctrl);
double pump_idle(const Params& params, int icp, double vctrl);

// Per-P edge error at a VCO frequency, linear between 2.0 and 3.2 GHz
double edge_delay(const Params& params, int p, double frequency);

}  // namespace fracn::model
