// ------------------------------------------------------------------------------------------------
// analysis.cpp: the model's figures from the loop model
// ------------------------------------------------------------------------------------------------
#include "analysis.hpp"

#include "logic_port.hpp"
#include "measure/measure.hpp"

#include <algorithm>
#include <complex>
#include <cmath>
#include <stdexcept>

namespace fracn::model {

namespace {

constexpr double pi          = 3.14159265358979323846;
constexpr double boltzmann   = 1.380649e-23;
constexpr double jitter_low  = 10e3;
constexpr double jitter_high = 40e6;
constexpr double settle_time = 20e-6;       // after LOCK, before the phase is kept

// The ring's supply gain is measured at 3.2 GHz and taken as a constant share of frequency
constexpr double supply_reference = 3.2e9;

std::complex<double> laplace(double frequency) { return {0.0, 2 * pi * frequency}; }

// filter impedance at vctrl
std::complex<double> filter(const Params& params, std::complex<double> s)
{
    const double c_sum = params.lpf_c1 + params.lpf_c2;
    const double tau   = params.lpf_r1 * params.lpf_c1 * params.lpf_c2 / c_sum;
    return (1.0 + s * params.lpf_r1 * params.lpf_c1) / (s * c_sum * (1.0 + s * tau));
}

// log grid for the noise integrals
std::vector<double> log_grid(double low, double high, int points)
{
    std::vector<double> grid;
    for (int k = 0; k < points; ++k)
        grid.push_back(low * std::pow(high / low, k / double(points - 1)));
    return grid;
}

// log-log interpolation of a noise table
double table_at(const std::vector<double>& f, const std::vector<double>& value, double at)
{
    if (at <= f.front())
        return value.front();
    if (at >= f.back())
        return value.back();
    std::size_t k = 1;
    while (at > f[k])
        ++k;
    const double lo = std::max(value[k - 1], 1e-300), hi = std::max(value[k], 1e-300);
    const double w  = std::log(at / f[k - 1]) / std::log(f[k] / f[k - 1]);
    return std::exp(std::log(lo) + w * (std::log(hi) - std::log(lo)));
}

// rms jitter of a single-sided phase density S_phi (rad^2/Hz), through the measuring library
double jitter_of(const std::vector<double>& f, const std::vector<double>& s_phi, double carrier)
{
    std::vector<double> level;
    for (double s : s_phi)
        level.push_back(10 * std::log10(std::max(s / 2, 1e-30)));
    return measure::integrate_rms_jitter(f, level, jitter_low, jitter_high, carrier);
}

// ring gain dF/dI at the lock point
double ring_slope(const Params& params, const Tuning& tuning, const LockPoint& point, double scale)
{
    const double current = itune(params, tuning, point.band, point.vctrl);
    return scale * (tuning.fit_a1 + 2 * tuning.fit_a2 * current);
}

}  // namespace

// ------------------------------------------------------------------------------------------------
// Words
// ------------------------------------------------------------------------------------------------

Word word_of(double nf)
{
    Word word;
    word.n = static_cast<int>(std::floor(nf));
    word.f = static_cast<std::uint32_t>(std::lround((nf - word.n) * 16777216.0));
    if (word.f >= 16777216u) {
        word.n += 1;
        word.f = 0;
    }
    return word;
}

namespace {

// One REFCLK period of the logic alone, DIVCLK still
void reference_cycle(LogicPort& logic)
{
    logic.refclk = true;
    logic.eval();
    logic.refclk = false;
    logic.eval();
}

// The transfer ends on the first rising edge that sees pready in the access phase
void bus_write(LogicPort& logic, std::uint8_t address, std::uint32_t data)
{
    logic.psel    = true;
    logic.penable = false;
    logic.pwrite  = true;
    logic.paddr   = address;
    logic.pwdata  = data;
    logic.eval();
    reference_cycle(logic);

    logic.penable = true;
    logic.eval();
    for (int cycle = 0; cycle < 64; ++cycle) {
        const bool ready = logic.pready;
        const bool error = logic.pslverr;
        reference_cycle(logic);
        if (!ready)
            continue;
        logic.psel    = false;
        logic.penable = false;
        logic.eval();
        if (error)
            throw std::runtime_error("the logic refused a write at address " + std::to_string(address));
        return;
    }
    throw std::runtime_error("APB write not acknowledged within 64 reference cycles");
}

// Run until the band output shows the code, then one edge more for the registered pump code
int pump_code(LogicPort& logic, int band, int limit)
{
    for (int cycle = 0; cycle < limit && logic.band != band; ++cycle)
        reference_cycle(logic);
    if (logic.band != band)
        throw std::runtime_error("the logic's band output did not reach code " + std::to_string(band));
    reference_cycle(logic);
    return logic.icp;
}

}  // namespace

// With CTRL.start and CTRL.manual set the sequencer waits for pe_ok after the settle wait, and
// pe_ok stays low, so the band output follows the BAND register. Start at code 0, because the
// band output holds the search's start code until the wait ends.
std::vector<int> pump_steps()
{
    const auto logic = make_logic();

    // reset
    logic->rst_n = false;
    logic->eval();
    for (int cycle = 0; cycle < 4; ++cycle)
        reference_cycle(*logic);
    logic->rst_n = true;
    logic->eval();
    for (int cycle = 0; cycle < 4; ++cycle)
        reference_cycle(*logic);

    // manual band, start
    bus_write(*logic, reg::band, 0);
    bus_write(*logic, reg::ctrl, 1u | 4u);
    int last = pump_code(*logic, 0, 20000);

    // every code
    std::vector<int> steps;
    for (int band = 1; band < 512; ++band) {
        bus_write(*logic, reg::band, std::uint32_t(band));
        const int code = pump_code(*logic, band, 8);
        if (code != last)
            steps.push_back(band);
        last = code;
    }
    return steps;
}

// The pump code follows the band in use, so a word whose band search can end on either side of a
// step gets its own loop gain on each side. Both bands' words at vmid join the grid.
std::vector<Word> loop_words(const Params& params)
{
    // grid of 0.1
    std::vector<Word> words;
    for (int k = 160; k <= 256; ++k)
        words.push_back(word_of(k / 10.0));

    // bands beside each step
    const Tuning tuning = tuning_at(params, 27.0);
    for (int step : pump_steps()) {
        for (int band : {step - 1, step}) {
            const double nf = ring_frequency(tuning, itune(params, tuning, band, params.vmid)) / params.f_ref;
            if (nf >= 16.0 && nf <= 25.6)
                words.push_back(word_of(nf));
        }
    }

    // ordered, once each
    const auto order = [](const Word& a, const Word& b) { return a.n != b.n ? a.n < b.n : a.f < b.f; };
    const auto same  = [](const Word& a, const Word& b) { return a.n == b.n && a.f == b.f; };
    std::sort(words.begin(), words.end(), order);
    words.erase(std::unique(words.begin(), words.end(), same), words.end());
    return words;
}

// ------------------------------------------------------------------------------------------------
// Lock point
// ------------------------------------------------------------------------------------------------

namespace {

void start_up(LoopModel& model, Word word, bool fallback, double limit)
{
    model.reset();
    model.apb_write(reg::nf, (std::uint32_t(word.n) << 24) | word.f);
    if (model.last_apb_error())
        throw std::runtime_error("N.F = " + std::to_string(word.value()) + " refused by the logic");
    model.apb_write(reg::ctrl, 1u | (fallback ? 2u : 0u) | 8u);
    if (!model.run_until_lock(limit))
        throw std::runtime_error("no lock at N.F = " + std::to_string(word.value())
                                 + (fallback ? " in fallback" : " phase-switched"));
}

// VCO phase at consecutive reference edges less its straight line, rad
std::vector<double> phase_error(const std::vector<Comparison>& comparisons, double f_ref)
{
    const std::size_t count = comparisons.size();
    if (count < 64)
        throw std::runtime_error("too few detector comparisons to take the phase");
    std::vector<double> index(count), phase(count);
    for (std::size_t k = 0; k < count; ++k) {
        index[k] = std::round((comparisons[k].t_ref - comparisons[0].t_ref) * f_ref);
        phase[k] = comparisons[k].phase - comparisons[0].phase;
        if (k > 0 && index[k] != index[k - 1] + 1)
            throw std::runtime_error("a reference edge had no comparison while locked");
    }

    // least-squares line
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < count; ++k) {
        sx += index[k];
        sy += phase[k];
        sxx += index[k] * index[k];
        sxy += index[k] * phase[k];
    }
    const double slope  = (count * sxy - sx * sy) / (count * sxx - sx * sx);
    const double offset = (sy - slope * sx) / count;
    std::vector<double> error(count);
    for (std::size_t k = 0; k < count; ++k)
        error[k] = 2 * pi * (phase[k] - offset - slope * index[k]);
    return error;
}

}  // namespace

