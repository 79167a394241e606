// ------------------------------------------------------------------------------------------------
// measure.hpp: figures from waveforms, spectra and loop transfers
// ------------------------------------------------------------------------------------------------

#pragma once

#include <complex>
#include <cstddef>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace fracn::measure {

// a figure that can't be made
struct Unmeasured : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ------------------------------------------------------------------------------------------------
// Simulator output
// ------------------------------------------------------------------------------------------------

// Names are lower case, with v(x) read as x and x#branch as i(x). Imaginary parts are kept for a
// complex plot only.
struct Raw {
    std::vector<std::string>         names;
    std::vector<std::vector<double>> columns;
    std::vector<std::vector<double>> imaginary;
    bool                             complex = false;
};

// first plot of an ngspice raw file, binary or ascii
Raw read_raw(const std::string& path);

// columns of a wrdata file, named in the order given
Raw read_wrdata(const std::string& path, const std::vector<std::string>& names);

// vector by name, spelled either way
const std::vector<double>& column(const Raw& raw, const std::string& name);
bool has_column(const Raw& raw, const std::string& name);

// ------------------------------------------------------------------------------------------------
// Edges and codes
// ------------------------------------------------------------------------------------------------

enum class Edge { rising, falling };

// interpolated times at which v crosses level
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level, Edge edge);

// v at the given times, linear, clamped at the ends
std::vector<double> sample(const std::vector<double>& t, const std::vector<double>& v,
                           const std::vector<double>& at);
double sample(const std::vector<double>& t, const std::vector<double>& v, double at);

// a code from its bit columns, most significant first, read at the given times
std::vector<int> decode(const std::vector<double>& t, const std::vector<const std::vector<double>*>& bits,
                        double threshold, const std::vector<double>& at);

// edges counted so far at each time, linear between edges
std::vector<double> cycles_at(const std::vector<double>& edges, const std::vector<double>& at);

// ------------------------------------------------------------------------------------------------
// Detector pairs
// ------------------------------------------------------------------------------------------------

// one detector comparison
struct Pair {
    double      ref, div;
    std::size_t ref_index = 0, div_index = 0;
};

// Each reference edge with the divider edge nearest it within the window, in order. A window of
// zero takes half the median reference interval. Throws when a reference edge has no divider
// edge in its window or two reference edges would share one, so that a missing edge never shifts
// the pairs.
std::vector<Pair> pair_edges(const std::vector<double>& ref, const std::vector<double>& div, double window = 0.0);

// detector time errors div minus ref
std::vector<double> time_errors(const std::vector<Pair>& pairs);

// ------------------------------------------------------------------------------------------------
// Count and sign checks
// ------------------------------------------------------------------------------------------------

// Cycle m runs from div[m] to div[m+1], and c[m], p[m] are the codes read in it. The logic
// registers C[m+2] and P[m+2] at divider edge m, so the cycle that ends at edge j lasts
// c[j-2] + (p[j-2] - p[j-3]) / 8 VCO cycles (j at least 3).
double cycle_count(const std::vector<int>& c, const std::vector<int>& p, std::size_t j);

// judged edges whose VCO count misses cycle_count by over 1/16
int count_errors(const std::vector<double>& vco_edges, const std::vector<double>& div,
                 const std::vector<int>& c, const std::vector<int>& p, const std::vector<std::size_t>& judged);

// sign of each correction of vctrl against the sign of the detector error
struct SignCheck {
    int errors   = 0;
    int unjudged = 0;
};

// The jump of vctrl over each pair's window, slope-corrected from the 1.5 ns before it, against
// the error's sign (divider late: vctrl must rise). Errors under dead_band are not judged.
SignCheck sign_errors(const std::vector<double>& t, const std::vector<double>& vctrl, const std::vector<Pair>& pairs,
                      double dead_band = 10e-12);

// ------------------------------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------------------------------

// overshoot beyond zero after first zero crossing; settling to 10% of step
struct Step {
    double peak, settle;
};

// err is the error about its settled value, sampled at times t. Settling ends at the sample
// after the last one outside 10% of the step. Throws when the error never crosses zero after the
// step or any of the last settled_tail samples lies outside.
Step step_response(const std::vector<double>& t, const std::vector<double>& err, double t_step, double step,
                   std::size_t settled_tail = 1);

// ------------------------------------------------------------------------------------------------
// Loop transfers
// ------------------------------------------------------------------------------------------------

// 180 degrees plus the phase at unity gain, worst of every crossing in the range
double phase_margin_deg(std::function<std::complex<double>(double)> open_loop, double f_lo, double f_hi);

// first frequency above f_lo where the gain falls 3 dB below its value at f_lo
double bandwidth_3db(std::function<std::complex<double>(double)> closed_loop, double f_lo, double f_hi);

// ------------------------------------------------------------------------------------------------
// Noise and spectra
// ------------------------------------------------------------------------------------------------

// rms time jitter of a single-sided phase-noise table, log-log between points
double integrate_rms_jitter(const std::vector<double>& f, const std::vector<double>& l_dbc_hz, double f_lo,
                            double f_hi, double f_carrier);

// single-sided density of a series, mean removed, Hann window (bin k at k * sample_rate / size)
std::vector<double> psd(const std::vector<double>& series, double sample_rate);

// tone level at f_tone of a phase series in radians, dBc
double spur_dbc(const std::vector<double>& phase, double sample_rate, double f_tone);

// phase in radians of a time-error series at the carrier
std::vector<double> phase_of_time_error(const std::vector<double>& time_error, double f_carrier);

// ------------------------------------------------------------------------------------------------
// Pump pulses
// ------------------------------------------------------------------------------------------------

// integral of v over [t0, t1], trapezoids, the ends interpolated
double integrate(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1);

// one slot of a pulse run
struct PulseSlot {
    double charge = 0;                 // pump current into the filter over the slot, C
    double up     = 0;                 // UP pulse width at the pump input, 0 for none
    double dn     = 0;                 // DN pulse width
    double vctrl  = 0;                 // mean control voltage
};

// The slot [start, start + length). Throws when the run does not cover it, or a drive is high at
// an end of it or holds more than one pulse.
PulseSlot pulse_slot(const std::vector<double>& t, const std::vector<double>& current, const std::vector<double>& up,
                     const std::vector<double>& dn, const std::vector<double>& vctrl, double start, double length,
                     double level);

// a pulse's charge as a line in its width: edge + current * width, both of the drive's sign
struct PulseLine {
    double current = 0;
    double edge    = 0;
};

// Line through two pulses of one drive, each less the idle charge of its slot. sign is +1 for UP
// (charge into vctrl) and -1 for DN. A judged line throws when a charge has the other sign, or
// does not grow with the width; one near a rail, where the drive's side runs out of headroom,
// is taken as it is.
PulseLine pulse_line(double width_a, double charge_a, double width_b, double charge_b, double idle, int sign,
                     bool judged = true);

// ------------------------------------------------------------------------------------------------
// Averages and worst-of pickers
// ------------------------------------------------------------------------------------------------

// mean of values[first, last)
double mean(const std::vector<double>& values, std::size_t first, std::size_t last);

// trapezoid mean of v over the samples inside [t0, t1]
double window_mean(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1);

// least-squares polynomial, lowest order first
std::vector<double> polyfit(const std::vector<double>& x, const std::vector<double>& y, std::size_t degree);

struct Worst {
    double      value;
    std::size_t index;
};

// throw on an empty list or a value that is not finite
Worst highest(const std::vector<double>& values);
Worst lowest(const std::vector<double>& values);
Worst largest_magnitude(const std::vector<double>& values);

}  // namespace fracn::measure
