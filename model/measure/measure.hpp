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

// names in lower case; imaginary parts only for a complex plot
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

// exact name first, then v(name), then the branch current of i(name)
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

// Divider cycle m ends at div[m]. At divider edge j the logic had registered C and P for cycle j
// two cycles earlier (C[m+2], P[m+1] at edge m), so the VCO count of cycle j ought to be
// c[j-2] + (p[j-1] - p[j-2]) / 8. Returns the judged edges whose count misses by over 1/16.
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

// single-sided density of a series, Hann window; bin k at k * sample_rate / size
std::vector<double> psd(const std::vector<double>& series, double sample_rate);

// tone level at f_tone of a phase series in radians, dBc
double spur_dbc(const std::vector<double>& phase, double sample_rate, double f_tone);

// phase in radians of a time-error series at the carrier
std::vector<double> phase_of_time_error(const std::vector<double>& time_error, double f_carrier);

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
