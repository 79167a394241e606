// ------------------------------------------------------------------------------------------------
// model_tests.cpp: loop model against closed forms
// ------------------------------------------------------------------------------------------------
#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

using namespace fracn::model;

namespace {

Params test_params() { return read_params(TEST_PARAMS); }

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
    const std::string path = "model_tests_" + name + ".txt";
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

std::string failure_of(const std::string& path)
{
    try {
        read_params(path);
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
    CHECK(params.cp_vgrid.size() == 19);
    CHECK(params.noise_freq.size() == 21);
    CHECK(params.ring_isf.size() == 32);
    CHECK(params.tuning[2].fit_a1 < params.tuning[0].fit_a1);
}

TEST_CASE("a missing key fails and is named")
{
    CHECK(failure_of(write_case("missing", edited("lpf_c2", ""))).find("lpf_c2") != std::string::npos);
    CHECK(failure_of(write_case("missing_list", edited("cp_dn_07", ""))).find("cp_dn_07") != std::string::npos);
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
