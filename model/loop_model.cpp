// ------------------------------------------------------------------------------------------------
// loop_model.cpp: event engine of the loop model
// ------------------------------------------------------------------------------------------------
#include "loop_model.hpp"
#include "logic_port.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace fracn::model {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

// ring phases from the terminal count to t0, the phi0 edge that launches r0
constexpr double ladder_cycles = 3.0;

// DIV high time and the fall of r6' after a divider edge, in VCO periods
constexpr double div_high_cycles = 2.0;
constexpr double r6_cycles       = 2.75;

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    std::size_t k = 1;
    while (k + 1 < x.size() && at > x[k])
        ++k;
    const double weight = (at - x[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + weight * (y[k] - y[k - 1]);
}

}  // namespace

// ------------------------------------------------------------------------------------------------
// Block curves
// ------------------------------------------------------------------------------------------------

double itune(const Params& params, const Tuning& tuning, int band, double vctrl)
{
    const int coarse = (band >> 4) & 31;
    const int fine   = band & 15;
    return tuning.coarse_itune[coarse] + (fine - 8) * tuning.fine_lsb
         + tuning.v2i_gm * (vctrl - params.vmid);
}

double ring_frequency(const Tuning& tuning, double current)
{
    return tuning.fit_a0 + tuning.fit_a1 * current + tuning.fit_a2 * current * current;
}

// The pulse curves of the code; codes above the table's scale its last one by the DC currents.
// Outside the grid the curves go on along their end segments.
namespace {

double pulse_curve(const Params& params, const std::array<std::vector<double>, 14>& curves, int icp, double vctrl)
{
    const int    code  = std::min(icp & 15, Params::pulse_codes - 1);
    if (curves[code].empty())
        throw ParamError("the command read no pump pulses at code " + std::to_string(code));
    const double scale = params.cp_icp[icp & 15] / params.cp_icp[code];
    return scale * interpolate(params.cp_pulse_vgrid, curves[code], vctrl);
}

}  // namespace

// currents never below zero
double pump_up(const Params& params, int icp, double vctrl)
{
    return std::max(0.0, pulse_curve(params, params.cp_pulse_up_i, icp, vctrl));
}

double pump_dn(const Params& params, int icp, double vctrl)
{
    return std::max(0.0, pulse_curve(params, params.cp_pulse_dn_i, icp, vctrl));
}

double pump_up_edge(const Params& params, int icp, double vctrl)
{
    return pulse_curve(params, params.cp_pulse_up_q, icp, vctrl);
}

double pump_dn_edge(const Params& params, int icp, double vctrl)
{
    return pulse_curve(params, params.cp_pulse_dn_q, icp, vctrl);
}

// the idle charge of a period, measured at one level a code
double pump_idle(const Params& params, int icp, double /*vctrl*/)
{
    const int code = std::min(icp & 15, Params::pulse_codes - 1);
    return params.cp_icp[icp & 15] / params.cp_icp[code] * params.cp_pulse_idle[code] * params.f_ref;
}

double edge_delay(const Params& params, int p, double frequency)
{
    const double weight = (frequency - 2.0e9) / 1.2e9;
    const double low    = params.edge_delay_2g0[p & 7];
    const double high   = params.edge_delay_3g2[p & 7];
    return low + weight * (high - low);
}

// ------------------------------------------------------------------------------------------------
// Closed-form segment
// ------------------------------------------------------------------------------------------------

// Constant pump current into C2, with R1 and C1 across it. The charge grows linearly and the
// difference of the node voltages relaxes with tau = R1 C1 C2 / (C1 + C2), so
// vctrl(s) = alpha + beta s + gamma exp(-s/tau) and the tuning current is linear in vctrl.
struct Segment {
    double alpha = 0, beta = 0, gamma = 0, tau = 1;
    double q_sum = 0, c1 = 0, c_sum = 0, d_final = 0, d_start = 0, current = 0;
    double p = 0, q = 0, r = 0;             // itune = p + q s + r exp(-s/tau)
    double a0 = 0, a1 = 0, a2 = 0, scale = 1;

    double vctrl(double s) const { return alpha + beta * s + gamma * std::exp(-s / tau); }

    double difference(double s) const { return d_final + (d_start - d_final) * std::exp(-s / tau); }

    double frequency(double s) const
    {
        const double i = p + q * s + r * std::exp(-s / tau);
        return scale * (a0 + a1 * i + a2 * i * i);
    }