LockPoint lock_point(const Params& params, Word word, bool fallback, const RunSettings& settings)
{
    Options options;
    options.ring_scale = settings.ring_scale;
    options.celsius    = settings.celsius;
    options.record     = false;
    LoopModel model(params, options);
    start_up(model, word, fallback, settings.lock_limit);

    // operating point at LOCK
    LockPoint point;
    point.word     = word;
    point.fallback = fallback;
    point.band     = model.band();
    point.icp      = model.icp();
    point.bleed    = model.bleed();
    point.vctrl    = model.vctrl();
    const auto finish = [&] {
        const Tuning tuning = tuning_at(params, settings.celsius);
        point.range_events  = model.range_events();
        point.icp_a     = 0.5 * (pump_up(params, point.icp, point.vctrl) + pump_dn(params, point.icp, point.vctrl));
        point.ring_gain = ring_slope(params, tuning, point, settings.ring_scale);
        point.kvco      = point.ring_gain * tuning.v2i_gm;
        point.f_out     = word.value() * params.f_ref;
        return point;
    };

    if (settings.ideal_edges)
        model.clear_edge_errors();
    model.run_for(settle_time);
    if (!model.lock() || model.lol_events() > 0) {
        point.held = false;
        return finish();
    }

    // phase at the reference edges, and the mean vctrl over them
    if (settings.record > 0) {
        model.set_recording(true);
        model.clear_history();
        model.run_cycles(settings.record);
        if (!model.lock() || model.lol_events() > 0) {
            point.held = false;
            return finish();
        }
        point.phase        = phase_error(model.comparisons(), params.f_ref);
        point.record_start = model.comparisons().front().t_ref;
        double sum = 0, error_sum = 0;
        for (const auto& comparison : model.comparisons()) {
            sum += comparison.vctrl;
            error_sum += std::abs(comparison.error);
        }
        point.vctrl     = sum / model.comparisons().size();
        point.error_abs = error_sum / model.comparisons().size();
        point.band      = model.band();
    }
    return finish();
}

