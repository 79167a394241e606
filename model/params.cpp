// ------------------------------------------------------------------------------------------------
// params.cpp: reader of the blocks bench's parameter file
// ------------------------------------------------------------------------------------------------
#include "loop_model.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace fracn::model {

namespace {

// ------------------------------------------------------------------------------------------------
// Key table
// ------------------------------------------------------------------------------------------------

using Table = std::map<std::string, double>;

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

Table read_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParamError("parameter file not readable: " + path);

    Table table;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string text = trim(line);
        if (text.empty() || text[0] == '#')
            continue;

        const auto equals = text.find('=');
        if (equals == std::string::npos)
            throw ParamError(path + ":" + std::to_string(number) + ": not a 'name = number' line: " + text);
        const std::string name  = trim(text.substr(0, equals));
        const std::string value = trim(text.substr(equals + 1));

        // whole value must parse
        std::size_t used = 0;
        double number_value = 0;
        try {
            number_value = std::stod(value, &used);
        } catch (const std::exception&) {
            throw ParamError(path + ": key " + name + " is not a number: '" + value + "'");
        }
        if (used != value.size() || !std::isfinite(number_value))
            throw ParamError(path + ": key " + name + " is not a finite number: '" + value + "'");
        if (name.empty())
            throw ParamError(path + ":" + std::to_string(number) + ": empty key");
        if (table.count(name))
            throw ParamError(path + ": key " + name + " given twice");
        table[name] = number_value;
    }
    return table;
}

double get(const Table& table, const std::string& name)
{
    const auto found = table.find(name);
    if (found == table.end())
        throw ParamError("parameter missing: " + name);
    return found->second;
}

std::string indexed(const std::string& stem, int index)
{
    char suffix[8];
    std::snprintf(suffix, sizeof suffix, "_%02d", index);
    return stem + suffix;
}

// Consecutive keys stem_00, stem_01, ...
std::vector<double> get_list(const Table& table, const std::string& stem, int least)
{
    std::vector<double> values;
    while (table.count(indexed(stem, static_cast<int>(values.size()))))
        values.push_back(table.at(indexed(stem, static_cast<int>(values.size()))));
    if (static_cast<int>(values.size()) < least)
        throw ParamError("parameter missing: " + indexed(stem, static_cast<int>(values.size())));
    return values;
}

template <std::size_t count>
std::array<double, count> get_array(const Table& table, const std::string& stem)
{
    std::array<double, count> values{};
    for (std::size_t i = 0; i < count; ++i)
        values[i] = get(table, indexed(stem, static_cast<int>(i)));
    return values;
}

std::vector<double> get_matching(const Table& table, const std::string& stem, std::size_t count)
{
    std::vector<double> values;
    for (std::size_t i = 0; i < count; ++i)
        values.push_back(get(table, indexed(stem, static_cast<int>(i))));
    return values;
}

void require_positive(double value, const std::string& name)
{
    if (!(value > 0))
        throw ParamError("parameter " + name + " must be positive");
}

}  // namespace

// ------------------------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------------------------