    // phase gained over s, cycles
    double phase(double s) const
    {
        const double decay  = std::exp(-s / tau);
        const double spent  = -std::expm1(-s / tau);
        const double spent2 = -std::expm1(-2 * s / tau);
        const double int_i  = p * s + q * s * s / 2 + r * tau * spent;
        const double int_lin2 = p * p * s + p * q * s * s + q * q * s * s * s / 3;
        const double int_mix  = p * tau * spent + q * (tau * tau * spent - tau * s * decay);
        const double int_exp2 = tau / 2 * spent2;
        const double int_i2   = int_lin2 + 2 * r * int_mix + r * r * int_exp2;
        return scale * (a0 * s + a1 * int_i + a2 * int_i2);
    }
};

// ------------------------------------------------------------------------------------------------
// Engine state
// ------------------------------------------------------------------------------------------------

struct LoopModel::Engine {
    Params                     params;
    Options                    options;
    Tuning                     tuning;
    std::unique_ptr<LogicPort> logic;

    // filter nodes and VCO phase
    double time  = 0;
    double v1    = 0;
    double v2    = 0;
    double theta = 0;

    // reference
    double reference_period = 0;
    bool   reference_on     = true;
    double reference_rise   = 0;
    double reference_fall   = never;

    // detector
    bool   up           = false;
    bool   dn           = false;
    double up_time      = 0;
    double dn_time      = 0;
    double up_phase     = 0;
    double reset_time   = never;
    bool   pe_ok        = false;

    // divider
    double reload_theta = 0;
    double edge_theta   = never;
    int    counting_c   = 0;
    int    edge_c       = 0;
    int    edge_p       = 0;
    int    shadow_p     = 0;
    int    select_p     = 0;
    double r6_time      = never;
    double div_fall     = never;

    // bus
    enum class Bus { idle, setup, access, done };
    Bus           bus       = Bus::idle;
    bool          bus_error = false;
    std::uint32_t bus_data  = 0;

    // history
    std::vector<Comparison>  comparisons;
    std::vector<DividerEdge> edges;
    long                     lol_events = 0;
    bool                     lol_before = false;

    // curves read outside their measured ranges
    long                     range_events  = 0;
    bool                     outside_range = false;

    Engine(const Params& p, const Options& o);

    Codes  codes() const;
    double frequency_at(double vctrl) const;
    double pump_current() const;
    Segment segment() const;

    void   advance(double span);
    void   check_range();
    double solve_phase(double target, double span);
    void   run_until(double end);
    void   clock_logic();

    void on_reference_rise();
    void on_reference_fall();
    void on_reset();
    void on_divider_edge();
    void on_reload();
};

LoopModel::Engine::Engine(const Params& p, const Options& o)
    : params(p), options(o), tuning(tuning_at(p, o.celsius)), logic(make_logic())
{
    reference_period = 1.0 / params.f_ref;
    reference_rise   = 0.5 * reference_period;

    // filter at rest
    const double start = options.vctrl < 0 ? params.vmid : options.vctrl;
    v1 = start;
    v2 = start;

    // Drop rst_n after a high evaluation, so that its fall is an edge that the asynchronous
    // resets see. The logic stays in reset until reset() releases it.
    logic->rst_n = true;
    logic->eval();
    logic->rst_n = false;
    logic->eval();

    // first divider edge at the first reference edge plus the start error
    const double f0    = frequency_at(v2);
    const double first = reference_rise + options.start_error;
    if (options.divider == Divider::constant_ratio) {
        if (!(options.ratio > 1))
            throw std::invalid_argument("constant-ratio divider needs a ratio above 1");
        edge_theta = 0;
        theta      = -f0 * first;
    } else {
        counting_c   = std::max(2, logic->c);
        reload_theta = 0;
        theta        = ladder_cycles + edge_delay(params, 0, f0) * f0 - f0 * first;
    }
}

// ------------------------------------------------------------------------------------------------
// Blocks seen by the engine
// ------------------------------------------------------------------------------------------------

Codes LoopModel::Engine::codes() const
{
    if (options.codes)
        return *options.codes;
    Codes now;
    now.band  = logic->band;
    now.icp   = logic->icp;
    now.bleed = logic->bleed;
    now.hold  = logic->hold;
    now.wsel  = logic->wsel;
    return now;
}

double LoopModel::Engine::frequency_at(double vctrl) const
{
    return options.ring_scale * ring_frequency(tuning, itune(params, tuning, codes().band, vctrl));
}