// ------------------------------------------------------------------------------------------------
// Linear loop
// ------------------------------------------------------------------------------------------------

std::complex<double> open_loop(const Params& params, const LockPoint& point, double frequency)
{
    const std::complex<double> s = laplace(frequency);
    const double detector        = point.icp_a / (2 * pi);
    const double oscillator      = 2 * pi * point.kvco;
    const auto   sampling        = std::exp(-s * 0.5 / params.f_ref);
    return detector * filter(params, s) * oscillator / s / point.word.value() * sampling;
}

std::complex<double> closed_loop(const Params& params, const LockPoint& point, double frequency)
{
    const auto gain = open_loop(params, point, frequency);
    return gain / (1.0 + gain);
}

Dynamics dynamics(const Params& params, const LockPoint& point)
{
    Dynamics result;
    result.bandwidth = measure::bandwidth_3db(
        [&](double f) { return closed_loop(params, point, f); }, 1e3, 100e6);
    result.phase_margin = measure::phase_margin_deg(
        [&](double f) { return open_loop(params, point, f); }, 1e3, 1e9);
    return result;
}

// ------------------------------------------------------------------------------------------------
// Jitter
// ------------------------------------------------------------------------------------------------

std::pair<double, double> ring_effective_isf(const Params& params)
{
    const std::size_t count = params.ring_isf.size();
    if (params.ring_point_white.size() != count || params.ring_point_flicker.size() != count)
        throw std::runtime_error("the ring's point noise and its ISF differ in length");
    double white = 0, flicker_mean = 0, flicker_root = 0;
    for (std::size_t k = 0; k < count; ++k) {
        const double gamma = params.ring_isf[k];
        const double level = std::max(0.0, params.ring_point_flicker[k]);
        white += gamma * gamma * std::max(0.0, params.ring_point_white[k]) / count;
        flicker_mean += level / count;
        flicker_root += gamma * std::sqrt(level) / count;
    }
    return {white, flicker_mean > 0 ? flicker_root * flicker_root / flicker_mean : 0.0};
}

