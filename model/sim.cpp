#include "sim.h"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>

namespace model {

namespace {
constexpr double never = std::numeric_limits<double>::infinity();

void note(std::vector<Change>& signal, long cycle, double time, int value)
{
    if (signal.empty() || signal.back().value != value)
        signal.push_back({cycle, time, value});
}
} // namespace

bool Trace::ever(const std::vector<Change>& signal, long from) const
{
    for (const auto& change : signal)
        if (change.cycle >= from && change.value)
            return true;
    return false;
}

int Trace::last(const std::vector<Change>& signal, int initial) const
{
    return signal.empty() ? initial : signal.back().value;
}

struct Simulator::Impl {
    Impl(Params& p, const Scenario& s);
    Trace run();

    // EVENTS
    void on_rx(const Edge& edge);
    void on_line_fall();
    void on_exit(const Line::Exit& exit);
    void on_clk(bool rising);
    void on_action(double t);
    void settle_logic();

    // HELPERS
    void advance(double t);
    void update_delays();
    double line_delay() const { return p.delay(band, node.veff() + control_noise); }
    double next_action() const;
    void apply_outputs(const LogicOutputs& out);
    LogicInputs inputs() const;
    double stage_noise(int stage, bool rising);

    Params& p;
    const Scenario& s;
    Trace trace;

    RefClock clock;
    ControlNode node;
    PumpDetector pump;
    Line line;
    PhaseSampler phsamp;
    HarmonicDetector harmdet;
    ClockMonitor clkmon;
    VoltageMonitor vmon;
    DutyDetector dutydet;
    Divider divider;
    GateSync gatesync;
    DutyAdjust dca;
    std::unique_ptr<Logic> logic;

    NoiseSource stage_sources[Line::stages][2], pump_source, vcbias_source, reference_source;
    double control_noise = 0; // V on the line's control after the node, one sample a reference cycle

