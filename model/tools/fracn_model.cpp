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
    std::fprintf(stderr, "usage: fracn_model rows|step|spur --params params.txt [--ring-scale X]\n"
                         "       [--transistor-peak-ps X --transistor-settle-ns Y]   (step)\n"
                         "       fracn_model keys rows|step|spur\n");
    return 2;
}

// ------------------------------------------------------------------------------------------------
// rows
// ------------------------------------------------------------------------------------------------

// A word that does not lock, loses lock or reads a curve outside its measured range is counted
// and named, and fails the command once every other figure is out. Bandwidth and phase margin
// take a lost word's point at LOCK, and jitter skips it because its phase was not recorded.
int rows(const Params& params, const RunSettings& settings)
{
    int failures = 0;
    double bw_min = 1e30, bw_max = 0, pm_min = 1e30, ripple = 0;
    double bw_min_nf = 0, bw_max_nf = 0, pm_min_nf = 0;

    const std::vector<Word> words = loop_words(params);
    for (bool fallback : {false, true}) {
        const std::string suffix = fallback ? "_fb" : "";
        std::map<std::string, double> worst;
        double worst_nf = 0;

        int missed  = 0;
        int lost    = 0;
        int outside = 0;
        for (const Word& word : words) {
            LockPoint point;
            try {
                point = lock_point(params, word, fallback, settings);
            } catch (const std::runtime_error& error) {
                std::fprintf(stderr, "fracn_model: %s\n", error.what());
                ++missed;
                continue;
            }
            if (point.range_events > 0) {
                std::fprintf(stderr, "fracn_model: N.F = %.7f%s read a curve outside its measured range %ld times\n",
                             word.value(), fallback ? " in fallback" : "", point.range_events);
                ++outside;
                ++missed;
                continue;
            }
            const Dynamics loop = dynamics(params, point);
            if (loop.bandwidth < bw_min) { bw_min = loop.bandwidth; bw_min_nf = word.value(); }
            if (loop.bandwidth > bw_max) { bw_max = loop.bandwidth; bw_max_nf = word.value(); }
            if (loop.phase_margin < pm_min) { pm_min = loop.phase_margin; pm_min_nf = word.value(); }
            ripple = std::max(ripple, ripple_error(params, point));
            if (!point.held) {
                std::fprintf(stderr, "fracn_model: lock lost after LOCK at N.F = %.7f%s\n", word.value(),
                             fallback ? " in fallback" : "");
                ++lost;
                continue;
            }
            const auto jitter = jitter_by_source(params, point);

            if (worst.empty() || jitter.at("total") > worst.at("total")) {
                worst    = jitter;
                worst_nf = word.value();
            }
        }

        out("lock_failures" + suffix, missed);
        out("lock_outside_curves" + suffix, outside);
        out("lock_lost" + suffix, lost);
        failures += missed + lost;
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

// Near-integer words put the pattern's tone on the loop's peaking. A word that reads a curve
// outside its measured range is counted as a lock failure, and fails the command once every
// other figure is out.
int spur(const Params& params, const RunSettings& settings)
{
    double frac_worst = -400, frac_nf = 0, edge_worst = -400;
    double ref_worst[2] = {-400, -400};
    int    outside = 0;
    RunSettings ideal_settings = settings;
    ideal_settings.ideal_edges = true;
    for (int n : {16, 20, 25}) {
        for (int part : {1, 2, 3, 4, 8, 32, 77, 120, 140}) {
            const Word word{n, std::uint32_t(part) << 16};
            if (word.value() > 25.6)
                continue;
            const LockPoint point = lock_point(params, word, false, settings);
            if (!point.held)
                throw std::runtime_error("lock lost after LOCK at N.F = " + std::to_string(word.value()));

            // share of the per-P edge errors
            const LockPoint ideal = lock_point(params, word, false, ideal_settings);
            if (!ideal.held)
                throw std::runtime_error("lock lost after LOCK at N.F = " + std::to_string(word.value())
                                         + " without edge errors");
            if (point.range_events > 0 || ideal.range_events > 0) {
                std::fprintf(stderr, "fracn_model: N.F = %.7f read a curve outside its measured range\n", word.value());
                ++outside;
                continue;
            }
            const double level = fractional_spur(params, point);
            if (level > frac_worst) { frac_worst = level; frac_nf = word.value(); }
            edge_worst = std::max(edge_worst, edge_error_spur(params, point, ideal));
            ref_worst[0] = std::max(ref_worst[0], reference_spur(params, point));

            // Fallback's ripple on the same operating point: the search gives the same band in
            // both modes, and vctrl differs only by the bleed's share
            LockPoint fallback = point;
            fallback.fallback  = true;
            ref_worst[1] = std::max(ref_worst[1], reference_spur(params, fallback));
        }
    }
    out("spur_lock_outside_curves", outside);
    out("frac_spur_dbc", frac_worst);
    out("frac_spur_nf", frac_nf);
    out("frac_spur_edge_dbc", edge_worst);
    out("ref_spur_ps_dbc", ref_worst[0]);
    out("ref_spur_fb_dbc", ref_worst[1]);
    out("ref_spur_dbc", std::max(ref_worst[0], ref_worst[1]));
    return outside;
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

    // the key list of a command, one key a line
    if (command == "keys") {
        if (argc != 3)
            return usage();
        try {
            for (const std::string& key : command_keys(command_of(argv[2])))
                std::printf("%s\n", key.c_str());
        } catch (const ParamError& error) {
            std::fprintf(stderr, "fracn_model: %s\n", error.what());
            return usage();
        }
        return 0;
    }
    std::string path;
    RunSettings settings;
    double transistor_peak = std::nan(""), transistor_settle = std::nan("");
    // a garbled number on the command line is a usage error, not a crash
    const auto number = [](const char* text, double& value) {
        std::size_t used = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            return false;
        }
        return used == std::strlen(text);
    };
    for (int k = 2; k < argc; ++k) {
        const std::string option = argv[k];
        if (option == "--params" && k + 1 < argc)
            path = argv[++k];
        else if (option == "--ring-scale" && k + 1 < argc) {
            if (!number(argv[++k], settings.ring_scale))
                return usage();
        } else if (option == "--transistor-peak-ps" && k + 1 < argc) {
            if (!number(argv[++k], transistor_peak))
                return usage();
        } else if (option == "--transistor-settle-ns" && k + 1 < argc) {
            if (!number(argv[++k], transistor_settle))
                return usage();
        }
        else
            return usage();
    }
    if (path.empty())
        return usage();

    if (command != "rows" && command != "step" && command != "spur")
        return usage();

    try {
        const Params params = read_params(path, command_of(command));
        std::fprintf(stderr, "fracn_model: figures of the loop model, parameters from %s\n", path.c_str());
        if (command == "rows") {
            const int failures = rows(params, settings);
            if (failures > 0) {
                std::fprintf(stderr, "fracn_model: %d word runs did not lock or hold lock\n", failures);
                return 1;
            }
        }
        else if (command == "step") {
            const StepFigures step = reference_step(params);
            out("model_step_peak_ps", step.peak * 1e12);
            out("model_step_settle_ns", step.settle * 1e9);
            out("model_step_outside_curves", double(step.range_events));

            // agreement with the transistor run of the same step
            if (std::isnan(transistor_peak) != std::isnan(transistor_settle))
                return usage();
            if (!std::isnan(transistor_peak)) {
                if (!(transistor_peak > 0 && transistor_settle > 0))
                    throw std::runtime_error("the transistor run's step figures must be positive");
                out("agree_peak_pct", 100 * std::abs(step.peak * 1e12 - transistor_peak) / transistor_peak);
                out("agree_settle_pct", 100 * std::abs(step.settle * 1e9 - transistor_settle) / transistor_settle);
            }
        } else if (command == "spur") {
            const int failures = spur(params, settings);
            if (failures > 0) {
                std::fprintf(stderr, "fracn_model: %d word runs read a curve outside its measured range\n", failures);
                return 1;
            }
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "fracn_model: %s\n", error.what());
        return 1;
    }
    return 0;
}
