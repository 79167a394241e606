// ------------------------------------------------------------------------------------------------
// tool_tests: fracn_measure on synthetic loop runs
// ------------------------------------------------------------------------------------------------

#include <doctest/doctest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <unistd.h>

#include "measure/measure.hpp"

namespace {

// relative tolerance alone: doctest's default scale of 1 passes any picosecond value
doctest::Approx near(double value, double tolerance = 1e-9) {
    return doctest::Approx(value).epsilon(tolerance).scale(1e-200);
}

constexpr double t_ref = 8e-9;
constexpr double vddd  = 1.2;
constexpr double step  = 300e-12;
constexpr double nf    = 25.6;
constexpr double edge  = 50e-12;       // half an edge's rise

// ------------------------------------------------------------------------------------------------
// Synthetic runs
// ------------------------------------------------------------------------------------------------

// piecewise-linear waveform from its breakpoints
struct Wave {
    std::vector<double> t, v;

    void add(double time, double value) {
        t.push_back(time);
        v.push_back(value);
    }

    double at(double time) const {
        if (time <= t.front()) return v.front();
        if (time >= t.back()) return v.back();
        const auto upper = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), time) - t.begin());
        const double span = t[upper] - t[upper - 1];
        return span > 0 ? v[upper - 1] + (v[upper] - v[upper - 1]) * (time - t[upper - 1]) / span : v[upper];
    }
};

// a clock rising at the given times, high for half a reference period
Wave clock(const std::vector<double>& rising, double stop) {
    Wave wave;
    wave.add(0, 0);
    for (const double time : rising) {
        wave.add(time - edge, 0);
        wave.add(time + edge, vddd);
        wave.add(time + t_ref / 2 - edge, vddd);
        wave.add(time + t_ref / 2 + edge, 0);
    }
    wave.add(stop, 0);
    return wave;
}

// a level that takes each value from the given time on
Wave level(const std::vector<double>& times, const std::vector<double>& values, double stop) {
    Wave wave;
    wave.add(0, values.front());
    for (std::size_t k = 1; k < times.size(); ++k) {
        wave.add(times[k] - edge, values[k - 1]);
        wave.add(times[k] + edge, values[k]);
    }
    wave.add(stop, values.back());
    return wave;
}

// binary raw file of the named waves on the union of their breakpoints
std::string write_raw(const std::string& name, const std::map<std::string, Wave>& waves, double stop) {
    std::vector<double> time{0.0, stop};
    for (const auto& [label, wave] : waves)
        for (const double point : wave.t)
            if (point >= 0 && point <= stop) time.push_back(point);
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());

    const auto folder = std::filesystem::temp_directory_path() / ("fracn_tool_tests_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    const auto path = (folder / name).string();
    std::ofstream file(path, std::ios::binary);
    file << "Title: synthetic loop run\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
         << "No. Variables: " << waves.size() + 1 << "\nNo. Points: " << time.size() << "\nVariables:\n\t0\ttime\ttime\n";
    int index = 1;
    for (const auto& [label, wave] : waves) file << "\t" << index++ << "\t" << label << "\tvoltage\n";
    file << "Binary:\n";
    for (const double point : time) {
        file.write(reinterpret_cast<const char*>(&point), sizeof point);
        for (const auto& [label, wave] : waves) {
            const double value = wave.at(point);
            file.write(reinterpret_cast<const char*>(&value), sizeof value);
        }
    }
    return path;
}

// the tool's figures and exit status
struct Result {
    std::map<std::string, double> figures;
    int                           status;
};