Params read_params(const std::string& path)
{
    const Table table = read_table(path);
    Params params;

    params.f_ref   = get(table, "f_ref");
    params.vmid    = get(table, "vmid");
    params.vwin_lo = get(table, "vwin_lo");
    params.vwin_hi = get(table, "vwin_hi");

    // tuning at m40, 27 and 125
    const std::array<std::string, 3> temperature_names = {"m40", "27", "125"};
    for (std::size_t k = 0; k < 3; ++k) {
        const std::string& name = temperature_names[k];
        Tuning& tuning          = params.tuning[k];
        tuning.fit_a0   = get(table, "ring_fit_a0_" + name);
        tuning.fit_a1   = get(table, "ring_fit_a1_" + name);
        tuning.fit_a2   = get(table, "ring_fit_a2_" + name);
        tuning.fine_lsb = get(table, "dac_fine_lsb_" + name);
        tuning.v2i_gm   = get(table, "v2i_gm_" + name);
        for (int code = 0; code < 32; ++code) {
            char key[48];
            std::snprintf(key, sizeof key, "dac_itune_%s_c%02d", name.c_str(), code);
            tuning.coarse_itune[code] = get(table, key);
        }
    }

    // pump
    params.cp_vgrid = get_list(table, "cp_vgrid", 2);
    params.cp_up    = get_matching(table, "cp_up", params.cp_vgrid.size());
    params.cp_dn    = get_matching(table, "cp_dn", params.cp_vgrid.size());
    params.cp_icp   = get_array<16>(table, "cp_icp");
    params.cp_bleed = get_array<4>(table, "cp_bleed");
    for (std::size_t i = 1; i < params.cp_vgrid.size(); ++i)
        if (!(params.cp_vgrid[i] > params.cp_vgrid[i - 1]))
            throw ParamError("parameter " + indexed("cp_vgrid", static_cast<int>(i)) + " does not rise");

    // pump pulses, one curve a code
    params.cp_pulse_vgrid = get_list(table, "cp_pulse_vgrid", 2);
    for (std::size_t i = 1; i < params.cp_pulse_vgrid.size(); ++i)
        if (!(params.cp_pulse_vgrid[i] > params.cp_pulse_vgrid[i - 1]))
            throw ParamError("parameter " + indexed("cp_pulse_vgrid", static_cast<int>(i)) + " does not rise");
    for (int code = 0; code < Params::pulse_codes; ++code) {
        const std::string at = indexed("", code);
        params.cp_pulse_up_i[code] = get_matching(table, "cp_pulse_up_i" + at, params.cp_pulse_vgrid.size());
        params.cp_pulse_up_q[code] = get_matching(table, "cp_pulse_up_q" + at, params.cp_pulse_vgrid.size());
        params.cp_pulse_dn_i[code] = get_matching(table, "cp_pulse_dn_i" + at, params.cp_pulse_vgrid.size());
        params.cp_pulse_dn_q[code] = get_matching(table, "cp_pulse_dn_q" + at, params.cp_pulse_vgrid.size());
    }
    params.cp_pulse_idle = get_array<Params::pulse_codes>(table, "cp_pulse_idle");

    // detector and filter
    params.pfd_reset    = get(table, "pfd_reset");
    params.pe_window_ps = get(table, "pe_window_ps");
    params.pe_window_fb = get(table, "pe_window_fb");
    params.lpf_r1       = get(table, "lpf_r1");
    params.lpf_c1       = get(table, "lpf_c1");
    params.lpf_c2       = get(table, "lpf_c2");

    params.edge_delay_2g0 = get_array<8>(table, "edge_delay_2g0");
    params.edge_delay_3g2 = get_array<8>(table, "edge_delay_3g2");

    // noise tables
    params.noise_freq         = get_list(table, "noise_freq", 2);
    params.noise_dac          = get_matching(table, "noise_dac", params.noise_freq.size());
    params.noise_v2i          = get_matching(table, "noise_v2i", params.noise_freq.size());
    params.noise_cp           = get_matching(table, "noise_cp", params.noise_freq.size());
    params.noise_vreg         = get_matching(table, "noise_vreg", params.noise_freq.size());
    params.noise_edge         = get_matching(table, "noise_edge", params.noise_freq.size());
    params.ring_noise_flicker = get_matching(table, "ring_noise_flicker", params.noise_freq.size());
    params.ring_noise_vbp     = get_matching(table, "ring_noise_vbp", params.noise_freq.size());
    params.ring_noise_itune   = get_matching(table, "ring_noise_itune", params.noise_freq.size());
    for (std::size_t i = 1; i < params.noise_freq.size(); ++i)
        if (!(params.noise_freq[i] > params.noise_freq[i - 1]))
            throw ParamError("parameter " + indexed("noise_freq", static_cast<int>(i)) + " does not rise");

    params.edge_slew        = get(table, "edge_slew");
    params.ring_supply_sens = get(table, "ring_supply_sens");
    params.ldo_psrr_1m      = get(table, "ldo_psrr_1m");

    // ring
    params.ring_isf = get_list(table, "ring_isf", 20);
    if (params.ring_isf.size() > 50)
        throw ParamError("parameter ring_isf holds more than 50 samples");
    params.ring_qmax        = get(table, "ring_qmax");
    params.ring_noise_white = get(table, "ring_noise_white");
    params.ring_nodes       = get(table, "ring_nodes");
    params.ring_point_white   = get_matching(table, "ring_point_white", params.ring_isf.size());
    params.ring_point_flicker = get_matching(table, "ring_point_flicker", params.ring_isf.size());
    params.ring_vbp_sens      = get(table, "ring_vbp_sens");
    params.ring_itune_sens    = get(table, "ring_itune_sens");

    params.ref_ripple_ps = get(table, "ref_ripple_ps");
    params.ref_ripple_fb = get(table, "ref_ripple_fb");

    // values the model divides by
    require_positive(params.f_ref, "f_ref");
    require_positive(params.lpf_r1, "lpf_r1");
    require_positive(params.lpf_c1, "lpf_c1");
    require_positive(params.lpf_c2, "lpf_c2");
    require_positive(params.cp_icp[5], "cp_icp_05");
    require_positive(params.edge_slew, "edge_slew");
    require_positive(params.ring_qmax, "ring_qmax");
    require_positive(params.ring_nodes, "ring_nodes");
    return params;
}

// ------------------------------------------------------------------------------------------------
// Temperature interpolation
// ------------------------------------------------------------------------------------------------

Tuning tuning_at(const Params& params, double celsius)
{
    const auto& t = params.temperatures;
    const std::size_t low = celsius <= t[1] ? 0 : 1;
    const double weight   = (celsius - t[low]) / (t[low + 1] - t[low]);

    const Tuning& a = params.tuning[low];
    const Tuning& b = params.tuning[low + 1];
    auto mix = [weight](double x, double y) { return x + weight * (y - x); };

    Tuning result;
    result.fit_a0   = mix(a.fit_a0, b.fit_a0);
    result.fit_a1   = mix(a.fit_a1, b.fit_a1);
    result.fit_a2   = mix(a.fit_a2, b.fit_a2);
    result.fine_lsb = mix(a.fine_lsb, b.fine_lsb);
    result.v2i_gm   = mix(a.v2i_gm, b.v2i_gm);
    for (int code = 0; code < 32; ++code)
        result.coarse_itune[code] = mix(a.coarse_itune[code], b.coarse_itune[code]);
    return result;
}

}  // namespace fracn::model
