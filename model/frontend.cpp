// Channel, pads and equaliser from their AC responses

#include "frontend.h"

#include <cmath>
#include <stdexcept>

namespace bierate {

std::vector<Edge> transmitter_edges(const std::vector<int>& bits, double ui, double t_start) {
  std::vector<Edge> edges;
  double level = 0.0;
  for (std::size_t index = 0; index < bits.size(); ++index) {
    const double next = bits[index] ? kTransmitterLevel : -kTransmitterLevel;
    const double boundary = t_start + static_cast<double>(index) * ui;

    // The first edge leaves the mean at t_start, the others are centred on their boundary
    if (index == 0) edges.push_back({boundary, next - level});
    else if (next != level) edges.push_back({boundary - kTransmitterRamp / 2, next - level});
    level = next;
  }
  return edges;
}

std::vector<Complex> response_table(const Parameters& parameters, const std::string& key, std::size_t length) {
  const auto& real = parameters.table(key + "_re");
  const auto& imaginary = parameters.table(key + "_im");
  if (real.size() != length || imaginary.size() != length)
    throw ParameterError(key + "_re and " + key + "_im must have as many values as ac_freq_hz (" +
                         std::to_string(length) + ")");
  std::vector<Complex> values(length);
  for (std::size_t i = 0; i < length; ++i) values[i] = Complex(real[i], imaginary[i]);
  return values;
}

Stage Stage::from_parameters(const Parameters& parameters, const std::string& name, const std::string& limit_key) {
  Stage stage{parameters.scalar(name + "_gain"), parameters.scalar(name + "_zero_hz"),
              parameters.scalar(name + "_pole_hz"), parameters.scalar(name + "_load_hz"),
              parameters.scalar(limit_key) * 1e-3};
  if (!(stage.gain > 0 && stage.zero_hz > 0 && stage.load_hz > 0 && stage.limit_v > 0))
    throw ParameterError(name + ": gain, zero, load pole and limit must be positive");
  if (!(stage.pole_hz > stage.zero_hz))
    throw ParameterError(name + ": the degeneration pole must lie above its zero");
  return stage;
}

Complex Stage::response(double frequency) const {
  const Complex s(0.0, frequency);
  return gain * (1.0 + s / zero_hz) / ((1.0 + s / pole_hz) * (1.0 + s / load_hz));
}

StageState::StageState(const Stage& stage, double step)
    : stage_(stage),
      x_(stage.pole_hz / stage.zero_hz - 1.0),
      scale_(stage.limit_v / (stage.gain * stage.pole_hz / stage.zero_hz)),
      emitter_share_(1.0 - std::exp(-step * 2 * M_PI * stage.zero_hz)),
      load_share_(1.0 - std::exp(-step * 2 * M_PI * stage.load_hz)) {}

double StageState::step(double input) {
  const double bridge = std::tanh((input - emitter_) / scale_);
  emitter_ += (x_ * scale_ * bridge - emitter_) * emitter_share_;
  out_ += (stage_.limit_v * bridge - out_) * load_share_;
  return out_;
}

std::vector<double> Stage::run(const std::vector<double>& input, double step) const {
  StageState state(*this, step);
  std::vector<double> output(input.size());
  for (std::size_t n = 0; n < input.size(); ++n) output[n] = state.step(input[n]);
  return output;
}

double Trace::at(double t) const {
  const double position = t / step_;
  if (position <= 0.0) return values_.front();
  if (position >= static_cast<double>(values_.size() - 1)) return values_.back();
  const std::size_t index = static_cast<std::size_t>(position);
  const double fraction = position - static_cast<double>(index);
  return values_[index] + fraction * (values_[index + 1] - values_[index]);
}

FrontEnd FrontEnd::from_parameters(const Parameters& parameters, double step) {
  const auto& frequency = parameters.table("ac_freq_hz", 8);
  FrontEnd front(frequency, response_table(parameters, "pad", frequency.size()), 1.0, step);

  // Check the equaliser tables too, which the receiver library uses
  response_table(parameters, "ctle1", frequency.size());
  response_table(parameters, "ctle2", frequency.size());
  front.stages_ = {Stage::from_parameters(parameters, "ctle1", "ctle1_limit_mv"),
                   Stage::from_parameters(parameters, "ctle2", "ctle_limit_mv")};
  front.limit_v_ = front.stages_.back().limit_v;
  return front;
}

FrontEnd::FrontEnd(const std::vector<double>& frequency, const std::vector<Complex>& response, double limit_v,
                   double step)
    : step_(step), limit_v_(limit_v) {
  if (frequency.size() != response.size() || frequency.size() < 8)
    throw ParameterError("the AC response needs at least 8 frequencies, as many as responses");
  for (std::size_t i = 1; i < frequency.size(); ++i)
    if (!(frequency[i] > frequency[i - 1])) throw ParameterError("ac_freq_hz must rise");
  if (!(frequency.front() > 0.0)) throw ParameterError("ac_freq_hz must be positive");
  if (!(limit_v > 0.0)) throw ParameterError("ctle_limit_mv must be positive");
  if (!(step > 0.0 && step < 0.25 / frequency.back())) throw ParameterError("time step too long for the AC table");

  // Size the record to hold the channel's tail
  std::size_t count = 1;
  while (static_cast<double>(count) * step < 100e-9) count <<= 1;
  const double bin = 1.0 / (static_cast<double>(count) * step);
  const double top = frequency.back();

  // Sample the response on the FFT grid, tapered over the top fifth of the table
  // Each bin also carries the spectrum of a unit-area pulse of one ramp length, so the
  // inverse transform is the response to the ramp's slope.
  std::vector<Complex> spectrum(count, Complex(0.0, 0.0));
  for (std::size_t k = 0; k <= count / 2; ++k) {
    const double f = static_cast<double>(k) * bin;
    if (f > top) break;
    Complex h;
    if (f <= frequency.front()) {
      h = Complex(response.front().real(), 0.0);
    } else {
      std::size_t low = 0, high = frequency.size() - 1;
      while (high - low > 1) {
        const std::size_t middle = (low + high) / 2;
        if (frequency[middle] <= f) low = middle; else high = middle;
      }
      const double fraction = (f - frequency[low]) / (frequency[high] - frequency[low]);
      h = response[low] + fraction * (response[high] - response[low]);
    }
    const double taper_start = 0.8 * top;
    if (f > taper_start) h *= 0.5 * (1.0 + std::cos(M_PI * (f - taper_start) / (top - taper_start)));
    const double x = M_PI * f * kTransmitterRamp;
    const double sinc = (x == 0.0) ? 1.0 : std::sin(x) / x;
    spectrum[k] = h * sinc * std::polar(1.0, -x);
    if (k > 0 && k < count / 2) spectrum[count - k] = std::conj(spectrum[k]);
  }
  fft(spectrum, +1);

  // Integrate the slope response into the ramp response, from the precursor at the record's end
  lead_ = static_cast<std::size_t>(kPrecursor / step);
  ramp_.resize(count);
  double sum = 0.0;
  for (std::size_t i = 0; i < count; ++i) {
    sum += spectrum[(i + count - lead_) % count].real() * bin * step;
    ramp_[i] = sum;
  }
}

double FrontEnd::ramp_response(double t) const {
  if (t <= -kPrecursor) return 0.0;

  // Hold the settled value past three quarters of the record
  const double position = (t + kPrecursor) / step_;
  const std::size_t last = ramp_.size() * 3 / 4;
  if (position >= static_cast<double>(last)) return ramp_[last];
  const std::size_t index = static_cast<std::size_t>(position);
  const double fraction = position - static_cast<double>(index);
  return ramp_[index] + fraction * (ramp_[index + 1] - ramp_[index]);
}

double FrontEnd::delay() const {
  // Follow a small step through every part, which keeps the stages linear
  const double stop = 20e-9;
  const Trace response = trace({{0.0, 1e-4}}, stop);
  const double settled = response.at(stop);
  for (double t = 0.0; t < stop; t += step_)
    if (std::fabs(response.at(t)) >= 0.5 * std::fabs(settled)) return t - 0.5 * kTransmitterRamp;
  throw std::runtime_error("the front end's response never settles");
}

Trace FrontEnd::trace(const std::vector<Edge>& edges, double stop) const {
  const std::size_t count = static_cast<std::size_t>(stop / step_) + 2;
  std::vector<double> values(count);
  for (std::size_t i = 0; i < count; ++i) values[i] = linear(edges, static_cast<double>(i) * step_);
  if (stages_.empty()) {
    for (auto& value : values) value = limit(value);
  } else {
    for (const auto& stage : stages_) values = stage.run(values, step_);
  }
  return Trace(step_, std::move(values));
}

double FrontEnd::linear(const std::vector<Edge>& edges, double t) const {
  double value = 0.0;
  for (const auto& edge : edges) {
    if (edge.start >= t + kPrecursor) break;
    value += edge.change * ramp_response(t - edge.start);
  }
  return value;
}

double FrontEnd::limit(double linear_v) const { return limit_v_ * std::tanh(linear_v / limit_v_); }

std::vector<double> FrontEnd::waveform(const std::vector<Edge>& edges, double t0, double step,
                                       std::size_t count) const {
  const Trace detector = trace(edges, t0 + step * static_cast<double>(count));
  std::vector<double> values(count);
  for (std::size_t i = 0; i < count; ++i) values[i] = detector.at(t0 + static_cast<double>(i) * step);
  return values;
}

}  // namespace bierate
