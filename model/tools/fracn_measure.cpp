// ------------------------------------------------------------------------------------------------
// fracn_measure: bench figures from ngspice raw files
// ------------------------------------------------------------------------------------------------

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "measure/measure.hpp"

using namespace fracn::measure;

namespace {

// ------------------------------------------------------------------------------------------------
// Command line
// ------------------------------------------------------------------------------------------------

const char* usage = R"(usage: fracn_measure COMMAND [options]

  loop-settle   --raw F --vddd V --tstop T --tstep T --nf N [--step S] [--f-ref F]
  settle-state  --raw F --vddd V --tstop T
  loop-lock     --raw F --vddd V --vdda V --tstop T
  loop-whole    --raw F --vddd V --vdda V --tstop T --tstep T --nf N [--step S] [--f-ref F]
  first-edge    --raw F --level V [--net divclk] [--after T]
  state         --raw F [--settled P,N --above V]
  ring-fit      CURRENT FREQUENCY VOLTAGE ... (four points or more)
  total         NAME VALUE ...
  pump-pulses   --raw F --vddd V --t0 T --settle-slots N --codes C,C,... --level-keys K,K,...
                [--widths-raw F --width-codes C,C --short N --long N]

Every figure is printed as 'name = number'; the exit status is non-zero when one can't be made.
)";

struct Options {
    std::string                        command;
    std::map<std::string, std::string> named;
    std::vector<std::string>           positional;

    std::string text(const std::string& key) const {
        const auto found = named.find(key);
        if (found == named.end()) throw Unmeasured(command + ": --" + key + " is required");
        return found->second;
    }

    double number(const std::string& key) const { return parse(text(key), key); }

    double number(const std::string& key, double fallback) const {
        return named.count(key) ? number(key) : fallback;
    }

    static double parse(const std::string& value, const std::string& what) {
        char* end = nullptr;
        const double number = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(number))
            throw Unmeasured(what + ": '" + value + "' is not a finite number");
        return number;
    }
};

Options parse(int count, char** words) {
    Options options;
    if (count < 2) throw Unmeasured("no command");
    options.command = words[1];
    for (int k = 2; k < count; ++k) {
        const std::string word = words[k];
        if (word.rfind("--", 0) == 0 && word.size() > 2) {
            if (k + 1 >= count) throw Unmeasured(word + " has no value");
            options.named[word.substr(2)] = words[++k];
        } else {
            options.positional.push_back(word);
        }
    }
    return options;
}

// ------------------------------------------------------------------------------------------------
// Output
// ------------------------------------------------------------------------------------------------

void print(const std::string& name, double value, const char* format = "%.6g") {
    if (!std::isfinite(value)) throw Unmeasured(name + ": no finite value");
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    std::cout << name << " = " << text << std::endl;
}

void print_count(const std::string& name, double value) { print(name, value, "%.0f"); }

std::string seconds(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g s", value);
    return text;
}

// ------------------------------------------------------------------------------------------------
// Loop runs
// ------------------------------------------------------------------------------------------------

constexpr std::size_t settled_cycles = 32;
constexpr double      pair_window    = 4e-9;     // half the 125 MHz reference period

// a run's detector edges and pairs
struct Run {
    Raw                 raw;
    const std::vector<double>* t = nullptr;
    std::vector<double> ref, div;
    std::vector<Pair>   pairs;
    std::vector<double> errors;
};

Run load(const Options& options) {
    Run run;
    run.raw = read_raw(options.text("raw"));
    run.t   = &column(run.raw, "time");
    if (run.t->empty()) throw Unmeasured("the run saved no time point");

    const double tstop = options.number("tstop");
    if (run.t->back() < tstop * 0.999)
        throw Unmeasured("the run stopped at " + seconds(run.t->back()) + " of " + seconds(tstop));

    const double half = options.number("vddd") / 2;
    run.ref    = crossings(*run.t, column(run.raw, "refclk"), half, Edge::rising);
    run.div    = crossings(*run.t, column(run.raw, "divclk"), half, Edge::rising);
    run.pairs  = pair_edges(run.ref, run.div, pair_window);
    run.errors = time_errors(run.pairs);
    return run;
}

