#pragma once

#include "params.h"

#include <cstdint>
#include <random>
#include <vector>

namespace model {

class Gauss {
public:
    explicit Gauss(uint64_t seed) : engine_(seed) {}
    double operator()() { return normal_(engine_); }

private:
    std::mt19937_64 engine_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

// One sample per call of a sequence whose one-sided density is W + K/f up to fs/2.
// The flicker part is a bank of one-pole sources, one every half decade from fs/2 down to
// about fs/1e7, each carrying K ln(sqrt 10) of power.
class NoiseSource {
public:
    NoiseSource() = default;
    NoiseSource(const Noise& density, double sample_rate, uint64_t seed);

    double next();
    bool active() const { return white_sigma_ > 0 || !poles_.empty(); }

private:
    struct Pole {
        double a, sigma, state;
    };
    double white_sigma_ = 0;
    std::vector<Pole> poles_;
    Gauss gauss_{0};
};

} // namespace model
