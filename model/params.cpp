// ============================================================================
// params.cpp  parameter file reader
// ============================================================================
#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace lesca {

double parse_number(const std::string& text, const std::string& context) {
    if (text.empty()) throw ParameterError(context + ": missing number");
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw ParameterError(context + ": malformed number '" + text + "'");
    return value;
}

Parameters read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw ParameterError("cannot open parameter file " + path);

    Parameters parameters;
    std::map<std::string, double*> scalars = {
        {"f_ref_hz",          &parameters.f_ref},
        {"fine_delay_s",      &parameters.fine_delay},
        {"band_delay_s",      &parameters.band_delay},
        {"feedback_delay_s",  &parameters.feedback_delay},
        {"reference_delay_s", &parameters.reference_delay},
        {"balance_s",         &parameters.balance},
        {"decision_s",        &parameters.decision},
        {"startup_dco_s",     &parameters.startup_dco},
    };
    std::set<std::string> seen;
    std::set<std::string> noise_names;
    std::array<bool, BANDS> band_seen{};
    std::string line;
    int number = 0;

    while (std::getline(file, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;) words.push_back(word);
        if (words.empty()) continue;

        const std::string& key = words[0];
        auto expect = [&](size_t count) {
            if (words.size() != count)
                throw ParameterError(where + ": " + key + " takes " + std::to_string(count - 1) +
                                     " values, found " + std::to_string(words.size() - 1));
        };

        if (key == "corner") {
            expect(2);
            if (seen.count(key)) throw ParameterError(where + ": corner given twice");
            parameters.corner = words[1];
        } else if (scalars.count(key)) {
            expect(2);
            if (seen.count(key)) throw ParameterError(where + ": " + key + " given twice");
            *scalars[key] = parse_number(words[1], where + " " + key);
        } else if (key == "dco_band") {
            expect(4);
            double band = parse_number(words[1], where + " band");
            if (band != std::floor(band) || band < 0 || band >= BANDS)
                throw ParameterError(where + ": band " + words[1] + " is not 0..31");
            int index = static_cast<int>(band);
            if (band_seen[index]) throw ParameterError(where + ": band " + words[1] + " given twice");
            band_seen[index] = true;
            parameters.band_f0[index] = parse_number(words[2], where + " band frequency at fine 0");
            parameters.band_f64[index] = parse_number(words[3], where + " band frequency at fine 64");
            if (parameters.band_f0[index] <= 0 || parameters.band_f64[index] <= 0)
                throw ParameterError(where + ": band frequency must be positive");
        } else if (key == "pull") {
            expect(3);
            double offset = parse_number(words[1], where + " pull offset");
            double pull = parse_number(words[2], where + " pull");
            if (!parameters.pull_offsets.empty() && offset <= parameters.pull_offsets.back())
                throw ParameterError(where + ": pull offsets must increase");
            if (std::fabs(offset) >= 1e-9 || std::fabs(pull) >= 1e-10)
                throw ParameterError(where + ": pull point beyond 1 ns or 100 ps");
            parameters.pull_offsets.push_back(offset);
            parameters.pull_values.push_back(pull);
        } else if (key == "drift") {
            expect(3);
            double time = parse_number(words[1], where + " drift time");
            double drift = parse_number(words[2], where + " drift");
            if (!parameters.drift_times.empty() && time <= parameters.drift_times.back())
                throw ParameterError(where + ": drift times must increase");
            if (std::fabs(time) >= 1e-6 || std::fabs(drift) >= 100e6)
                throw ParameterError(where + ": drift point beyond 1 us or 100 MHz");
            parameters.drift_times.push_back(time);
            parameters.drift_values.push_back(drift);
        } else if ((key == "fm" || key == "tj") && words.size() > 1 && (words[1] == "all" || words[1] == "none")) {
            throw ParameterError(where + ": noise source name " + words[1] + " is reserved");
        } else if (key == "fm") {
            expect(4);
            if (!noise_names.insert(words[1]).second)
                throw ParameterError(where + ": noise source " + words[1] + " given twice");
            FrequencyNoise source{words[1], parse_number(words[2], where + " fm white"),
                                  parse_number(words[3], where + " fm flicker")};
            if (source.white < 0 || source.flicker < 0)
                throw ParameterError(where + ": noise level must not be negative");
            parameters.frequency_noise.push_back(source);
        } else if (key == "tj") {
            expect(3);
            if (!noise_names.insert(words[1]).second)
                throw ParameterError(where + ": noise source " + words[1] + " given twice");
            TimeJitter source{words[1], parse_number(words[2], where + " tj rms")};
            if (source.rms < 0) throw ParameterError(where + ": jitter must not be negative");
            parameters.time_jitter.push_back(source);
        } else {
            throw ParameterError(where + ": unknown key " + key);
        }
        seen.insert(key);
    }

    // ---------------------------------------------------------------- completeness
    if (!seen.count("corner")) throw ParameterError(path + ": missing key corner");
    // A replay with a settled DCO is given no start-up delay, and the model refuses a DCO
    // start that needs one.
    const std::set<std::string> optional = {"startup_dco_s"};
    for (const auto& [key, value] : scalars)
        if (!seen.count(key) && !optional.count(key)) throw ParameterError(path + ": missing key " + key);
    for (int band = 0; band < BANDS; ++band)
        if (!band_seen[band]) throw ParameterError(path + ": missing dco_band " + std::to_string(band));

    if (parameters.f_ref <= 0) throw ParameterError(path + ": f_ref_hz must be positive");
    double half_period = 0.5 / parameters.f_ref;
    if (parameters.decision < 0 || parameters.decision >= half_period)
        throw ParameterError(path + ": decision_s must lie in 0 .. half a reference period");
    if (parameters.fine_delay < 0 || parameters.band_delay < 0 || parameters.startup_dco < 0 ||
        parameters.feedback_delay < 0 || parameters.reference_delay < 0)
        throw ParameterError(path + ": delays must not be negative");
    if (parameters.fine_delay >= 2 * half_period || parameters.band_delay >= 2 * half_period)
        throw ParameterError(path + ": code delays must be shorter than a reference period");
    if (std::fabs(parameters.balance) >= half_period)
        throw ParameterError(path + ": balance_s must be within half a reference period");
    if (!parameters.pull_offsets.empty() &&
        (parameters.pull_offsets.size() < 2 || !(parameters.pull_offsets.front() < parameters.balance &&
                                                 parameters.balance < parameters.pull_offsets.back())))
        throw ParameterError(path + ": the pull table must span the balance point");
    if (parameters.drift_times.size() == 1) throw ParameterError(path + ": the drift table needs two points or more");
    return parameters;
}

}  // namespace lesca
