// ------------------------------------------------------------------------------------------------
// model_tests.cpp: loop model against closed forms
// ------------------------------------------------------------------------------------------------
#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "analysis.hpp"
#include "measure/measure.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace fracn::model;

namespace {

Params test_params() { return read_params(TEST_PARAMS, Command::rows); }

// ------------------------------------------------------------------------------------------------
// Parameter files made from the test set
// ------------------------------------------------------------------------------------------------

std::string test_text()
{
    std::ifstream file(TEST_PARAMS);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string write_case(const std::string& name, const std::string& text)
{
    const std::string path = (std::filesystem::temp_directory_path() / ("model_tests_" + name + ".txt")).string();
    std::ofstream(path) << text;
    return path;
}

// test set with one line replaced or dropped
std::string edited(const std::string& key, const std::string& line)
{
    std::stringstream in(test_text()), out;
    std::string row;
    while (std::getline(in, row)) {
        if (row.rfind(key + " =", 0) == 0) {
            if (!line.empty())
                out << line << "\n";
            continue;
        }
        out << row << "\n";
    }
    return out.str();
}

// tt's blocks run predates the measured ranges: the tuning deck's window and a ring fit range
// wide enough for every band there, as test inputs
std::string tt_path_with_ranges(const std::string& text)
{
    std::string ranges;
    for (const char* name : {"m40", "27", "125"})
        ranges += std::string("ring_fit_ilow_") + name + " = 100e-6\nring_fit_ihigh_" + name + " = 700e-6\nv2i_vlow_"
                + name + " = 0.9\nv2i_vhigh_" + name + " = 1.9\n";
    return write_case("tt_ranges", text + ranges);
}

std::string failure_of(const std::string& path)
{
    try {
        read_params(path, Command::rows);
    } catch (const ParamError& error) {
        return error.what();
    }
    return "";
}

// ------------------------------------------------------------------------------------------------
// Linear loop of the same parameters, integrated in time
// ------------------------------------------------------------------------------------------------

// Detector time error after an oscillator frequency step, from the averaged pump current
// i = Icp f_ref dt and the filter, with the error falling as the oscillator runs fast
std::vector<double> linear_error(const Params& params, double icp, double kvco, double f_vco, double step,
                                 double span, double dt_sample)
{
    const double r1 = params.lpf_r1, c1 = params.lpf_c1, c2 = params.lpf_c2;
    double error = 0, v1 = 0, v2 = 0;
    const double h = 0.1e-9;
    std::vector<double> samples;
    double next = 0;
    auto rates = [&](double e, double a, double b, double& de, double& da, double& db) {
        const double current = icp * params.f_ref * e;
        de = -(kvco * b + step) / f_vco;
        db = (current - (b - a) / r1) / c2;
        da = (b - a) / r1 / c1;
    };
    for (double t = 0; t < span; t += h) {
        if (t >= next) {
            samples.push_back(error);
            next += dt_sample;
        }
        double k[4][3];
        rates(error, v1, v2, k[0][0], k[0][1], k[0][2]);
        rates(error + h / 2 * k[0][0], v1 + h / 2 * k[0][1], v2 + h / 2 * k[0][2], k[1][0], k[1][1], k[1][2]);
        rates(error + h / 2 * k[1][0], v1 + h / 2 * k[1][1], v2 + h / 2 * k[1][2], k[2][0], k[2][1], k[2][2]);
        rates(error + h * k[2][0], v1 + h * k[2][1], v2 + h * k[2][2], k[3][0], k[3][1], k[3][2]);
        error += h / 6 * (k[0][0] + 2 * k[1][0] + 2 * k[2][0] + k[3][0]);
        v1 += h / 6 * (k[0][1] + 2 * k[1][1] + 2 * k[2][1] + k[3][1]);
        v2 += h / 6 * (k[0][2] + 2 * k[1][2] + 2 * k[2][2] + k[3][2]);
    }
    return samples;
}

// band code whose frequency at vmid lies nearest the target
int nearest_band(const Params& params, double frequency)
{
    const Tuning tuning = tuning_at(params, 27.0);
    int best = 0;
    for (int band = 0; band < 512; ++band) {
        const double f = ring_frequency(tuning, itune(params, tuning, band, params.vmid));
        const double b = ring_frequency(tuning, itune(params, tuning, best, params.vmid));
        if (std::abs(f - frequency) < std::abs(b - frequency))
            best = band;
    }
    return best;
}

Options fixed_codes(double ratio, int band, int bleed)
{
    Options options;
    options.divider = Divider::constant_ratio;
    options.ratio   = ratio;
    options.codes   = Codes{band, 5, bleed, false, false};
    return options;
}

}  // namespace

// ------------------------------------------------------------------------------------------------
// Parameter file
// ------------------------------------------------------------------------------------------------

TEST_CASE("test parameter set reads")
{
    const Params params = test_params();
    CHECK(params.f_ref == doctest::Approx(125e6));
    CHECK(params.cp_pulse_vgrid.size() == 10);
    CHECK(params.cp_pulse_vgrid.front() == 0.0);
    CHECK(params.cp_pulse_vgrid.back() == doctest::Approx(3.3));
    CHECK(params.noise_freq.size() == 21);
    CHECK(params.ring_isf.size() == 32);
    CHECK(params.tuning[2].fit_a1 < params.tuning[0].fit_a1);
}

TEST_CASE("a missing key fails and is named")
{
    CHECK(failure_of(write_case("missing", edited("lpf_c2", ""))).find("lpf_c2") != std::string::npos);
    CHECK(failure_of(write_case("missing_list", edited("cp_pulse_dn_i_07_03", ""))).find("cp_pulse_dn_i_07_03") != std::string::npos);
    CHECK(failure_of(write_case("missing_code", edited("dac_itune_125_c31", ""))).find("dac_itune_125_c31")
          != std::string::npos);
}

TEST_CASE("a garbled or non-finite value fails and is named")
{
    CHECK(failure_of(write_case("garbled", edited("pfd_reset", "pfd_reset = 180p"))).find("pfd_reset")
          != std::string::npos);
    CHECK(failure_of(write_case("nan", edited("vmid", "vmid = nan"))).find("vmid") != std::string::npos);
    CHECK(failure_of(write_case("inf", edited("lpf_r1", "lpf_r1 = inf"))).find("lpf_r1") != std::string::npos);
    CHECK(failure_of(write_case("twice", test_text() + "vmid = 1.4\n")).find("vmid") != std::string::npos);
    CHECK_FALSE(failure_of(write_case("line", test_text() + "vmid 1.4\n")).empty());
    CHECK_FALSE(failure_of("model_tests_no_such_file.txt").empty());
}

TEST_CASE("tuning is interpolated between the measured temperatures")
{
    const Params params = test_params();
    CHECK(tuning_at(params, 27.0).fit_a1 == doctest::Approx(params.tuning[1].fit_a1));
    CHECK(tuning_at(params, 76.0).fit_a1 == doctest::Approx(0.5 * (params.tuning[1].fit_a1 + params.tuning[2].fit_a1)));
    CHECK(tuning_at(params, -40.0).v2i_gm == doctest::Approx(params.tuning[0].v2i_gm));
}

// ------------------------------------------------------------------------------------------------
// Loop against closed forms
// ------------------------------------------------------------------------------------------------

TEST_CASE("a constant ratio locks at N.F times the reference")
{
    const Params params = test_params();
    for (double ratio : {16.4, 20.8, 25.6}) {
        LoopModel model(params, fixed_codes(ratio, nearest_band(params, ratio * params.f_ref), 1));
        model.run_for(6e-6);
        const double t0 = model.time(), phase0 = model.vco_phase();
        model.run_cycles(250);
        const double mean = (model.vco_phase() - phase0) / (model.time() - t0);
        CHECK(mean == doctest::Approx(ratio * params.f_ref).epsilon(2e-5));
        const auto& edges = model.divider_edges();
        const double period = (edges.back().time - edges[edges.size() - 201].time) / 200;
        CHECK(period == doctest::Approx(1 / params.f_ref).epsilon(1e-6));
    }
}

TEST_CASE("the detector error has the sign of a late divider and pulls vctrl the right way")
{
    const Params params = test_params();
    for (double start : {300e-12, -300e-12}) {
        Options options       = fixed_codes(20.8, 144, 0);
        options.start_error   = start;
        LoopModel model(params, options);
        model.run_for(6e-9);
        REQUIRE(model.comparisons().size() == 1);
        const Comparison first = model.comparisons().front();
        CHECK(first.error == doctest::Approx(start).epsilon(0.02));
        if (start > 0)
            CHECK(first.vctrl > params.vmid);
        else
            CHECK(first.vctrl < params.vmid);
    }
}

TEST_CASE("an oscillator frequency step settles as the linear loop says")
{
    const Params params = test_params();
    Options options     = fixed_codes(20.8, 144, 0);
    LoopModel model(params, options);
    model.run_for(8e-6);
    const double v_before = model.vctrl();
    double base = 0;
    for (std::size_t k = model.comparisons().size() - 32; k < model.comparisons().size(); ++k)
        base += model.comparisons()[k].error / 32;

    // 0.2% faster ring
    const double scale = 1.002;
    const double f_vco = 20.8 * params.f_ref;
    model.clear_history();
    model.set_ring_scale(scale);
    model.run_for(6e-6);

    // final vctrl from the ring fit: scale f(v) = f(v_before)
    const Tuning tuning = tuning_at(params, 27.0);
    const double i_before = itune(params, tuning, 144, v_before);
    const double target   = ring_frequency(tuning, i_before) / scale;
    const double a = tuning.fit_a2, b = tuning.fit_a1, c = tuning.fit_a0 - target;
    const double i_after  = (-b + std::sqrt(b * b - 4 * a * c)) / (2 * a);
    const double v_after  = v_before + (i_after - i_before) / tuning.v2i_gm;
    double v_mean = 0;
    const auto& comparisons = model.comparisons();
    for (std::size_t k = comparisons.size() - 64; k < comparisons.size(); ++k)
        v_mean += comparisons[k].vctrl / 64;
    CHECK(v_mean == doctest::Approx(v_after).epsilon(2e-3));

    // error trajectory against the linear loop
    const double icp  = 0.5 * (pump_up(params, 5, v_before) + pump_dn(params, 5, v_before));
    const double kvco = (tuning.fit_a1 + 2 * tuning.fit_a2 * i_before) * tuning.v2i_gm;
    const auto linear = linear_error(params, icp, kvco, f_vco, (scale - 1) * f_vco, 6e-6, 1 / params.f_ref);
    double peak_model = 0, peak_linear = 0;
    std::size_t at_model = 0, at_linear = 0;
    for (std::size_t k = 0; k < comparisons.size(); ++k)
        if (std::abs(comparisons[k].error - base) > peak_model) {
            peak_model = std::abs(comparisons[k].error - base);
            at_model   = k;
        }
    for (std::size_t k = 0; k < linear.size(); ++k)
        if (std::abs(linear[k]) > peak_linear) {
            peak_linear = std::abs(linear[k]);
            at_linear   = k;
        }
    CHECK(peak_model == doctest::Approx(peak_linear).epsilon(0.10));
    CHECK(double(at_model) == doctest::Approx(double(at_linear)).epsilon(0.15));
    CHECK(std::abs(comparisons.back().error - base) < 0.05 * peak_model);
}

// ------------------------------------------------------------------------------------------------
// Division with the logic
// ------------------------------------------------------------------------------------------------

// Oscillator held at vmid, so that T is constant and every period is read in VCO cycles
TEST_CASE("divider periods follow the division equations in both modes")
{
    const Params params = test_params();
    for (bool fallback : {false, true}) {
        for (double nf : {16.3, 20.8, 25.6}) {
            CAPTURE(fallback);
            CAPTURE(nf);
            Options options;
            options.codes = Codes{nearest_band(params, nf * params.f_ref), 5, 0, true, fallback};
            LoopModel model(params, options);
            model.reset();
            const Word word = word_of(nf);
            model.apb_write(reg::nf, (std::uint32_t(word.n) << 24) | word.f);
            // manual band: no search, so the counters never fall back to 26
            model.apb_write(reg::ctrl, 1u | (fallback ? 2u : 0u) | 4u);
            model.run_for(160e-6);
            model.clear_history();
            model.run_for(40e-6);

            const double f     = model.vco_frequency();
            const auto&  edges = model.divider_edges();
            REQUIRE(edges.size() > 1000);
            const int nr = static_cast<int>(std::floor(nf + 0.5));
            int bad = 0;
            double sum = 0;
            for (std::size_t k = 1; k < edges.size(); ++k) {
                const auto& now  = edges[k];
                const auto& last = edges[k - 1];
                const double cycles = (now.time - last.time) * f
                                    - (edge_delay(params, now.p, f) - edge_delay(params, last.p, f)) * f;
                sum += cycles;
                const double expected = now.c + (now.p - last.p) / 8.0;
                if (std::abs(cycles - expected) > 1e-6)
                    ++bad;
                if (fallback) {
                    if (now.p != 0 || now.c < word.n - 3 || now.c > word.n + 4)
                        ++bad;
                } else {
                    const double steps = 8 * (cycles - nr);
                    if (std::abs(steps - std::round(steps)) > 1e-5 || std::abs(steps) > 7.0 + 1e-6)
                        ++bad;
                }
            }
            CHECK(bad == 0);
            CHECK(sum / (edges.size() - 1) == doctest::Approx(word.value()).epsilon(1e-4));
        }
    }
}

// The step is timed at the first delayed reference edge. Timed at the order instead, the sample
// nearest it can be the edge before, whose error is not stepped, and its small residue of the
// start's settling then counts as the first crossing and the whole step as overshoot.
TEST_CASE("the reference step starts at the first delayed edge and overshoots less than it")
{
    // tt's set with the step's keys from its own tuning at 27 C, at vmid on the band that the
    // model's search finds at N.F = 25.6
    std::ifstream tt_file(TEST_CASES "/params_tt_blocks.txt");
    std::stringstream tt;
    tt << tt_file.rdbuf();
    const Params rows_tt = read_params(tt_path_with_ranges(tt.str()), Command::rows);
    const Tuning tuning  = tuning_at(rows_tt, 27.0);
    RunSettings quick;
    quick.record         = 0;
    const int    band    = lock_point(rows_tt, word_of(25.6), false, quick).band;
    std::stringstream step_keys;
    step_keys.precision(10);
    step_keys << tt.str() << "loop_fit_a0 = " << tuning.fit_a0 << "\nloop_fit_a1 = " << tuning.fit_a1
              << "\nloop_fit_a2 = " << tuning.fit_a2 << "\nloop_fit_ilow = 250e-6\nloop_fit_ihigh = 550e-6"
              << "\nloop_vctrl = " << rows_tt.vmid << "\nloop_itune = " << itune(rows_tt, tuning, band, rows_tt.vmid)
              << "\nloop_v2i_gm = " << tuning.v2i_gm << "\nloop_v2i_vlow = 0.9\nloop_v2i_vhigh = 1.9\n";

    for (const std::string& path : {std::string(TEST_PARAMS), write_case("step_tt", step_keys.str())}) {
        CAPTURE(path);
        const Params      params  = read_params(path, Command::step);
        const double      step    = 300e-12;
        const StepFigures figures = reference_step(params, step);
        const auto first = std::find(figures.time.begin(), figures.time.end(), figures.t_step);
        REQUIRE(first != figures.time.end());
        REQUIRE(first != figures.time.begin());
        const std::size_t at = std::size_t(first - figures.time.begin());
        CHECK(figures.error[at] == doctest::Approx(step).epsilon(0.1));
        CHECK(std::abs(figures.error[at - 1]) < 0.1 * step);
        CHECK(figures.peak < 0.3 * step);
        CHECK(figures.range_events == 0);
    }
}

TEST_CASE("a lost reference raises LOL within 2 us")
{
    const Params params = test_params();
    Options options;
    options.record = false;
    LoopModel model(params, options);
    model.reset();
    const Word word = word_of(20.8);
    model.apb_write(reg::nf, (std::uint32_t(word.n) << 24) | word.f);
    model.apb_write(reg::ctrl, 1u | 8u);
    REQUIRE(model.run_until_lock(1e-3));
    model.run_for(5e-6);
    REQUIRE_FALSE(model.lol());
    model.stop_reference();
    model.run_for(2e-6);
    CHECK(model.lol());
}

// ------------------------------------------------------------------------------------------------
// Spur from the per-phase errors
// ------------------------------------------------------------------------------------------------

// At N.F = 20.125 the modulator's input is zero and the pointer steps by exactly one phase a
// cycle, so a first-harmonic pattern of 10 ps moves the divider edge by 10 ps at f_ref / 8 and the
// loop copies it onto the VCO phase through its low-pass. A word with a nonzero modulator input
// would dither the pointer about its ramp and lower the tone below this closed form.
TEST_CASE("a per-phase error pattern gives the spur of its phase modulation")
{
    Params params = test_params();
    const double amplitude = 10e-12;
    for (int p = 0; p < 8; ++p) {
        params.edge_delay_2g0[p] = amplitude * std::cos(2 * M_PI * p / 8);
        params.edge_delay_3g2[p] = amplitude * std::cos(2 * M_PI * p / 8);
    }
    const Word word{20, 1u << 21};
    const LockPoint point = lock_point(params, word, false);
    const double tone     = params.f_ref / 8;
    const double expected = 20 * std::log10(M_PI * point.f_out * amplitude * std::abs(closed_loop(params, point, tone)));
    CHECK(fracn::measure::spur_dbc(point.phase, params.f_ref, tone) == doctest::Approx(expected).epsilon(0.02));
    CHECK(fractional_spur(params, point) >= expected - 1.0);

    // the same tone from the difference to a run without the pattern
    RunSettings ideal_edges;
    ideal_edges.ideal_edges = true;
    const LockPoint ideal   = lock_point(params, word, false, ideal_edges);
    CHECK(edge_error_spur(params, point, ideal) == doctest::Approx(expected).epsilon(0.02));
}

// The multiplexer's edge errors share a common delay near 150 ps. A run without it from the
// start locks on another reference cycle, so the two recordings would not line up. With the
// errors dropped at LOCK they do, and a delay equal at every P leaves no tone in the difference.
TEST_CASE("a common edge delay leaves the edge runs aligned and gives no edge spur")
{
    Params params = test_params();
    params.edge_delay_2g0.fill(150e-12);
    params.edge_delay_3g2.fill(150e-12);
    const Word word{16, 4u << 16};
    const LockPoint point = lock_point(params, word, false);
    RunSettings ideal_edges;
    ideal_edges.ideal_edges = true;
    const LockPoint ideal   = lock_point(params, word, false, ideal_edges);
    CHECK(point.record_start == ideal.record_start);
    CHECK(edge_error_spur(params, point, ideal) < -90.0);
}

// ------------------------------------------------------------------------------------------------
// Word grid
// ------------------------------------------------------------------------------------------------

// Read the same codes through the loop model's own bus and clocks with the loop running. The
// pump code must change at every step and hold between steps.
TEST_CASE("the pump steps read from the logic agree with the loop model's pump code")
{
    const Params params = test_params();
    const std::vector<int> steps = pump_steps();
    REQUIRE(steps.size() >= 4);
    CHECK(std::is_sorted(steps.begin(), steps.end()));
    CHECK(steps.front() >= 1);
    CHECK(steps.back() <= 511);

    // manual band, start
    Options options;
    options.record = false;
    LoopModel model(params, options);
    model.reset();
    model.apb_write(reg::band, 0);
    model.apb_write(reg::ctrl, 1u | 4u);
    model.run_for(110e-6);
    REQUIRE(model.band() == 0);
    const auto code_at = [&model](int band) {
        model.apb_write(reg::band, std::uint32_t(band));
        model.run_cycles(3);
        REQUIRE(model.band() == band);
        return model.icp();
    };

    // each step and the codes between
    int below = code_at(0);
    for (int step : steps) {
        CAPTURE(step);
        CHECK(code_at(step - 1) == below);
        below = code_at(step);
        CHECK(below != code_at(step - 1));
    }
    CHECK(code_at(511) == below);
}

TEST_CASE("the word grid holds the words of both bands at every pump step")
{
    const Params params = test_params();
    const std::vector<Word> words = loop_words(params);
    const auto holds = [&words](const Word& word) {
        return std::any_of(words.begin(), words.end(),
                           [&word](const Word& w) { return w.n == word.n && w.f == word.f; });
    };

    // grid of 0.1
    for (int k = 160; k <= 256; ++k)
        CHECK(holds(word_of(k / 10.0)));

    // step words inside the range
    const Tuning tuning = tuning_at(params, 27.0);
    int inside = 0;
    for (int step : pump_steps()) {
        for (int band : {step - 1, step}) {
            const double nf = ring_frequency(tuning, itune(params, tuning, band, params.vmid)) / params.f_ref;
            if (nf < 16.0 || nf > 25.6)
                continue;
            CAPTURE(band);
            CHECK(holds(word_of(nf)));
            ++inside;
        }
    }
    CHECK(inside >= 8);

    // ordered, once each, inside the range
    for (std::size_t k = 1; k < words.size(); ++k)
        CHECK(words[k - 1].value() < words[k].value());
    CHECK(words.front().value() >= 16.0);
    CHECK(words.back().value() <= 25.6 + 1e-7);
    CHECK(words.size() == std::size_t(97 + inside));
}

// ------------------------------------------------------------------------------------------------
// Linear loop
// ------------------------------------------------------------------------------------------------

// The architecture's first cut (section 4): Icp 135 uA, Kvco 300 MHz/V, N = 20.8 and the
// first-cut filter give a phase margin of 60 degrees and a -3 dB bandwidth of 2.81 MHz
TEST_CASE("the linear loop gives the first cut's bandwidth and phase margin")
{
    const Params params = test_params();
    LockPoint point;
    point.word  = word_of(20.8);
    point.icp_a = 135e-6;
    point.kvco  = 300e6;
    const Dynamics loop = dynamics(params, point);
    CHECK(loop.bandwidth == doctest::Approx(2.81e6).epsilon(0.03));
    CHECK(loop.phase_margin == doctest::Approx(60.0).epsilon(0.03));

    // gain doubled: the bandwidth must move well past the first cut's
    point.icp_a = 270e-6;
    CHECK(dynamics(params, point).bandwidth > 1.5 * 2.81e6);
}

// ------------------------------------------------------------------------------------------------
// Jitter
// ------------------------------------------------------------------------------------------------

// With the loop's gain made negligible the ring's white node noise gives a phase density of
// nodes Grms^2 S / (qmax^2 w^2), whose integral from 10 kHz to 40 MHz is closed
TEST_CASE("free-running ring and DAC jitter follow their closed forms")
{
    Params params = test_params();
    for (auto& value : params.ring_noise_flicker)
        value = 0;
    for (auto& value : params.noise_dac)
        value = 4e-25;

    LockPoint point;
    point.word      = word_of(20.8);
    point.icp_a     = 1e-15;
    point.kvco      = 300e6;
    point.ring_gain = 7e12;
    point.f_out     = point.word.value() * params.f_ref;
    point.phase.assign(32768, 0.0);
    const auto jitter = jitter_by_source(params, point);

    double isf_square = 0;
    for (double value : params.ring_isf)
        isf_square += value * value / params.ring_isf.size();
    const double span   = 1 / 10e3 - 1 / 40e6;
    const double ring   = params.ring_nodes * isf_square * params.ring_noise_white
                        / (params.ring_qmax * params.ring_qmax * 4 * M_PI * M_PI) * span;
    const double dac    = point.ring_gain * point.ring_gain * 4e-25 * span;
    const double radian = 2 * M_PI * point.f_out;
    CHECK(jitter.at("ring") == doctest::Approx(std::sqrt(ring) / radian).epsilon(0.02));

    // the node's table holds its white floor, which must not count twice
    for (auto& value : params.ring_noise_flicker)
        value = params.ring_noise_white;
    CHECK(jitter_by_source(params, point).at("ring") == doctest::Approx(jitter.at("ring")).epsilon(1e-9));
    CHECK(jitter.at("dac") == doctest::Approx(std::sqrt(dac) / radian).epsilon(0.02));
}

// The ring's noise is cyclostationary: each point's noise counts through the ISF at that point.
// A constant noise gives the stationary answer, mean G^2 and (mean G)^2; a noise that is zero
// wherever the ISF is not gives no jitter.
TEST_CASE("the ring's effective ISF weighs each point's noise by the ISF there")
{
    Params params = test_params();
    const std::size_t count = params.ring_isf.size();
    double isf_mean = 0, isf_square = 0;
    for (double value : params.ring_isf) {
        isf_mean += value / count;
        isf_square += value * value / count;
    }

    // constant noise
    for (std::size_t k = 0; k < count; ++k) {
        params.ring_point_white[k]   = 3e-22;
        params.ring_point_flicker[k] = 5e-19;
    }
    const auto [white, share] = ring_effective_isf(params);
    CHECK(white == doctest::Approx(isf_square * 3e-22).epsilon(1e-12));
    CHECK(share == doctest::Approx(isf_mean * isf_mean).epsilon(1e-12));

    // noise only where the ISF is zero
    for (std::size_t k = 0; k < count; ++k) {
        params.ring_isf[k]           = k % 2 ? 0.0 : 0.4;
        params.ring_point_white[k]   = k % 2 ? 3e-22 : 0.0;
        params.ring_point_flicker[k] = k % 2 ? 5e-19 : 0.0;
    }
    const auto [none, no_share] = ring_effective_isf(params);
    CHECK(none == 0.0);
    CHECK(no_share == 0.0);

    LockPoint point;
    point.word      = word_of(20.8);
    point.icp_a     = 1e-15;
    point.kvco      = 300e6;
    point.ring_gain = 7e12;
    point.f_out     = point.word.value() * params.f_ref;
    point.phase.assign(32768, 0.0);
    CHECK(jitter_by_source(params, point).at("ring") < 1e-18);

    // a noise on half the cycle counts half
    for (std::size_t k = 0; k < count; ++k) {
        params.ring_isf[k]         = 0.4;
        params.ring_point_white[k] = k % 2 ? 3e-22 : 0.0;
    }
    CHECK(ring_effective_isf(params).first == doctest::Approx(0.16 * 1.5e-22).epsilon(1e-12));

    // lengths must agree
    params.ring_point_white.pop_back();
    CHECK_THROWS(ring_effective_isf(params));
}

// The shared lines modulate the frequency: S_phi = (K_vbp^2 S_vbp + K_itune^2 S_itune) / f^2,
// with the sensitivities scaled from 3.2 GHz to the carrier
TEST_CASE("the ring's shared lines give a frequency modulation in closed form")
{
    Params params = test_params();
    for (auto& value : params.ring_noise_vbp)
        value = 1e-16;
    for (auto& value : params.ring_noise_itune)
        value = 4e-17;

    LockPoint point;
    point.word      = word_of(20.8);
    point.icp_a     = 1e-15;
    point.kvco      = 300e6;
    point.ring_gain = 7e12;
    point.f_out     = point.word.value() * params.f_ref;
    point.phase.assign(32768, 0.0);

    const double scale  = point.f_out / 3.2e9;
    const double span   = 1 / 10e3 - 1 / 40e6;
    const double lines  = scale * scale
                        * (params.ring_vbp_sens * params.ring_vbp_sens * 1e-16
                           + params.ring_itune_sens * params.ring_itune_sens * 4e-17) * span;
    const double radian = 2 * M_PI * point.f_out;
    CHECK(jitter_by_source(params, point).at("ring_lines") == doctest::Approx(std::sqrt(lines) / radian).epsilon(0.02));
}

// ------------------------------------------------------------------------------------------------
// Logic in the loop
// ------------------------------------------------------------------------------------------------

// In fallback the detector crosses zero, so divider edges fall before and after the reference
// edges in alternate cycles, and the watchdog must not take that for a lost reference
// The ring slows as its supply rises, so the blocks bench prints a negative supply gain. The time
// error is a magnitude: 20 mV through the rejection moves the frequency by df = |gain| 20 mV psrr,
// a phase of df / (2 pi 1 MHz) cycles, less the loop's suppression, twice for peak to peak.
TEST_CASE("ripple on the supply gives a time error of either sign of the ring's supply gain")
{
    Params params = test_params();
    LockPoint point;
    point.word  = word_of(25.6);
    point.icp_a = 135e-6;
    point.kvco  = 300e6;
    point.f_out = point.word.value() * params.f_ref;
    const double suppression = std::abs(1.0 / (1.0 + open_loop(params, point, 1e6)));
    for (double gain : {-6e8, 6e8}) {
        CAPTURE(gain);
        params.ring_supply_sens = gain;
        const double deviation  = 6e8 * point.f_out / 3.2e9 * 0.020 * params.ldo_psrr_1m;
        const double expected   = 2 * deviation / (2 * M_PI * 1e6) * suppression / point.f_out;
        CHECK(expected > 0);
        CHECK(ripple_error(params, point) == doctest::Approx(expected).epsilon(1e-9));
    }

    // with the loop's gain negligible: the span of the integrated deviation over one period
    point.icp_a            = 1e-15;
    const double deviation = 6e8 * point.f_out / 3.2e9 * 0.020 * params.ldo_psrr_1m;
    double cycles = 0, low = 0, high = 0;
    const int steps = 100000;
    for (int k = 0; k < steps; ++k) {
        cycles += deviation * std::cos(2 * M_PI * (k + 0.5) / steps) * 1e-6 / steps;
        low  = std::min(low, cycles);
        high = std::max(high, cycles);
    }
    CHECK(ripple_error(params, point) == doctest::Approx((high - low) / point.f_out).epsilon(1e-3));
}

// The pump's noise is measured with UP and DN both on. In the loop they conduct for the reset
// delay, and one of them for the detector error besides, so a pump on for a quarter of the cycle
// gives half the jitter of one on all the cycle.
TEST_CASE("the pump's noise counts for the share of the cycle in which it conducts")
{
    Params params = test_params();
    LockPoint point;
    point.word      = word_of(20.8);
    point.icp_a     = 135e-6;
    point.kvco      = 300e6;
    point.ring_gain = 7e12;
    point.f_out     = point.word.value() * params.f_ref;
    point.phase.assign(32768, 0.0);

    params.pfd_reset = 1 / params.f_ref;
    const double always = jitter_by_source(params, point).at("cp");
    params.pfd_reset = 0.2 / params.f_ref;
    point.error_abs  = 0.1 / params.f_ref;
    const double quarter = jitter_by_source(params, point).at("cp");
    CHECK(always > 0);
    CHECK(quarter == doctest::Approx(0.5 * always).epsilon(1e-6));
}

// Bleed code 2 keeps the detector outside the modulator's excursion at 3.2 GHz (R9, T15)
TEST_CASE("the logic runs bleed code 2 phase-switched and none in fallback")
{
    const Params params = test_params();
    RunSettings settings;
    settings.record = 1024;
    CHECK(lock_point(params, word_of(25.6), false, settings).bleed == 2);
    CHECK(lock_point(params, word_of(25.6), true, settings).bleed == 0);
}

TEST_CASE("fallback holds lock where its detector crosses zero")
{
    const Params params = test_params();
    RunSettings settings;
    settings.record = 4096;
    const LockPoint point = lock_point(params, word_of(16.1), true, settings);
    CHECK(point.held);
}

// The ring slows as it warms, and drift tracking must follow it within the fine code
TEST_CASE("the temperature ramp raises no LOL phase-switched at N.F = 25.6")
{
    const Params params = test_params();
    CHECK(ramp_lol_events(params, word_of(25.6), false) == 0);
}

// ------------------------------------------------------------------------------------------------
// Key lists and curves read outside their measured ranges (U1, U8, U10)
// ------------------------------------------------------------------------------------------------

TEST_CASE("each command fails only on a missing key of its own list")
{
    // the noise tables are the rows' alone, the m40 tuning the rows' and the ramp's
    const std::string no_noise = write_case("no_noise", edited("noise_cp_03", ""));
    CHECK_THROWS_AS(read_params(no_noise, Command::rows), ParamError);
    CHECK_NOTHROW(read_params(no_noise, Command::spur));
    CHECK_NOTHROW(read_params(no_noise, Command::step));

    const std::string no_cold = write_case("no_cold", edited("v2i_gm_m40", ""));
    CHECK_THROWS_AS(read_params(no_cold, Command::rows), ParamError);
    const Params spur_params = read_params(no_cold, Command::spur);
    CHECK_NOTHROW(tuning_at(spur_params, 27.0));
    CHECK_THROWS_AS(tuning_at(spur_params, -40.0), ParamError);

    // the step reads the pump at code 8 alone
    const std::string no_code3 = write_case("no_code3", edited("cp_pulse_up_i_03_02", ""));
    CHECK_THROWS_AS(read_params(no_code3, Command::spur), ParamError);
    CHECK_NOTHROW(read_params(no_code3, Command::step));
    const std::string no_code8 = write_case("no_code8", edited("cp_pulse_up_i_08_02", ""));
    CHECK_THROWS_AS(read_params(no_code8, Command::step), ParamError);
    const std::string no_loop = write_case("no_loop", edited("loop_itune", ""));
    CHECK_THROWS_AS(read_params(no_loop, Command::step), ParamError);
    CHECK_NOTHROW(read_params(no_loop, Command::rows));

    CHECK_THROWS_AS(command_of("jitter"), ParamError);
    const auto rows = command_keys(Command::rows);
    CHECK(std::find(rows.begin(), rows.end(), "noise_freq_##") != rows.end());
    CHECK(std::find(rows.begin(), rows.end(), "v2i_vhigh_125") != rows.end());
}

TEST_CASE("a curve read outside its measured range is counted, and the run goes on")
{
    // the V-to-I measured over 1.35 to 1.45 V only at every temperature
    std::string text = test_text();
    for (const char* name : {"m40", "27", "125"}) {
        text = [&] {
            std::stringstream in(text), out;
            std::string row;
            while (std::getline(in, row)) {
                if (row.rfind(std::string("v2i_vlow_") + name + " =", 0) == 0)
                    row = std::string("v2i_vlow_") + name + " = 1.35";
                else if (row.rfind(std::string("v2i_vhigh_") + name + " =", 0) == 0)
                    row = std::string("v2i_vhigh_") + name + " = 1.45";
                out << row << "\n";
            }
            return out.str();
        }();
    }
    const Params narrow = read_params(write_case("narrow_v2i", text), Command::rows);
    const Params wide   = test_params();

    Options options;
    options.vctrl  = 1.0;
    options.codes  = Codes{296, 5, 0, false, false};
    options.record = false;
    LoopModel model(narrow, options);
    model.run_for(1e-6);
    CHECK(model.range_events() >= 1);
    LoopModel same(wide, options);
    same.run_for(1e-6);
    CHECK(same.range_events() == 0);
    CHECK(model.vctrl() == doctest::Approx(same.vctrl()));

    // a word's lock run carries the count, which the rows count as a lock failure
    RunSettings settings;
    settings.record = 0;
    const LockPoint point = lock_point(narrow, word_of(20.8), false, settings);
    CHECK(point.range_events > 0);
    CHECK(lock_point(wide, word_of(20.8), false, settings).range_events == 0);

    // the ramp counts each read outside as a loss of lock
    CHECK(ramp_lol_events(narrow, word_of(25.6), false, 1e-3) > 0);
}