Result tool(const std::string& arguments) {
    Result result{{}, -1};
    const auto command = std::string(TOOL) + " " + arguments + " 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    REQUIRE(pipe != nullptr);
    char line[512];
    while (std::fgets(line, sizeof line, pipe)) {
        std::istringstream words(line);
        std::string name, equals;
        double value = 0;
        if (words >> name >> equals >> value && equals == "=") result.figures[name] = value;
    }
    const int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

// ------------------------------------------------------------------------------------------------
// Run A: settling with a known step response
// ------------------------------------------------------------------------------------------------

struct SettleRun {
    std::string path;
    double      t_step, stop;
};

// error 500 ps falling to 200 ps; after the step -300 ps for ten cycles, +150 ps for ten, +45 ps for
// five, then settled
SettleRun settle_run(double ppm) {
    const std::size_t cycles = 260, at_step = 130;
    const double first = 20e-9, settled = 200e-12;
    std::vector<double> ref, div;
    for (std::size_t k = 0; k < cycles; ++k) {
        const double time = first + t_ref * static_cast<double>(k) + (k >= at_step ? step : 0.0);
        double error = settled + (k < 5 ? 60e-12 * static_cast<double>(5 - k) : 0.0);
        if (k >= at_step && k < at_step + 10) error = settled - step;
        else if (k >= at_step + 10 && k < at_step + 20) error = settled + step / 2;
        else if (k >= at_step + 20 && k < at_step + 25) error = settled + 0.15 * step;
        ref.push_back(time);
        div.push_back(time + error);
    }
    const double stop = ref.back() + t_ref;
    Wave theta;
    theta.add(0, 0);
    theta.add(stop, nf * 125e6 * (1 + ppm * 1e-6) * stop);

    // vctrl falling 15 mV/us
    Wave vctrl;
    vctrl.add(0, 1.4);
    vctrl.add(stop, 1.4 - 15e3 * stop);

    std::map<std::string, Wave> waves{{"v(refclk)", clock(ref, stop)}, {"v(divclk)", clock(div, stop)},
                                      {"v(bhv_theta)", theta}, {"v(xtop.vctrl)", vctrl}};
    return {write_raw("settle.raw", waves, stop), ref[at_step], stop};
}

}  // namespace

TEST_CASE("loop-settle gives the known step, error and frequency figures") {
    const auto run = settle_run(10);
    const auto result = tool("loop-settle --raw " + run.path + " --vddd 1.2 --tstop " + number(run.stop) + " --tstep " +
                             number(run.t_step) + " --nf 25.6");
    REQUIRE(result.status == 0);
    const auto& figure = result.figures;
    CHECK(figure.at("freq_err_ppm") == near(10, 1e-4));
    CHECK(std::abs(figure.at("phase_drift_ps")) < 1e-3);
    CHECK(figure.at("step_peak_ps") == near(150, 1e-4));
    CHECK(figure.at("step_settle_ns") == near(200, 1e-4));
    CHECK(std::abs(figure.at("settle_before_step_ps")) < 1e-3);
    CHECK(std::abs(figure.at("step_baseline_shift_ps")) < 1e-3);
    CHECK(figure.at("locked_error_ps") == near(200, 1e-4));
    CHECK(figure.at("first_error_ps") == near(500, 1e-4));
    CHECK(figure.at("vctrl_drift_mv_us") == near(-15, 1e-4));
    CHECK(figure.at("vctrl_drift_before_step_mv_us") == near(-15, 1e-4));
}

TEST_CASE("loop-settle fails on a short run, a missing vector or a missing option") {
    const auto run = settle_run(0);
    const auto base = "--raw " + run.path + " --vddd 1.2 --tstep " + number(run.t_step) + " --nf 25.6";
    CHECK(tool("loop-settle " + base + " --tstop " + number(run.stop * 1.01)).status != 0);
    CHECK(tool("loop-settle " + base).status != 0);
    CHECK(tool("loop-lock --raw " + run.path + " --vddd 1.2 --vdda 3.3 --tstop " + number(run.stop)).status != 0);
    CHECK(tool("loop-settle --raw /nonexistent.raw --vddd 1.2 --tstop 1 --tstep 0 --nf 25.6").status != 0);
    CHECK(tool("").status != 0);
    CHECK(tool("no-such-command").status != 0);
}

// ------------------------------------------------------------------------------------------------
// Run B: locked, with codes, VCO and supplies
// ------------------------------------------------------------------------------------------------

