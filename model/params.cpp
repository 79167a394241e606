// ------------------------------------------------------------------------------------------------
// params.cpp: reader of the blocks bench's parameter file
// ------------------------------------------------------------------------------------------------
#include "loop_model.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <initializer_list>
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
// Key lists
// ------------------------------------------------------------------------------------------------

namespace {

const std::array<std::string, 3> temperature_names = {"m40", "27", "125"};

// the step's pump code and bleed code, as run A presets them
constexpr int step_icp   = 8;
constexpr int step_bleed = 2;

void add(std::vector<std::string>& keys, std::initializer_list<std::string> names)
{
    keys.insert(keys.end(), names);
}

void add_tuning(std::vector<std::string>& keys, const std::string& name)
{
    add(keys, {"ring_fit_a0_" + name, "ring_fit_a1_" + name, "ring_fit_a2_" + name, "ring_fit_ilow_" + name,
               "ring_fit_ihigh_" + name, "dac_fine_lsb_" + name, "v2i_gm_" + name, "v2i_vlow_" + name,
               "v2i_vhigh_" + name});
    for (int code = 0; code < 32; ++code) {
        char key[48];
        std::snprintf(key, sizeof key, "dac_itune_%s_c%02d", name.c_str(), code);
        keys.push_back(key);
    }
}

void add_pulses(std::vector<std::string>& keys, int code)
{
    const std::string at = indexed("", code);
    add(keys, {"cp_pulse_up_i" + at + "_##", "cp_pulse_up_q" + at + "_##", "cp_pulse_dn_i" + at + "_##",
               "cp_pulse_dn_q" + at + "_##", "cp_pulse_idle" + at});
}

}  // namespace

Command command_of(const std::string& name)
{
    if (name == "rows")
        return Command::rows;
    if (name == "step")
        return Command::step;
    if (name == "spur")
        return Command::spur;
    throw ParamError("no key list for command '" + name + "' (rows, step or spur)");
}

std::vector<std::string> command_keys(Command command)
{
    std::vector<std::string> keys = {"f_ref", "pfd_reset", "lpf_r1", "lpf_c1", "lpf_c2", "cp_pulse_vgrid_##"};

    // the step: run A's pump and bleed codes, the loop's own ring fit and tune current
    if (command == Command::step) {
        add(keys, {indexed("cp_icp", 5), indexed("cp_icp", step_icp), indexed("cp_bleed", step_bleed)});
        add_pulses(keys, step_icp);
        add(keys, {"loop_fit_a0", "loop_fit_a1", "loop_fit_a2", "loop_fit_ilow", "loop_fit_ihigh", "loop_vctrl",
                   "loop_itune", "loop_v2i_gm", "loop_v2i_vlow", "loop_v2i_vhigh"});
        return keys;
    }

    // rows and spur: the logic's search and lock at every word
    add(keys, {"vmid", "vwin_lo", "vwin_hi", "pe_window_ps", "pe_window_fb", "cp_icp_##", "cp_bleed_##",
               "edge_delay_2g0_##", "edge_delay_3g2_##"});
    for (int code = 0; code < Params::pulse_codes; ++code)
        add_pulses(keys, code);
    if (command == Command::spur) {
        add_tuning(keys, "27");
        return keys;
    }

    // rows: the ramp's three temperatures, the noise, the ring's ISF and the supply
    for (const std::string& name : temperature_names)
        add_tuning(keys, name);
    add(keys, {"noise_freq_##", "noise_dac_##", "noise_v2i_##", "noise_cp_##", "noise_vreg_##", "noise_edge_##",
               "ring_noise_flicker_##", "ring_noise_vbp_##", "ring_noise_itune_##", "edge_slew", "ring_supply_sens",
               "ldo_psrr_1m", "ring_isf_##", "ring_qmax", "ring_noise_white", "ring_nodes", "ring_point_white_##",
               "ring_point_flicker_##", "ring_vbp_sens", "ring_itune_sens"});
    return keys;
}

// ------------------------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------------------------