std::map<std::string, double> jitter_by_source(const Params& params, const LockPoint& point)
{
    if (params.noise_freq.front() > jitter_low || params.noise_freq.back() < jitter_high)
        throw std::runtime_error("the noise tables do not span 10 kHz to 40 MHz");
    const std::vector<double> grid = log_grid(jitter_low, jitter_high, 400);
    const double carrier           = point.f_out;
    const double n                 = point.word.value();

    // ring: the ISF weighed by each point's noise (effective ISF, cyclostationary sources).
    // White: the cycle's mean of G^2 S. Flicker: (mean of G sqrt(S))^2 at the table's first
    // frequency, as a share of the mean density there, which the mean table then shapes.
    const auto [white_effective, flicker_share] = ring_effective_isf(params);

    // pump's conducting share of the reference cycle
    const double pump_duty = std::min(1.0, (params.pfd_reset + 0.5 * point.error_abs) * params.f_ref);

    std::map<std::string, std::vector<double>> density;
    for (double f : grid) {
        const auto   gain      = open_loop(params, point, f);
        const double high_pass = std::norm(1.0 / (1.0 + gain));
        const double low_pass  = std::norm(gain / (1.0 + gain));
        const double omega     = 2 * pi * f;
        const auto   table     = [&](const std::vector<double>& values) { return table_at(params.noise_freq, values, f); };

        // free-running sources, shaped by the loop's high-pass; the ring's single-sided phase
        // density is twice the ISF result for L, Grms^2 S / (2 qmax^2 w^2). The node's noise
        // table holds its white floor, which the Grms^2 term already takes.
        const double flicker = std::max(0.0, table(params.ring_noise_flicker) - params.ring_noise_white);
        const double ring = params.ring_nodes * (white_effective + flicker_share * flicker)
                          / (params.ring_qmax * params.ring_qmax * omega * omega);
        density["ring"].push_back(ring * high_pass);

        // the ring's shared lines reach every stage together: a frequency modulation
        const double scale = carrier / supply_reference;
        const double lines = scale * scale
                           * (params.ring_vbp_sens * params.ring_vbp_sens * table(params.ring_noise_vbp)
                              + params.ring_itune_sens * params.ring_itune_sens * table(params.ring_noise_itune));
        density["ring_lines"].push_back(lines / (f * f) * high_pass);

        const double gain2 = point.ring_gain * point.ring_gain;
        density["dac"].push_back(gain2 * table(params.noise_dac) / (f * f) * high_pass);

        const double c_sum    = params.lpf_c1 + params.lpf_c2;
        const auto   r1_share = params.lpf_c1 / (c_sum + laplace(f) * params.lpf_c1 * params.lpf_c2 * params.lpf_r1);
        const double r1_volts = 4 * boltzmann * 300.15 * params.lpf_r1 * std::norm(r1_share);
        const double r1_v2i   = gain2 * table(params.noise_v2i) + point.kvco * point.kvco * r1_volts;
        density["r1_v2i"].push_back(r1_v2i / (f * f) * high_pass);

        const double sensitivity = params.ring_supply_sens * carrier / supply_reference;
        const double supply      = sensitivity * sensitivity * table(params.noise_vreg);
        density["ldo"].push_back(supply / (f * f) * high_pass);

        // detector-side sources, shaped by the low-pass. The pump's noise is measured with UP
        // and DN both on, but they conduct only for the reset delay and, one of them, the
        // error besides: scale by that share of the cycle, as for white noise (flicker would
        // fall by its square, so this is the larger figure).
        const double pump = table(params.noise_cp) * pump_duty * std::pow(2 * pi / point.icp_a, 2) * n * n;
        density["cp"].push_back(pump * low_pass);

        const double edge = std::pow(2 * pi * carrier, 2) * table(params.noise_edge) / (params.edge_slew * params.edge_slew);
        density["edge"].push_back(edge * low_pass);
    }

    std::map<std::string, double> jitter;
    for (const auto& [name, values] : density)
        jitter[name] = jitter_of(grid, values, carrier);

    // the divider sequence through the loop, from the model's own VCO phase
    if (point.phase.empty())
        throw std::runtime_error("no recorded phase for the quantisation jitter");
    const std::vector<double> spectrum = measure::psd(point.phase, params.f_ref);
    const double bin = params.f_ref / point.phase.size();
    std::vector<double> f_bins, s_bins;
    for (std::size_t k = 1; k < spectrum.size(); ++k) {
        const double f = k * bin;
        if (f > jitter_high + bin)
            break;
        f_bins.push_back(f);
        s_bins.push_back(spectrum[k]);
    }
    jitter["quantisation"] = jitter_of(f_bins, s_bins, carrier);

    double sum = 0;
    for (const auto& [name, value] : jitter)
        sum += value * value;
    jitter["total"] = std::sqrt(sum);
    return jitter;
}