double tail_mean(const std::vector<double>& values, std::size_t from_end, std::size_t to_end) {
    if (values.size() < from_end) throw Unmeasured("fewer than " + std::to_string(from_end) + " detector comparisons");
    return mean(values, values.size() - from_end, values.size() - to_end);
}

// VCO cycles at each time, from the ring's rising zero crossings
std::vector<double> vco_edges(const Run& run) {
    const auto& positive = column(run.raw, "xtop.ph0_p");
    const auto& negative = column(run.raw, "xtop.ph0_n");
    std::vector<double> difference(positive.size());
    for (std::size_t k = 0; k < positive.size(); ++k) difference[k] = positive[k] - negative[k];
    return crossings(*run.t, difference, 0.0, Edge::rising);
}

// the logic's C and P in each divider cycle
void codes(const Run& run, double threshold, std::vector<int>& c, std::vector<int>& p) {
    std::vector<double> middle;
    for (std::size_t j = 0; j + 1 < run.div.size(); ++j) middle.push_back(0.5 * (run.div[j] + run.div[j + 1]));
    std::vector<const std::vector<double>*> c_bits, p_bits;
    for (const auto* name : {"c5", "c4", "c3", "c2", "c1", "c0"}) c_bits.push_back(&column(run.raw, name));
    for (const auto* name : {"p2", "p1", "p0"}) p_bits.push_back(&column(run.raw, name));
    c = decode(*run.t, c_bits, threshold, middle);
    p = decode(*run.t, p_bits, threshold, middle);
}

double power_mw(const Run& run, const Options& options, double t0, double t1) {
    const auto& vdda = column(run.raw, "i(vdda)");
    const auto& vddd = column(run.raw, "i(vddd)");
    std::vector<double> power(vdda.size());
    for (std::size_t k = 0; k < power.size(); ++k)
        power[k] = -(options.number("vdda") * vdda[k] + options.number("vddd") * vddd[k]);
    return window_mean(*run.t, power, t0, t1) * 1e3;
}

double frequency_error_ppm(double cycles, double t0, double t1, const Options& options) {
    const double target = options.number("nf") * options.number("f-ref", 125e6);
    return std::abs(cycles / (t1 - t0) / target - 1) * 1e6;
}

// The step figures of the error about its settled value (mean of the last 32 comparisons): the
// overshoot, the settling to 10% of the step, the drift before the step, the settled shift.
void step_figures(const std::vector<double>& ref, const std::vector<double>& error, const Options& options) {
    const double t_step = options.number("tstep"), step = options.number("step", 300e-12);
    std::size_t at = 0;
    for (std::size_t k = 1; k < ref.size(); ++k)
        if (std::abs(ref[k] - t_step) < std::abs(ref[at] - t_step)) at = k;
    if (at < 64 || ref.size() - at < 96) throw Unmeasured("the step is too near an end of the run");

    const double settled = tail_mean(error, settled_cycles, 0);
    std::vector<double> about(error.size());
    for (std::size_t k = 0; k < error.size(); ++k) about[k] = error[k] - settled;
    const auto response = step_response(ref, about, t_step, step, settled_cycles);
    const double before_step = mean(error, at - 32, at);

    print("step_peak_ps", response.peak * 1e12);
    print("step_settle_ns", response.settle * 1e9);
    print("settle_before_step_ps", std::abs(mean(error, at - 64, at - 32) - before_step) * 1e12);
    print("step_baseline_shift_ps", (settled - before_step) * 1e12);
}

// vctrl's slope in mV/us between the means of the two 32-cycle windows that end at reference edge last
double vctrl_drift_mv_us(const Run& run, std::size_t last) {
    if (last < 64 || last >= run.ref.size()) throw Unmeasured("fewer than 64 reference cycles before a drift window's end");
    const auto& vctrl = column(run.raw, "xtop.vctrl");
    const double t0 = run.ref[last - 64], t1 = run.ref[last - 32], t2 = run.ref[last];
    const double early = window_mean(*run.t, vctrl, t0, t1), late = window_mean(*run.t, vctrl, t1, t2);
    return (late - early) / (0.5 * (t2 - t0)) * 1e-3;
}

