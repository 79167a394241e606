// ------------------------------------------------------------------------------------------------
// fracn_model.cpp: command line of the loop model
// ------------------------------------------------------------------------------------------------
#include "analysis.hpp"

#include <cmath>
#include <cstdio>
#include <cstring>
#include <iostream>
#include <stdexcept>
#include <string>

using namespace fracn::model;

namespace {

void out(const std::string& name, double value)
{
    if (!std::isfinite(value))
        throw std::runtime_error("figure " + name + " is not finite");
    std::printf("%s = %.6g\n", name.c_str(), value);
}

int usage()
{
    std::fprintf(stderr, "usage: fracn_model rows|step|spur --params params.txt [--ring-scale X]\n");
    return 2;
}

// ------------------------------------------------------------------------------------------------
// rows
// ------------------------------------------------------------------------------------------------

// A word that does not lock or loses lock is counted and named, and fails the command once
// every other figure is out
int rows(const Params& params, const RunSettings& settings)
{
    int failures = 0;
    double bw_min = 1e30, bw_max = 0, pm_min = 1e30, ripple = 0;
    double bw_min_nf = 0, bw_max_nf = 0, pm_min_nf = 0;

    for (bool fallback : {false, true}) {
        const std::string suffix = fallback ? "_fb" : "";
        std::map<std::string, double> worst;
        double worst_nf = 0;

        int missed = 0;
        for (const Word& word : loop_words()) {
            LockPoint point;
            try {
                point = lock_point(params, word, fallback, settings);
            } catch (const std::runtime_error& error) {
                std::fprintf(stderr, "fracn_model: %s\n", error.what());
                ++missed;
                continue;
            }
            const Dynamics loop   = dynamics(params, point);
            const auto     jitter = jitter_by_source(params, point);

            if (loop.bandwidth < bw_min) { bw_min = loop.bandwidth; bw_min_nf = word.value(); }
            if (loop.bandwidth > bw_max) { bw_max = loop.bandwidth; bw_max_nf = word.value(); }
            if (loop.phase_margin < pm_min) { pm_min = loop.phase_margin; pm_min_nf = word.value(); }
            if (worst.empty() || jitter.at("total") > worst.at("total")) {
                worst    = jitter;
                worst_nf = word.value();
            }
            ripple = std::max(ripple, ripple_error(params, point));
        }

        out("lock_failures" + suffix, missed);
        failures += missed;
        if (worst.empty())
            continue;
        out("jitter" + suffix + "_ps", worst.at("total") * 1e12);
        out("jitter" + suffix + "_nf", worst_nf);
        for (const auto& [name, value] : worst)
            if (name != "total")
                out("jitter" + suffix + "_" + name + "_ps", value * 1e12);
    }

    out("bw_min_mhz", bw_min * 1e-6);
    out("bw_min_nf", bw_min_nf);
    out("bw_max_mhz", bw_max * 1e-6);
    out("bw_max_nf", bw_max_nf);
    out("pm_min_deg", pm_min);
    out("pm_min_nf", pm_min_nf);
    out("ripple_dj_ps", ripple * 1e12);

    // ramp at both ends of the range
    for (bool fallback : {false, true}) {
        long events = 0;
        for (double nf : {16.0, 25.6})
            events += ramp_lol_events(params, word_of(nf), fallback);
        out(fallback ? "ramp_lol_events_fb" : "ramp_lol_events", double(events));
    }
    return failures;
}

// ------------------------------------------------------------------------------------------------
// spur
// ------------------------------------------------------------------------------------------------

// Near-integer words put the pattern's tone on the loop's peaking
void spur(const Params& params, const RunSettings& settings)
{
    double frac_worst = -400, frac_nf = 0;
    double ref_worst[2] = {-400, -400};
    for (int n : {16, 20, 25}) {
        for (int part : {1, 2, 3, 4, 8, 32, 77, 128, 140}) {
            const Word word{n, std::uint32_t(part) << 16};
            if (word.value() > 25.6)
                continue;
            const LockPoint point = lock_point(params, word, false, settings);
            const double    level = fractional_spur(params, point);
            if (level > frac_worst) { frac_worst = level; frac_nf = word.value(); }
            ref_worst[0] = std::max(ref_worst[0], reference_spur(params, point));

            RunSettings quick = settings;
            quick.record      = 0;
            ref_worst[1] = std::max(ref_worst[1], reference_spur(params, lock_point(params, word, true, quick)));
        }
    }
    out("frac_spur_dbc", frac_worst);
    out("frac_spur_nf", frac_nf);
    out("ref_spur_ps_dbc", ref_worst[0]);
    out("ref_spur_fb_dbc", ref_worst[1]);
    out("ref_spur_dbc", std::max(ref_worst[0], ref_worst[1]));
}

}  // namespace

// ------------------------------------------------------------------------------------------------
// Main
// ------------------------------------------------------------------------------------------------

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    const std::string command = argv[1];
    std::string path;
    RunSettings settings;
    for (int k = 2; k < argc; ++k) {
        const std::string option = argv[k];
        if (option == "--params" && k + 1 < argc)
            path = argv[++k];
        else if (option == "--ring-scale" && k + 1 < argc)
            settings.ring_scale = std::stod(argv[++k]);
        else
            return usage();
    }
    if (path.empty())
        return usage();

    try {
        const Params params = read_params(path);
        std::fprintf(stderr, "fracn_model: figures of the loop model, parameters from %s\n", path.c_str());
        if (command == "rows") {
            const int failures = rows(params, settings);
            if (failures > 0) {
                std::fprintf(stderr, "fracn_model: %d words did not hold lock\n", failures);
                return 1;
            }
        }
        else if (command == "step") {
            const StepFigures step = reference_step(params);
            out("step_peak_ps", step.peak * 1e12);
            out("step_settle_ns", step.settle * 1e9);
        } else if (command == "spur")
            spur(params, settings);
        else
            return usage();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "fracn_model: %s\n", error.what());
        return 1;
    }
    return 0;
}