// Bleed scales with the pump's code, as the pump takes it from Icp
double LoopModel::Engine::pump_current() const
{
    const Codes now = codes();
    if (now.hold)
        return 0;
    const double scale = params.cp_icp[now.icp & 15] / params.cp_icp[5];
    double current     = -scale * params.cp_bleed[now.bleed & 3] + pump_idle(params, now.icp, v2);
    if (up)
        current += pump_up(params, now.icp, v2);
    if (dn)
        current -= pump_dn(params, now.icp, v2);
    return current;
}

Segment LoopModel::Engine::segment() const
{
    Segment piece;
    piece.tau   = params.lpf_r1 * params.lpf_c1 * params.lpf_c2 / (params.lpf_c1 + params.lpf_c2);
    piece.c1    = params.lpf_c1;
    piece.c_sum = params.lpf_c1 + params.lpf_c2;
    piece.a0    = tuning.fit_a0;
    piece.a1    = tuning.fit_a1;
    piece.a2    = tuning.fit_a2;
    piece.scale = options.ring_scale;

    const Codes now = codes();
    if (now.hold) {
        piece.alpha = params.vmid;
    } else {
        piece.current = pump_current();
        piece.q_sum   = params.lpf_c1 * v1 + params.lpf_c2 * v2;
        piece.d_start = v2 - v1;
        piece.d_final = piece.current * params.lpf_r1 * params.lpf_c1 / piece.c_sum;
        piece.alpha   = (piece.q_sum + piece.c1 * piece.d_final) / piece.c_sum;
        piece.beta    = piece.current / piece.c_sum;
        piece.gamma   = piece.c1 * (piece.d_start - piece.d_final) / piece.c_sum;
    }

    piece.p = itune(params, tuning, now.band, piece.alpha);
    piece.q = tuning.v2i_gm * piece.beta;
    piece.r = tuning.v2i_gm * piece.gamma;
    return piece;
}

void LoopModel::Engine::advance(double span)
{
    const Segment piece = segment();
    theta += piece.phase(span);
    if (codes().hold) {
        v1 = params.vmid;
        v2 = params.vmid;
    } else {
        const double charge     = piece.q_sum + piece.current * span;
        const double difference = piece.difference(span);
        v2 = (charge + piece.c1 * difference) / piece.c_sum;
        v1 = (charge - params.lpf_c2 * difference) / piece.c_sum;
    }
    time += span;
    check_range();
}

// One event each time the loop leaves a measured curve. The pump's pulse curves are read at
// vctrl itself. The V-to-I's and the ring's are DC curves, read at the filter's C1 node, the
// loop's level less the pump's ripple across R1: the detector's pulses lift vctrl by up to
// 0.1 V for a nanosecond in acquisition, which says nothing of the level the loop runs at.
// While the pump holds, vctrl sits at vmid and the pump is off, so only the ring fit is read.
void LoopModel::Engine::check_range()
{
    const Codes  now     = codes();
    const double level   = now.hold ? params.vmid : v1;
    const double current = itune(params, tuning, now.band, level);
    const bool   ring    = current >= tuning.fit_low && current <= tuning.fit_high;
    const bool   v2i     = level >= tuning.v2i_low && level <= tuning.v2i_high;
    const bool   pump    = now.hold || (v2 >= params.cp_pulse_vgrid.front() && v2 <= params.cp_pulse_vgrid.back());
    const bool   outside = !(ring && v2i && pump);
    if (outside && !outside_range)
        ++range_events;
    outside_range = outside;
}

// Time within span at which the phase reaches target (safeguarded Newton)
double LoopModel::Engine::solve_phase(double target, double span)
{
    const Segment piece = segment();
    const double  need  = target - theta;
    double        low   = 0;
    double        high  = span;
    double        s     = std::clamp(need / std::max(piece.frequency(0), 1.0), low, high);
    for (int iteration = 0; iteration < 60; ++iteration) {
        const double miss = piece.phase(s) - need;
        if (miss > 0)
            high = s;
        else
            low = s;
        double next = s - miss / piece.frequency(s);
        if (!(next > low && next < high))
            next = 0.5 * (low + high);
        if (std::abs(next - s) < 1e-18)
            return next;
        s = next;
    }
    return s;
}

// ------------------------------------------------------------------------------------------------
// Logic clocking
// ------------------------------------------------------------------------------------------------

void LoopModel::Engine::clock_logic()
{
    logic->pe_ok = pe_ok;
    logic->vc_hi = v2 > params.vwin_hi;
    logic->vc_lo = v2 < params.vwin_lo;
    logic->eval();
    if (logic->lol && !lol_before)
        ++lol_events;
    lol_before = logic->lol;
}