namespace {

using Waves = std::map<std::string, Wave>;

// C and P bits, changing just after each divider edge to that cycle's codes
void add_codes(Waves& waves, const std::vector<double>& div, const std::vector<int>& c, const std::vector<int>& p,
               int slip_code, double stop) {
    std::vector<double> code_times{0.0};
    std::vector<int> c_codes{c[0]}, p_codes{p[0]};
    for (std::size_t j = 0; j < div.size(); ++j) {
        code_times.push_back(div[j] + 0.3e-9);
        c_codes.push_back(c[std::min(j, c.size() - 1)]);
        p_codes.push_back(p[std::min(j, p.size() - 1)]);
    }
    if (slip_code >= 0) p_codes[static_cast<std::size_t>(slip_code)] ^= 4;

    for (int bit = 0; bit < 6; ++bit) {
        std::vector<double> levels;
        for (const int code : c_codes) levels.push_back((code >> bit) & 1 ? vddd : 0.0);
        waves["v(c" + std::to_string(bit) + ")"] = level(code_times, levels, stop);
    }
    for (int bit = 0; bit < 3; ++bit) {
        std::vector<double> levels;
        for (const int code : p_codes) levels.push_back((code >> bit) & 1 ? vddd : 0.0);
        waves["v(p" + std::to_string(bit) + ")"] = level(code_times, levels, stop);
    }
}

// VCO as a triangle rising through zero at each cycle start
void add_vco(Waves& waves, double period, double stop) {
    Wave positive, negative;
    for (long quarter = -4; quarter * period / 4 < stop + period; ++quarter) {
        const long phase = ((quarter % 4) + 4) % 4;
        const double value = phase == 1 ? 0.3 : phase == 3 ? -0.3 : 0.0;
        positive.add(quarter * period / 4, 1.5 + value / 2);
        negative.add(quarter * period / 4, 1.5 - value / 2);
    }
    waves["v(xtop.ph0_p)"] = positive;
    waves["v(xtop.ph0_n)"] = negative;
}

// supplies: 10 mA from 3.3 V, 5 mA from 1.2 V
void add_supplies(Waves& waves, double stop) {
    Wave analog, digital;
    analog.add(0, -10e-3);
    analog.add(stop, -10e-3);
    digital.add(0, -5e-3);
    digital.add(stop, -5e-3);
    waves["vdda#branch"] = analog;
    waves["vddd#branch"] = digital;
}

struct LockRun {
    std::string path;
    double      stop, locked_error;
};

// divider cycles of C + dP / 8 VCO cycles at 3.2 GHz; corrections follow the error's sign
LockRun lock_run(int slip_code, bool wrong_sign) {
    const double vco = 1 / 3.2e9;
    const std::vector<int> c{25, 26, 25, 26, 25, 25, 26, 25, 26, 25, 25, 26, 25, 26, 25, 25, 26};
    const std::vector<int> p{0, 5, 2, 7, 4, 1, 6, 3, 0, 5, 2, 7, 4, 1, 6, 3, 0};
    const std::vector<double> errors{30e-12, -40e-12, 5e-12, 25e-12, -60e-12, 80e-12, -20e-12, 15e-12,
                                     -5e-12, 45e-12,  -35e-12, 20e-12, -25e-12, 30e-12, -45e-12};

    // divider edges: cycle j (ending at edge j) counts c[j-2] + (p[j-2] - p[j-3]) / 8
    std::vector<double> div{4e-9, 4e-9 + 25 * vco, 4e-9 + 50 * vco};
    for (std::size_t j = 3; j < c.size(); ++j) div.push_back(div.back() + (c[j - 2] + (p[j - 2] - p[j - 3]) / 8.0) * vco);
    const double stop = div.back() + 2e-9;

    // reference edges from the second divider edge on
    std::vector<double> ref;
    for (std::size_t k = 0; k < errors.size(); ++k) ref.push_back(div[k + 2] - errors[k]);

    Waves waves{{"v(refclk)", clock(ref, stop)}, {"v(divclk)", clock(div, stop)}};
    add_codes(waves, div, c, p, slip_code, stop);
    add_vco(waves, vco, stop);
    add_supplies(waves, stop);

    // vctrl: a slow ramp and one step of the error's sign after each comparison
    Wave vctrl;
    double offset = 0.0;
    vctrl.add(0, 1.4);
    for (std::size_t k = 0; k < ref.size(); ++k) {
        const double after = std::max(ref[k], div[k + 2]) + 0.1e-9;
        const double sign  = (errors[k] > 0 ? 1.0 : -1.0) * (wrong_sign && k == ref.size() - 2 ? -1.0 : 1.0);
        vctrl.add(after - 20e-12, 1.4 + 1e5 * (after - 20e-12) + offset);
        offset += 2e-3 * sign;
        vctrl.add(after + 20e-12, 1.4 + 1e5 * (after + 20e-12) + offset);
    }
    vctrl.add(stop, 1.4 + 1e5 * stop + offset);
    waves["v(xtop.vctrl)"] = vctrl;

    double locked = 0.0;
    for (std::size_t k = errors.size() - 10; k < errors.size(); ++k) locked += errors[k] / 10;
    return {write_raw("lock.raw", waves, stop), stop, locked};
}

}  // namespace

