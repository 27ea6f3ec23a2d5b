// Numeric helpers of the lane model
#pragma once

#include <complex>
#include <cstdint>
#include <vector>

namespace bierate {

using Complex = std::complex<double>;

// In-place radix-2 FFT, sign -1 forward and +1 inverse (unscaled)
void fft(std::vector<Complex>& data, int sign);

// Linear interpolation on an ascending table, clamped at both ends
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

// Gaussian tail probability
double q_function(double x);

// Pseudo-random bits of x^order + x^tap + 1, bit 0 of seed the most recent
class Prbs {
 public:
  Prbs(int order, int tap, std::uint32_t seed);
  int next();

 private:
  int order_;
  int tap_;
  std::uint32_t mask_;
  std::uint32_t state_;
};

std::vector<int> prbs7(int count, std::uint32_t seed);

// Amplitude and phase of a sampled signal at one frequency, by correlation
struct Tone {
  double amplitude;
  double phase;  // rad, of a cosine
};
Tone tone(const std::vector<double>& time, const std::vector<double>& value, double frequency);

}  // namespace bierate
