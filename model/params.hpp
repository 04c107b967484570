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

    double frequency(int band, int fine) const {
        return band_f0[band] + (band_f64[band] - band_f0[band]) * fine / FINE_UNITS;
    }
};

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

Parameters read_parameters(const std::string& path);

// Whole-string number, finite, or ParameterError naming the context
double parse_number(const std::string& text, const std::string& context);

}  // namespace lesca