TEST_CASE("loop-lock counts, signs and power of a consistent locked run") {
    const auto run = lock_run(-1, false);
    const auto result = tool("loop-lock --raw " + run.path + " --vddd 1.2 --vdda 3.3 --tstop " + number(run.stop));
    REQUIRE(result.status == 0);
    const auto& figure = result.figures;
    CHECK(figure.at("count_errors") == 0);
    CHECK(figure.at("sign_errors") == 0);
    CHECK(figure.at("sign_unjudged") == 1);
    CHECK(figure.at("power_mw") == near(39, 1e-6));
    CHECK(figure.at("locked_err_ps") == near(run.locked_error * 1e12, 1e-4));
}

TEST_CASE("loop-lock catches a wrong P code and a correction of the wrong sign") {
    const auto slipped = lock_run(10, false);
    const auto counted = tool("loop-lock --raw " + slipped.path + " --vddd 1.2 --vdda 3.3 --tstop " + number(slipped.stop));
    REQUIRE(counted.status == 0);
    CHECK(counted.figures.at("count_errors") == 2);

    const auto wrong = lock_run(-1, true);
    const auto signed_run = tool("loop-lock --raw " + wrong.path + " --vddd 1.2 --vdda 3.3 --tstop " + number(wrong.stop));
    REQUIRE(signed_run.status == 0);
    CHECK(signed_run.figures.at("sign_errors") == 1);
    CHECK(signed_run.figures.at("count_errors") == 0);
}

TEST_CASE("helper commands: first edge, state, ring fit and totals") {
    const auto run = settle_run(0);
    const auto edge_result = tool("first-edge --raw " + run.path + " --level 0.6 --net refclk --after 1e-9");
    REQUIRE(edge_result.status == 0);
    CHECK(edge_result.figures.at("first_edge") == near(20e-9, 1e-9));
    CHECK(tool("first-edge --raw " + run.path + " --level 0.6 --after " + number(run.stop)).status != 0);

    const auto state = tool("state --raw " + run.path);
    REQUIRE(state.status == 0);
    CHECK(state.figures.at("bhv_theta") == near(nf * 125e6 * run.stop, 1e-9));
    CHECK(tool("state --raw " + run.path + " --settled refclk,divclk --above 5").status != 0);

    // f = 1e9 + 1e13 I - 2e15 I^2, V = 0.8 + 500 I
    std::string points;
    for (const double current : {3e-4, 4e-4, 5e-4, 6e-4})
        points += " " + number(current) + " " + number(1e9 + 1e13 * current - 2e15 * current * current) + " " +
                  number(0.8 + 500 * current);
    const auto fit = tool("ring-fit" + points);
    REQUIRE(fit.status == 0);
    CHECK(fit.figures.at("fa") == near(1e9, 1e-6));
    CHECK(fit.figures.at("fb") == near(1e13, 1e-6));
    CHECK(fit.figures.at("fc") == near(-2e15, 1e-6));
    CHECK(fit.figures.at("rit") == near(500, 1e-6));
    CHECK(fit.figures.at("settle_ring_fit_err_pct") < 1e-6);
    CHECK(tool("ring-fit 1 2 3").status != 0);

    const auto sum = tool("total step_errors 2 3");
    CHECK(sum.status == 0);
    CHECK(sum.figures.at("step_errors") == 5);
    CHECK(tool("total step_errors 2 nan").status != 0);

    // least of unequal values in both orders
    CHECK(tool("least sel_margin_ps 313.2 213.8").figures.at("sel_margin_ps") == 213.8);
    CHECK(tool("least sel_margin_ps 213.8 313.2").figures.at("sel_margin_ps") == 213.8);
    CHECK(tool("least sel_margin_ps 213.8 -5").figures.at("sel_margin_ps") == -5);
    CHECK(tool("least sel_margin_ps 213.8 garbled").status != 0);
    CHECK(tool("least sel_margin_ps").status != 0);
}

