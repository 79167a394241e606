// ------------------------------------------------------------------------------------------------
// spectra.cpp: jitter integration, spectra and spur levels
// ------------------------------------------------------------------------------------------------

#include <cmath>
#include <fftw3.h>
#include <memory>

#include "measure/measure.hpp"

namespace fracn::measure {

namespace {

constexpr double pi = 3.14159265358979323846;

// Hann main lobe and a little of its skirt
constexpr long tone_bins = 3;

}  // namespace

// ------------------------------------------------------------------------------------------------
// Jitter
// ------------------------------------------------------------------------------------------------

double integrate_rms_jitter(const std::vector<double>& f, const std::vector<double>& l_dbc_hz, double f_lo,
                            double f_hi, double f_carrier) {
    if (f.size() != l_dbc_hz.size() || f.size() < 2) throw Unmeasured("jitter: the noise table needs two points or more");
    if (!(f_lo > 0) || !(f_hi > f_lo) || !(f_carrier > 0)) throw Unmeasured("jitter: bad band or carrier");
    for (std::size_t k = 0; k < f.size(); ++k) {
        if (!std::isfinite(f[k]) || !std::isfinite(l_dbc_hz[k]) || !(f[k] > 0))
            throw Unmeasured("jitter: noise table point " + std::to_string(k) + " is not finite and positive");
        if (k > 0 && !(f[k] > f[k - 1])) throw Unmeasured("jitter: noise table frequencies not increasing");
    }
    if (f_lo < f.front() || f_hi > f.back()) throw Unmeasured("jitter: the band reaches outside the noise table");

    // S = S0 (f / f0)^a on each segment, integrated in closed form
    double area = 0.0;
    for (std::size_t k = 0; k + 1 < f.size(); ++k) {
        const double low = std::max(f[k], f_lo), high = std::min(f[k + 1], f_hi);
        if (!(high > low)) continue;
        const double s0 = std::pow(10.0, l_dbc_hz[k] / 10), s1 = std::pow(10.0, l_dbc_hz[k + 1] / 10);
        const double slope = std::log(s1 / s0) / std::log(f[k + 1] / f[k]);
        if (std::abs(slope + 1) < 1e-12)
            area += s0 * f[k] * std::log(high / low);
        else
            area += s0 * f[k] / (slope + 1) *
                    (std::pow(high / f[k], slope + 1) - std::pow(low / f[k], slope + 1));
    }

    // both sidebands
    return std::sqrt(2 * area) / (2 * pi * f_carrier);
}

// ------------------------------------------------------------------------------------------------
// Spectra
// ------------------------------------------------------------------------------------------------

std::vector<double> psd(const std::vector<double>& series, double sample_rate) {
    const std::size_t size = series.size();
    if (size < 16) throw Unmeasured("spectrum: fewer than 16 samples");
    if (!(sample_rate > 0)) throw Unmeasured("spectrum: bad sample rate");

    // mean removed, periodic Hann window
    double average = 0.0;
    for (const double value : series) {
        if (!std::isfinite(value)) throw Unmeasured("spectrum: a sample is not finite");
        average += value / static_cast<double>(size);
    }
    std::vector<double> windowed(size);
    double window_power = 0.0;
    for (std::size_t n = 0; n < size; ++n) {
        const double weight = 0.5 * (1 - std::cos(2 * pi * static_cast<double>(n) / static_cast<double>(size)));
        windowed[n] = (series[n] - average) * weight;
        window_power += weight * weight;
    }

    const std::size_t bins = size / 2 + 1;
    std::unique_ptr<fftw_complex[], decltype(&fftw_free)> spectrum(
        static_cast<fftw_complex*>(fftw_malloc(sizeof(fftw_complex) * bins)), fftw_free);
    const auto plan = fftw_plan_dft_r2c_1d(static_cast<int>(size), windowed.data(), spectrum.get(), FFTW_ESTIMATE);
    if (!plan) throw Unmeasured("spectrum: no FFTW plan");
    fftw_execute(plan);
    fftw_destroy_plan(plan);

    // single-sided: DC and Nyquist once, every other bin twice
    std::vector<double> density(bins);
    for (std::size_t k = 0; k < bins; ++k) {
        const double magnitude = spectrum[k][0] * spectrum[k][0] + spectrum[k][1] * spectrum[k][1];
        const bool edge = k == 0 || (size % 2 == 0 && k == bins - 1);
        density[k] = (edge ? 1.0 : 2.0) * magnitude / (sample_rate * window_power);
    }
    return density;
}

double spur_dbc(const std::vector<double>& phase, double sample_rate, double f_tone) {
    const auto density = psd(phase, sample_rate);
    const double width = sample_rate / static_cast<double>(phase.size());
    const long centre  = std::lround(f_tone / width);
    if (centre - tone_bins < 1 || centre + tone_bins >= static_cast<long>(density.size()))
        throw Unmeasured("spur: the tone lies too near DC or Nyquist for the series");

    // tone power over its lobe; a phase tone A sin(w t) gives sidebands of A / 2
    double power = 0.0;
    for (long k = centre - tone_bins; k <= centre + tone_bins; ++k) power += density[static_cast<std::size_t>(k)] * width;
    return 10 * std::log10(power / 2);
}

std::vector<double> phase_of_time_error(const std::vector<double>& time_error, double f_carrier) {
    if (!(f_carrier > 0)) throw Unmeasured("phase: bad carrier");
    std::vector<double> phase;
    phase.reserve(time_error.size());
    for (const double value : time_error) phase.push_back(2 * pi * f_carrier * value);
    return phase;
}

}  // namespace fracn::measure