// run A: behavioural oscillator, its phase in cycles saved as bhv_theta
void loop_settle(const Options& options) {
    const auto run = load(options);
    if (run.ref.size() < 65) throw Unmeasured("fewer than 65 reference edges");
    const double t0 = run.ref[run.ref.size() - 65], t1 = run.ref.back();
    const auto& theta = column(run.raw, "bhv_theta");

    print("freq_err_ppm", frequency_error_ppm(sample(*run.t, theta, t1) - sample(*run.t, theta, t0), t0, t1, options));
    print("phase_drift_ps", std::abs(tail_mean(run.errors, 64, 32) - tail_mean(run.errors, 32, 0)) * 1e12);
    step_figures(run.ref, run.errors, options);
    print("locked_error_ps", tail_mean(run.errors, 32, 0) * 1e12);
    print("first_error_ps", run.errors.front() * 1e12);

    // drift of the baseline: over the run's last 64 cycles and the 64 before the step
    std::size_t at = 0;
    for (std::size_t k = 1; k < run.ref.size(); ++k)
        if (std::abs(run.ref[k] - options.number("tstep")) < std::abs(run.ref[at] - options.number("tstep"))) at = k;
    print("vctrl_drift_mv_us", vctrl_drift_mv_us(run, run.ref.size() - 1));
    print("vctrl_drift_before_step_mv_us", vctrl_drift_mv_us(run, at - 1));
}

// run A to the step: the filter's state and the detector error for run B's start
void settle_state(const Options& options) {
    const auto run = load(options);
    const double error = tail_mean(run.errors, 32, 0);
    print("state_vctrl", column(run.raw, "xtop.vctrl").back(), "%.10g");
    print("state_nz", column(run.raw, "xtop.xlpf.nz").back(), "%.10g");
    print("state_err", error, "%.10g");
    print("locked_start_err_ps", error * 1e12);
}

// run B: every block transistors, the last ten comparisons judged
void loop_lock(const Options& options) {
    const auto run = load(options);
    if (run.ref.size() < 11)
        throw Unmeasured("the locked run saw " + std::to_string(run.ref.size()) + " reference edges, fewer than eleven");
    std::vector<int> c, p;
    codes(run, options.number("vddd") / 2, c, p);

    std::vector<std::size_t> judged;
    const std::vector<Pair> last(run.pairs.end() - 10, run.pairs.end());
    for (const auto& pair : last) {
        if (pair.div_index < 3) throw Unmeasured("a judged divider edge has no known C and P: run longer");
        judged.push_back(pair.div_index);
    }
    const auto signs = sign_errors(*run.t, column(run.raw, "xtop.vctrl"), last);

    print_count("count_errors", count_errors(vco_edges(run), run.div, c, p, judged));
    print_count("sign_errors", signs.errors);
    print_count("sign_unjudged", signs.unjudged);
    print("power_mw", power_mw(run, options, run.ref[run.ref.size() - 9], run.ref.back()));
    print("locked_err_ps", tail_mean(run.errors, 10, 0) * 1e12);
}

// the whole transistor loop: the modulator's pattern taken out of the error before the step figures
void loop_whole(const Options& options) {
    const auto run = load(options);
    if (run.ref.size() < 65) throw Unmeasured("fewer than 65 reference edges");
    const double t0 = run.ref[run.ref.size() - 65], t1 = run.ref.back();
    const auto vco = vco_edges(run);
    const auto cycles = cycles_at(vco, {t0, t1});
    std::vector<int> c, p;
    codes(run, options.number("vddd") / 2, c, p);

    print("freq_err_ppm", frequency_error_ppm(cycles[1] - cycles[0], t0, t1, options));
    print("phase_drift_ps", std::abs(tail_mean(run.errors, 64, 32) - tail_mean(run.errors, 32, 0)) * 1e12);

    std::vector<std::size_t> judged;
    for (auto pair = run.pairs.end() - 10; pair != run.pairs.end(); ++pair) judged.push_back(pair->div_index);
    print_count("count_errors", count_errors(vco, run.div, c, p, judged));

    // accumulated pattern at each divider edge, in reference time
    const double nf = options.number("nf"), f_ref = options.number("f-ref", 125e6);
    std::vector<double> pattern(run.div.size(), 0.0);
    for (std::size_t j = 3; j < run.div.size(); ++j)
        pattern[j] = pattern[j - 1] + (cycle_count(c, p, j) - nf);
    std::vector<double> corrected(run.errors.size());
    for (std::size_t i = 0; i < corrected.size(); ++i)
        corrected[i] = run.errors[i] - pattern[run.pairs[i].div_index] / (nf * f_ref);
    step_figures(run.ref, corrected, options);

    print("first_error_ps", run.errors.front() * 1e12);
    print("power_mw", power_mw(run, options, t0, t1));
}

