// ------------------------------------------------------------------------------------------------
// stubs.cpp: measuring functions, bodies to come
// ------------------------------------------------------------------------------------------------

#include "measure/measure.hpp"

namespace fracn::measure {

Raw read_raw(const std::string& path) {
    throw Unmeasured("not built yet");
}

Raw read_wrdata(const std::string& path, const std::vector<std::string>& names) {
    throw Unmeasured("not built yet");
}

const std::vector<double>& column(const Raw& raw, const std::string& name) {
    throw Unmeasured("not built yet");
}

bool has_column(const Raw& raw, const std::string& name) {
    throw Unmeasured("not built yet");
}

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level, Edge edge) {
    throw Unmeasured("not built yet");
}

std::vector<double> sample(const std::vector<double>& t, const std::vector<double>& v,
                           const std::vector<double>& at) {
    throw Unmeasured("not built yet");
}

double sample(const std::vector<double>& t, const std::vector<double>& v, double at) {
    throw Unmeasured("not built yet");
}

std::vector<int> decode(const std::vector<double>& t, const std::vector<const std::vector<double>*>& bits,
                        double threshold, const std::vector<double>& at) {
    throw Unmeasured("not built yet");
}

std::vector<double> cycles_at(const std::vector<double>& edges, const std::vector<double>& at) {
    throw Unmeasured("not built yet");
}

std::vector<Pair> pair_edges(const std::vector<double>& ref, const std::vector<double>& div, double window) {
    throw Unmeasured("not built yet");
}

std::vector<double> time_errors(const std::vector<Pair>& pairs) {
    throw Unmeasured("not built yet");
}

int count_errors(const std::vector<double>& vco_edges, const std::vector<double>& div,
                 const std::vector<int>& c, const std::vector<int>& p, const std::vector<std::size_t>& judged) {
    throw Unmeasured("not built yet");
}

SignCheck sign_errors(const std::vector<double>& t, const std::vector<double>& vctrl, const std::vector<Pair>& pairs,
                      double dead_band) {
    throw Unmeasured("not built yet");
}

Step step_response(const std::vector<double>& t, const std::vector<double>& err, double t_step, double step,
                   std::size_t settled_tail) {
    throw Unmeasured("not built yet");
}

double phase_margin_deg(std::function<std::complex<double>(double)> open_loop, double f_lo, double f_hi) {
    throw Unmeasured("not built yet");
}

double bandwidth_3db(std::function<std::complex<double>(double)> closed_loop, double f_lo, double f_hi) {
    throw Unmeasured("not built yet");
}

double integrate_rms_jitter(const std::vector<double>& f, const std::vector<double>& l_dbc_hz, double f_lo,
                            double f_hi, double f_carrier) {
    throw Unmeasured("not built yet");
}

std::vector<double> psd(const std::vector<double>& series, double sample_rate) {
    throw Unmeasured("not built yet");
}

double spur_dbc(const std::vector<double>& phase, double sample_rate, double f_tone) {
    throw Unmeasured("not built yet");
}

std::vector<double> phase_of_time_error(const std::vector<double>& time_error, double f_carrier) {
    throw Unmeasured("not built yet");
}

double mean(const std::vector<double>& values, std::size_t first, std::size_t last) {
    throw Unmeasured("not built yet");
}

double window_mean(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1) {
    throw Unmeasured("not built yet");
}

Worst highest(const std::vector<double>& values) {
    throw Unmeasured("not built yet");
}

Worst lowest(const std::vector<double>& values) {
    throw Unmeasured("not built yet");
}

Worst largest_magnitude(const std::vector<double>& values) {
    throw Unmeasured("not built yet");
}

}  // namespace fracn::measure
