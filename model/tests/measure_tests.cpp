// ------------------------------------------------------------------------------------------------
// measure_tests: known answers of the measuring library
// ------------------------------------------------------------------------------------------------

#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>

#include "measure/measure.hpp"

using namespace fracn::measure;

namespace {

// relative tolerance alone: doctest's default scale of 1 passes any picosecond value
doctest::Approx near(double value, double tolerance = 1e-9) {
    return doctest::Approx(value).epsilon(tolerance).scale(1e-200);
}

constexpr double pi = 3.14159265358979323846;

const std::string fixtures = FIXTURES;

// ------------------------------------------------------------------------------------------------
// Scratch files
// ------------------------------------------------------------------------------------------------

std::string scratch(const std::string& name) {
    const auto folder = std::filesystem::temp_directory_path() / ("fracn_measure_tests_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    return (folder / name).string();
}

std::string slurp(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string write(const std::string& name, const std::string& text) {
    const auto path = scratch(name);
    std::ofstream(path, std::ios::binary) << text;
    return path;
}

// copy of a fixture with one piece of text replaced
std::string edited(const std::string& fixture, const std::string& from, const std::string& to, const std::string& name) {
    auto text = slurp(fixtures + "/" + fixture);
    const auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    text.replace(at, from.size(), to);
    return write(name, text);
}

std::vector<double> range(double start, double step, std::size_t count) {
    std::vector<double> values(count);
    for (std::size_t k = 0; k < count; ++k) values[k] = start + step * static_cast<double>(k);
    return values;
}

}  // namespace

// ------------------------------------------------------------------------------------------------
// Raw files
// ------------------------------------------------------------------------------------------------

TEST_CASE("binary and ascii transient raw files agree and keep their columns apart") {
    const auto binary = read_raw(fixtures + "/rc_tran_binary.raw");
    const auto ascii  = read_raw(fixtures + "/rc_tran_ascii.raw");
    CHECK(binary.names == std::vector<std::string>{"time", "in", "out", "i(v1)"});
    CHECK(ascii.names == binary.names);
    CHECK_FALSE(binary.complex);
    REQUIRE(column(binary, "time").size() == 97);

    // the source's current is the resistor's, negative while it sources
    const auto& time = column(binary, "time");
    const auto& in = column(binary, "v(in)");
    const auto& out = column(binary, "out");
    const auto& current = column(binary, "i(v1)");
    for (std::size_t k = 0; k < time.size(); ++k) {
        CHECK(current[k] == near(-(in[k] - out[k]) / 1e3, 1e-6));
        CHECK(column(ascii, "out")[k] == near(out[k], 1e-12));
    }
    CHECK(time.back() == near(20e-9));
    CHECK(sample(time, in, 3e-9) == near(1.0));
}

TEST_CASE("complex raw files hold the RC transfer with its sign") {
    for (const auto* name : {"rc_ac_binary.raw", "rc_ac_ascii.raw"}) {
        const auto raw = read_raw(fixtures + "/" + name);
        CHECK(raw.complex);
        const auto& frequency = column(raw, "frequency");
        const auto index = static_cast<std::size_t>(
            std::find(raw.names.begin(), raw.names.end(), "out") - raw.names.begin());
        REQUIRE(frequency.size() == 7);
        for (std::size_t k = 0; k < frequency.size(); ++k) {
            const auto expected = 1.0 / std::complex<double>(1.0, 2 * pi * frequency[k] * 1e-9);
            CHECK(raw.columns[index][k] == near(expected.real(), 1e-9));
            CHECK(raw.imaginary[index][k] == near(expected.imag(), 1e-9));
        }
    }
}

TEST_CASE("a missing, truncated or garbled raw file throws") {
    CHECK_THROWS_AS(read_raw(scratch("absent.raw")), Unmeasured);

    auto binary = slurp(fixtures + "/rc_tran_binary.raw");
    CHECK_THROWS_AS(read_raw(write("truncated.raw", binary.substr(0, binary.size() - 8))), Unmeasured);
    CHECK_THROWS_AS(read_raw(write("header_only.raw", binary.substr(0, binary.find("Binary:")))), Unmeasured);
    CHECK_THROWS_AS(read_raw(write("junk_after.raw", binary + "garbage")), Unmeasured);
    auto ascii = slurp(fixtures + "/rc_tran_ascii.raw");
    CHECK_THROWS_AS(read_raw(write("ascii_truncated.raw", ascii.substr(0, ascii.size() - 30))), Unmeasured);

    CHECK_THROWS_AS(read_raw(edited("rc_tran_binary.raw", "Flags: real", "Flags: real forward", "flag.raw")), Unmeasured);
    CHECK_THROWS_AS(read_raw(edited("rc_tran_binary.raw", "No. Variables: 4", "No. Variables: 5", "count.raw")), Unmeasured);
    CHECK_THROWS_AS(read_raw(edited("rc_tran_binary.raw", "\t3\ti(v1)\tcurrent\n", "", "variable.raw")), Unmeasured);
    CHECK_THROWS_AS(read_raw(edited("rc_tran_ascii.raw", "2.000000000000000e-12", "2.0x0e-12", "number.raw")), Unmeasured);
    CHECK_THROWS_AS(read_raw(edited("rc_ac_ascii.raw", "Flags: complex", "Flags: real", "mixed.raw")), Unmeasured);
    CHECK_THROWS_AS(read_raw(write("text.raw", "not a raw file\n")), Unmeasured);

    const auto raw = read_raw(fixtures + "/rc_tran_binary.raw");
    CHECK_THROWS_AS(column(raw, "vctrl"), Unmeasured);
    CHECK_FALSE(has_column(raw, "vctrl"));
}

TEST_CASE("wrdata columns are read by name and a short line throws") {
    const auto path = write("table.dat", " 1 10 1 100\n 2 20 2 200\n");
    const auto data = read_wrdata(path, {"fl", "v(fh)"});
    CHECK(column(data, "fh") == std::vector<double>{100, 200});
    CHECK(column(data, "fl") == std::vector<double>{10, 20});
    CHECK_THROWS_AS(read_wrdata(write("short.dat", " 1 10 1 100\n 2 20 2\n"), {"fl", "fh"}), Unmeasured);
    CHECK_THROWS_AS(read_wrdata(write("empty.dat", ""), {"fl"}), Unmeasured);
    CHECK_THROWS_AS(read_wrdata(scratch("absent.dat"), {"fl"}), Unmeasured);
}

// ------------------------------------------------------------------------------------------------
// Edges and codes
// ------------------------------------------------------------------------------------------------

TEST_CASE("crossings of a sine fall where its phase says, rising apart from falling") {
    const double frequency = 100e6;
    const auto t = range(0, 1e-11, 5001);
    std::vector<double> v;
    for (const double time : t) v.push_back(std::sin(2 * pi * frequency * time));

    const auto rising  = crossings(t, v, 0.5, Edge::rising);
    const auto falling = crossings(t, v, 0.5, Edge::falling);
    REQUIRE(rising.size() == 5);
    REQUIRE(falling.size() == 5);
    for (std::size_t k = 0; k < 5; ++k) {
        CHECK(rising[k] == near((k + 1.0 / 12) / frequency, 1e-5));
        CHECK(falling[k] == near((k + 5.0 / 12) / frequency, 1e-5));
    }
    CHECK_THROWS_AS(crossings({0.0}, {1.0}, 0.5, Edge::rising), Unmeasured);
}

TEST_CASE("sampling interpolates and holds the ends, codes decode most significant first") {
    const std::vector<double> t{0, 1, 2};
    CHECK(sample(t, {0, 10, 30}, 1.5) == near(20));
    CHECK(sample(t, {0, 10, 30}, -1) == near(0));
    CHECK(sample(t, {0, 10, 30}, 5) == near(30));

    const std::vector<double> high{0, 1.2, 1.2}, low{1.2, 0, 1.2};
    const auto codes = decode(t, {&high, &low}, 0.6, {0.0, 1.0, 2.0});
    CHECK(codes == std::vector<int>{1, 2, 3});
    CHECK(cycles_at({0, 1e-9, 2e-9}, {0.5e-9, 1.75e-9}) == std::vector<double>{0.5, 1.75});
}

// ------------------------------------------------------------------------------------------------
// Detector pairs
// ------------------------------------------------------------------------------------------------

TEST_CASE("each reference edge pairs with its own divider edge and the error keeps its sign") {
    const auto ref = range(10e-9, 8e-9, 20);
    auto late = ref, early = ref;
    for (auto& time : late) time += 100e-12;
    for (auto& time : early) time -= 300e-12;

    // extra divider edges away from every reference edge
    late.insert(late.begin(), 1e-9);
    const auto pairs = pair_edges(ref, late);
    REQUIRE(pairs.size() == 20);
    for (std::size_t i = 0; i < pairs.size(); ++i) {
        CHECK(pairs[i].div - pairs[i].ref == near(100e-12));
        CHECK(pairs[i].div_index == i + 1);
    }
    for (const double error : time_errors(pair_edges(ref, early))) CHECK(error == near(-300e-12));
}

TEST_CASE("a missing divider edge throws instead of shifting the pairs") {
    const auto ref = range(10e-9, 8e-9, 20);
    auto div = ref;
    for (auto& time : div) time += 100e-12;
    div.erase(div.begin() + 7);
    CHECK_THROWS_AS(pair_edges(ref, div), Unmeasured);
    CHECK_THROWS_AS(pair_edges(ref, div, 8e-9), Unmeasured);

    // a divider half a period away is not locked
    auto far = ref;
    for (auto& time : far) time += 4.5e-9;
    CHECK_THROWS_AS(pair_edges(ref, far), Unmeasured);
    CHECK_THROWS_AS(pair_edges(ref, {}), Unmeasured);
}

// ------------------------------------------------------------------------------------------------
// Count and sign checks
// ------------------------------------------------------------------------------------------------

TEST_CASE("VCO counts match C and P two cycles back and a slipped edge is caught") {
    const double period = 1 / 3.2e9;
    const std::vector<int> c{25, 26, 25, 25, 26, 25, 25, 26, 25, 25};
    const std::vector<int> p{0, 5, 2, 7, 1, 1, 6, 3, 0, 4};

    // the divider at C and P: edge j after c[j-2] + (p[j-2] - p[j-3]) / 8 cycles
    std::vector<double> div{10 * period, 35 * period, 60 * period};
    for (std::size_t j = 3; j <= c.size(); ++j)
        div.push_back(div.back() + (c[j - 2] + (p[j - 2] - p[j - 3]) / 8.0) * period);
    const auto vco = range(0, period, 400);
    const std::vector<std::size_t> judged{3, 4, 5, 6, 7, 8, 9, 10};
    CHECK(count_errors(vco, div, c, p, judged) == 0);

    // P read one cycle early
    std::vector<int> shifted(p.begin() + 1, p.end());
    shifted.push_back(0);
    CHECK(count_errors(vco, div, c, shifted, judged) > 0);

    // one edge a VCO cycle late: its cycle and the next miss
    auto slipped = div;
    slipped[5] += period;
    CHECK(count_errors(vco, slipped, c, p, judged) == 2);
    CHECK_THROWS_AS(count_errors(vco, div, c, p, {2}), Unmeasured);
}

TEST_CASE("a correction against the error's sign counts as a sign error") {
    const auto t = range(0, 10e-12, 2001);
    const double ref = 10e-9, late = 10.1e-9;

    // a ramp with a step after the comparison
    auto rising = std::vector<double>(t.size()), falling = rising;
    for (std::size_t k = 0; k < t.size(); ++k) {
        const double ramp = 0.5 + 1e6 * t[k];
        rising[k]  = ramp + (t[k] > 10.2e-9 ? 1e-3 : 0.0);
        falling[k] = ramp - (t[k] > 10.2e-9 ? 1e-3 : 0.0);
    }
    const std::vector<Pair> divider_late{{ref, late, 0, 0}}, divider_early{{late, ref, 0, 0}};
    CHECK(sign_errors(t, rising, divider_late).errors == 0);
    CHECK(sign_errors(t, falling, divider_late).errors == 1);
    CHECK(sign_errors(t, falling, divider_early).errors == 0);
    CHECK(sign_errors(t, rising, divider_early).errors == 1);

    const std::vector<Pair> close{{ref, ref + 5e-12, 0, 0}};
    const auto check = sign_errors(t, falling, close);
    CHECK(check.unjudged == 1);
    CHECK(check.errors == 0);
}

// ------------------------------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------------------------------

TEST_CASE("a damped cosine gives its closed-form overshoot") {
    const double step = 300e-12, decay = 2e6, angular = 2 * pi * 1e6, t_step = 1e-6;
    const auto t = range(0, 1e-9, 12001);
    std::vector<double> err;
    for (const double time : t) {
        const double x = time - t_step;
        err.push_back(time < t_step ? 0.0 : -step * std::exp(-decay * x) * std::cos(angular * x));
    }

    // first extremum after the zero crossing: tan(w t) = -a / w
    const double at   = (pi - std::atan(decay / angular)) / angular;
    const double peak = step * std::exp(-decay * at) * angular / std::hypot(decay, angular);
    const auto result = step_response(t, err, t_step, step);
    CHECK(result.peak == near(peak, 1e-4));

    // same with the opposite sign
    for (auto& value : err) value = -value;
    CHECK(step_response(t, err, t_step, -step).peak == near(peak, 1e-4));
}

TEST_CASE("settling ends at the sample after the last one outside 10% of the step") {
    const double step = 300e-12;
    const auto t = range(0, 8e-9, 200);
    std::vector<double> err(t.size(), 0.0);
    for (std::size_t k = 50; k < 60; ++k) err[k] = -step;
    for (std::size_t k = 60; k < 70; ++k) err[k] = 0.5 * step;
    for (std::size_t k = 70; k < 75; ++k) err[k] = 0.15 * step;
    for (std::size_t k = 75; k < t.size(); ++k) err[k] = 0.05 * step;

    const auto result = step_response(t, err, t[50], step);
    CHECK(result.peak == near(0.5 * step));
    CHECK(result.settle == near(t[75] - t[50]));
    CHECK_THROWS_AS(step_response(t, err, t[50], step, 140), Unmeasured);

    // never crossing zero
    std::vector<double> slow(t.size(), -step);
    CHECK_THROWS_AS(step_response(t, slow, t[50], step), Unmeasured);
}

// ------------------------------------------------------------------------------------------------
// Loop transfers
// ------------------------------------------------------------------------------------------------

TEST_CASE("a type-2 second-order loop gives its closed-form margin and bandwidth") {
    for (const double zeta : {0.5, 0.707, 1.0}) {
        const double natural = 2 * pi * 1e6;
        auto open = [=](double f) {
            const std::complex<double> s(0, 2 * pi * f);
            return natural * natural * (1.0 + s * 2.0 * zeta / natural) / (s * s);
        };
        auto closed = [=](double f) {
            const auto loop = open(f);
            return loop / (1.0 + loop);
        };

        const double crossover = natural * std::sqrt(2 * zeta * zeta + std::sqrt(4 * std::pow(zeta, 4) + 1));
        const double margin    = std::atan(2 * zeta * crossover / natural) * 180 / pi;
        const double a         = 1 + 2 * zeta * zeta;
        const double corner    = natural * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * pi);
        CHECK(phase_margin_deg(open, 1.0, 1e9) == near(margin, 1e-6));
        CHECK(bandwidth_3db(closed, 1.0, 1e9) == near(corner, 1e-6));
    }

    // a Butterworth pair has its -3 dB point at its natural frequency
    auto butterworth = [](double f) {
        const std::complex<double> s(0, f / 2e6);
        return 1.0 / (s * s + std::sqrt(2.0) * s + 1.0);
    };
    CHECK(bandwidth_3db(butterworth, 1e3, 1e9) == near(2e6, 1e-6));
}

TEST_CASE("a loop that never reaches unity or -3 dB in the range throws") {
    auto small = [](double) { return std::complex<double>(0.5, 0); };
    CHECK_THROWS_AS(phase_margin_deg(small, 1e3, 1e9), Unmeasured);
    CHECK_THROWS_AS(bandwidth_3db(small, 1e3, 1e9), Unmeasured);
    CHECK_THROWS_AS(bandwidth_3db(small, 1e9, 1e3), Unmeasured);
}

TEST_CASE("an unstable loop shows a negative margin") {
    // 1 / (s^2 (1 + s)) crosses unity where w^4 (1 + w^2) = 1
    auto open = [](double f) {
        const std::complex<double> s(0, f / 1e6);
        return 1.0 / (s * s * (1.0 + s));
    };
    const double crossover = 0.8688369618327093;
    CHECK(phase_margin_deg(open, 1e3, 1e9) == near(-std::atan(crossover) * 180 / pi, 1e-6));
}

// ------------------------------------------------------------------------------------------------
// Noise and spectra
// ------------------------------------------------------------------------------------------------

TEST_CASE("a flat -100 dBc/Hz from 10 kHz to 40 MHz gives its rms jitter") {
    const double expected = std::sqrt(2 * 1e-10 * (40e6 - 10e3)) / (2 * pi * 3.2e9);
    CHECK(integrate_rms_jitter({1e3, 1e8}, {-100, -100}, 10e3, 40e6, 3.2e9) ==
          near(expected, 1e-9));
    CHECK(expected == near(4.44796e-12, 1e-5));
}

TEST_CASE("sloped noise tables integrate in closed form") {
    // -20 dB a decade: S0 (f0 / f)^2
    const double s0 = 1e-8, f0 = 1e4;
    const double square = std::sqrt(2 * s0 * f0 * f0 * (1 / 1e4 - 1 / 4e7)) / (2 * pi * 2e9);
    CHECK(integrate_rms_jitter({1e4, 1e5, 4e7}, {-80, -100, -80 - 20 * std::log10(4e3)}, 1e4, 4e7, 2e9) ==
          near(square, 1e-9));

    // -10 dB a decade integrates to a logarithm
    const double log = std::sqrt(2 * s0 * f0 * std::log(4e7 / 1e4)) / (2 * pi * 2e9);
    CHECK(integrate_rms_jitter({1e4, 4e7}, {-80, -80 - 10 * std::log10(4e3)}, 1e4, 4e7, 2e9) ==
          near(log, 1e-9));

    CHECK_THROWS_AS(integrate_rms_jitter({1e5, 4e7}, {-100, -100}, 1e4, 4e7, 2e9), Unmeasured);
    CHECK_THROWS_AS(integrate_rms_jitter({1e4, 1e4}, {-100, -100}, 1e4, 1e4, 2e9), Unmeasured);
    CHECK_THROWS_AS(integrate_rms_jitter({1e4, 4e7}, {-100, NAN}, 1e4, 4e7, 2e9), Unmeasured);
}

TEST_CASE("a sine's spectrum holds its power and its spur level in dBc") {
    const double rate = 125e6, tone = 1.234567e6, amplitude = 1e-3;
    std::vector<double> phase(8192);
    for (std::size_t n = 0; n < phase.size(); ++n) phase[n] = 0.2 + amplitude * std::sin(2 * pi * tone * n / rate);

    const auto density = psd(phase, rate);
    double power = 0.0;
    for (const double value : density) power += value * rate / phase.size();
    CHECK(power == near(amplitude * amplitude / 2, 1e-3));
    CHECK(spur_dbc(phase, rate, tone) == near(20 * std::log10(amplitude / 2), 1e-3));

    // 1 ps at 3.2 GHz is 20.1 mrad
    std::vector<double> error(8192);
    for (std::size_t n = 0; n < error.size(); ++n) error[n] = 1e-12 * std::cos(2 * pi * tone * n / rate);
    CHECK(spur_dbc(phase_of_time_error(error, 3.2e9), rate, tone) ==
          near(20 * std::log10(pi * 3.2e9 * 1e-12), 1e-3));

    CHECK_THROWS_AS(spur_dbc(phase, rate, 0.0), Unmeasured);
    CHECK_THROWS_AS(psd(std::vector<double>(8, 0.0), rate), Unmeasured);
}

// ------------------------------------------------------------------------------------------------
// Averages and worst-of pickers
// ------------------------------------------------------------------------------------------------

TEST_CASE("pickers find the worst in either order") {
    CHECK(highest({1, 3}).value == 3);
    CHECK(highest({3, 1}).value == 3);
    CHECK(highest({3, 1}).index == 0);
    CHECK(lowest({1, 3}).value == 1);
    CHECK(lowest({3, 1}).value == 1);
    CHECK(lowest({3, 1}).index == 1);
    CHECK(largest_magnitude({-5, 4}).value == -5);
    CHECK(largest_magnitude({4, -5}).value == -5);
    CHECK_THROWS_AS(highest({}), Unmeasured);
    CHECK_THROWS_AS(lowest({1, NAN}), Unmeasured);
}

TEST_CASE("means, window means and fits") {
    CHECK(mean({1, 2, 3, 10}, 0, 3) == near(2));
    CHECK_THROWS_AS(mean({1, 2}, 1, 1), Unmeasured);
    CHECK_THROWS_AS(mean({1, 2}, 0, 3), Unmeasured);

    const auto t = range(0, 1, 11);
    CHECK(window_mean(t, t, 2, 6) == near(4));
    CHECK_THROWS_AS(window_mean(t, t, 2.2, 2.8), Unmeasured);

    std::vector<double> current{1e-4, 2e-4, 3e-4, 4e-4}, frequency;
    for (const double value : current) frequency.push_back(-4.7e7 + 1.02e13 * value - 4.6e15 * value * value);
    const auto fit = polyfit(current, frequency, 2);
    CHECK(fit[0] == near(-4.7e7, 1e-6));
    CHECK(fit[1] == near(1.02e13, 1e-6));
    CHECK(fit[2] == near(-4.6e15, 1e-6));
    CHECK_THROWS_AS(polyfit({1, 2}, {1, 2}, 2), Unmeasured);
}

// ------------------------------------------------------------------------------------------------
// Pump pulses
// ------------------------------------------------------------------------------------------------

namespace {

// A pulse slot of 8 ns: the drive high from 1 ns for width (20 ps edges), the pump's current
// following it at height, an edge charge as a 200 ps triangle after the fall, a steady idle
// current; sampled every picosecond
struct SlotWaves {
    std::vector<double> t, current, up, dn, vctrl;
};

SlotWaves slot_waves(double width, double height, double edge_charge, double idle, bool is_up) {
    SlotWaves waves;
    const double rise = 1e-9, fall = 1e-9 + width, ramp = 20e-12;
    for (std::size_t k = 0; k <= 8000; ++k) {
        const double time = 1e-12 * static_cast<double>(k);
        double drive = 0.0;
        if (time > rise - ramp / 2 && time < fall + ramp / 2)
            drive = std::min({1.0, (time - rise + ramp / 2) / ramp, (fall + ramp / 2 - time) / ramp});
        const double after = time - fall - 100e-12;
        const double spike = after > 0 && after < 200e-12 ? edge_charge / 100e-12 * (1 - std::abs(after - 100e-12) / 100e-12) : 0.0;
        waves.t.push_back(time);
        waves.current.push_back(height * drive + spike + idle);
        waves.up.push_back(is_up ? 1.2 * drive : 0.0);
        waves.dn.push_back(is_up ? 0.0 : 1.2 * drive);
        waves.vctrl.push_back(1.4);
    }
    return waves;
}

PulseSlot slot_of(const SlotWaves& w) { return pulse_slot(w.t, w.current, w.up, w.dn, w.vctrl, 0.0, 8e-9, 0.6); }

}  // namespace

TEST_CASE("a pulse's charge, width and edge charge come out as built") {
    const double idle = 2e-9, edge_charge = 3e-15;
    const auto a = slot_of(slot_waves(0.6e-9, 150e-6, edge_charge, idle, true));
    const auto b = slot_of(slot_waves(1.8e-9, 150e-6, edge_charge, idle, true));
    const auto none = slot_of(slot_waves(0.6e-9, 0.0, 0.0, idle, false));
    CHECK(a.up == near(0.6e-9, 1e-6));
    CHECK(a.dn == 0.0);
    CHECK(b.up == near(1.8e-9, 1e-6));
    CHECK(none.charge == near(idle * 8e-9, 1e-6));
    CHECK(a.charge == near(150e-6 * 0.6e-9 + edge_charge + idle * 8e-9, 1e-5));
    CHECK(a.vctrl == near(1.4));

    const auto line = pulse_line(a.up, a.charge, b.up, b.charge, none.charge, +1);
    CHECK(line.current == near(150e-6, 1e-5));
    CHECK(line.edge == near(edge_charge, 1e-3));

    // DN: charge out of vctrl, read as magnitudes
    const auto da = slot_of(slot_waves(0.6e-9, -140e-6, -edge_charge, idle, false));
    const auto db = slot_of(slot_waves(1.8e-9, -140e-6, -edge_charge, idle, false));
    const auto down = pulse_line(da.dn, da.charge, db.dn, db.charge, none.charge, -1);
    CHECK(down.current == near(140e-6, 1e-5));
    CHECK(down.edge == near(edge_charge, 1e-3));
}

TEST_CASE("a pulse of the wrong sign or a charge that does not grow with width throws") {
    const auto a = slot_of(slot_waves(0.6e-9, 150e-6, 0.0, 0.0, true));
    const auto b = slot_of(slot_waves(1.8e-9, 150e-6, 0.0, 0.0, true));
    // UP read as DN: swapped sign
    CHECK_THROWS_AS(pulse_line(a.up, a.charge, b.up, b.charge, 0.0, -1), Unmeasured);
    // the pump's current swapped against its drive
    const auto sa = slot_of(slot_waves(0.6e-9, -150e-6, 0.0, 0.0, true));
    const auto sb = slot_of(slot_waves(1.8e-9, -150e-6, 0.0, 0.0, true));
    CHECK_THROWS_AS(pulse_line(sa.up, sa.charge, sb.up, sb.charge, 0.0, +1), Unmeasured);
    // the wider pulse with less charge
    CHECK_THROWS_AS(pulse_line(a.up, b.charge, b.up, a.charge, 0.0, +1), Unmeasured);
    CHECK_THROWS_AS(pulse_line(a.up, a.charge, a.up, a.charge, 0.0, +1), Unmeasured);
}

TEST_CASE("a garbled pulse slot throws") {
    auto w = slot_waves(0.6e-9, 150e-6, 0.0, 0.0, true);
    // two pulses in one slot
    auto two = w;
    for (std::size_t k = 5000; k < 5600; ++k) two.up[k] = 1.2;
    CHECK_THROWS_AS(slot_of(two), Unmeasured);
    // the drive high at the slot's end
    auto stuck = w;
    for (std::size_t k = 7000; k <= 8000; ++k) stuck.up[k] = 1.2;
    CHECK_THROWS_AS(slot_of(stuck), Unmeasured);
    // a run shorter than the slot, vectors of unequal length, a value that is not finite
    CHECK_THROWS_AS(pulse_slot(w.t, w.current, w.up, w.dn, w.vctrl, 0.0, 9e-9, 0.6), Unmeasured);
    auto shorter = w;
    shorter.current.pop_back();
    CHECK_THROWS_AS(slot_of(shorter), Unmeasured);
    auto broken = w;
    broken.current[4000] = std::nan("");
    CHECK_THROWS_AS(slot_of(broken), Unmeasured);
}