// ------------------------------------------------------------------------------------------------
// Helpers of the bench driver
// ------------------------------------------------------------------------------------------------

// the first rising edge of a net after a time
void first_edge(const Options& options) {
    const auto raw = read_raw(options.text("raw"));
    const auto net = options.named.count("net") ? options.text("net") : std::string("divclk");
    const double after = options.number("after", 1e-9);
    for (const double edge : crossings(column(raw, "time"), column(raw, net), options.number("level"), Edge::rising))
        if (edge > after) {
            print("first_edge", edge, "%.12g");
            return;
        }
    throw Unmeasured(net + " made no rising edge after " + seconds(after));
}

// every node voltage at the last point, or at the last point where |P - N| exceeds a level
void state(const Options& options) {
    const auto raw = read_raw(options.text("raw"));
    const auto& time = column(raw, "time");
    if (time.empty()) throw Unmeasured("the run saved no time point");
    std::size_t at = time.size() - 1;
    if (options.named.count("settled")) {
        const auto pair = options.text("settled");
        const auto comma = pair.find(',');
        if (comma == std::string::npos) throw Unmeasured("--settled takes two nets, P,N");
        const auto& positive = column(raw, pair.substr(0, comma));
        const auto& negative = column(raw, pair.substr(comma + 1));
        const double level = options.number("above");
        std::size_t k = time.size();
        while (k-- > 0 && !(std::abs(positive[k] - negative[k]) > level)) {}
        if (k == static_cast<std::size_t>(-1))
            throw Unmeasured(pair + " never parted by over " + options.text("above") + " V in the saved points");
        at = k;
    }
    print("state_time", time[at], "%.12g");
    for (std::size_t index = 0; index < raw.names.size(); ++index) {
        const auto& name = raw.names[index];
        if (name == "time" || name.rfind("i(", 0) == 0 || name.find('#') != std::string::npos) continue;
        print(name, raw.columns[index][at], "%.10g");
    }
}

// f(itune) of the ring as a parabola, its tune voltage as a line
void ring_fit(const Options& options) {
    const auto& words = options.positional;
    if (words.size() < 12 || words.size() % 3 != 0) throw Unmeasured("ring-fit takes four points or more of three numbers");
    std::vector<double> current, frequency, voltage;
    for (std::size_t k = 0; k < words.size(); k += 3) {
        current.push_back(Options::parse(words[k], "current"));
        frequency.push_back(Options::parse(words[k + 1], "frequency"));
        voltage.push_back(Options::parse(words[k + 2], "voltage"));
    }
    const auto curve = polyfit(current, frequency, 2);
    const auto line  = polyfit(current, voltage, 1);
    std::vector<double> misfit;
    for (std::size_t k = 0; k < current.size(); ++k)
        misfit.push_back((curve[0] + curve[1] * current[k] + curve[2] * current[k] * current[k]) / frequency[k] - 1);

    print("fa", curve[0], "%.10g");
    print("fb", curve[1], "%.10g");
    print("fc", curve[2], "%.10g");
    print("vit", line[0], "%.10g");
    print("rit", line[1], "%.10g");
    print("settle_ring_fit_err_pct", std::abs(largest_magnitude(misfit).value) * 100);
}

// ------------------------------------------------------------------------------------------------
// Pump pulses (benches/blocks_cp_pulse.sp and blocks_cp_widths.sp)
// ------------------------------------------------------------------------------------------------

constexpr double pulse_slot_length = 8e-9;     // one reference period
constexpr double window_low        = 0.85;     // the Vctrl window, 0.9 to 1.9 V, and 50 mV
constexpr double window_high       = 1.95;

struct PulseRun {
    Raw                        raw;
    const std::vector<double>* t = nullptr;
    const std::vector<double>* current = nullptr;
    const std::vector<double>* up = nullptr;
    const std::vector<double>* dn = nullptr;
    const std::vector<double>* vctrl = nullptr;
    double                     level = 0;

    PulseSlot slot(double start, double length = pulse_slot_length) const {
        return pulse_slot(*t, *current, *up, *dn, *vctrl, start, length, level);
    }
};

