// ------------------------------------------------------------------------------------------------
// edges.cpp: crossings, detector pairs, count and sign checks
// ------------------------------------------------------------------------------------------------

#include <algorithm>
#include <cmath>

#include "measure/measure.hpp"

namespace fracn::measure {

namespace {

void check_series(const std::vector<double>& t, const std::vector<double>& v, const char* what) {
    if (t.size() != v.size()) throw Unmeasured(std::string(what) + ": time and value lengths differ");
    if (t.size() < 2) throw Unmeasured(std::string(what) + ": fewer than two points");
}

int sign(double value) { return (value > 0) - (value < 0); }

}  // namespace

// ------------------------------------------------------------------------------------------------
// Crossings and sampling
// ------------------------------------------------------------------------------------------------

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level, Edge edge) {
    check_series(t, v, "crossings");
    std::vector<double> found;
    for (std::size_t i = 0; i + 1 < v.size(); ++i) {
        const bool before = v[i] > level, after = v[i + 1] > level;
        const bool hit = edge == Edge::rising ? (!before && after) : (before && !after);
        if (hit) found.push_back(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]));
    }
    return found;
}

double sample(const std::vector<double>& t, const std::vector<double>& v, double at) {
    check_series(t, v, "sample");
    if (at <= t.front()) return v.front();
    if (at >= t.back()) return v.back();
    const auto upper = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), at) - t.begin());
    const auto lower = upper - 1;
    const double span = t[upper] - t[lower];
    if (span <= 0) return v[upper];
    return v[lower] + (v[upper] - v[lower]) * (at - t[lower]) / span;
}

std::vector<double> sample(const std::vector<double>& t, const std::vector<double>& v,
                           const std::vector<double>& at) {
    std::vector<double> values;
    values.reserve(at.size());
    for (const double time : at) values.push_back(sample(t, v, time));
    return values;
}

std::vector<int> decode(const std::vector<double>& t, const std::vector<const std::vector<double>*>& bits,
                        double threshold, const std::vector<double>& at) {
    if (bits.empty()) throw Unmeasured("decode: no bit columns");
    std::vector<int> codes(at.size(), 0);
    for (const auto* bit : bits) {
        const auto levels = sample(t, *bit, at);
        for (std::size_t k = 0; k < at.size(); ++k) codes[k] = 2 * codes[k] + (levels[k] > threshold ? 1 : 0);
    }
    return codes;
}

std::vector<double> cycles_at(const std::vector<double>& edges, const std::vector<double>& at) {
    if (edges.size() < 2) throw Unmeasured("cycle count: fewer than two edges");
    std::vector<double> index(edges.size());
    for (std::size_t k = 0; k < edges.size(); ++k) index[k] = static_cast<double>(k);
    return sample(edges, index, at);
}

// ------------------------------------------------------------------------------------------------
// Detector pairs
// ------------------------------------------------------------------------------------------------

std::vector<Pair> pair_edges(const std::vector<double>& ref, const std::vector<double>& div, double window) {
    if (ref.empty()) throw Unmeasured("pairing: no reference edge");
    if (div.empty()) throw Unmeasured("pairing: no divider edge: not locked");

    // half the median reference interval
    if (window <= 0) {
        if (ref.size() < 2) throw Unmeasured("pairing: one reference edge gives no period");
        std::vector<double> intervals;
        for (std::size_t i = 1; i < ref.size(); ++i) intervals.push_back(ref[i] - ref[i - 1]);
        std::nth_element(intervals.begin(), intervals.begin() + intervals.size() / 2, intervals.end());
        window = intervals[intervals.size() / 2] / 2;
    }

    std::vector<Pair> pairs;
    for (std::size_t i = 0; i < ref.size(); ++i) {
        const auto after = static_cast<std::size_t>(std::lower_bound(div.begin(), div.end(), ref[i]) - div.begin());
        std::size_t nearest = after;
        if (after == div.size() || (after > 0 && std::abs(div[after - 1] - ref[i]) <= std::abs(div[after] - ref[i])))
            nearest = after - 1;
        if (std::abs(div[nearest] - ref[i]) > window)
            throw Unmeasured("reference edge " + std::to_string(i) + " has no divider edge within " +
                             std::to_string(window * 1e9) + " ns: not locked");
        if (!pairs.empty() && pairs.back().div_index >= nearest)
            throw Unmeasured("reference edges " + std::to_string(i - 1) + " and " + std::to_string(i) +
                             " share a divider edge: not locked");
        pairs.push_back({ref[i], div[nearest], i, nearest});
    }
    return pairs;
}

std::vector<double> time_errors(const std::vector<Pair>& pairs) {
    std::vector<double> errors;
    errors.reserve(pairs.size());
    for (const auto& pair : pairs) errors.push_back(pair.div - pair.ref);
    return errors;
}

// ------------------------------------------------------------------------------------------------
// Count and sign checks
// ------------------------------------------------------------------------------------------------

int count_errors(const std::vector<double>& vco_edges, const std::vector<double>& div,
                 const std::vector<int>& c, const std::vector<int>& p, const std::vector<std::size_t>& judged) {
    if (c.size() + 1 < div.size() || p.size() + 1 < div.size())
        throw Unmeasured("count check: fewer codes than divider cycles");
    int errors = 0;
    for (const auto j : judged) {
        if (j < 2 || j >= div.size())
            throw Unmeasured("count check: divider edge " + std::to_string(j) + " has no known C and P");
        const double expected = c[j - 2] + (p[j - 1] - p[j - 2]) / 8.0;
        const auto cycles     = cycles_at(vco_edges, {div[j - 1], div[j]});
        const double measured = cycles[1] - cycles[0];
        if (!(std::abs(measured - expected) <= 1.0 / 16)) ++errors;
    }
    return errors;
}

SignCheck sign_errors(const std::vector<double>& t, const std::vector<double>& vctrl, const std::vector<Pair>& pairs,
                      double dead_band) {
    check_series(t, vctrl, "sign check");
    SignCheck check;
    for (const auto& pair : pairs) {
        const double start = std::min(pair.ref, pair.div) - 0.2e-9, end = std::max(pair.ref, pair.div) + 0.8e-9;

        // least-squares slope of the 1.5 ns before
        double count = 0, sum_t = 0, sum_v = 0, sum_tt = 0, sum_tv = 0;
        for (std::size_t k = 0; k < t.size(); ++k) {
            if (!(t[k] > start - 1.5e-9 && t[k] < start)) continue;
            const double x = t[k] - start;
            count += 1;
            sum_t += x;
            sum_v += vctrl[k];
            sum_tt += x * x;
            sum_tv += x * vctrl[k];
        }
        const double spread = count * sum_tt - sum_t * sum_t;
        if (count < 2 || spread <= 0)
            throw Unmeasured("sign check: fewer than two points before the window at " + std::to_string(start));
        const double slope = (count * sum_tv - sum_t * sum_v) / spread;

        const double jump = sample(t, vctrl, end) - sample(t, vctrl, start) - slope * (end - start);
        const double error = pair.div - pair.ref;
        if (std::abs(error) < dead_band) ++check.unjudged;
        else if (sign(jump) != sign(error)) ++check.errors;
    }
    return check;
}

}  // namespace fracn::measure
