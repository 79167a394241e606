// ------------------------------------------------------------------------------------------------
// pulses.cpp: pump charge of single pulses
// ------------------------------------------------------------------------------------------------

#include <algorithm>
#include <cmath>
#include <string>

#include "measure/measure.hpp"

namespace fracn::measure {

namespace {

// width of the single pulse of a drive inside the slot; 0 for none
double pulse_width(const std::vector<double>& t, const std::vector<double>& drive, double start, double stop,
                   double level, const char* name) {
    if (sample(t, drive, start) > level || sample(t, drive, stop) > level)
        throw Unmeasured(std::string("pulse slot at ") + std::to_string(start * 1e9) + " ns: " + name
                         + " is high at an end of the slot");
    std::vector<double> rises, falls;
    for (const double time : crossings(t, drive, level, Edge::rising))
        if (time > start && time < stop) rises.push_back(time);
    for (const double time : crossings(t, drive, level, Edge::falling))
        if (time > start && time < stop) falls.push_back(time);
    if (rises.size() != falls.size() || rises.size() > 1)
        throw Unmeasured(std::string("pulse slot at ") + std::to_string(start * 1e9) + " ns: " + name + " holds "
                         + std::to_string(rises.size()) + " rising and " + std::to_string(falls.size())
                         + " falling edges, not one pulse");
    return rises.empty() ? 0.0 : falls[0] - rises[0];
}

}  // namespace

// ------------------------------------------------------------------------------------------------
// Integrals
// ------------------------------------------------------------------------------------------------

// Trapezoids between the samples, the ends interpolated
double integrate(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1) {
    if (t.size() != v.size() || t.size() < 2) throw Unmeasured("integral: time and value lengths differ or too short");
    if (!(t1 > t0) || t0 < t.front() || t1 > t.back())
        throw Unmeasured("integral: the run does not cover " + std::to_string(t0 * 1e9) + " to "
                         + std::to_string(t1 * 1e9) + " ns");
    double area = 0.0, previous_t = t0, previous_v = sample(t, v, t0);
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (!(t[k] > t0)) continue;
        if (!(t[k] < t1)) break;
        if (!std::isfinite(v[k])) throw Unmeasured("integral: a value that is not finite");
        area += 0.5 * (v[k] + previous_v) * (t[k] - previous_t);
        previous_t = t[k];
        previous_v = v[k];
    }
    area += 0.5 * (sample(t, v, t1) + previous_v) * (t1 - previous_t);
    return area;
}

// ------------------------------------------------------------------------------------------------
// Pump pulses
// ------------------------------------------------------------------------------------------------

PulseSlot pulse_slot(const std::vector<double>& t, const std::vector<double>& current, const std::vector<double>& up,
                     const std::vector<double>& dn, const std::vector<double>& vctrl, double start, double length,
                     double level) {
    if (current.size() != t.size() || up.size() != t.size() || dn.size() != t.size() || vctrl.size() != t.size())
        throw Unmeasured("pulse slot: vectors of unequal length");
    const double stop = start + length;
    PulseSlot slot;
    slot.charge = integrate(t, current, start, stop);
    slot.up     = pulse_width(t, up, start, stop, level, "UP");
    slot.dn     = pulse_width(t, dn, start, stop, level, "DN");
    slot.vctrl  = integrate(t, vctrl, start, stop) / length;
    return slot;
}

PulseLine pulse_line(double width_a, double charge_a, double width_b, double charge_b, double idle, int sign,
                     bool judged) {
    const double q_a = sign * (charge_a - idle), q_b = sign * (charge_b - idle);
    if (!std::isfinite(q_a) || !std::isfinite(q_b)) throw Unmeasured("pulse line: a charge that is not finite");
    if (!(width_b > width_a) || !(width_a > 0)) throw Unmeasured("pulse line: widths not rising from zero");
    PulseLine line;
    line.current = (q_b - q_a) / (width_b - width_a);
    line.edge    = q_a - line.current * width_a;
    if (!judged) return line;
    if (!(q_a > 0) || !(q_b > 0))
        throw Unmeasured(std::string(sign > 0 ? "UP" : "DN") + " pulse moves charge against its sign ("
                         + std::to_string(q_a * 1e15) + " and " + std::to_string(q_b * 1e15) + " fC)");
    if (!(line.current > 0))
        throw Unmeasured(std::string(sign > 0 ? "UP" : "DN") + " charge does not grow with the pulse's width");
    return line;
}

}  // namespace fracn::measure