PulseRun load_pulses(const std::string& path, double vddd) {
    PulseRun run;
    run.raw     = read_raw(path);
    run.t       = &column(run.raw, "time");
    run.current = &column(run.raw, "i(vamm)");
    run.up      = &column(run.raw, "up");
    run.dn      = &column(run.raw, "dn");
    run.vctrl   = &column(run.raw, "vctrl");
    run.level   = vddd / 2;
    return run;
}

std::string two(int k) {
    char text[16];
    std::snprintf(text, sizeof text, "%02d", k);
    return text;
}

// A slot that must hold one pulse of one drive and none of the other
void expect(const PulseSlot& slot, bool up, bool dn, double start) {
    if ((slot.up > 0) != up || (slot.dn > 0) != dn)
        throw Unmeasured("pulse slot at " + std::to_string(start * 1e9) + " ns: UP " + std::to_string(slot.up * 1e12)
                         + " ps and DN " + std::to_string(slot.dn * 1e12) + " ps, not the schedule's pulses");
}

// a comma-separated list of whole numbers
std::vector<int> integers(const Options& options, const std::string& key) {
    const std::string text = options.text(key);
    std::vector<int> values;
    std::size_t from = 0;
    while (from <= text.size()) {
        const std::size_t comma = std::min(text.find(',', from), text.size());
        const double value = Options::parse(text.substr(from, comma - from), key);
        if (value != std::floor(value) || value < 0) throw Unmeasured(key + ": '" + text + "' holds no whole number");
        values.push_back(static_cast<int>(value));
        from = comma + 1;
    }
    return values;
}

