// ============================================================================
// noise.hpp  seeded noise sources of the loop model
// ============================================================================
#pragma once

#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "params.hpp"

namespace lesca {

// One generator a source, seeded from the run seed and the source name
std::mt19937_64 named_generator(uint64_t seed, const std::string& name);

// DCO frequency noise, held over each step of the update grid
class FrequencySource {
public:
    FrequencySource(const FrequencyNoise& spectrum, uint64_t seed);
    double step(double interval);   // Hz over the next interval
    const std::string& name() const { return name_; }

private:
    struct Pole {
        double rate;
        double state;
    };

    std::string name_;
    double white_;
    double flicker_variance_;
    std::vector<Pole> poles_;
    std::mt19937_64 generator_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
};

class JitterSource {
public:
    JitterSource(const TimeJitter& source, uint64_t seed);
    double draw();
    const std::string& name() const { return name_; }

private:
    std::string name_;
    double rms_;
    std::mt19937_64 generator_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
};

}  // namespace lesca