void LoopModel::Engine::on_reference_rise()
{
    // transfer ends on this edge when the register block is ready
    const bool completing = bus == Bus::access && logic->pready;
    if (completing) {
        bus_data  = logic->prdata;
        bus_error = logic->pslverr;
    }
    logic->refclk = true;
    clock_logic();
    if (bus == Bus::setup) {
        logic->penable = true;
        bus            = Bus::access;
        logic->eval();
    } else if (completing) {
        logic->psel    = false;
        logic->penable = false;
        bus            = Bus::done;
        logic->eval();
    }

    // detector
    if (!up) {
        up       = true;
        up_time  = time;
        up_phase = theta;
        if (dn)
            reset_time = time + params.pfd_reset;
    }

    reference_fall = time + 0.5 * reference_period;
    reference_rise = time + reference_period;
}

void LoopModel::Engine::on_reference_fall()
{
    reference_fall = never;
    logic->refclk  = false;
    clock_logic();
}

void LoopModel::Engine::on_reset()
{
    Comparison comparison;
    comparison.t_ref = up_time;
    comparison.t_div = dn_time;
    comparison.error = dn_time - up_time;
    comparison.phase = up_phase;
    comparison.vctrl = v2;
    const double window = codes().wsel ? params.pe_window_fb : params.pe_window_ps;
    comparison.pe_ok    = std::abs(comparison.error) <= window;
    pe_ok               = comparison.pe_ok;
    if (options.record)
        comparisons.push_back(comparison);

    // the pulses' edge charges land on C2 as the detector resets
    if (!codes().hold)
        v2 += (pump_up_edge(params, codes().icp, v2) - pump_dn_edge(params, codes().icp, v2)) / params.lpf_c2;
    up         = false;
    dn         = false;
    reset_time = never;
}

void LoopModel::Engine::on_divider_edge()
{
    if (options.record)
        edges.push_back({time, edge_c, edge_p});
    if (!dn) {
        dn      = true;
        dn_time = time;
        if (up)
            reset_time = time + params.pfd_reset;
    }

    const double period = 1.0 / frequency_at(v2);
    logic->divclk       = true;
    clock_logic();
    div_fall = time + div_high_cycles * period;

    if (options.divider == Divider::constant_ratio) {
        edge_theta += options.ratio;
        edge_c = static_cast<int>(std::lround(options.ratio));
    } else {
        edge_theta = never;
        r6_time    = time + r6_cycles * period;
    }
}

// The counters take C and the shadow takes P at the terminal count. A count below 2 (the
// logic in reset) stops the counters, so the reload is tried again one VCO cycle later.
void LoopModel::Engine::on_reload()
{
    const double f = frequency_at(v2);
    edge_c         = counting_c;
    edge_p         = select_p;
    edge_theta     = reload_theta + ladder_cycles + select_p / 8.0 + edge_delay(params, select_p, f) * f;

    if (logic->c < 2) {
        counting_c = 1;
        reload_theta += 1;
        edge_theta = never;
        return;
    }
    counting_c = logic->c;
    shadow_p   = logic->p & 7;
    reload_theta += counting_c;
}

// ------------------------------------------------------------------------------------------------
// Event loop
// ------------------------------------------------------------------------------------------------

void LoopModel::Engine::run_until(double end)
{
    while (time < end) {
        const double rise = reference_on ? reference_rise : never;
        const double fall = reference_fall;
        const double next = std::min({rise, fall, reset_time, r6_time, div_fall, end});

        // phase events
        const bool   by_logic = options.divider == Divider::logic;
        const double target   = by_logic ? std::min(reload_theta, edge_theta) : edge_theta;
        const Segment piece = segment();
        if (theta + piece.phase(next - time) >= target) {
            advance(solve_phase(target, next - time));
            if (by_logic && reload_theta <= edge_theta)
                on_reload();
            else
                on_divider_edge();
            continue;
        }

        advance(next - time);
        time = next;
        if (next == end)
            break;
        if (next == rise)
            on_reference_rise();
        else if (next == fall)
            on_reference_fall();
        else if (next == reset_time)
            on_reset();
        else if (next == r6_time) {
            select_p = shadow_p;
            r6_time  = never;
        } else if (next == div_fall) {
            div_fall      = never;
            logic->divclk = false;
            clock_logic();
        }
    }
}

// ------------------------------------------------------------------------------------------------
// Public interface
// ------------------------------------------------------------------------------------------------

LoopModel::LoopModel(const Params& params, const Options& options)
    : engine(std::make_unique<Engine>(params, options))
{
}

LoopModel::~LoopModel() = default;