// The pulse deck from t0, for each level in rising order: vctrl steps at the start of a settling
// time of settle slots of 8 ns, then a block of four 8 ns slots for each code, the codes in the
// order given at the even levels and reversed at the odd ones. A block's first slot is idle
// after the code's step, its second settles the latches with a pair of pulses, its third holds
// an UP pulse of width a in its first half and a DN pulse of width a in its second half, its
// fourth the same of width b, so UP and DN each come every 8 ns as in the loop. The level keys
// name each level's place on the parameter file's grid. Then the widths run: per width code an
// idle slot after a settling one, short widths in 8 ns slots and long ones in 16 ns slots, UP
// then DN. Charges are of the pulse alone, the idle charge of its window taken off, DN's as
// magnitudes; a code's idle charge of a period is the one at the level nearest vmid.
void pump_pulses(const Options& options) {
    const double           vddd   = options.number("vddd");
    const double           t0     = options.number("t0");
    const int              settle = static_cast<int>(options.number("settle-slots"));
    const std::vector<int> order  = integers(options, "codes");
    const std::vector<int> keys   = integers(options, "level-keys");
    const int              codes  = *std::max_element(order.begin(), order.end()) + 1;
    const int              levels = static_cast<int>(keys.size());
    if (levels < 2) throw Unmeasured("pump-pulses: fewer than two levels");
    if (settle < 1) throw Unmeasured("pump-pulses: no settling slot");
    for (std::size_t k = 1; k < keys.size(); ++k)
        if (!(keys[k] > keys[k - 1])) throw Unmeasured("pump-pulses: the level keys do not rise");
    std::vector<int> seen(codes, 0);
    for (const int code : order)
        if (seen[code]++) throw Unmeasured("pump-pulses: code " + std::to_string(code) + " given twice");
    const double half  = pulse_slot_length / 2;
    const double block = 4 * pulse_slot_length;
    const double span  = settle * pulse_slot_length + static_cast<double>(order.size()) * block;
    std::vector<std::pair<std::string, double>> lines;

    // charge against code and vctrl
    const PulseRun run = load_pulses(options.text("raw"), vddd);
    std::vector<double> vgrid(levels, 0.0), up_a, up_b, dn_a, dn_b, idles(codes, 0.0), idle_at(codes, 1e9);
    std::vector<std::vector<PulseLine>> up_lines(codes), dn_lines(codes);
    for (const int code : order) {
        up_lines[code].resize(levels);
        dn_lines[code].resize(levels);
    }
    for (int level = 0; level < levels; ++level) {
        const double begin = t0 + level * span + settle * pulse_slot_length;
        for (std::size_t place = 0; place < order.size(); ++place) {
            const int    code  = order[level % 2 == 0 ? place : order.size() - 1 - place];
            const double start = begin + static_cast<double>(place) * block;
            const PulseSlot idle = run.slot(start + half, half);
            expect(idle, false, false, start + half);
            PulseSlot windows[4];
            for (int k = 0; k < 4; ++k) {
                const double from = start + 2 * pulse_slot_length + k * half;
                windows[k] = run.slot(from, half);
                expect(windows[k], k % 2 == 0, k % 2 == 1, from);
            }
            // judge the signs inside the Vctrl window; near a rail one side runs out of headroom
            const double vctrl  = 0.5 * (windows[0].vctrl + windows[1].vctrl);
            const bool   judged = vctrl >= window_low && vctrl <= window_high;
            up_lines[code][level] = pulse_line(windows[0].up, windows[0].charge, windows[2].up, windows[2].charge,
                                               idle.charge, +1, judged);
            dn_lines[code][level] = pulse_line(windows[1].dn, windows[1].charge, windows[3].dn, windows[3].charge,
                                               idle.charge, -1, judged);
            if (std::abs(vctrl - 1.4) < std::abs(idle_at[code] - 1.4)) {
                idles[code]   = idle.charge;                       // a half slot: one window
                idle_at[code] = vctrl;
            }
            vgrid[level] += vctrl / static_cast<double>(order.size());
            up_a.push_back(windows[0].up);
            dn_a.push_back(windows[1].dn);
            up_b.push_back(windows[2].up);
            dn_b.push_back(windows[3].dn);
        }
    }
    for (int level = 1; level < levels; ++level)
        if (!(vgrid[level] > vgrid[level - 1])) throw Unmeasured("pump-pulses: the vctrl levels do not rise");

    for (int level = 0; level < levels; ++level) lines.push_back({"cp_pulse_vgrid_" + two(keys[level]), vgrid[level]});
    for (const int code : order)
        for (int level = 0; level < levels; ++level) {
            const std::string at = two(code) + "_" + two(keys[level]);
            lines.push_back({"cp_pulse_up_i_" + at, up_lines[code][level].current});
            lines.push_back({"cp_pulse_up_q_" + at, up_lines[code][level].edge});
            lines.push_back({"cp_pulse_dn_i_" + at, dn_lines[code][level].current});
            lines.push_back({"cp_pulse_dn_q_" + at, dn_lines[code][level].edge});
        }
    for (const int code : order) lines.push_back({"cp_pulse_idle_" + two(code), 2 * idles[code]});
    const std::size_t count = up_a.size();
    lines.push_back({"cp_pulse_up_wa", mean(up_a, 0, count)});
    lines.push_back({"cp_pulse_up_wb", mean(up_b, 0, count)});
    lines.push_back({"cp_pulse_dn_wa", mean(dn_a, 0, count)});
    lines.push_back({"cp_pulse_dn_wb", mean(dn_b, 0, count)});

    // charge against width, and its distance from the line of the same code at the level nearest
    const bool             with_widths = options.named.count("widths-raw") > 0;
    const std::vector<int> width_codes = with_widths ? integers(options, "width-codes") : std::vector<int>{};
    const int              shorts      = with_widths ? static_cast<int>(options.number("short")) : 0;
    const int              longs       = with_widths ? static_cast<int>(options.number("long")) : 0;
    if (with_widths && shorts < 1) throw Unmeasured("pump-pulses: no short width");
    const PulseRun widths = with_widths ? load_pulses(options.text("widths-raw"), vddd) : PulseRun{};
    const double per_code = 2 * pulse_slot_length * (1 + shorts + 2 * longs);
    for (std::size_t m = 0; m < width_codes.size(); ++m) {
        const int code = width_codes[m];
        if (code >= codes || up_lines[code].empty())
            throw Unmeasured("pump-pulses: width code " + std::to_string(code) + " not run");
        const double base = t0 + m * per_code;
        const PulseSlot idle = widths.slot(base + pulse_slot_length);
        expect(idle, false, false, base + pulse_slot_length);
        int nearest = 0;
        for (int level = 0; level < levels; ++level)
            if (std::abs(vgrid[level] - idle.vctrl) < std::abs(vgrid[nearest] - idle.vctrl)) nearest = level;
        const PulseLine up_line = up_lines[code][nearest], dn_line = dn_lines[code][nearest];
        double worst_short = 0, worst_long = 0;
        for (int j = 0; j < shorts + longs; ++j) {
            const bool   wide   = j >= shorts;
            const double length = wide ? 2 * pulse_slot_length : pulse_slot_length;
            const double start  = wide ? base + 2 * pulse_slot_length * (1 + shorts) + 2 * length * (j - shorts)
                                       : base + 2 * pulse_slot_length * (1 + j);
            const PulseSlot up = widths.slot(start, length), dn = widths.slot(start + length, length);
            expect(up, true, false, start);
            expect(dn, false, true, start + length);
            const double idle_share = idle.charge * length / pulse_slot_length;
            const double q_up = up.charge - idle_share, q_dn = -(dn.charge - idle_share);
            if (!(q_up > 0) || !(q_dn > 0))
                throw Unmeasured("pump-pulses: a width pulse moves charge against its sign at " + std::to_string(start * 1e9) + " ns");
            const std::string at = two(code) + "_" + two(j);
            lines.push_back({"cp_width_up_w_" + at, up.up});
            lines.push_back({"cp_width_up_q_" + at, q_up});
            lines.push_back({"cp_width_dn_w_" + at, dn.dn});
            lines.push_back({"cp_width_dn_q_" + at, q_dn});
            const double miss = std::max(std::abs(q_up / (up_line.edge + up_line.current * up.up) - 1),
                                         std::abs(q_dn / (dn_line.edge + dn_line.current * dn.dn) - 1));
            (wide ? worst_long : worst_short) = std::max(wide ? worst_long : worst_short, miss);
        }
        lines.push_back({"cp_width_line_err_pct_" + two(code), worst_short * 100});
        lines.push_back({"cp_width_long_err_pct_" + two(code), worst_long * 100});
    }

    // UP against DN at width a, over the codes, inside the Vctrl window 0.9 to 1.9 V
    double worst = 0;
    const double width = mean(up_a, 0, count);
    for (const int code : order)
        for (int level = 0; level < levels; ++level) {
            if (vgrid[level] < window_low || vgrid[level] > window_high) continue;
            const double q_up = up_lines[code][level].edge + up_lines[code][level].current * width;
            const double q_dn = dn_lines[code][level].edge + dn_lines[code][level].current * width;
            const double miss = 2 * (q_up - q_dn) / (q_up + q_dn) * 100;
            if (std::abs(miss) > std::abs(worst)) worst = miss;
        }
    lines.push_back({"cp_pulse_mismatch_pct", worst});

    for (const auto& [name, value] : lines) print(name, value, "%.8g");
}

