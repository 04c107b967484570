// ============================================================================
// main.cpp  lesca_model command line and cycle table
// ============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.hpp"
#include "params.hpp"

namespace {

const char* USAGE =
    "usage: lesca_model PARAMS --mode cold|warm|modulate --cycles N --seed S\n"
    "                   --noise all|none|NAME[,NAME...] [--start-phase X]\n"
    "                   [--band B --integral U --first-error E [--pre-error E0]] [--pm-freq HZ --pm-amp S]\n"
    "                   [--reg ADDR=VALUE ...] [--writes-only] [--settled-dco]\n"
    "                   [--target-offset-hz F] [--drift-ppm-per-us R] [--search-step-hz F]\n"
    "                   [--slip-at CYCLE] [--extra-at CYCLE] --out FILE.csv\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

long parse_integer(const std::string& text, const std::string& what) {
    if (text.empty()) throw UsageError(what + ": missing value");
    // Decimal, or hexadecimal with 0x, so that a leading zero is never read as octal
    bool hexadecimal = text.size() > 2 && text[0] == '0' && (text[1] == 'x' || text[1] == 'X');
    char* end = nullptr;
    long value = std::strtol(text.c_str(), &end, hexadecimal ? 16 : 10);
    if (*end != '\0') throw UsageError(what + ": not an integer: " + text);
    return value;
}

double parse_real(const std::string& text, const std::string& what) {
    try {
        return lesca::parse_number(text, what);
    } catch (const lesca::ParameterError& error) {
        throw UsageError(error.what());
    }
}

void write_table(const std::string& path, const std::vector<lesca::Row>& rows) {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw std::runtime_error("cannot write " + path);
    std::fprintf(file, "cycle,time_s,error_s,output_s,band,fine,integral,gear,locked,lol,cal_fail,state\n");
    for (const auto& row : rows) {
        char error[32] = "", output[32] = "";
        if (row.has_error) std::snprintf(error, sizeof error, "%.6e", row.error);
        if (row.has_output) std::snprintf(output, sizeof output, "%.6e", row.output);
        std::fprintf(file, "%ld,%.9e,%s,%s,%d,%d,%.6f,%d,%d,%d,%d,%d\n", row.cycle, row.time, error, output,
                     row.band, row.fine, row.integral, row.gear, row.locked, row.lol, row.cal_fail, row.state);
    }
    if (std::fclose(file) != 0) throw std::runtime_error("cannot write " + path);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::vector<std::string> words(argv + 1, argv + argc);
        std::string parameter_path, output_path, mode, noise;
        lesca::Options options;
        std::set<std::string> given;
        bool cycles_given = false, seed_given = false;

        // ------------------------------------------------------------ options
        for (size_t k = 0; k < words.size(); ++k) {
            const std::string& word = words[k];
            auto value = [&]() -> std::string {
                if (k + 1 >= words.size()) throw UsageError(word + " needs a value");
                return words[++k];
            };
            if (word.rfind("--", 0) != 0) {
                if (!parameter_path.empty()) throw UsageError("more than one parameter file: " + word);
                parameter_path = word;
                continue;
            }
            if (word != "--reg" && word != "--slip-at" && word != "--extra-at" && !given.insert(word).second)
                throw UsageError(word + " given twice");
            if (word == "--mode") mode = value();
            else if (word == "--cycles") { options.cycles = parse_integer(value(), word); cycles_given = true; }
            else if (word == "--seed") { options.seed = static_cast<uint64_t>(parse_integer(value(), word)); seed_given = true; }
            else if (word == "--noise") noise = value();
            else if (word == "--start-phase") options.start_phase = parse_real(value(), word);
            else if (word == "--band") options.warm_band = static_cast<int>(parse_integer(value(), word));
            else if (word == "--integral") options.warm_integral = parse_real(value(), word);
            else if (word == "--first-error") { options.first_error = parse_real(value(), word); options.first_error_given = true; }
            else if (word == "--pre-error") { options.pre_error = parse_real(value(), word); options.pre_error_given = true; }
            else if (word == "--pm-freq") options.pm_frequency = parse_real(value(), word);
            else if (word == "--pm-amp") options.pm_amplitude = parse_real(value(), word);
            else if (word == "--target-offset-hz") options.target_offset = parse_real(value(), word);
            else if (word == "--drift-ppm-per-us") options.drift_ppm_per_us = parse_real(value(), word);
            else if (word == "--search-step-hz") options.search_step = parse_real(value(), word);
            else if (word == "--slip-at") options.slips.push_back(parse_integer(value(), word));
            else if (word == "--extra-at") options.extras.push_back(parse_integer(value(), word));
            else if (word == "--out") output_path = value();
            else if (word == "--writes-only") options.writes_only = true;
            else if (word == "--settled-dco") options.settled_dco = true;
            else if (word == "--reg") {
                size_t before = options.writes.size();
                while (k + 1 < words.size() && words[k + 1].rfind("--", 0) != 0 &&
                       words[k + 1].find('=') != std::string::npos) {
                    const std::string& pair = words[++k];
                    size_t equals = pair.find('=');
                    long address = parse_integer(pair.substr(0, equals), "--reg address");
                    long data = parse_integer(pair.substr(equals + 1), "--reg value");
                    if (address < 0 || address > 15 || data < 0 || data > 0xFFFF)
                        throw UsageError("--reg " + pair + " is outside the register map");
                    options.writes.push_back({static_cast<int>(address), static_cast<int>(data)});
                }
                if (options.writes.size() == before) throw UsageError("--reg needs ADDR=VALUE");
            } else throw UsageError("unknown option " + word);
        }

        // ------------------------------------------------------------ checks
        if (parameter_path.empty()) throw UsageError("no parameter file");
        if (output_path.empty()) throw UsageError("--out is required");
        if (!cycles_given || options.cycles <= 0) throw UsageError("--cycles must be a positive count");
        if (!seed_given) throw UsageError("--seed is required");
        if (noise.empty()) throw UsageError("--noise is required");
        if (mode == "cold") options.mode = lesca::Mode::cold;
        else if (mode == "warm") options.mode = lesca::Mode::warm;
        else if (mode == "modulate") options.mode = lesca::Mode::modulate;
        else throw UsageError("--mode must be cold, warm or modulate");
        if (options.start_phase < 0 || options.start_phase >= 1) throw UsageError("--start-phase must lie in [0, 1)");
        if (options.mode != lesca::Mode::cold) {
            if (options.warm_band < 0 || options.warm_band > 31) throw UsageError("--band must be 0..31");
            if (options.warm_integral < 0 || options.warm_integral > 64) throw UsageError("--integral must be 0..64");
            if (!options.first_error_given) throw UsageError("--first-error is required");
        } else if (options.warm_band >= 0 || options.warm_integral >= 0 || options.first_error_given ||
                   options.pre_error_given) {
            throw UsageError("--band, --integral, --first-error and --pre-error belong to warm and modulate");
        }
        if (options.mode == lesca::Mode::modulate) {
            if (!(options.pm_frequency > 0)) throw UsageError("--pm-freq must be positive");
            if (options.pm_amplitude < 0) throw UsageError("--pm-amp must not be negative");
        } else if (given.count("--pm-freq") || given.count("--pm-amp")) {
            throw UsageError("--pm-freq and --pm-amp belong to modulate");
        }
        for (const auto& write : options.writes)
            if (options.mode != lesca::Mode::cold && !options.writes_only && write.address == 0 && (write.value & 0x6))
                throw UsageError("a warm run sets the warm start itself, so --reg 0 must leave bits 1 and 2 clear");
        if (options.writes_only && options.mode != lesca::Mode::cold &&
            std::none_of(options.writes.begin(), options.writes.end(),
                         [](const lesca::RegisterWrite& write) { return write.address == 0 && (write.value & 0x4); }))
            throw UsageError("--writes-only in a warm run needs a --reg 0 write that sets the warm-start bit");
        for (long slip : options.slips)
            if (slip < 0) throw UsageError("--slip-at must not be negative");
        for (long extra : options.extras)
            if (extra < 0) throw UsageError("--extra-at must not be negative");

        lesca::Parameters parameters = lesca::read_parameters(parameter_path);

        // ------------------------------------------------------------ noise selection
        std::set<std::string> known;
        for (const auto& source : parameters.frequency_noise) known.insert(source.name);
        for (const auto& source : parameters.time_jitter) known.insert(source.name);
        if (noise == "all") {
            options.noise_all = true;
        } else if (noise != "none") {
            size_t start = 0;
            while (start <= noise.size()) {
                size_t comma = noise.find(',', start);
                std::string name = noise.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
                if (!known.count(name)) throw UsageError("no noise source named '" + name + "'");
                options.noise_names.push_back(name);
                if (comma == std::string::npos) break;
                start = comma + 1;
            }
        }

        // ------------------------------------------------------------ run
        std::vector<lesca::Row> rows;
        lesca::Loop loop(parameters, options);
        loop.run(rows);
        if (static_cast<long>(rows.size()) != options.cycles) throw std::runtime_error("run ended early");
        write_table(output_path, rows);
    } catch (const UsageError& error) {
        std::cerr << "lesca_model: " << error.what() << "\n" << USAGE;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "lesca_model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