void LoopModel::reset(int reference_cycles)
{
    engine->logic->rst_n = false;
    engine->logic->eval();
    run_cycles(reference_cycles);
    engine->logic->rst_n = true;
    engine->logic->eval();

    // both domains leave reset on their third edge after the release
    run_cycles(4);
}

void LoopModel::apb_write(std::uint8_t address, std::uint32_t data)
{
    Engine& e = *engine;
    if (!e.reference_on)
        throw std::runtime_error("APB write with the reference stopped");
    e.logic->psel    = true;
    e.logic->penable = false;
    e.logic->pwrite  = true;
    e.logic->paddr   = address;
    e.logic->pwdata  = data;
    e.logic->eval();
    e.bus = Engine::Bus::setup;
    for (int cycle = 0; cycle < 64 && e.bus != Engine::Bus::done; ++cycle)
        run_cycles(1);
    if (e.bus != Engine::Bus::done)
        throw std::runtime_error("APB write not acknowledged within 64 reference cycles");
    e.bus = Engine::Bus::idle;
}

std::uint32_t LoopModel::apb_read(std::uint8_t address)
{
    Engine& e = *engine;
    if (!e.reference_on)
        throw std::runtime_error("APB read with the reference stopped");
    e.logic->psel    = true;
    e.logic->penable = false;
    e.logic->pwrite  = false;
    e.logic->paddr   = address;
    e.logic->eval();
    e.bus = Engine::Bus::setup;
    for (int cycle = 0; cycle < 64 && e.bus != Engine::Bus::done; ++cycle)
        run_cycles(1);
    if (e.bus != Engine::Bus::done)
        throw std::runtime_error("APB read not acknowledged within 64 reference cycles");
    e.bus = Engine::Bus::idle;
    return e.bus_data;
}

bool LoopModel::last_apb_error() const { return engine->bus_error; }

void LoopModel::run_for(double seconds) { engine->run_until(engine->time + seconds); }

// Runs to just after the next reference edges, so that a bus phase moves once a cycle
void LoopModel::run_cycles(long reference_cycles)
{
    Engine& e = *engine;
    if (!e.reference_on) {
        e.run_until(e.time + reference_cycles * e.reference_period);
        return;
    }
    for (long k = 0; k < reference_cycles; ++k)
        e.run_until(e.reference_rise + 1e-15);
}

bool LoopModel::run_until_lock(double timeout)
{
    const double end = engine->time + timeout;
    while (engine->time < end) {
        run_cycles(1);
        if (lock())
            return true;
    }
    return lock();
}

void LoopModel::stop_reference()
{
    engine->reference_on = false;
}

void LoopModel::start_reference()
{
    Engine& e = *engine;
    if (e.reference_on)
        return;
    const double periods = std::ceil((e.time - e.reference_rise) / e.reference_period);
    e.reference_rise += std::max(0.0, periods) * e.reference_period;
    e.reference_on = true;
}

void LoopModel::step_reference(double seconds)
{
    Engine& e = *engine;
    e.reference_rise = std::max(e.time, e.reference_rise + seconds);
}

void LoopModel::set_temperature(double celsius)
{
    engine->options.celsius = celsius;
    engine->tuning          = tuning_at(engine->params, celsius);
}

void LoopModel::set_ring_scale(double factor) { engine->options.ring_scale = factor; }

void LoopModel::clear_edge_errors()
{
    engine->params.edge_delay_2g0.fill(0);
    engine->params.edge_delay_3g2.fill(0);
}

double LoopModel::time() const { return engine->time; }
double LoopModel::vctrl() const { return engine->v2; }
double LoopModel::vco_frequency() const { return engine->frequency_at(engine->v2); }
double LoopModel::vco_phase() const { return engine->theta; }
int    LoopModel::band() const { return engine->codes().band; }
int    LoopModel::icp() const { return engine->codes().icp; }
int    LoopModel::bleed() const { return engine->codes().bleed; }
bool   LoopModel::hold() const { return engine->codes().hold; }
bool   LoopModel::lock() const { return engine->logic->lock; }
bool   LoopModel::lol() const { return engine->logic->lol; }
bool   LoopModel::cal_err() const { return engine->logic->cal_err; }
long   LoopModel::lol_events() const { return engine->lol_events; }
long   LoopModel::range_events() const { return engine->range_events; }

const std::vector<Comparison>&  LoopModel::comparisons() const { return engine->comparisons; }
const std::vector<DividerEdge>& LoopModel::divider_edges() const { return engine->edges; }

void LoopModel::set_recording(bool on) { engine->options.record = on; }

void LoopModel::clear_history()
{
    engine->comparisons.clear();
    engine->edges.clear();
}

}  // namespace fracn::model
