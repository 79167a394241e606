// ------------------------------------------------------------------------------------------------
// logic_bench.cpp: self-checking logic bench around the loop model
// ------------------------------------------------------------------------------------------------
#include "loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <exception>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace fracn::model;

namespace {

// ------------------------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------------------------

constexpr std::uint32_t ctrl_start    = 1u << 0;
constexpr std::uint32_t ctrl_fallback = 1u << 1;
constexpr std::uint32_t ctrl_manual   = 1u << 2;
constexpr std::uint32_t ctrl_track    = 1u << 3;

constexpr int state_search  = 2;
constexpr int state_stopped = 5;

constexpr double lock_limit   = 400e-6;   // settle 100 us, search about 21 us, then acquire
constexpr double search_floor = 4e-9;     // shortest DIVCLK period allowed in search (R3)

struct Word {
    int           n;
    std::uint32_t f;

    std::uint32_t reg() const { return (std::uint32_t(n) << 24) | f; }
    double        value() const { return n + f / 16777216.0; }
};

constexpr Word nf_16_0  = {16, 0};
constexpr Word nf_16_01 = {16, 167772};     // 16.01, the near-integer word of S4
constexpr Word nf_20_8  = {20, 13421773};
constexpr Word nf_25_6  = {25, 10066330};   // 25.6 rounded up to the next F step

struct Verdict {
    bool        pass = true;
    std::string reason;