// ------------------------------------------------------------------------------------------------
// Whole loop: the modulator's pattern in the detector error
// ------------------------------------------------------------------------------------------------

namespace {

struct WholeRun {
    std::string path;
    double      t_step, stop, first_error;
};

// Run A's step response with a first-order pattern of C and P on top: divider edge j sits the
// accumulated pattern's VCO cycles away from its reference edge.
WholeRun whole_run(double pattern_sign) {
    const double vco = t_ref / nf, first = 20e-9, settled = 200e-12;
    const std::size_t cycles = 260, at_step = 130;

    std::vector<int> c, p;
    double fraction = 0.0;
    for (std::size_t m = 0; m < cycles + 2; ++m) {
        fraction += 0.6;
        c.push_back(fraction >= 1.0 ? 26 : 25);
        if (fraction >= 1.0) fraction -= 1.0;
        p.push_back(static_cast<int>((3 * m) % 8));
    }

    std::vector<double> ref, div{first - 3 * t_ref, first - 2 * t_ref, first - t_ref};
    double pattern = 0.0;
    for (std::size_t k = 0; k < cycles; ++k) {
        const std::size_t j = k + 3;
        pattern += c[j - 2] + (p[j - 2] - p[j - 3]) / 8.0 - nf;
        double error = settled;
        if (k >= at_step && k < at_step + 10) error = settled - step;
        else if (k >= at_step + 10 && k < at_step + 20) error = settled + step / 2;
        else if (k >= at_step + 20 && k < at_step + 25) error = settled + 0.15 * step;
        ref.push_back(first + t_ref * static_cast<double>(k) + (k >= at_step ? step : 0.0));
        div.push_back(ref.back() + error + pattern_sign * pattern * vco);
    }
    const double stop = ref.back() + t_ref;

    Waves waves{{"v(refclk)", clock(ref, stop)}, {"v(divclk)", clock(div, stop)}};
    add_codes(waves, div, c, p, -1, stop);
    add_vco(waves, vco, stop);
    add_supplies(waves, stop);
    return {write_raw("whole.raw", waves, stop), ref[at_step], stop, div[3] - ref[0]};
}

}  // namespace

TEST_CASE("loop-whole takes the modulator's pattern out of the error before the step figures") {
    const auto run = whole_run(1.0);
    const auto result = tool("loop-whole --raw " + run.path + " --vddd 1.2 --vdda 3.3 --tstop " + number(run.stop) +
                             " --tstep " + number(run.t_step) + " --nf 25.6");
    REQUIRE(result.status == 0);
    const auto& figure = result.figures;
    CHECK(std::abs(figure.at("freq_err_ppm")) < 1e-2);
    CHECK(figure.at("count_errors") == 0);
    CHECK(figure.at("step_peak_ps") == near(150, 1e-4));
    CHECK(figure.at("step_settle_ns") == near(200, 1e-4));
    CHECK(std::abs(figure.at("settle_before_step_ps")) < 1e-3);
    CHECK(std::abs(figure.at("step_baseline_shift_ps")) < 1e-3);
    CHECK(figure.at("first_error_ps") == near(run.first_error * 1e12, 1e-4));
    CHECK(figure.at("power_mw") == near(39, 1e-6));

    // the pattern the other way round is not the logic's
    const auto reversed = whole_run(-1.0);
    const auto wrong = tool("loop-whole --raw " + reversed.path + " --vddd 1.2 --vdda 3.3 --tstop " +
                            number(reversed.stop) + " --tstep " + number(reversed.t_step) + " --nf 25.6");
    CHECK((wrong.status != 0 || wrong.figures.at("step_peak_ps") != near(150, 1e-2)));
}

