// ------------------------------------------------------------------------------------------------
// loop.cpp: step response and loop transfer figures
// ------------------------------------------------------------------------------------------------

#include <algorithm>
#include <cmath>

#include "measure/measure.hpp"

namespace fracn::measure {

namespace {

constexpr double pi = 3.14159265358979323846;

constexpr int points_per_decade = 400;
constexpr int bisections        = 80;

// log-spaced sweep of f_lo to f_hi
std::vector<double> sweep(double f_lo, double f_hi) {
    if (!(f_lo > 0) || !(f_hi > f_lo) || !std::isfinite(f_hi)) throw Unmeasured("transfer search: bad frequency range");
    const int count = std::max(2, static_cast<int>(std::ceil(std::log10(f_hi / f_lo) * points_per_decade)) + 1);
    std::vector<double> frequencies(static_cast<std::size_t>(count));
    for (int k = 0; k < count; ++k)
        frequencies[static_cast<std::size_t>(k)] = f_lo * std::pow(f_hi / f_lo, static_cast<double>(k) / (count - 1));
    frequencies.back() = f_hi;
    return frequencies;
}

double finite_gain(const std::function<std::complex<double>(double)>& transfer, double f) {
    const auto value = transfer(f);
    const double gain = std::abs(value);
    if (!std::isfinite(gain)) throw Unmeasured("transfer search: no finite value at " + std::to_string(f) + " Hz");
    return gain;
}

// frequency between f_a and f_b where gain crosses level, bisected in log f
double bisect(const std::function<std::complex<double>(double)>& transfer, double f_a, double f_b, double level) {
    const bool above_at_a = finite_gain(transfer, f_a) > level;
    for (int k = 0; k < bisections; ++k) {
        const double middle = std::sqrt(f_a * f_b);
        if ((finite_gain(transfer, middle) > level) == above_at_a) f_a = middle;
        else f_b = middle;
    }
    return std::sqrt(f_a * f_b);
}

}  // namespace

// ------------------------------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------------------------------

Step step_response(const std::vector<double>& t, const std::vector<double>& err, double t_step, double step,
                   std::size_t settled_tail) {
    if (t.size() != err.size() || t.size() < 2) throw Unmeasured("step response: bad series");
    if (!(step != 0) || !std::isfinite(step)) throw Unmeasured("step response: zero step");

    // sample nearest the step
    std::size_t first = 0;
    for (std::size_t k = 1; k < t.size(); ++k)
        if (std::abs(t[k] - t_step) < std::abs(t[first] - t_step)) first = k;
    const std::vector<double> error(err.begin() + static_cast<long>(first), err.end());

    // first zero crossing after the step
    std::size_t reached = error.size();
    for (std::size_t k = 0; k < error.size(); ++k)
        if (error[0] < 0 ? error[k] >= 0 : error[k] <= 0) {
            reached = k;
            break;
        }
    if (reached == error.size()) throw Unmeasured("step response: the error never crossed zero after the step");

    Step result{0.0, 0.0};
    for (std::size_t k = reached; k < error.size(); ++k) result.peak = std::max(result.peak, std::abs(error[k]));

    // last sample outside 10% of the step
    const double band = 0.1 * std::abs(step);
    std::size_t outside = error.size();
    for (std::size_t k = error.size(); k-- > 0;)
        if (std::abs(error[k]) > band) {
            outside = k;
            break;
        }
    if (outside != error.size()) {
        if (outside + std::max<std::size_t>(settled_tail, 1) >= error.size())
            throw Unmeasured("step response: not settled within 10% before the run's end");
        result.settle = t[first + outside + 1] - t_step;
    }
    return result;
}

// ------------------------------------------------------------------------------------------------
// Loop transfers
// ------------------------------------------------------------------------------------------------

double phase_margin_deg(std::function<std::complex<double>(double)> open_loop, double f_lo, double f_hi) {
    const auto frequencies = sweep(f_lo, f_hi);
    bool found = false;
    double worst = 0.0;
    for (std::size_t k = 0; k + 1 < frequencies.size(); ++k) {
        const bool above = finite_gain(open_loop, frequencies[k]) > 1.0;
        if (above == (finite_gain(open_loop, frequencies[k + 1]) > 1.0)) continue;

        // angle of the loop gain from -1, so that no phase unwrapping is needed
        const double unity  = bisect(open_loop, frequencies[k], frequencies[k + 1], 1.0);
        const double margin = std::arg(-open_loop(unity)) * 180.0 / pi;
        worst = found ? std::min(worst, margin) : margin;
        found = true;
    }
    if (!found) throw Unmeasured("phase margin: the loop gain does not cross unity in the range");
    return worst;
}

double bandwidth_3db(std::function<std::complex<double>(double)> closed_loop, double f_lo, double f_hi) {
    const auto frequencies = sweep(f_lo, f_hi);
    const double level     = finite_gain(closed_loop, f_lo) / std::sqrt(2.0);
    if (!(level > 0)) throw Unmeasured("bandwidth: zero gain at the low end");
    for (std::size_t k = 0; k + 1 < frequencies.size(); ++k)
        if (finite_gain(closed_loop, frequencies[k + 1]) < level)
            return bisect(closed_loop, frequencies[k], frequencies[k + 1], level);
    throw Unmeasured("bandwidth: the gain does not fall 3 dB in the range");
}

}  // namespace fracn::measure