// ------------------------------------------------------------------------------------------------
// Spurs and ripple
// ------------------------------------------------------------------------------------------------

// The pointer turns once in 1/|Fr| reference cycles, so its pattern's tones sit at k |Fr| f_ref
namespace {

double pattern_tone(const Params& params, const std::vector<double>& phase, double nf)
{
    const double fraction = std::abs(nf - std::floor(nf + 0.5));
    if (fraction == 0)
        throw std::runtime_error("an integer word has no fractional spur");
    if (phase.empty())
        throw std::runtime_error("no recorded phase for the fractional spur");
    double worst = -400;
    for (int k = 1; k <= 8; ++k) {
        double tone = std::fmod(k * fraction, 1.0) * params.f_ref;
        if (tone > params.f_ref / 2)
            tone = params.f_ref - tone;

        // tones within a few bins of DC or Nyquist can't be told from the window's skirt
        const double bin = params.f_ref / phase.size();
        if (tone < 16 * bin || tone > params.f_ref / 2 - 16 * bin)
            continue;
        worst = std::max(worst, measure::spur_dbc(phase, params.f_ref, tone));
    }
    return worst;
}

}  // namespace

double fractional_spur(const Params& params, const LockPoint& point)
{
    return pattern_tone(params, point.phase, point.word.value());
}

// Both runs share the logic's sequence, so the difference of their phases is the edge errors'
// own share. Runs whose recordings start on different reference edges can't be compared: a run
// without edge errors from the start locks on another cycle, so the ideal run drops them at LOCK.
double edge_error_spur(const Params& params, const LockPoint& point, const LockPoint& ideal)
{
    if (std::abs(point.record_start - ideal.record_start) > 0.5 / params.f_ref
        || point.phase.size() != ideal.phase.size())
        throw std::runtime_error("the runs with and without edge errors are not aligned");
    std::vector<double> difference(point.phase.size());
    for (std::size_t k = 0; k < difference.size(); ++k)
        difference[k] = point.phase[k] - ideal.phase[k];
    return pattern_tone(params, difference, point.word.value());
}

// The pulses at lock from the pump's pulse charges (T4): DN lasts the reset delay and UP as long
// as it takes to return the bleed's and the idle charge of a period, or DN longer where UP's
// charge is the larger. The first harmonic of that current through the filter is a ripple of
// peak V, which moves the frequency by Kvco V, a phase index of Kvco V / f_ref.
double reference_spur(const Params& params, const LockPoint& point)
{
    const int    icp    = point.icp;
    const double vctrl  = point.vctrl;
    const double period = 1 / params.f_ref;
    const double scale  = params.cp_icp[icp & 15] / params.cp_icp[5];
    const double bleed  = point.fallback ? 0.0 : scale * params.cp_bleed[point.bleed & 3];
    const double i_up = pump_up(params, icp, vctrl), i_dn = pump_dn(params, icp, vctrl);
    const double q_up = pump_up_edge(params, icp, vctrl), q_dn = pump_dn_edge(params, icp, vctrl);
    if (!(i_up > 0) || !(i_dn > 0))
        throw std::runtime_error("the pump moves no charge at vctrl " + std::to_string(vctrl) + " V");

    // widths that balance the period's charge
    const double reset = params.pfd_reset;
    const double owed  = (q_dn + i_dn * reset) - (q_up + i_up * reset) + (bleed - pump_idle(params, icp, vctrl)) * period;
    const double w_up  = owed >= 0 ? reset + owed / i_up : reset;
    const double w_dn  = owed >= 0 ? reset : reset - owed / i_dn;

    // first harmonic of a pulse: its current over [0, width] and its edge charge at the fall
    const std::complex<double> j(0, 1);
    const double omega = 2 * pi * params.f_ref;
    const auto harmonic = [&](double current, double width, double edge) {
        return 2.0 / period * (current * (1.0 - std::exp(-j * omega * width)) / (j * omega)
                               + edge * std::exp(-j * omega * width));
    };
    const std::complex<double> current = harmonic(i_up, w_up, q_up) - harmonic(i_dn, w_dn, q_dn);
    const std::complex<double> filter  = 1.0 / (j * omega * params.lpf_c2
                                                + 1.0 / (params.lpf_r1 + 1.0 / (j * omega * params.lpf_c1)));
    const double ripple = std::abs(current * filter);
    const double index  = point.kvco * ripple / params.f_ref;
    return 20 * std::log10(index / 2);
}