    void fail(const std::string& why)
    {
        if (pass)
            reason = why;
        pass = false;
    }
};

std::string format(const char* pattern, double value)
{
    char text[160];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

int status_state(LoopModel& model) { return int((model.apb_read(reg::status) >> 4) & 15); }

// Reset, word and start; true when LOCK came within the limit
bool start_and_lock(LoopModel& model, Word word, bool fallback, Verdict& verdict)
{
    model.reset();
    model.apb_write(reg::nf, word.reg());
    if (model.last_apb_error()) {
        verdict.fail(format("N.F = %.4f refused", word.value()));
        return false;
    }
    model.apb_write(reg::ctrl, ctrl_start | ctrl_track | (fallback ? ctrl_fallback : 0u));
    if (!model.run_until_lock(lock_limit)) {
        verdict.fail(format("no lock within %.0f us", lock_limit * 1e6)
                     + format(" (band %.0f", model.band()) + format(", vctrl %.3f V", model.vctrl())
                     + (model.cal_err() ? ", CAL_ERR)" : ")"));
        return false;
    }
    return true;
}

// VCO frequency against N.F times the reference, relative
double frequency_error(LoopModel& model, Word word, const Params& params)
{
    return model.vco_frequency() / (word.value() * params.f_ref) - 1.0;
}

// ------------------------------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------------------------------

// S6: the end band cannot reach N.F, so vctrl rails at that end and LOCK never comes. The
// bottom case takes a ring twice as fast, because the model's V-to-I has no window and still
// locks a ring 60% fast at vctrl 0.5 V.
Verdict calibration_fails(const Params& params, Word word, double ring_scale, int end_band)
{
    Verdict verdict;
    Options options;
    options.ring_scale = ring_scale;
    LoopModel model(params, options);
    model.reset();
    model.apb_write(reg::nf, word.reg());
    model.apb_write(reg::ctrl, ctrl_start | ctrl_track);

    const double start = model.time();
    while (model.time() - start < 300e-6 && !model.cal_err())
        model.run_cycles(64);

    if (!model.cal_err())
        verdict.fail(format("no CAL_ERR within 300 us (band %.0f)", model.band()));
    else if (model.lock())
        verdict.fail("LOCK set beside CAL_ERR");
    else if (model.band() != end_band)
        verdict.fail(format("search ended at band %.0f, not at the limit", model.band()));
    else if (status_state(model) != state_stopped)
        verdict.fail(format("sequencer in state %.0f, not stopped", status_state(model)));

    // the sequencer must stay stopped, no LOL loop
    const long lol_before = model.lol_events();
    model.run_for(50e-6);
    if (verdict.pass && (!model.cal_err() || model.lol_events() != lol_before))
        verdict.fail("CAL_ERR not held while stopped");
    return verdict;
}

// Manual band: no search, the band held at BAND through a loss of lock
Verdict manual_band(const Params& params)
{
    Verdict verdict;
    LoopModel model(params);
    model.reset();
    model.apb_write(reg::nf, nf_20_8.reg());
    model.apb_write(reg::band, 184);
    model.apb_write(reg::ctrl, ctrl_start | ctrl_manual | ctrl_track);

    bool searched = false;
    const double start = model.time();
    while (model.time() - start < lock_limit && !model.lock()) {
        model.run_cycles(16);
        searched |= status_state(model) == state_search;
    }
    if (!model.lock()) {
        verdict.fail("no lock on the manual band");
        return verdict;
    }

    model.step_reference(3e-9);
    const double step = model.time();
    while (model.time() - step < 20e-6 && !model.lol())
        model.run_cycles(1);
    const bool lost = model.lol();
    const bool relocked = model.run_until_lock(lock_limit);
    for (int k = 0; k < 8 && !searched; ++k) {
        searched |= status_state(model) == state_search;
        model.run_cycles(1);
    }

    if (searched)
        verdict.fail("a search ran in manual mode");
    else if (!lost)
        verdict.fail("no LOL after a 3 ns reference step");
    else if (!relocked)
        verdict.fail("no relock on the manual band");
    else if (model.band() != 184)
        verdict.fail(format("band %.0f, not BAND", model.band()));
    return verdict;
}

// S1: a search on a ring 25% fast or slow must lock at both ends of N.F
Verdict search_locks(const Params& params, Word word, double ring_scale)
{
    Verdict verdict;
    Options options;
    options.ring_scale = ring_scale;
    LoopModel model(params, options);
    if (!start_and_lock(model, word, false, verdict))
        return verdict;

    model.run_for(20e-6);
    const double error = frequency_error(model, word, params);
    if (!model.lock())
        verdict.fail("LOCK lost within 20 us");
    else if (model.cal_err())
        verdict.fail("CAL_ERR on a die that locks");
    else if (std::abs(error) > 1e-3)
        verdict.fail(format("VCO off N.F by %.2e relative", error));
    return verdict;
}

// Out-of-range writes refused, flagged and the registers kept
Verdict refused_write(const Params& params)
{
    Verdict verdict;
    LoopModel model(params);
    model.reset();

    struct Attempt {
        std::uint8_t  address;
        std::uint32_t data;
        bool          refused;
        const char*   what;
    };
    const Attempt attempts[] = {
        {reg::nf,     26u << 24,                 true,  "N.F = 26.0"},
        {reg::nf,     (15u << 24) | 0xFFFFFFu,   true,  "N.F below 16.0"},
        {reg::nf,     (25u << 24) | 10066331u,   true,  "N.F one step above 25.6"},
        {reg::band,   512,                       true,  "band 512"},
        {reg::settle, 12499,                     true,  "settle below 100 us"},
        {reg::nf,     nf_25_6.reg(),             false, "N.F = 25.6"},
        {reg::band,   511,                       false, "band 511"},
    };

    for (const Attempt& attempt : attempts) {
        const std::uint32_t before = model.apb_read(attempt.address);
        model.apb_write(reg::status, 1u << 3);
        model.apb_write(attempt.address, attempt.data);
        const bool error         = model.last_apb_error();
        const std::uint32_t now  = model.apb_read(attempt.address);
        const bool flagged       = (model.apb_read(reg::status) >> 3) & 1;
        const bool kept          = now == before;
        if (attempt.refused && !(error && flagged && kept))
            verdict.fail(std::string(attempt.what) + " not refused, flagged and kept");
        if (!attempt.refused && (error || flagged || now != attempt.data))
            verdict.fail(std::string(attempt.what) + " not taken");
    }

    model.apb_write(reg::nf, 26u << 24);
    model.apb_write(reg::status, 1u << 3);
    if ((model.apb_read(reg::status) >> 3) & 1)
        verdict.fail("STATUS.refused not cleared by writing 1");
    return verdict;
}

// REFCLK lost while locked: the DIVCLK watchdog flags LOL within 2 us, then a relock
Verdict reference_loss(const Params& params)
{
    Verdict verdict;
    LoopModel model(params);
    if (!start_and_lock(model, nf_20_8, false, verdict))
        return verdict;
    model.run_for(10e-6);

    model.stop_reference();
    const double stop = model.time();
    while (model.time() - stop < 2e-6 && !(model.lol() && !model.lock()))
        model.run_for(1e-9);
    const double delay = model.time() - stop;
    if (!(model.lol() && !model.lock())) {
        verdict.fail("no LOL within 2 us of the reference's loss");
        return verdict;
    }

    model.run_for(1e-6);
    model.start_reference();
    if (!model.run_until_lock(lock_limit)) {
        verdict.fail(format("no relock after the reference returned (LOL after %.0f ns)", delay * 1e9));
        return verdict;
    }
    const std::uint32_t status = model.apb_read(reg::status);
    if (!((status >> 1) & 1) || ((status >> 8) & 255) < 1)
        verdict.fail("STATUS does not hold the loss of lock");
    return verdict;
}

// Loss of lock from pe_ok: a 3 ns reference step, LOL counted, search and relock
Verdict phase_loss(const Params& params)
{
    Verdict verdict;
    LoopModel model(params);
    if (!start_and_lock(model, nf_20_8, false, verdict))
        return verdict;
    model.run_for(10e-6);

    model.step_reference(3e-9);
    bool searched = false;
    const double start = model.time();
    while (model.time() - start < 20e-6 && !model.lol())
        model.run_cycles(1);
    if (!model.lol()) {
        verdict.fail("no LOL after a 3 ns reference step");
        return verdict;
    }
    searched = status_state(model) == state_search;
    if (!model.run_until_lock(lock_limit)) {
        verdict.fail("no relock after the loss of lock");
        return verdict;
    }
    const std::uint32_t status = model.apb_read(reg::status);
    if (!searched)
        verdict.fail("no search after the loss of lock");
    else if (((status >> 8) & 255) != 1)
        verdict.fail(format("LOL count %.0f, not 1", double((status >> 8) & 255)));
    else if (!((status >> 1) & 1))
        verdict.fail("STATUS.lol not sticky");
    return verdict;
}

// Switch between phase-switched and fallback while locked, both ways
Verdict mode_switch(const Params& params)
{
    Verdict verdict;
    LoopModel model(params);
    if (!start_and_lock(model, nf_20_8, false, verdict))
        return verdict;
    model.run_for(10e-6);
    const long lol_before = model.lol_events();

    model.apb_write(reg::ctrl, ctrl_start | ctrl_track | ctrl_fallback);
    model.run_for(10e-6);
    model.clear_history();
    model.run_for(20e-6);
    bool pointer_moved = false;
    for (const DividerEdge& edge : model.divider_edges())
        pointer_moved |= edge.p != 0;
    if (pointer_moved)
        verdict.fail("pointer moves in fallback");
    else if (model.bleed() != 0)
        verdict.fail("bleed on in fallback");
    else if (!model.lock() || model.lol_events() != lol_before)
        verdict.fail("lock lost on the switch to fallback");
    else if (std::abs(frequency_error(model, nf_20_8, params)) > 1e-3)
        verdict.fail("VCO off N.F in fallback");

    model.apb_write(reg::ctrl, ctrl_start | ctrl_track);
    model.run_for(30e-6);
    if (verdict.pass && (!model.lock() || model.lol_events() != lol_before))
        verdict.fail("lock lost on the switch back to phase-switched");
    return verdict;
}

// S4: the counters take C and the shadow P at the reload, the select copies P at r6'. Every
// divider period must then be Nr + s/8 VCO periods with s = k + y in k-3 .. k+4, and the locked
// detector error must stay inside the window.
Verdict select_clocking(const Params& params)
{
    Verdict verdict;
    LoopModel model(params);
    if (!start_and_lock(model, nf_16_01, false, verdict))
        return verdict;
    model.run_for(10e-6);
    const long lol_before = model.lol_events();
    model.clear_history();
    model.run_for(40e-6);

    const int nr = 16, k = 0;
    const auto& edges = model.divider_edges();
    long   outside = 0, sum = 0, steps = 0;
    for (std::size_t n = 1; n < edges.size(); ++n) {
        const int s = 8 * (edges[n].c - nr) + edges[n].p - edges[n - 1].p;
        if (s < k - 3 || s > k + 4)
            ++outside;
        sum += s;
        ++steps;
    }
    double worst = 0;
    for (const Comparison& comparison : model.comparisons())
        worst = std::max(worst, std::abs(comparison.error));

    const double mean = steps ? double(sum) / steps : 0;
    if (steps < 1000)
        verdict.fail(format("only %.0f divider edges recorded", steps));
    else if (outside)
        verdict.fail(format("%.0f divider periods outside Nr + (k-3 .. k+4)/8", outside));
    else if (std::abs(mean - 0.08) > 4.0 / steps + 1e-3)
        verdict.fail(format("mean step %.5f eighths against 0.08", mean));
    else if (worst > params.pe_window_ps)
        verdict.fail(format("detector error reaches %.0f ps", worst * 1e12));
    else if (!model.lock() || model.lol_events() != lol_before)
        verdict.fail("lock lost");
    return verdict;
}

// R3: no DIVCLK period under 4 ns during band search, fastest ring at N.F = 25.6
Verdict search_rate(const Params& params)
{
    Verdict verdict;
    Options options;
    options.ring_scale = 1.25;
    LoopModel model(params, options);
    model.reset();
    model.apb_write(reg::nf, nf_25_6.reg());
    model.clear_history();
    model.apb_write(reg::ctrl, ctrl_start | ctrl_track);

    bool   searched = false;
    double start    = model.time();
    while (model.hold() && model.time() - start < lock_limit) {
        model.run_cycles(16);
        searched |= status_state(model) == state_search;
    }
    double shortest = 1;
    const auto& edges = model.divider_edges();
    for (std::size_t n = 1; n < edges.size(); ++n)
        if (edges[n].time < model.time())
            shortest = std::min(shortest, edges[n].time - edges[n - 1].time);

    if (!searched || model.hold())
        verdict.fail("the search did not run to its end");
    else if (edges.size() < 1000)
        verdict.fail("too few divider edges recorded in search");
    else if (shortest < search_floor)
        verdict.fail(format("DIVCLK period of %.2f ns in search", shortest * 1e9));
    return verdict;
}

// Drift tracking: a ring drift of the given share over 200 us pushes vctrl past the window, and
// the fine code must step up within its coarse band while the loop stays locked on its measured
// curves. 5.5% is the fine code's reach; 16.5% is the ring's drift from -40 to 125 C (U1).
Verdict drift_tracking(const Params& params, double share)
{
    Verdict verdict;
    LoopModel model(params);
    if (!start_and_lock(model, nf_20_8, false, verdict))
        return verdict;
    model.run_for(10e-6);
    const int  band_before  = model.band();
    const long lol_before   = model.lol_events();
    const long range_before = model.range_events();

    for (int step = 1; step <= 100; ++step) {
        model.set_ring_scale(1.0 - share * step / 100);
        model.run_for(2e-6);
    }
    model.run_for(100e-6);

    const int band_after = model.band();
    if (band_after <= band_before)
        verdict.fail(format("band did not move up (vctrl %.3f V)", model.vctrl()));
    else if ((band_after >> 4) != (band_before >> 4))
        verdict.fail("tracking moved the coarse code");
    else if (!model.lock() || model.lol_events() != lol_before)
        verdict.fail("lock lost while tracking");
    else if (model.range_events() != range_before)
        verdict.fail(format("vctrl left the measured curves (vctrl %.3f V)", model.vctrl()));
    else if (model.vctrl() > params.vwin_hi)
        verdict.fail(format("vctrl left above the window at %.3f V", model.vctrl()));
    return verdict;
}

// ------------------------------------------------------------------------------------------------
// Runner
// ------------------------------------------------------------------------------------------------

struct Case {
    std::string                       name;
    std::function<Verdict(const Params&)> run;
};

std::set<std::string> read_misses(const std::string& path)
{
    std::set<std::string> names;
    if (path.empty())
        return names;
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string name;
        if (words >> name && name[0] != '#')
            names.insert(name);
    }
    return names;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string params_path, misses_path;
    for (int i = 1; i + 1 < argc; i += 2) {
        if (!std::strcmp(argv[i], "--params"))
            params_path = argv[i + 1];
        else if (!std::strcmp(argv[i], "--misses"))
            misses_path = argv[i + 1];
        else {
            std::fprintf(stderr, "usage: logic_bench --params params.txt [--misses FILE]\n");
            return 2;
        }
    }
    if (params_path.empty()) {
        std::fprintf(stderr, "usage: logic_bench --params params.txt [--misses FILE]\n");
        return 2;
    }

    Params                params;
    std::set<std::string> misses;
    try {
        params = read_params(params_path, Command::rows);
        misses = read_misses(misses_path);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }

    const std::vector<Case> cases = {
        {"calibration_fails_top",      [](const Params& p) { return calibration_fails(p, nf_25_6, 0.6, 511); }},
        {"calibration_fails_bottom",   [](const Params& p) { return calibration_fails(p, nf_16_0, 2.0, 0); }},
        {"search_16_0_fast",           [](const Params& p) { return search_locks(p, nf_16_0, 1.25); }},
        {"search_16_0_slow",           [](const Params& p) { return search_locks(p, nf_16_0, 0.75); }},
        {"search_25_6_fast",           [](const Params& p) { return search_locks(p, nf_25_6, 1.25); }},
        {"search_25_6_slow",           [](const Params& p) { return search_locks(p, nf_25_6, 0.75); }},
        {"refused_write",              refused_write},
        {"reference_loss",             reference_loss},
        {"phase_loss",                 phase_loss},
        {"mode_switch",                mode_switch},
        {"select_clocking",            select_clocking},
        {"search_rate",                search_rate},
        {"drift_tracking",             [](const Params& p) { return drift_tracking(p, 0.055); }},
        {"drift_tracking_16_5",        [](const Params& p) { return drift_tracking(p, 0.165); }},
        {"manual_band",                manual_band},
    };

    // A case that throws fails with the message as its reason
    int failures = 0, listed = 0;
    for (const Case& entry : cases) {
        Verdict verdict;
        try {
            verdict = entry.run(params);
        } catch (const std::exception& error) {
            verdict.fail(std::string("error: ") + error.what());
        }
        if (verdict.pass) {
            std::printf("case %s: pass\n", entry.name.c_str());
        } else if (misses.count(entry.name)) {
            ++listed;
            std::printf("case %s: FAIL %s (listed miss)\n", entry.name.c_str(), verdict.reason.c_str());
        } else {
            ++failures;
            std::printf("case %s: FAIL %s\n", entry.name.c_str(), verdict.reason.c_str());
        }
        std::fflush(stdout);
    }

    std::printf("cases = %zu\n", cases.size());
    std::printf("listed = %d\n", listed);
    std::printf("failures = %d\n", failures);
    return 0;
}
