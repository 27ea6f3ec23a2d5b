// Numeric helpers of the lane model

#include "signal.h"

#include <cmath>
#include <stdexcept>

namespace bierate {

void fft(std::vector<Complex>& data, int sign) {
  const std::size_t n = data.size();
  if (n == 0 || (n & (n - 1)) != 0) throw std::invalid_argument("fft length must be a power of two");

  // Reorder by bit reversal
  for (std::size_t i = 1, j = 0; i < n; ++i) {
    std::size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(data[i], data[j]);
  }

  // Combine butterflies
  for (std::size_t length = 2; length <= n; length <<= 1) {
    const double angle = sign * 2.0 * M_PI / static_cast<double>(length);
    const Complex step(std::cos(angle), std::sin(angle));
    for (std::size_t start = 0; start < n; start += length) {
      Complex w(1.0, 0.0);
      for (std::size_t k = 0; k < length / 2; ++k) {
        const Complex a = data[start + k];
        const Complex b = data[start + k + length / 2] * w;
        data[start + k] = a + b;
        data[start + k + length / 2] = a - b;
        w *= step;
      }
    }
  }
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
  if (x.size() != y.size() || x.empty()) throw std::invalid_argument("interpolation table is empty or uneven");
  if (at <= x.front()) return y.front();
  if (at >= x.back()) return y.back();
  std::size_t low = 0, high = x.size() - 1;
  while (high - low > 1) {
    const std::size_t middle = (low + high) / 2;
    if (x[middle] <= at) low = middle; else high = middle;
  }
  const double fraction = (at - x[low]) / (x[high] - x[low]);
  return y[low] + fraction * (y[high] - y[low]);
}

double q_function(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

Prbs::Prbs(int order, int tap, std::uint32_t seed)
    : order_(order), tap_(tap), mask_((order >= 32) ? 0xFFFFFFFFu : ((1u << order) - 1u)), state_(seed) {
  if (!(0 < tap && tap < order && order <= 31)) throw std::invalid_argument("bad PRBS polynomial");
  if ((seed & mask_) == 0 || seed != (seed & mask_)) throw std::invalid_argument("PRBS seed must be non-zero and fit the order");
}

int Prbs::next() {
  const int bit = static_cast<int>(((state_ >> (tap_ - 1)) ^ (state_ >> (order_ - 1))) & 1u);
  state_ = ((state_ << 1) | static_cast<std::uint32_t>(bit)) & mask_;
  return bit;
}

std::vector<int> prbs7(int count, std::uint32_t seed) {
  Prbs generator(7, 6, seed);
  std::vector<int> bits(count);
  for (auto& bit : bits) bit = generator.next();
  return bits;
}

Tone tone(const std::vector<double>& time, const std::vector<double>& value, double frequency) {
  if (time.size() != value.size() || time.size() < 2) throw std::invalid_argument("tone needs matching samples");

  // Correlate with cosine and sine, weighting each sample by its share of the span
  double in_phase = 0.0, quadrature = 0.0, span = 0.0;
  for (std::size_t i = 0; i < time.size(); ++i) {
    const double before = (i > 0) ? time[i] - time[i - 1] : time[1] - time[0];
    const double after = (i + 1 < time.size()) ? time[i + 1] - time[i] : before;
    const double weight = 0.5 * (before + after);
    const double angle = 2.0 * M_PI * frequency * time[i];
    in_phase += weight * value[i] * std::cos(angle);
    quadrature += weight * value[i] * std::sin(angle);
    span += weight;
  }
  in_phase *= 2.0 / span;
  quadrature *= 2.0 / span;
  return {std::hypot(in_phase, quadrature), std::atan2(-quadrature, in_phase)};
}

}  // namespace bierate