// ------------------------------------------------------------------------------------------------
// Pump pulses
// ------------------------------------------------------------------------------------------------

namespace {

constexpr double pulse_t0 = 10e-9;

// The pump's current follows its drives: up_current while UP is high, dn_current out while DN is
// high, an edge charge after each fall, a steady idle current. Drives from their rising times.
struct PulseWaves {
    Wave up, dn, current, vctrl;
    double up_current = 100e-6, dn_current = 90e-6, edge_charge = 2e-15, idle = 1e-9;

    PulseWaves() {
        for (Wave* wave : {&up, &dn, &current}) wave->add(0, 0);
        current.v[0] = idle;
        vctrl.add(0, 0.5);
    }

    void pulse(bool is_up, double start, double width) {
        Wave& drive  = is_up ? up : dn;
        const double height = is_up ? up_current : -dn_current;
        const double spike  = (is_up ? 1 : -1) * edge_charge / 100e-12;
        drive.add(start - 10e-12, 0);
        drive.add(start + 10e-12, vddd);
        drive.add(start + width - 10e-12, vddd);
        drive.add(start + width + 10e-12, 0);
        current.add(start - 10e-12, idle);
        current.add(start + 10e-12, idle + height);
        current.add(start + width - 10e-12, idle + height);
        current.add(start + width + 10e-12, idle);
        current.add(start + width + 100e-12, idle);
        current.add(start + width + 200e-12, idle + spike);
        current.add(start + width + 300e-12, idle);
    }

    void level(double time, double value) {
        vctrl.add(time, vctrl.v.back());
        vctrl.add(time + 1e-9, value);
    }

    std::string write(const std::string& name, double stop) {
        for (Wave* wave : {&up, &dn, &current, &vctrl}) wave->add(stop, wave->v.back());
        return write_raw(name, {{"v(up)", up}, {"v(dn)", dn}, {"vamm#branch", current}, {"v(vctrl)", vctrl}}, stop);
    }
};

// one code, levels 0.5 and 1.5 V, each after a settling slot: an idle slot, a settling pair of
// pulses and the pairs of widths a and b, UP in each slot's first half and DN in its second;
// then the widths run at 1.5 V, one short width and one long
std::pair<std::string, std::string> pulse_runs(double sign) {
    PulseWaves run;
    run.up_current *= sign;
    run.dn_current *= sign;
    for (int level = 0; level < 2; ++level) {
        const double begin = pulse_t0 + level * 40e-9;
        if (level == 1) run.level(begin, 1.5);
        const double block = begin + 8e-9;
        run.pulse(true, block + 8.5e-9, 1.8e-9);
        run.pulse(false, block + 12.5e-9, 1.8e-9);
        run.pulse(true, block + 16.5e-9, 0.6e-9);
        run.pulse(false, block + 20.5e-9, 0.6e-9);
        run.pulse(true, block + 24.5e-9, 1.8e-9);
        run.pulse(false, block + 28.5e-9, 1.8e-9);
    }
    PulseWaves widths;
    widths.up_current *= sign;
    widths.dn_current *= sign;
    widths.level(0, 1.5);
    widths.pulse(true, pulse_t0 + 17e-9, 1.0e-9);
    widths.pulse(false, pulse_t0 + 25e-9, 1.0e-9);
    widths.pulse(true, pulse_t0 + 33e-9, 4e-9);
    widths.pulse(false, pulse_t0 + 49e-9, 4e-9);
    return {run.write("pulses.raw", pulse_t0 + 82e-9), widths.write("widths.raw", pulse_t0 + 66e-9)};
}

std::string pulse_options(const std::string& raw, const std::string& widths) {
    return "pump-pulses --raw " + raw + " --widths-raw " + widths + " --vddd 1.2 --settle-slots 1 --t0 " + number(pulse_t0)
           + " --codes 0 --level-keys 3,5 --width-codes 0 --short 1 --long 1";
}

}  // namespace

