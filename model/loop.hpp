// ============================================================================
// loop.hpp  event-driven loop around the Verilated logic
// ============================================================================
#pragma once

#include <cstdint>
#include <deque>
#include <limits>
#include <memory>
#include <queue>
#include <random>
#include <string>
#include <vector>

#include "noise.hpp"
#include "params.hpp"

class Vlesca_ctrl;
class VerilatedContext;

namespace lesca {

enum class Mode { cold, warm, modulate };

struct RegisterWrite {
    int address;
    int value;
};

struct Options {
    Mode mode = Mode::cold;
    long cycles = 0;
    uint64_t seed = 1;
    bool noise_all = false;
    std::vector<std::string> noise_names;
    double start_phase = 0.0;
    int warm_band = -1;
    double warm_integral = -1.0;
    double first_error = 0.0;
    bool first_error_given = false;
    double pre_error = 0.0;
    bool pre_error_given = false;
    double pm_frequency = 0.0;
    double pm_amplitude = 0.0;
    std::vector<RegisterWrite> writes;
    bool writes_only = false;
    bool settled_dco = false;
    double target_offset = 0.0;
    double drift_ppm_per_us = 0.0;
    double search_step = 0.0;
    std::vector<long> slips;
    std::vector<long> extras;
};

struct Row {
    long cycle;
    double time;
    bool has_error;
    double error;
    bool has_output;
    double output;
    int band;
    int fine;
    double integral;
    int gear;
    int locked;
    int lol;
    int cal_fail;
    int state;
};

class Loop {
public:
    Loop(const Parameters& parameters, const Options& options);
    ~Loop();
    void run(std::vector<Row>& rows);

private:
    // ---------------------------------------------------------------- events
    enum class Kind { dco_on, dco_off, band, fine, decide, fall, rise };

    struct Event {
        double time;
        long order;
        Kind kind;
        long cycle;
        int value;
        bool operator>(const Event& other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    // ---------------------------------------------------------------- oscillator phase
    struct Segment {
        double time;
        double phase;       // DCO cycles
        double frequency;
    };

    // One stretch of divider counting between a release and the next reset
    struct DividerRun {
        double release;
        double reset;
        double base;        // STB0 edges before the release
        std::vector<double> slips;
        std::vector<double> extras;
    };

    enum class HostStep { write, check, read_control, write_control };

    struct HostOperation {
        HostStep step;
        int address;
        int value;
        int mask;
    };

    void schedule(double time, Kind kind, long cycle = 0, int value = 0);
    double dco_start() const;
    double reference_edge(long cycle) const;
    double nominal_edge(long cycle) const;

    double phase_at(double time) const;
    double time_of_phase(double phase) const;
    double table_frequency(double time, int band, int fine, bool running) const;
    void retune(double time);
    double starting_phase(double time, double previous) const;
    double predict_time(double phase) const;

    const DividerRun* run_at(double time) const;
    double count_at(double time) const;
    int index_at(double time) const;
    int sampled_state(double time);

    void on_rise(const Event& event, std::vector<Row>& rows);
    void on_fall(const Event& event);
    void on_decide(const Event& event);
    void watch_outputs();
    void release_divider();
    void place_reference();
    double edge_error(double reading) const;
    void host_inputs();
    void host_outputs();
    void finish_row(Row& row);

    const Parameters& parameters_;
    Options options_;
    double period_;
    double nominal_frequency_;

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vlesca_ctrl> logic_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    long order_ = 0;
    double now_ = 0.0;

    // tank state as applied
    int band_applied_ = 16;
    int fine_applied_ = 32;
    bool running_ = false;
    double noise_frequency_ = 0.0;
    std::deque<Segment> segments_;
    struct Pending {
        double time;
        Kind kind;
        int value;
    };
    std::vector<Pending> pending_;

    // logic outputs last seen
    int band_out_ = 16;
    int fine_out_ = 32;
    bool dco_en_out_ = false;
    bool div_rst_n_out_ = false;

    // divider
    std::deque<DividerRun> divider_;
    bool released_ = false;
    double first_release_ = std::numeric_limits<double>::infinity();

    // reference placement
    double reference_shift_ = 0.0;
    bool placed_ = false;
    bool placing_ = false;
    int placed_edge_ = 0;
    double first_edge_time_ = 0.0;
    double place_time_ = 0.0;
    bool warm_written_ = false;
    long next_rise_cycle_ = 0;
    double next_rise_time_ = 0.0;

    // output anchor
    bool anchored_ = false;
    double anchor_release_ = -1.0;
    double anchor_phase_ = 0.0;
    long anchor_cycle_ = 0;

    // noise
    std::vector<FrequencySource> frequency_sources_;
    std::vector<JitterSource> jitter_sources_;
    std::mt19937_64 aperture_generator_;
    std::vector<double> cycle_jitter_;

    // host
    std::deque<HostOperation> host_;
    HostOperation current_{HostStep::write, -1, 0, 0};
    bool host_busy_ = false;
    int control_read_ = 0;
    int read_address_ = -1;
    long rise_count_ = 0;
    int gear_ = 0;
    int state_ = 0;
    double integral_ = 0.0;
    bool searching_ = false;
    bool pending_row_ = false;
};

}  // namespace lesca
