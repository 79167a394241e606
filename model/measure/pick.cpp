// ------------------------------------------------------------------------------------------------
// pick.cpp: averages, fits and worst-of pickers
// ------------------------------------------------------------------------------------------------

#include <algorithm>
#include <cmath>

#include "measure/measure.hpp"

namespace fracn::measure {

namespace {

template <typename Better>
Worst pick(const std::vector<double>& values, Better better, const char* what) {
    if (values.empty()) throw Unmeasured(std::string(what) + ": no values");
    Worst worst{values[0], 0};
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (!std::isfinite(values[k])) throw Unmeasured(std::string(what) + ": value " + std::to_string(k) + " is not finite");
        if (better(values[k], worst.value)) worst = {values[k], k};
    }
    return worst;
}

}  // namespace

// ------------------------------------------------------------------------------------------------
// Averages
// ------------------------------------------------------------------------------------------------

double mean(const std::vector<double>& values, std::size_t first, std::size_t last) {
    if (!(first < last) || last > values.size()) throw Unmeasured("mean: empty or out-of-range span");
    double sum = 0.0;
    for (std::size_t k = first; k < last; ++k) sum += values[k];
    return sum / static_cast<double>(last - first);
}

double window_mean(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1) {
    if (t.size() != v.size()) throw Unmeasured("window mean: time and value lengths differ");
    double area = 0.0, start = 0.0, end = 0.0;
    std::size_t count = 0, previous = 0;
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (!(t[k] >= t0 && t[k] <= t1)) continue;
        if (count == 0) start = t[k];
        else area += 0.5 * (v[k] + v[previous]) * (t[k] - t[previous]);
        end = t[k];
        previous = k;
        ++count;
    }
    if (count < 2 || !(end > start)) throw Unmeasured("window mean: fewer than two points in the window");
    return area / (end - start);
}

// ------------------------------------------------------------------------------------------------
// Least-squares polynomial
// ------------------------------------------------------------------------------------------------

std::vector<double> polyfit(const std::vector<double>& x, const std::vector<double>& y, std::size_t degree) {
    const std::size_t size = degree + 1;
    if (x.size() != y.size() || x.size() < size) throw Unmeasured("fit: fewer points than coefficients");

    // normal equations, scaled by the largest |x| to keep them conditioned
    double scale = 0.0;
    for (const double value : x) scale = std::max(scale, std::abs(value));
    if (!(scale > 0) || !std::isfinite(scale)) throw Unmeasured("fit: bad abscissae");
    std::vector<std::vector<double>> matrix(size, std::vector<double>(size + 1, 0.0));
    for (std::size_t k = 0; k < x.size(); ++k) {
        std::vector<double> powers(2 * size - 1, 1.0);
        for (std::size_t n = 1; n < powers.size(); ++n) powers[n] = powers[n - 1] * x[k] / scale;
        for (std::size_t row = 0; row < size; ++row) {
            for (std::size_t col = 0; col < size; ++col) matrix[row][col] += powers[row + col];
            matrix[row][size] += powers[row] * y[k];
        }
    }

    // Gauss-Jordan with partial pivoting
    for (std::size_t col = 0; col < size; ++col) {
        std::size_t pivot = col;
        for (std::size_t row = col + 1; row < size; ++row)
            if (std::abs(matrix[row][col]) > std::abs(matrix[pivot][col])) pivot = row;
        if (!(std::abs(matrix[pivot][col]) > 1e-300)) throw Unmeasured("fit: singular points");
        std::swap(matrix[col], matrix[pivot]);
        for (std::size_t row = 0; row < size; ++row) {
            if (row == col) continue;
            const double factor = matrix[row][col] / matrix[col][col];
            for (std::size_t n = col; n <= size; ++n) matrix[row][n] -= factor * matrix[col][n];
        }
    }
    std::vector<double> coefficients(size);
    for (std::size_t n = 0; n < size; ++n)
        coefficients[n] = matrix[n][size] / matrix[n][n] / std::pow(scale, static_cast<double>(n));
    return coefficients;
}

// ------------------------------------------------------------------------------------------------
// Worst-of pickers
// ------------------------------------------------------------------------------------------------

Worst highest(const std::vector<double>& values) {
    return pick(values, [](double a, double b) { return a > b; }, "highest");
}

Worst lowest(const std::vector<double>& values) {
    return pick(values, [](double a, double b) { return a < b; }, "lowest");
}

Worst largest_magnitude(const std::vector<double>& values) {
    return pick(values, [](double a, double b) { return std::abs(a) > std::abs(b); }, "largest magnitude");
}

}  // namespace fracn::measure