// sum of counts from several runs
void total(const Options& options) {
    const auto& words = options.positional;
    if (words.size() < 2) throw Unmeasured("total takes a name and one value or more");
    double sum = 0.0;
    for (std::size_t k = 1; k < words.size(); ++k) sum += Options::parse(words[k], words[0]);
    print_count(words[0], sum);
}

// least of the given values, for a figure that the worst of several runs sets
void least(const Options& options) {
    const auto& words = options.positional;
    if (words.size() < 2) throw Unmeasured("least takes a name and one value or more");
    std::vector<double> values;
    for (std::size_t k = 1; k < words.size(); ++k) values.push_back(Options::parse(words[k], words[0]));
    print(words[0], lowest(values).value);
}

}  // namespace

int main(int count, char** words) {
    const std::map<std::string, void (*)(const Options&)> commands{
        {"loop-settle", loop_settle}, {"settle-state", settle_state}, {"loop-lock", loop_lock},
        {"loop-whole", loop_whole},   {"first-edge", first_edge},     {"state", state},
        {"ring-fit", ring_fit},       {"total", total},               {"least", least},
        {"pump-pulses", pump_pulses}};
    if (count < 2) {
        std::cerr << usage;
        return 2;
    }
    try {
        const auto options = parse(count, words);
        const auto command = commands.find(options.command);
        if (command == commands.end()) {
            std::cerr << usage;
            return 2;
        }
        command->second(options);
    } catch (const std::exception& error) {
        std::cerr << "fracn_measure " << (count > 1 ? words[1] : "") << ": " << error.what() << "\n";
        return 1;
    }
    return 0;
}
