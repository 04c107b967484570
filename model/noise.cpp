// ============================================================================
// noise.cpp  white and flicker FM, white time jitter
// ============================================================================
#include "noise.hpp"

#include <cmath>

namespace lesca {

namespace {

constexpr double FLICKER_LOW_HZ    = 1e3;
constexpr double FLICKER_HIGH_HZ   = 1e8;
constexpr int    POLES_PER_DECADE  = 3;

uint64_t mix(uint64_t value) {
    value += 0x9E3779B97F4A7C15ull;
    value = (value ^ (value >> 30)) * 0xBF58476D1CE4E5B9ull;
    value = (value ^ (value >> 27)) * 0x94D049BB133111EBull;
    return value ^ (value >> 31);
}

}  // namespace

std::mt19937_64 named_generator(uint64_t seed, const std::string& name) {
    uint64_t hash = 1469598103934665603ull;
    for (unsigned char character : name) hash = (hash ^ character) * 1099511628211ull;
    return std::mt19937_64(mix(seed ^ mix(hash)));
}

// ---------------------------------------------------------------- frequency noise
// Flicker FM is a sum of first-order processes with equal variance and corners
// spaced evenly in log frequency. Each contributes 4 s2 a / (a^2 + w^2), and the
// sum over a spacing h in ln(a) tends to s2 / (h f), so s2 = F h gives F / f.
FrequencySource::FrequencySource(const FrequencyNoise& spectrum, uint64_t seed)
    : name_(spectrum.name), white_(spectrum.white), generator_(named_generator(seed, spectrum.name)) {
    double decades = std::log10(FLICKER_HIGH_HZ / FLICKER_LOW_HZ);
    int count = static_cast<int>(std::lround(decades * POLES_PER_DECADE)) + 1;
    double spacing = std::log(10.0) / POLES_PER_DECADE;
    flicker_variance_ = spectrum.flicker * spacing;
    if (spectrum.flicker > 0) {
        for (int k = 0; k < count; ++k) {
            double corner = FLICKER_LOW_HZ * std::pow(10.0, static_cast<double>(k) / POLES_PER_DECADE);
            poles_.push_back({2 * M_PI * corner, std::sqrt(flicker_variance_) * gauss_(generator_)});
        }
    }
}

// White FM held for dt has a phase step of variance S dt / 2 cycles^2, as the
// one-sided density S of white FM requires.
double FrequencySource::step(double interval) {
    double frequency = 0.0;
    if (white_ > 0) frequency += std::sqrt(white_ / (2.0 * interval)) * gauss_(generator_);
    for (auto& pole : poles_) {
        double decay = std::exp(-pole.rate * interval);
        pole.state = decay * pole.state +
                     std::sqrt(flicker_variance_ * (1.0 - decay * decay)) * gauss_(generator_);
        frequency += pole.state;
    }
    return frequency;
}

// ---------------------------------------------------------------- time jitter
JitterSource::JitterSource(const TimeJitter& source, uint64_t seed)
    : name_(source.name), rms_(source.rms), generator_(named_generator(seed, source.name)) {}

double JitterSource::draw() {
    return rms_ * gauss_(generator_);
}

}  // namespace lesca
