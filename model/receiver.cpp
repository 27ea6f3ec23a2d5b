// Receiver steps for an IBIS-AMI wrapper

#include "receiver.h"

#include <cmath>
#include <stdexcept>

#include "frontend.h"
#include "signal.h"

namespace bierate {

namespace {

// Impulse response of the two equaliser stages at the sample interval, by inverse FFT of their product
std::vector<double> equaliser_taps(const Parameters& parameters, double interval) {
  const auto& frequency = parameters.table("ac_freq_hz", 8);
  const auto first = response_table(parameters, "ctle1", frequency.size());
  const auto second = response_table(parameters, "ctle2", frequency.size());
  std::size_t count = 1;
  while (static_cast<double>(count) * interval < 20e-9) count <<= 1;
  const double bin = 1.0 / (static_cast<double>(count) * interval);
  std::vector<double> real(frequency.size()), imaginary(frequency.size());
  for (std::size_t i = 0; i < frequency.size(); ++i) {
    real[i] = (first[i] * second[i]).real();
    imaginary[i] = (first[i] * second[i]).imag();
  }
  std::vector<Complex> spectrum(count, Complex(0.0, 0.0));
  for (std::size_t k = 0; k <= count / 2; ++k) {
    const double f = static_cast<double>(k) * bin;
    if (f > frequency.back()) break;
    spectrum[k] = Complex(interpolate(frequency, real, f), f <= frequency.front() ? 0.0 : interpolate(frequency, imaginary, f));
    const double taper_start = 0.8 * frequency.back();
    if (f > taper_start)
      spectrum[k] *= 0.5 * (1.0 + std::cos(M_PI * (f - taper_start) / (frequency.back() - taper_start)));
    if (k > 0 && k < count / 2) spectrum[count - k] = std::conj(spectrum[k]);
  }
  fft(spectrum, +1);

  // Keep the first 5 ns, which holds both stages' response
  const std::size_t taps = std::min(count, static_cast<std::size_t>(5e-9 / interval) + 1);
  std::vector<double> result(taps);
  for (std::size_t i = 0; i < taps; ++i) result[i] = spectrum[i].real() * bin * interval;
  return result;
}

}  // namespace

Receiver::Receiver(const Parameters& parameters, std::vector<double> impulse, double sample_interval, double bit_time)
    : interval_(sample_interval),
      bit_time_(bit_time),
      setup_(Lane(parameters).setup(2)),
      filter_(setup_.filter, 0.0) {
  if (!(sample_interval > 0.0 && bit_time > 4.0 * sample_interval))
    throw ParameterError("the sample interval must be positive and a quarter of a bit or less");
  equaliser_ = equaliser_taps(parameters, sample_interval);

  // Equalise the impulse response
  equalised_.assign(impulse.size(), 0.0);
  for (std::size_t n = 0; n < impulse.size(); ++n)
    for (std::size_t k = 0; k < equaliser_.size() && k <= n; ++k) equalised_[n] += equaliser_[k] * impulse[n - k];
  stages_ = {StageState(Stage::from_parameters(parameters, "ctle1", "ctle1_limit_mv"), sample_interval),
             StageState(Stage::from_parameters(parameters, "ctle2", "ctle_limit_mv"), sample_interval)};

  // Start the clock at the rate's nominal frequency
  for (int rate = 0; rate < kRateCount; ++rate)
    if (std::fabs(kBitRate[rate] * bit_time - 1.0) < 0.01) setup_ = Lane(parameters).setup(rate);
  filter_ = FilterState(setup_.filter, setup_.ring.vctl_for(0.5 / bit_time), setup_.lag);
  next_edge_ = 0.5 * bit_time;
}

void Receiver::get_wave(double* wave, long size, std::vector<double>& clock_times) {
  for (long n = 0; n < size; ++n, ++sample_) {
    // Equalise in large signal
    double value = wave[n];
    for (auto& stage : stages_) value = stage.step(value);
    wave[n] = value;
    const double time = static_cast<double>(sample_) * interval_;

    // Note each crossing for the detector
    if (sample_ > 0 && (value >= 0.0) != (last_value_ >= 0.0))
      crossings_.push_back(time - interval_ * value / (value - last_value_));
    last_value_ = value;

    // Take the clock edges that fall in this sample, pumping each crossing's charge
    while (next_edge_ <= time) {
      for (double crossing : crossings_) {
        const double error = next_edge_ - crossing - 0.5 * bit_time_;
        filter_.pump(setup_.detector.charge(error, bit_time_, setup_.pump, setup_.offset));
      }
      crossings_.clear();
      clock_times.push_back(next_edge_ - 0.5 * bit_time_);
      const double share = rising_ ? setup_.duty : 1.0 - setup_.duty;
      double step = 2.0 * share * bit_time_;
      step = share / setup_.ring.frequency(filter_.mean_vctl(step));
      filter_.drive(0.0, step);
      next_edge_ += step;
      rising_ = !rising_;
    }
  }
}

}  // namespace bierate