namespace {

Tuning read_tuning(const Table& table, const std::string& name)
{
    Tuning tuning;
    tuning.fit_a0   = get(table, "ring_fit_a0_" + name);
    tuning.fit_a1   = get(table, "ring_fit_a1_" + name);
    tuning.fit_a2   = get(table, "ring_fit_a2_" + name);
    tuning.fit_low  = get(table, "ring_fit_ilow_" + name);
    tuning.fit_high = get(table, "ring_fit_ihigh_" + name);
    tuning.fine_lsb = get(table, "dac_fine_lsb_" + name);
    tuning.v2i_gm   = get(table, "v2i_gm_" + name);
    tuning.v2i_low  = get(table, "v2i_vlow_" + name);
    tuning.v2i_high = get(table, "v2i_vhigh_" + name);
    for (int code = 0; code < 32; ++code) {
        char key[48];
        std::snprintf(key, sizeof key, "dac_itune_%s_c%02d", name.c_str(), code);
        tuning.coarse_itune[code] = get(table, key);
    }
    if (!(tuning.fit_high > tuning.fit_low))
        throw ParamError("parameter ring_fit_ihigh_" + name + " is not above ring_fit_ilow_" + name);
    if (!(tuning.v2i_high > tuning.v2i_low))
        throw ParamError("parameter v2i_vhigh_" + name + " is not above v2i_vlow_" + name);
    return tuning;
}

void read_pulses(const Table& table, Params& params, int code)
{
    const std::string at = indexed("", code);
    params.cp_pulse_up_i[code] = get_matching(table, "cp_pulse_up_i" + at, params.cp_pulse_vgrid.size());
    params.cp_pulse_up_q[code] = get_matching(table, "cp_pulse_up_q" + at, params.cp_pulse_vgrid.size());
    params.cp_pulse_dn_i[code] = get_matching(table, "cp_pulse_dn_i" + at, params.cp_pulse_vgrid.size());
    params.cp_pulse_dn_q[code] = get_matching(table, "cp_pulse_dn_q" + at, params.cp_pulse_vgrid.size());
    params.cp_pulse_idle[code] = get(table, "cp_pulse_idle" + at);
}

std::vector<double> rising_list(const Table& table, const std::string& stem)
{
    std::vector<double> values = get_list(table, stem, 2);
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            throw ParamError("parameter " + indexed(stem, static_cast<int>(i)) + " does not rise");
    return values;
}

}  // namespace

