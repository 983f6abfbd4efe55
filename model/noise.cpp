#include "noise.h"

#include <cmath>

namespace model {

NoiseSource::NoiseSource(const Noise& density, double sample_rate, uint64_t seed) : gauss_(seed)
{
    white_sigma_ = std::sqrt(density.white * sample_rate / 2);
    if (density.flicker <= 0)
        return;

    const double step = std::sqrt(10.0);
    const double power = density.flicker * std::log(step);
    for (double corner = sample_rate / 2 / step; corner > sample_rate * 1e-7; corner /= step) {
        double a = std::exp(-2 * M_PI * corner / sample_rate);
        double sigma = std::sqrt(power);
        poles_.push_back({a, sigma, sigma * gauss_()});
    }
}

double NoiseSource::next()
{
    double sample = white_sigma_ > 0 ? white_sigma_ * gauss_() : 0.0;
    for (auto& pole : poles_) {
        pole.state = pole.a * pole.state + pole.sigma * std::sqrt(1 - pole.a * pole.a) * gauss_();
        sample += pole.state;
    }
    return sample;
}

} // namespace model
