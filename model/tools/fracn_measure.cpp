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
        {"ring-fit", ring_fit},       {"total", total},               {"least", least}};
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