Params read_params(const std::string& path, Command command)
{
    const Table table = read_table(path);
    Params params;
    params.command = command;

    // every key of the list, before any is read
    for (const std::string& key : command_keys(command)) {
        const bool list = key.size() > 3 && key.compare(key.size() - 3, 3, "_##") == 0;
        get(table, list ? indexed(key.substr(0, key.size() - 3), 0) : key);
    }

    // detector's reset, filter, pump grid
    params.f_ref          = get(table, "f_ref");
    params.pfd_reset      = get(table, "pfd_reset");
    params.lpf_r1         = get(table, "lpf_r1");
    params.lpf_c1         = get(table, "lpf_c1");
    params.lpf_c2         = get(table, "lpf_c2");
    params.cp_pulse_vgrid = rising_list(table, "cp_pulse_vgrid");
    require_positive(params.f_ref, "f_ref");
    require_positive(params.lpf_r1, "lpf_r1");
    require_positive(params.lpf_c1, "lpf_c1");
    require_positive(params.lpf_c2, "lpf_c2");

    // Step: the tune current is linear about the loop's preset vctrl, which stands for vmid, and
    // every band gives the loop's own current there (the step's codes are fixed). Windows stay
    // zero: the logic's outputs do not reach a loop on fixed codes.
    if (command == Command::step) {
        const std::string code5 = indexed("cp_icp", 5), code8 = indexed("cp_icp", step_icp);
        params.cp_icp[5]                 = get(table, code5);
        params.cp_icp[step_icp]          = get(table, code8);
        params.cp_bleed[step_bleed]      = get(table, indexed("cp_bleed", step_bleed));
        read_pulses(table, params, step_icp);
        require_positive(params.cp_icp[5], code5);

        Tuning& tuning  = params.tuning[1];
        tuning.fit_a0   = get(table, "loop_fit_a0");
        tuning.fit_a1   = get(table, "loop_fit_a1");
        tuning.fit_a2   = get(table, "loop_fit_a2");
        tuning.fit_low  = get(table, "loop_fit_ilow");
        tuning.fit_high = get(table, "loop_fit_ihigh");
        tuning.v2i_gm   = get(table, "loop_v2i_gm");
        tuning.v2i_low  = get(table, "loop_v2i_vlow");
        tuning.v2i_high = get(table, "loop_v2i_vhigh");
        tuning.coarse_itune.fill(get(table, "loop_itune"));
        params.vmid           = get(table, "loop_vctrl");
        params.tuning_read[1] = true;
        if (!(tuning.fit_high > tuning.fit_low))
            throw ParamError("parameter loop_fit_ihigh is not above loop_fit_ilow");
        if (!(tuning.v2i_high > tuning.v2i_low))
            throw ParamError("parameter loop_v2i_vhigh is not above loop_v2i_vlow");
        return params;
    }

    // logic's windows, pump and edges
    params.vmid         = get(table, "vmid");
    params.vwin_lo      = get(table, "vwin_lo");
    params.vwin_hi      = get(table, "vwin_hi");
    params.pe_window_ps = get(table, "pe_window_ps");
    params.pe_window_fb = get(table, "pe_window_fb");
    params.cp_icp       = get_array<16>(table, "cp_icp");
    params.cp_bleed     = get_array<4>(table, "cp_bleed");
    for (int code = 0; code < Params::pulse_codes; ++code)
        read_pulses(table, params, code);
    params.edge_delay_2g0 = get_array<8>(table, "edge_delay_2g0");
    params.edge_delay_3g2 = get_array<8>(table, "edge_delay_3g2");
    require_positive(params.cp_icp[5], "cp_icp_05");

    // tuning: 27 C for the spurs, m40, 27 and 125 for the rows
    for (std::size_t k = 0; k < 3; ++k) {
        if (command == Command::spur && k != 1)
            continue;
        params.tuning[k]      = read_tuning(table, temperature_names[k]);
        params.tuning_read[k] = true;
    }
    if (command == Command::spur)
        return params;

    // noise tables
    params.noise_freq         = rising_list(table, "noise_freq");
    params.noise_dac          = get_matching(table, "noise_dac", params.noise_freq.size());
    params.noise_v2i          = get_matching(table, "noise_v2i", params.noise_freq.size());
    params.noise_cp           = get_matching(table, "noise_cp", params.noise_freq.size());
    params.noise_vreg         = get_matching(table, "noise_vreg", params.noise_freq.size());
    params.noise_edge         = get_matching(table, "noise_edge", params.noise_freq.size());
    params.ring_noise_flicker = get_matching(table, "ring_noise_flicker", params.noise_freq.size());
    params.ring_noise_vbp     = get_matching(table, "ring_noise_vbp", params.noise_freq.size());
    params.ring_noise_itune   = get_matching(table, "ring_noise_itune", params.noise_freq.size());

    params.edge_slew        = get(table, "edge_slew");
    params.ring_supply_sens = get(table, "ring_supply_sens");
    params.ldo_psrr_1m      = get(table, "ldo_psrr_1m");

    // ring
    params.ring_isf = get_list(table, "ring_isf", 20);
    if (params.ring_isf.size() > 50)
        throw ParamError("parameter ring_isf holds more than 50 samples");
    params.ring_qmax          = get(table, "ring_qmax");
    params.ring_noise_white   = get(table, "ring_noise_white");
    params.ring_nodes         = get(table, "ring_nodes");
    params.ring_point_white   = get_matching(table, "ring_point_white", params.ring_isf.size());
    params.ring_point_flicker = get_matching(table, "ring_point_flicker", params.ring_isf.size());
    params.ring_vbp_sens      = get(table, "ring_vbp_sens");
    params.ring_itune_sens    = get(table, "ring_itune_sens");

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
    for (std::size_t k = 0; k < 3; ++k)
        if (celsius == t[k] && params.tuning_read[k])
            return params.tuning[k];
    const std::size_t low = celsius <= t[1] ? 0 : 1;
    const double weight   = (celsius - t[low]) / (t[low + 1] - t[low]);
    if (!params.tuning_read[low] || !params.tuning_read[low + 1])
        throw ParamError("the command read no tuning between " + std::to_string(t[low]) + " and "
                         + std::to_string(t[low + 1]) + " C");

    const Tuning& a = params.tuning[low];
    const Tuning& b = params.tuning[low + 1];
    auto mix = [weight](double x, double y) { return x + weight * (y - x); };

    Tuning result;
    result.fit_a0   = mix(a.fit_a0, b.fit_a0);
    result.fit_a1   = mix(a.fit_a1, b.fit_a1);
    result.fit_a2   = mix(a.fit_a2, b.fit_a2);
    result.fit_low  = mix(a.fit_low, b.fit_low);
    result.fit_high = mix(a.fit_high, b.fit_high);
    result.fine_lsb = mix(a.fine_lsb, b.fine_lsb);
    result.v2i_gm   = mix(a.v2i_gm, b.v2i_gm);
    result.v2i_low  = mix(a.v2i_low, b.v2i_low);
    result.v2i_high = mix(a.v2i_high, b.v2i_high);
    for (int code = 0; code < 32; ++code)
        result.coarse_itune[code] = mix(a.coarse_itune[code], b.coarse_itune[code]);
    return result;
}

}  // namespace fracn::model
