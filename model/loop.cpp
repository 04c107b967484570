// ============================================================================
// loop.cpp  event-driven loop around the Verilated logic
// ============================================================================
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "Vlesca_ctrl.h"
#include "verilated.h"

namespace lesca {

namespace {

constexpr double NOT_A_TIME        = std::numeric_limits<double>::quiet_NaN();
constexpr double INFINITE_TIME     = std::numeric_limits<double>::infinity();
constexpr double APERTURE_S        = 5e-12;     // synchroniser window around a state change
constexpr double HISTORY_S         = 100e-9;    // phase history kept for delayed look-ups
constexpr int    FIRST_HOST_EDGE   = 4;         // internal reset releases after edge 2
constexpr int    WRAPPER_HOST_EDGE = 3;         // first write of the loop bench's d_cosim wrapper
constexpr int    RISE_STATE        = 8;         // feedback output rises into index 8
constexpr int    DIVIDE_RATIO      = 32;

// ---------------------------------------------------------------- register map
constexpr int CONTROL_REGISTER   = 0x0;
constexpr int WARM_BAND          = 0x2;
constexpr int WARM_INTEGRAL      = 0x3;
constexpr int WAITS              = 0x9;
constexpr int STATE_REGISTER     = 0xC;
constexpr int INTEGRAL_REGISTER  = 0xE;
constexpr int NO_REGISTER        = 0xF;
constexpr int WARM_START_BIT     = 0x4;
constexpr int WARM_BIAS_WAIT     = 2;
constexpr int SEARCH_STATE       = 3;

uint8_t johnson_pattern(long index) {
    int state = static_cast<int>(((index % 16) + 16) % 16);
    if (state <= 8) return static_cast<uint8_t>((1u << state) - 1u);
    return static_cast<uint8_t>((0xFFu << (state - 8)) & 0xFFu);
}

}  // namespace

// ============================================================================
// set-up
// ============================================================================
Loop::Loop(const Parameters& parameters, const Options& options)
    : parameters_(parameters),
      options_(options),
      period_(1.0 / parameters.f_ref),
      nominal_frequency_(DIVIDE_RATIO * parameters.f_ref),
      context_(std::make_unique<VerilatedContext>()),
      aperture_generator_(named_generator(options.seed, "aperture")),
      cycle_jitter_(8, 0.0) {
    logic_ = std::make_unique<Vlesca_ctrl>(context_.get(), "lesca_ctrl");

    auto enabled = [&](const std::string& name) {
        return options_.noise_all ||
               std::find(options_.noise_names.begin(), options_.noise_names.end(), name) !=
                   options_.noise_names.end();
    };
    for (const auto& source : parameters_.frequency_noise)
        if (enabled(source.name)) frequency_sources_.emplace_back(source, options_.seed);
    for (const auto& source : parameters_.time_jitter)
        if (enabled(source.name)) jitter_sources_.emplace_back(source, options_.seed);

    segments_.push_back({0.0, 0.0, 0.0});

    // ---------------------------------------------------------------- host sequence
    // Warm codes are read back before the control write, so a write lost to the
    // reset synchroniser stops the run rather than starting from the reset codes.
    // With writes_only the host makes the given writes alone, as the loop bench's wrapper
    // does, and the control write that sets the warm-start bit starts the warm run.
    bool warm = options_.mode != Mode::cold;
    if (options_.writes_only) {
        for (const auto& write : options_.writes) host_.push_back({HostStep::write, write.address, write.value, 0});
    } else if (warm) {
        if (!std::isfinite(parameters_.startup_dco))
            throw std::runtime_error("a warm start of the model's own needs startup_dco_s, which the parameter file lacks");
        int dco_wait = std::clamp(static_cast<int>(std::ceil(parameters_.startup_dco * parameters_.f_ref)) + 2, 2, 255);
        int integral = static_cast<int>(std::lround(options_.warm_integral * 512.0));
        host_.push_back({HostStep::write, WAITS, (dco_wait << 8) | WARM_BIAS_WAIT, 0});
        host_.push_back({HostStep::write, WARM_BAND, options_.warm_band, 0});
        host_.push_back({HostStep::write, WARM_INTEGRAL, integral, 0});
        for (const auto& write : options_.writes) host_.push_back({HostStep::write, write.address, write.value, 0});
        host_.push_back({HostStep::check, WARM_BAND, options_.warm_band, 0x1F});
        host_.push_back({HostStep::check, WARM_INTEGRAL, integral, 0xFFFF});
        host_.push_back({HostStep::read_control, CONTROL_REGISTER, 0, 0});
        host_.push_back({HostStep::write_control, CONTROL_REGISTER, 0, 0});
    } else {
        for (const auto& write : options_.writes) host_.push_back({HostStep::write, write.address, write.value, 0});
    }
}

Loop::~Loop() {
    logic_->final();
}

// ---------------------------------------------------------------- DCO start
double Loop::dco_start() const {
    if (options_.settled_dco) return 0.0;
    if (!std::isfinite(parameters_.startup_dco))
        throw std::runtime_error("the DCO starts, and the parameter file gives no startup_dco_s");
    return parameters_.startup_dco;
}

void Loop::schedule(double time, Kind kind, long cycle, int value) {
    events_.push({time, order_++, kind, cycle, value});
    if (kind == Kind::band || kind == Kind::fine || kind == Kind::dco_on || kind == Kind::dco_off)
        pending_.push_back({time, kind, value});
}

// REFIN edges, placed by the warm start and modulated after the placement
double Loop::nominal_edge(long cycle) const {
    return (cycle + options_.start_phase) * period_ + reference_shift_;
}

double Loop::reference_edge(long cycle) const {
    double edge = nominal_edge(cycle);
    if (placed_ && options_.mode == Mode::modulate && edge >= place_time_)
        edge += options_.pm_amplitude * std::sin(2 * M_PI * options_.pm_frequency * (edge - place_time_));
    return edge;
}

// ============================================================================
// oscillator phase
// ============================================================================
double Loop::table_frequency(double time, int band, int fine, bool running) const {
    if (!running) return 0.0;
    double frequency = parameters_.frequency(band, fine) + options_.target_offset;
    if (first_release_ <= time) frequency += parameters_.drift(time - first_release_);
    if (searching_) frequency += options_.search_step;
    return frequency * (1.0 + options_.drift_ppm_per_us * time);
}

// A DCO that starts takes the phase, within one STB0 period, of an oscillator
// that has run since t = 0 at its start-up frequency. The reference's start phase
// therefore moves the divider's first edges against the reference.
double Loop::starting_phase(double time, double previous) const {
    double free_running = table_frequency(time, band_applied_, fine_applied_, true) * time;
    double step = std::fmod(free_running - previous, 2.0);
    return previous + (step < 0 ? step + 2.0 : step);
}

void Loop::retune(double time) {
    double phase = phase_at(time);
    double frequency = table_frequency(time, band_applied_, fine_applied_, running_);
    if (running_) frequency += noise_frequency_;
    if (frequency < 0) frequency = 0;
    segments_.push_back({time, phase, frequency});
    while (segments_.size() > 2 && segments_[1].time < time - HISTORY_S) segments_.pop_front();
}

double Loop::phase_at(double time) const {
    const Segment& last = segments_.back();
    if (time >= last.time) return last.phase + last.frequency * (time - last.time);
    auto after = std::upper_bound(segments_.begin(), segments_.end(), time,
                                  [](double value, const Segment& segment) { return value < segment.time; });
    if (after == segments_.begin()) return segments_.front().phase;
    const Segment& segment = *(after - 1);
    return segment.phase + segment.frequency * (time - segment.time);
}

double Loop::time_of_phase(double phase) const {
    const Segment& last = segments_.back();
    if (phase >= last.phase) {
        if (last.frequency <= 0) return NOT_A_TIME;
        return last.time + (phase - last.phase) / last.frequency;
    }
    for (auto segment = segments_.rbegin(); segment != segments_.rend(); ++segment) {
        if (segment->phase <= phase) {
            if (segment->frequency <= 0) return segment->time;
            return segment->time + (phase - segment->phase) / segment->frequency;
        }
    }
    return NOT_A_TIME;
}

// Noise is taken as held at its present value, so the prediction is exact only without noise
double Loop::predict_time(double phase) const {
    std::vector<Pending> changes;
    for (const auto& change : pending_)
        if (change.time >= now_) changes.push_back(change);
    std::sort(changes.begin(), changes.end(), [](const Pending& a, const Pending& b) { return a.time < b.time; });

    double time = now_;
    double reached = phase_at(now_);
    int band = band_applied_, fine = fine_applied_;
    bool running = running_;
    for (size_t next = 0;; ++next) {
        double until = next < changes.size() ? changes[next].time : INFINITE_TIME;
        double frequency = table_frequency(time, band, fine, running) + (running ? noise_frequency_ : 0.0);
        if (frequency > 0 && reached + frequency * (until - time) >= phase)
            return time + (phase - reached) / frequency;
        if (next >= changes.size()) return NOT_A_TIME;
        reached += frequency * (until - time);
        time = until;
        switch (changes[next].kind) {
            case Kind::band:    band = changes[next].value; break;
            case Kind::fine:    fine = changes[next].value; break;
            case Kind::dco_on:
                running = true;
                reached = starting_phase(time, reached);
                break;
            case Kind::dco_off: running = false; break;
            default: break;
        }
    }
}

// ============================================================================
// divider
// ============================================================================
const Loop::DividerRun* Loop::run_at(double time) const {
    for (auto run = divider_.rbegin(); run != divider_.rend(); ++run)
        if (run->release <= time) return time < run->reset ? &*run : nullptr;
    return nullptr;
}

// STB0 rises at even DCO phase, and the count is the edges since the release less the slips
// and with the extra edges
double Loop::count_at(double time) const {
    const DividerRun* run = run_at(time);
    if (!run) return NOT_A_TIME;
    long swallowed = std::count_if(run->slips.begin(), run->slips.end(), [&](double slip) { return slip <= time; });
    long added = std::count_if(run->extras.begin(), run->extras.end(), [&](double extra) { return extra <= time; });
    return phase_at(time) / 2.0 - run->base - swallowed + added;
}

int Loop::index_at(double time) const {
    double count = count_at(time);
    if (std::isnan(count)) return 0;
    long edges = static_cast<long>(std::floor(count));
    return static_cast<int>(((edges % 16) + 16) % 16);
}

// The logic's first synchroniser flop samples the state at its clock edge. Within the
// aperture of a state change it keeps the old or takes the new state at random.
int Loop::sampled_state(double time) {
    double at = time - parameters_.feedback_delay;
    double count = count_at(at);
    if (std::isnan(count)) return johnson_pattern(0);
    long edges = static_cast<long>(std::floor(count));
    double fraction = count - edges;
    double frequency = segments_.back().frequency;
    for (auto segment = segments_.rbegin(); segment != segments_.rend(); ++segment)
        if (segment->time <= at) {
            frequency = segment->frequency;
            break;
        }
    if (frequency > 0) {
        double since = fraction * 2.0 / frequency;
        double until = (1.0 - fraction) * 2.0 / frequency;
        std::bernoulli_distribution coin(0.5);
        if (since < APERTURE_S / 2) edges -= coin(aperture_generator_) ? 1 : 0;
        else if (until < APERTURE_S / 2) edges += coin(aperture_generator_) ? 1 : 0;
    }
    return johnson_pattern(edges);
}

void Loop::release_divider() {
    double base = std::floor(phase_at(now_) / 2.0);
    while (divider_.size() > 3) divider_.pop_front();
    divider_.push_back({now_, INFINITE_TIME, base, {}});
    released_ = true;
    if (!(first_release_ <= now_)) first_release_ = now_;

    if (options_.mode != Mode::cold && warm_written_ && !placed_) {
        place_reference();
        placing_ = true;
    }
}

// The edge's own error that, with the detector's pull added, reads as the given error.
// error + pull(error) rises with the error, so a bisection over a period finds it.
double Loop::edge_error(double reading) const {
    if (parameters_.pull_offsets.empty()) return reading;
    double low = reading - period_ / 2, high = reading + period_ / 2;
    auto read = [&](double error) { return error + parameters_.pull(error); };
    if (!(read(low) <= reading && reading <= read(high)))
        throw std::runtime_error("the detector's pull leaves the requested error out of reach");
    for (int step = 0; step < 80; ++step) {
        double middle = 0.5 * (low + high);
        (read(middle) < reading ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// Moves the reference so that the first feedback edge after this release has the
// requested error, as the transistor bench does by moving its reference source. The
// edge that meets it is the one nearest the feedback edge, which lies several cycles
// on when the DCO is still starting. The placement is repeated on every falling edge
// until the feedback edge, because the code changes of the edges in between are not
// known at the release. With a pre-error the first edge takes that error and the
// second the requested one, as in the transistor run, whose first feedback edge meets
// the reference before it is moved.
void Loop::place_reference() {
    const DividerRun& run = divider_.back();
    double first = predict_time(2.0 * (run.base + RISE_STATE + 16.0 * placed_edge_));
    if (std::isnan(first)) throw std::runtime_error("no feedback edge can follow the divider release");
    first_edge_time_ = first;
    double error = options_.pre_error_given && placed_edge_ == 0 ? options_.pre_error : options_.first_error;
    double wanted = first + parameters_.feedback_delay - parameters_.balance - edge_error(error);
    double next = nominal_edge(next_rise_cycle_) + parameters_.reference_delay;
    long cycle = next_rise_cycle_ + std::max(0L, std::lround((wanted - next) / period_));
    double shift = wanted - (next + (cycle - next_rise_cycle_) * period_);
    if (next + shift <= now_ + period_ / 10) {
        if (cycle == next_rise_cycle_)
            throw std::runtime_error("the requested first error cannot be placed after the release");
        shift += period_;
    }
    reference_shift_ += shift;
    placed_ = true;
    place_time_ = nominal_edge(next_rise_cycle_);
    next_rise_time_ = place_time_ + parameters_.reference_delay;
}

// ============================================================================
// logic
// ============================================================================
void Loop::watch_outputs() {
    int band = logic_->band;
    int fine = __builtin_popcountll(static_cast<unsigned long long>(logic_->fine));
    bool dco_en = logic_->dco_en;
    bool div_rst_n = logic_->div_rst_n;

    if (band != band_out_) schedule(now_ + parameters_.band_delay, Kind::band, 0, band);
    if (fine != fine_out_) schedule(now_ + parameters_.fine_delay, Kind::fine, 0, fine);
    // A settled DCO runs from its enable, as the transistor run's tank does after its long wait
    if (dco_en && !dco_en_out_) schedule(now_ + dco_start(), Kind::dco_on);
    if (!dco_en && dco_en_out_) schedule(now_, Kind::dco_off);
    band_out_ = band;
    fine_out_ = fine;
    dco_en_out_ = dco_en;

    if (div_rst_n && !div_rst_n_out_) release_divider();
    if (!div_rst_n && div_rst_n_out_ && !divider_.empty()) {
        divider_.back().reset = now_;
        released_ = false;
    }
    div_rst_n_out_ = div_rst_n;
}

void Loop::host_inputs() {
    host_busy_ = false;
    logic_->reg_we = 0;
    logic_->reg_wdata = 0;
    logic_->reg_addr = NO_REGISTER;
    read_address_ = -1;
    if (rise_count_ < (options_.writes_only ? WRAPPER_HOST_EDGE : FIRST_HOST_EDGE)) return;

    if (!host_.empty()) {
        current_ = host_.front();
        host_.pop_front();
        host_busy_ = true;
        logic_->reg_addr = current_.address;
        switch (current_.step) {
            case HostStep::write:
                logic_->reg_we = 1;
                logic_->reg_wdata = current_.value;
                if (options_.writes_only && current_.address == CONTROL_REGISTER && (current_.value & WARM_START_BIT))
                    warm_written_ = true;
                break;
            case HostStep::write_control:
                logic_->reg_we = 1;
                logic_->reg_wdata = control_read_ | WARM_START_BIT;
                warm_written_ = true;
                break;
            default:
                break;
        }
        return;
    }

    // Idle cycles read the sequencer state and the integral in turn
    read_address_ = (rise_count_ % 2 == 0) ? STATE_REGISTER : INTEGRAL_REGISTER;
    logic_->reg_addr = read_address_;
}

void Loop::host_outputs() {
    int data = logic_->reg_rdata;
    if (host_busy_) {
        if (current_.step == HostStep::check && (data & current_.mask) != current_.value)
            throw std::runtime_error("register " + std::to_string(current_.address) + " reads " +
                                     std::to_string(data & current_.mask) + " after a write of " +
                                     std::to_string(current_.value));
        if (current_.step == HostStep::read_control) control_read_ = data & ~0x6;
        return;
    }
    if (read_address_ == STATE_REGISTER) {
        state_ = data & 0xF;
        gear_ = (data >> 4) & 0x3;

        // The search step follows the state as the host reads it, a cycle or two late
        if ((state_ == SEARCH_STATE) != searching_) {
            searching_ = state_ == SEARCH_STATE;
            retune(now_);
        }
    } else if (read_address_ == INTEGRAL_REGISTER) {
        integral_ = data / 512.0;
    }
}

// ============================================================================
// events
// ============================================================================
void Loop::on_rise(const Event& event, std::vector<Row>& rows) {
    long cycle = event.cycle;
    double noise = 0.0;
    for (auto& source : frequency_sources_) noise += source.step(period_ / 2);
    noise_frequency_ = noise;
    retune(now_);

    if (pending_row_) finish_row(rows.back());
    pending_row_ = false;
    if (cycle >= options_.cycles) return;

    double jitter = 0.0;
    for (auto& source : jitter_sources_) jitter += source.draw();
    cycle_jitter_[cycle % cycle_jitter_.size()] = jitter;

    for (long slip : options_.slips)
        if (slip == cycle && released_) divider_.back().slips.push_back(now_);
    for (long extra : options_.extras)
        if (extra == cycle && released_) divider_.back().extras.push_back(now_);

    logic_->div_state = sampled_state(now_);
    host_inputs();
    logic_->clk_ref = 1;
    logic_->eval();
    host_outputs();
    watch_outputs();

    Row row{};
    row.cycle = cycle;
    row.time = now_ - parameters_.reference_delay;
    row.band = band_out_;
    row.fine = fine_out_;
    row.integral = integral_;
    row.gear = gear_;
    row.state = state_;
    row.locked = logic_->locked;
    row.lol = logic_->lol;
    row.cal_fail = logic_->cal_fail;
    rows.push_back(row);
    pending_row_ = true;

    schedule(now_ + parameters_.decision, Kind::decide, cycle);
    schedule(now_ + period_ / 2, Kind::fall, cycle);
    ++rise_count_;
}

void Loop::on_fall(const Event& event) {
    double noise = 0.0;
    for (auto& source : frequency_sources_) noise += source.step(period_ / 2);
    noise_frequency_ = noise;
    retune(now_);

    next_rise_cycle_ = event.cycle + 1;
    next_rise_time_ = reference_edge(next_rise_cycle_) + parameters_.reference_delay;
    if (event.cycle == 0) logic_->rst_n = 1;
    logic_->clk_ref = 0;
    logic_->eval();
    watch_outputs();
    if (placing_ && released_ && !divider_.empty() && divider_.back().release < now_) {
        if (now_ < first_edge_time_) {
            place_reference();
        } else if (options_.pre_error_given && placed_edge_ == 0) {
            placed_edge_ = 1;
            place_reference();
        } else {
            placing_ = false;
        }
    }
    schedule(next_rise_time_, Kind::rise, next_rise_cycle_);
}

// The detector samples the feedback level at the balance point, with the cycle's time noise
void Loop::on_decide(const Event& event) {
    double clock = now_ - parameters_.decision;
    double jitter = cycle_jitter_[event.cycle % cycle_jitter_.size()];
    double at = clock + parameters_.balance - jitter - parameters_.feedback_delay;
    logic_->pd_early = index_at(at) >= RISE_STATE;
}

// Error of the feedback edge nearest the balance point, found once the next cycle has
// run. The first edge after a release counts only within half a period.
void Loop::finish_row(Row& row) {
    double clock = row.time + parameters_.reference_delay;
    double at = clock + parameters_.balance - parameters_.feedback_delay;
    const DividerRun* run = run_at(at);
    row.has_error = false;
    if (run) {
        double count = count_at(at);
        long swallowed = std::count_if(run->slips.begin(), run->slips.end(), [&](double slip) { return slip <= at; });
        long added = std::count_if(run->extras.begin(), run->extras.end(), [&](double extra) { return extra <= at; });
        long edge = std::max(0L, std::lround((count - RISE_STATE) / 16.0));
        double phase = 2.0 * (run->base + RISE_STATE + 16.0 * edge + swallowed - added);
        double time = time_of_phase(phase);
        double jitter = cycle_jitter_[row.cycle % cycle_jitter_.size()];
        double error = time + parameters_.feedback_delay + jitter - clock - parameters_.balance;
        if (std::isfinite(time) && std::fabs(error) <= period_ / 2) {
            row.error = error + parameters_.pull(error);
            row.has_error = true;

            // The ideal output clock is aligned to the first feedback edge of each
            // release, so that a loop locked on the balance point reads zero
            if (edge == 0 && anchor_release_ != run->release) {
                anchor_release_ = run->release;
                anchored_ = true;
                anchor_cycle_ = row.cycle;
                anchor_phase_ = 2.0 * (run->base + RISE_STATE) +
                                (parameters_.feedback_delay - parameters_.balance) * nominal_frequency_;
            }
        }
    }

    row.has_output = anchored_;
    if (anchored_) {
        double nominal = nominal_edge(row.cycle) + parameters_.reference_delay;
        double ideal = anchor_phase_ + static_cast<double>(DIVIDE_RATIO) * (row.cycle - anchor_cycle_);
        row.output = (ideal - phase_at(nominal)) / nominal_frequency_;
    }
}

// ============================================================================
// run
// ============================================================================
void Loop::run(std::vector<Row>& rows) {
    // A reset that starts low gives the Verilated flops no edge, so it is
    // asserted from high.
    logic_->clk_ref = 0;
    logic_->rst_n = 1;
    logic_->pd_early = 0;
    logic_->div_state = 0;
    logic_->reg_we = 0;
    logic_->reg_addr = NO_REGISTER;
    logic_->reg_wdata = 0;
    logic_->eval();
    logic_->rst_n = 0;
    logic_->eval();

    band_out_ = band_applied_ = logic_->band;
    fine_out_ = fine_applied_ = __builtin_popcountll(static_cast<unsigned long long>(logic_->fine));
    dco_en_out_ = logic_->dco_en;
    div_rst_n_out_ = logic_->div_rst_n;
    if (dco_en_out_) schedule(dco_start(), Kind::dco_on);

    rows.reserve(options_.cycles);
    next_rise_cycle_ = 0;
    schedule(reference_edge(0) + parameters_.reference_delay, Kind::rise, 0);

    while (!events_.empty()) {
        Event event = events_.top();
        events_.pop();
        now_ = event.time;
        auto done = std::find_if(pending_.begin(), pending_.end(), [&](const Pending& change) {
            return change.time == event.time && change.kind == event.kind && change.value == event.value;
        });
        if (done != pending_.end()) pending_.erase(done);
        switch (event.kind) {
            case Kind::rise:
                on_rise(event, rows);
                if (event.cycle >= options_.cycles) return;
                break;
            case Kind::fall:
                on_fall(event);
                break;
            case Kind::decide:
                on_decide(event);
                break;
            case Kind::band:
                band_applied_ = event.value;
                retune(now_);
                break;
            case Kind::fine:
                fine_applied_ = event.value;
                retune(now_);
                break;
            case Kind::dco_on:
                running_ = true;
                segments_.push_back({now_, starting_phase(now_, phase_at(now_)), 0.0});
                retune(now_);
                break;
            case Kind::dco_off:
                running_ = false;
                retune(now_);
                break;
        }
    }
}

}  // namespace lesca
