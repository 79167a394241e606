// ------------------------------------------------------------------------------------------------
// analysis.hpp: the model's figures from the loop model
// ------------------------------------------------------------------------------------------------
#pragma once

#include "loop_model.hpp"

#include <complex>
#include <cstdint>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace fracn::model {

// ------------------------------------------------------------------------------------------------
// Words and lock points
// ------------------------------------------------------------------------------------------------

// N.F as the register holds it
struct Word {
    int           n = 20;
    std::uint32_t f = 0;        // 24 bits
    double value() const { return n + f / 16777216.0; }
};

Word word_of(double nf);

// Band codes b whose pump code differs from that of b - 1, read from the Verilated logic
std::vector<int> pump_steps();

// Grid of 0.1 from 16.0 to 25.6, and the words at vmid of the bands beside each pump step
std::vector<Word> loop_words(const Params& params);

// Operating point after the model's own start-up, band search and lock
struct LockPoint {
    Word                word;
    bool                fallback     = false;
    bool                held         = true;    // lock held through settling and recording
    int                 band         = 0;
    int                 icp          = 0;
    int                 bleed        = 0;
    double              vctrl        = 0;       // V
    double              icp_a        = 0;       // mean of UP and DN at vctrl, A
    double              kvco         = 0;       // Hz/V at vctrl
    double              ring_gain    = 0;       // Hz/A at vctrl
    double              f_out        = 0;       // Hz
    double              error_abs    = 0;       // mean |detector error| over the recording, s
    std::vector<double> phase;                  // VCO phase error at the reference edges, rad
    double              record_start = 0;       // first recorded reference edge, s
    long                range_events = 0;       // curves read outside their measured ranges
};

struct RunSettings {
    double ring_scale  = 1.0;
    double celsius     = 27.0;
    long   record      = 32768;     // reference cycles of phase kept after lock
    double lock_limit  = 2e-3;      // s
    bool   ideal_edges = false;     // every per-P edge error set to zero at LOCK
};

// Throws std::runtime_error when the loop does not lock. A point whose lock is lost later keeps
// its codes and vctrl at LOCK, is marked as not held and has no recorded phase. A run that read
// a curve outside its measured range counts those reads, and its callers count it as a lock
// failure.
LockPoint lock_point(const Params& params, Word word, bool fallback, const RunSettings& settings = {});

// ------------------------------------------------------------------------------------------------
// Linear loop
// ------------------------------------------------------------------------------------------------

// Reference phase to output phase over N, with the detector's half-period sampling delay
std::complex<double> open_loop(const Params& params, const LockPoint& point, double frequency);
std::complex<double> closed_loop(const Params& params, const LockPoint& point, double frequency);

struct Dynamics {
    double bandwidth    = 0;    // Hz
    double phase_margin = 0;    // degrees
};

Dynamics dynamics(const Params& params, const LockPoint& point);

// ------------------------------------------------------------------------------------------------
// Jitter, spurs, ripple, step, ramp
// ------------------------------------------------------------------------------------------------

// rms jitter 10 kHz to 40 MHz by source, s
std::map<std::string, double> jitter_by_source(const Params& params, const LockPoint& point);

// The ring's effective ISF: the cycle's mean of G^2 S_white (A^2/Hz), and the flicker share
// (mean of G sqrt(S_flicker))^2 / mean of S_flicker, from the noise at the ISF's points
std::pair<double, double> ring_effective_isf(const Params& params);

// worst tone of the pointer's pattern in the VCO phase, dBc
double fractional_spur(const Params& params, const LockPoint& point);

// the same from the phase difference to the run of the same word whose per-P edge errors are set
// to zero at LOCK (RunSettings::ideal_edges), so that both share their start-up to LOCK
double edge_error_spur(const Params& params, const LockPoint& point, const LockPoint& ideal);

// reference spur from the ripple at the reference rate, dBc
double reference_spur(const Params& params, const LockPoint& point);

// peak to peak time error for 20 mV at 1 MHz on VDDA, s
double ripple_error(const Params& params, const LockPoint& point);

// 300 ps reference step at N.F = 25.6 divided at a constant ratio, on the step's parameters
// (Command::step): run A's codes and the loop's own ring fit
struct StepFigures {
    double              peak   = 0;     // s
    double              settle = 0;     // s
    double              t_step = 0;     // first delayed reference edge, s
    std::vector<double> time;           // reference edges
    std::vector<double> error;          // detector error less its settled value, s
    long                range_events = 0;
};

StepFigures reference_step(const Params& params, double step = 300e-12);

// LOL flags raised over 10 ms from -40 to 125 C after a lock at -40 C, and the curves read
// outside their measured ranges from the start, each a loss of lock
long ramp_lol_events(const Params& params, Word word, bool fallback, double duration = 10e-3);

}  // namespace fracn::model