TEST_CASE("pump-pulses gives the built currents, edge charges and widths") {
    const auto [raw, widths] = pulse_runs(1.0);
    const auto result = tool(pulse_options(raw, widths));
    REQUIRE(result.status == 0);
    const auto& f = result.figures;
    CHECK(f.at("cp_pulse_vgrid_03") == near(0.5, 1e-6));
    CHECK(f.at("cp_pulse_vgrid_05") == near(1.5, 1e-6));
    CHECK(f.at("cp_pulse_up_i_00_05") == near(100e-6, 1e-6));
    CHECK(f.at("cp_pulse_dn_i_00_03") == near(90e-6, 1e-6));
    CHECK(f.at("cp_pulse_up_q_00_03") == near(2e-15, 1e-4));
    CHECK(f.at("cp_pulse_dn_q_00_05") == near(2e-15, 1e-4));
    CHECK(f.at("cp_pulse_idle_00") == near(8e-18, 1e-4));
    CHECK(f.at("cp_pulse_up_wa") == near(0.6e-9, 1e-6));
    CHECK(f.at("cp_pulse_dn_wb") == near(1.8e-9, 1e-6));
    CHECK(f.at("cp_width_up_w_00_01") == near(4e-9, 1e-6));
    CHECK(f.at("cp_width_up_q_00_01") == near(400e-15 + 2e-15, 1e-4));
    CHECK(std::abs(f.at("cp_width_line_err_pct_00")) < 1e-3);
    CHECK(std::abs(f.at("cp_width_long_err_pct_00")) < 1e-3);
    // UP against DN at 0.6 ns: (62 - 56) / 59 fC
    CHECK(f.at("cp_pulse_mismatch_pct") == near(2 * (62.0 - 56.0) / (62.0 + 56.0) * 100, 1e-4));
}

TEST_CASE("pump-pulses without the widths run gives the curves alone") {
    const auto [raw, widths] = pulse_runs(1.0);
    const auto result = tool("pump-pulses --raw " + raw + " --vddd 1.2 --settle-slots 1 --t0 " + number(pulse_t0)
                             + " --codes 0 --level-keys 3,5");
    REQUIRE(result.status == 0);
    CHECK(result.figures.at("cp_pulse_up_i_00_03") == near(100e-6, 1e-6));
    CHECK(result.figures.count("cp_width_line_err_pct_00") == 0);
}

TEST_CASE("pump-pulses fails on a swapped sign, a garbled file or a missing option") {
    const auto [swapped, swapped_widths] = pulse_runs(-1.0);
    CHECK(tool(pulse_options(swapped, swapped_widths)).status != 0);
    const auto [raw, widths] = pulse_runs(1.0);
    const auto folder = std::filesystem::temp_directory_path() / ("fracn_tool_tests_" + std::to_string(getpid()));
    const auto garbled = (folder / "garbled.raw").string();
    std::ofstream(garbled) << "Title: pulses\nNo. Variables: three\n";
    CHECK(tool(pulse_options(garbled, widths)).status != 0);
    CHECK(tool(pulse_options(raw, garbled)).status != 0);
    CHECK(tool("pump-pulses --raw " + raw + " --widths-raw " + widths + " --vddd 1.2").status != 0);
    // a schedule that the run does not hold: a third level
    CHECK(tool("pump-pulses --raw " + raw + " --widths-raw " + widths + " --vddd 1.2 --settle-slots 1 --t0 " + number(pulse_t0)
               + " --codes 0 --level-keys 0,1,2 --width-codes 0 --short 1 --long 1").status != 0);
    // level keys that do not rise, a width code not run
    CHECK(tool("pump-pulses --raw " + raw + " --vddd 1.2 --settle-slots 1 --t0 " + number(pulse_t0) + " --codes 0 --level-keys 5,3")
              .status != 0);
    CHECK(tool("pump-pulses --raw " + raw + " --widths-raw " + widths + " --vddd 1.2 --settle-slots 1 --t0 " + number(pulse_t0)
               + " --codes 0 --level-keys 3,5 --width-codes 1 --short 1 --long 1").status != 0);
}