    // STATE
    double now = 0;
    int band = 0;
    bool rst_n = false, clk_level = false, pump_en = false;
    long cycle = 0, clk_cycle = 0;
    double pending_fall = never;    // falling edge into the line, after the dca
    double pulse_duty = 0.5;        // of the pulse now entering the line
    bool line_input_high = false;
    size_t next_reset = 0, next_change = 0;
    bool released = false;
    double last_ref = -1, pending_fb = -1;
    double tap_rise = -1, tap_fall = -1, tap_duty = 0.5;
    long stop_cycle = -1;
};

Simulator::Impl::Impl(Params& params, const Scenario& scenario)
    : p(params),
      s(scenario),
      clock(scenario.clock, scenario.gaps, scenario.noise ? params.input_jitter : 0.0, scenario.seed * 7919 + 1),
      node(params, scenario.vctrl_start < 0 ? params.vpre : scenario.vctrl_start),
      pump(params, node),
      phsamp(params),
      harmdet(params),
      clkmon(params),
      vmon(params),
      dutydet(params)
{
    double rate = s.clock.front().fref_hz;
    if (s.noise) {
        uint64_t seed = s.seed * 104729;
        for (int j = 0; j < Line::stages; ++j)
            for (int edge = 0; edge < 2; ++edge)
                stage_sources[j][edge] = NoiseSource(p.noise_stage, rate, ++seed);
        pump_source = NoiseSource(p.noise_pump, rate, ++seed);
        vcbias_source = NoiseSource(p.noise_vcbias, rate, ++seed);
        reference_source = NoiseSource(p.noise_reference, rate, ++seed);
    }

    if (s.use_logic) {
        logic = std::make_unique<Logic>();
        apply_outputs(logic->outputs());
    } else {
        band = s.band;
        dca.set_code(s.trim);
        gatesync.set_gate(s.gate);
        phsamp.set_mode(s.window_mode);
        node.set_preset(s.preset);
        pump_en = s.pump_en;
        pump.set_enable(pump_en, false);
        // an open gate from t = 0
        gatesync.on_fall();
        gatesync.on_fall();
        phsamp.set_gate(gatesync.open());
    }
    line.set_distortion([this](double duty) { return line_distortion(p, duty, clock.period_at(now), line_delay()); });
    vmon.update(node.vctrl());
    update_delays();
}

double Simulator::Impl::stage_noise(int stage, bool rising)
{
    NoiseSource& source = stage_sources[stage][rising ? 1 : 0];
    return source.active() ? source.next() : 0.0;
}

void Simulator::Impl::update_delays()
{
    double stage = line_delay() / 4;
    double stage0 = p.stage0_tracks ? stage : p.delay(band, p.vpre) / 4;
    line.set_delays(stage0, stage);
    line.set_min_pulse(p.pulse_ratio_band[band] * stage);
}

void Simulator::Impl::advance(double t)
{
    node.advance(t);
    line.advance(t);
    harmdet.advance(t);
    dutydet.advance(t);
    now = t;
}

double Simulator::Impl::next_action() const
{
    double next = never;
    if (s.use_logic) {
        if (!released)
            next = std::min(next, s.reset_release);
        if (next_reset < 2 * s.resets.size()) {
            const ResetPulse& pulse = s.resets[next_reset / 2];
            next = std::min(next, next_reset % 2 == 0 ? pulse.assert_time : pulse.release_time);
        }
    }
    if (next_change < s.changes.size())
        next = std::min(next, s.changes[next_change].time);
    return next;
}

// LOGIC GLUE

LogicInputs Simulator::Impl::inputs() const
{
    LogicInputs in;
    in.rst_n = rst_n;
    in.clk_lost = clkmon.lost();
    in.vhigh = vmon.high();
    in.vlow = vmon.low();
    in.early = phsamp.early();
    in.late = phsamp.late();
    in.duty_high = dutydet.high();
    in.harm_high = harmdet.high();
    in.reg_addr = 3;
    return in;
}

void Simulator::Impl::apply_outputs(const LogicOutputs& out)
{
    if (out.band != band) {
        band = out.band;
        update_delays();
    }
    dca.set_code(out.trim);
    gatesync.set_gate(out.gate);
    phsamp.set_mode(out.mode);
    node.set_preset(out.preset);
    pump_en = out.pump_en;
    pump.set_enable(pump_en, clkmon.lost());

    note(trace.locked, cycle, now, out.locked);
    note(trace.cal_fail, cycle, now, out.cal_fail);
    note(trace.band, cycle, now, out.band);
    note(trace.trim, cycle, now, out.trim);
    note(trace.gate, cycle, now, out.gate);
    note(trace.pump_en, cycle, now, out.pump_en);
    note(trace.preset, cycle, now, out.preset);
    note(trace.lost, cycle, now, (out.reg_rdata >> 1) & 1);

    if (out.locked && released && trace.lock_cycles < 0 && trace.release_cycle >= 0) {
        trace.lock_cycles = cycle - trace.release_cycle;
        if (s.cycles_after_lock >= 0)
            stop_cycle = cycle + s.cycles_after_lock;
    }
}

void Simulator::Impl::settle_logic()
{
    if (logic)
        apply_outputs(logic->eval(inputs(), clk_level));
}

void Simulator::Impl::on_clk(bool rising)
{
    clk_level = rising;
    if (!logic)
        return;

    LogicInputs in = inputs();
    if (rising) {
        ++clk_cycle;
        note(trace.flags, cycle, now, in.vhigh | in.vlow << 1 | in.early << 2 | in.late << 3 | in.harm_high << 4 | in.duty_high << 5);
        for (const auto& write : s.writes)
            if (write.clk_cycle == clk_cycle) {
                in.reg_addr = uint8_t(write.addr);
                in.reg_wdata = uint8_t(write.data);
                in.reg_write = true;
            }
    } else {
        // the comparators fire on the falling clk
        harmdet.fire();
        dutydet.fire();
        in.duty_high = dutydet.high();
        in.harm_high = harmdet.high();
    }
    LogicOutputs out = logic->eval(in, rising);
    if (in.reg_write) {
        // the write lasts one edge, then the status register is read back
        LogicInputs idle = inputs();
        out = logic->eval(idle, rising);
    }
    apply_outputs(out);
}

void Simulator::Impl::on_action(double t)
{
    if (s.use_logic && !released && s.reset_release <= t) {
        released = true;
        rst_n = true;
        trace.release_cycle = cycle;
        settle_logic();
        return;
    }
    if (s.use_logic && next_reset < 2 * s.resets.size()) {
        const ResetPulse& pulse = s.resets[next_reset / 2];
        bool asserting = next_reset % 2 == 0;
        if ((asserting ? pulse.assert_time : pulse.release_time) <= t) {
            ++next_reset;
            rst_n = !asserting;
            if (!asserting) {
                trace.release_cycle = cycle;
                trace.lock_cycles = -1;
            }
            settle_logic();
            return;
        }
    }
    if (next_change < s.changes.size() && s.changes[next_change].time <= t) {
        s.changes[next_change].apply(p);
        ++next_change;
        update_delays();
    }
}

// EDGES

void Simulator::Impl::on_rx(const Edge& edge)
{
    bool was_lost = clkmon.lost();
    clkmon.on_edge(edge.time);
    if (was_lost) {
        pump.set_enable(pump_en, false);
        note(trace.clk_lost, cycle, now, 0);
        settle_logic();
    }

    // phsamp sees the retimed gate
    if (!edge.rising) {
        gatesync.on_fall();
        phsamp.set_gate(gatesync.open());
        return;
    }

    // REFERENCE CYCLE
    ++cycle;
    trace.cycles = cycle;
    if (vcbias_source.active() || reference_source.active()) {
        control_noise = (vcbias_source.active() ? vcbias_source.next() : 0.0) +
                        (reference_source.active() ? reference_source.next() : 0.0);
        update_delays();
    }
    trace.vctrl.push_back(node.vctrl());
    trace.delay_ratio.push_back(line_delay() / clock.period_at(now));
    trace.tap_duty.push_back(tap_duty);

    // DCA AND GATE
    dca.on_rise();
    if (gatesync.open()) {
        double fall = clock.peek(0).time + p.front_fall_shift + dca.fall_shift(p.dca_step, line_delay());
        pulse_duty = (fall - now) / clock.period_at(now);
        line.inject(true, stage_noise(0, true), pulse_duty);
        line_input_high = true;
        pending_fall = std::max(fall, now + 1e-13);
    }

    // DIVIDER
    int clk_edge = divider.on_rise();
    if (clk_edge)
        on_clk(clk_edge > 0);
}

void Simulator::Impl::on_line_fall()
{
    pending_fall = never;
    if (line_input_high) {
        line.inject(false, stage_noise(0, false), pulse_duty);
        line_input_high = false;
    }
}

void Simulator::Impl::on_exit(const Line::Exit& exit)
{
    switch (exit.stage) {
    case 0: // ref
        phsamp.on_ref(exit.time, exit.rising);
        if (exit.rising) {
            harmdet.on_ref_rise();
            if (pending_fb >= 0) {
                trace.phase_error.push_back(pending_fb - exit.time);
                trace.phase_cycle.push_back(cycle);
                pending_fb = -1;
            }
            last_ref = exit.time;
            long before = pump.comparisons();
            pump.on_ref(exit.time);
            if (pump.comparisons() != before && pump_source.active())
                node.kick(pump_source.next());
        }
        break;
    case 1: // tap
        dutydet.set_tap(exit.rising);
        if (exit.rising) {
            harmdet.on_tap_rise();
            if (tap_rise >= 0 && tap_fall > tap_rise)
                tap_duty = (tap_fall - tap_rise) / (exit.time - tap_rise);
            if (line.dropped() == 0)
                trace.tap_delay.push_back(exit.time - exit.origin);
            tap_rise = exit.time;
        } else {
            tap_fall = exit.time;
        }
        break;
    case 4: // fb
        phsamp.on_fb(exit.time, exit.rising);
        if (exit.rising) {
            // a lagging fb is paired at once, an early one with the ref edge still to come
            if (last_ref >= 0 && exit.time - last_ref <= clock.period_at(exit.time) / 2) {
                trace.phase_error.push_back(exit.time - last_ref);
                trace.phase_cycle.push_back(cycle);
                pending_fb = -1;
            } else {
                pending_fb = exit.time;
            }
            long before = pump.comparisons();
            pump.on_fb(exit.time);
            if (pump.comparisons() != before && pump_source.active())
                node.kick(pump_source.next());
        }
        break;
    default:
        break;
    }
}

Trace Simulator::Impl::run()
{
    while (cycle < s.max_cycles && (stop_cycle < 0 || cycle < stop_cycle)) {
        double rx = clock.peek().time;
        double exit = line.next_exit();
        double lost = clkmon.next_time();
        double action = next_action();
        double t = std::min({rx, exit, lost, action, pending_fall});
        if (!std::isfinite(t))
            break;
        advance(t);

        // ties: actions, then the line, then the input
        if (action <= t) {
            on_action(t);
        } else if (lost <= t) {
            clkmon.expire();
            pump.set_enable(pump_en, true);
            note(trace.clk_lost, cycle, now, 1);
            settle_logic();
        } else if (exit <= t) {
            on_exit(line.pop_exit([this](int stage, bool rising) { return stage_noise(stage, rising); }));
            trace.pulses_dropped = line.dropped();
        } else if (pending_fall <= t) {
            on_line_fall();
        } else {
            on_rx(clock.pop());
        }

        vmon.update(node.vctrl());
        update_delays();
    }
    return trace;
}

Simulator::Simulator(const Params& p, const Scenario& s) : params_(p)
{
    impl_ = std::make_unique<Impl>(params_, s);
}

Simulator::~Simulator() = default;

Trace Simulator::run() { return impl_->run(); }

Trace simulate(const Params& p, const Scenario& s)
{
    Simulator simulator(p, s);
    return simulator.run();
}

} // namespace model