// 20 mV at 1 MHz on VDDA through the regulator and the ring's supply gain, less the loop's
// suppression of oscillator phase at 1 MHz, peak to peak. A deviation df at fm moves the phase
// by df / (2 pi fm) cycles. Take the gain's magnitude: the ring slows as its supply rises, and a
// negative deviation would be lost in the rows' maximum.
double ripple_error(const Params& params, const LockPoint& point)
{
    const double tone      = 1e6;
    const double deviation = std::abs(params.ring_supply_sens) * point.f_out / supply_reference * 0.020
                           * params.ldo_psrr_1m;
    const double cycles    = deviation / (2 * pi * tone) * std::abs(1.0 / (1.0 + open_loop(params, point, tone)));
    return 2 * cycles / point.f_out;
}

// ------------------------------------------------------------------------------------------------
// Reference step
// ------------------------------------------------------------------------------------------------

// Run A's configuration: N.F = 25.6 divided at a constant ratio, icp 8, bleed 2, the loop's own
// ring fit and tune current from its preset vctrl, a start error of 500 ps, 1 us of settling,
// then the step
StepFigures reference_step(const Params& params, double step)
{
    if (params.command != Command::step)
        throw std::invalid_argument("the reference step takes the step's parameters");
    const Word word = word_of(25.6);

    Options options;
    options.divider     = Divider::constant_ratio;
    options.ratio       = word.value();
    options.codes       = Codes{264, 8, 2, false, false};
    options.vctrl       = params.vmid;
    options.start_error = 500e-12;
    LoopModel model(params, options);
    model.run_for(1.0e-6);
    const double t_order = model.time();
    model.step_reference(step);
    model.run_for(2.6e-6);

    // error about its settled value, the mean of the last 32 cycles
    const auto& comparisons = model.comparisons();
    if (comparisons.size() < 96)
        throw std::runtime_error("too few comparisons in the step run");

    // Take the step's time from the first delayed reference edge, as the transistor bench does.
    // The time of the order lies nearer the edge before it, whose error is not yet stepped.
    const auto stepped = std::find_if(comparisons.begin(), comparisons.end(),
                                      [t_order](const Comparison& comparison) { return comparison.t_ref >= t_order; });
    if (stepped == comparisons.end())
        throw std::runtime_error("no reference edge after the step in the step run");
    const double t_step = stepped->t_ref;
    double settled = 0;
    for (std::size_t k = comparisons.size() - 32; k < comparisons.size(); ++k)
        settled += comparisons[k].error;
    settled /= 32;

    // sign turned so that the step starts positive
    StepFigures figures;
    for (const auto& comparison : comparisons) {
        figures.time.push_back(comparison.t_ref);
        figures.error.push_back(settled - comparison.error);
    }
    const measure::Step result = measure::step_response(figures.time, figures.error, t_step, step, 32);
    figures.t_step       = t_step;
    figures.peak         = result.peak;
    figures.settle       = result.settle;
    figures.range_events = model.range_events();
    return figures;
}

// ------------------------------------------------------------------------------------------------
// Temperature ramp
// ------------------------------------------------------------------------------------------------

long ramp_lol_events(const Params& params, Word word, bool fallback, double duration)
{
    Options options;
    options.celsius = params.temperatures.front();
    options.record  = false;
    LoopModel model(params, options);
    start_up(model, word, fallback, 2e-3);
    model.run_for(settle_time);

    // LOL is sticky, so the flags are counted by the status register's own count
    const auto   count  = [&model] { return long((model.apb_read(reg::status) >> 8) & 0xff); };
    const long   before = count();
    const double low    = params.temperatures.front();
    const double high   = params.temperatures.back();
    const int    steps  = 12500;
    for (int k = 1; k <= steps; ++k) {
        model.set_temperature(low + (high - low) * k / steps);
        model.run_for(duration / steps);
    }
    const long after = count();
    if (after == 255)
        throw std::runtime_error("LOL count saturated in the ramp");
    return after - before + model.range_events();
}

}  // namespace fracn::model
