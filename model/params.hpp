// ============================================================================
// params.hpp  corner parameter file of the loop model
// ============================================================================
#pragma once

#include <array>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace lesca {

constexpr int BANDS = 32;
constexpr int FINE_UNITS = 64;

struct FrequencyNoise {
    std::string name;
    double white;      // Hz^2/Hz
    double flicker;    // Hz^2, S_f = flicker / f
};

struct TimeJitter {
    std::string name;
    double rms;        // s, per reference cycle
};

struct Parameters {
    std::string corner;
    double f_ref = 0.0;
    std::array<double, BANDS> band_f0{};
    std::array<double, BANDS> band_f64{};
    double fine_delay = 0.0;
    double band_delay = 0.0;
    double feedback_delay = 0.0;
    double reference_delay = 0.0;
    double balance = 0.0;
    double decision = 0.0;
    double startup_dco = std::numeric_limits<double>::quiet_NaN();
    std::vector<FrequencyNoise> frequency_noise;
    std::vector<TimeJitter> time_jitter;

    // Detector's pull on the feedback edge against the offset t_fb - t_ck, zero at the balance point
    std::vector<double> pull_offsets;
    std::vector<double> pull_values;

    // Tank's own drift against time since the divider's first release, for a replay
    std::vector<double> drift_times;
    std::vector<double> drift_values;

    double frequency(int band, int fine) const {
        return band_f0[band] + (band_f64[band] - band_f0[band]) * fine / FINE_UNITS;
    }

    double pull(double error) const { return interpolate(pull_offsets, pull_values, error + balance); }
    double drift(double since_release) const { return interpolate(drift_times, drift_values, since_release); }

    // Held at the ends of the table, and zero without one
    static double interpolate(const std::vector<double>& at, const std::vector<double>& values, double x) {
        if (at.empty()) return 0.0;
        if (x <= at.front()) return values.front();
        if (x >= at.back()) return values.back();
        size_t upper = 1;
        while (at[upper] < x) ++upper;
        double share = (x - at[upper - 1]) / (at[upper] - at[upper - 1]);
        return values[upper - 1] + share * (values[upper] - values[upper - 1]);
    }
};

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

Parameters read_parameters(const std::string& path);

// Whole-string number, finite, or ParameterError naming the context
double parse_number(const std::string& text, const std::string& context);

}  // namespace lesca
